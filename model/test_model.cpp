// Loop model tests
#include <algorithm>
#include <array>
#include <cmath>
#include <complex>
#include <cstdio>
#include <fstream>
#include <functional>
#include <iostream>
#include <map>
#include <sstream>
#include <string>
#include <sys/wait.h>
#include <unistd.h>
#include <vector>

#include "analysis.h"
#include "commands.h"
#include "controller.h"
#include "loop.h"
#include "params.h"

using namespace txpll;

namespace {

constexpr double kPi = 3.14159265358979323846;

std::string program;
std::string cases;
int failures = 0;
int checks = 0;

void expect(bool condition, const std::string& what)
{
    ++checks;
    if (!condition) {
        ++failures;
        std::cout << "    FAIL " << what << "\n";
    }
}

void expect_near(double value, double expected, double tolerance, const std::string& what)
{
    std::ostringstream text;
    text << what << ": " << value << " against " << expected << " +- " << tolerance;
    expect(std::fabs(value - expected) <= tolerance, text.str());
}

// Run a body that must throw ParamError mentioning a name
void expect_param_error(const std::function<void()>& body, const std::string& name)
{
    try {
        body();
        expect(false, "no error for " + name);
    } catch (const ParamError& error) {
        expect(std::string(error.what()).find(name) != std::string::npos,
               "error names " + name + ": " + error.what());
    }
}

std::string read_text(const std::string& path)
{
    std::ifstream in(path);
    std::stringstream text;
    text << in.rdbuf();
    return text.str();
}

ParamFile typical_file()
{
    return ParamFile::load(cases + "/typical.txt");
}

// Run the program and keep its output and exit status
int run_program_with(const std::string& environment, const std::string& arguments, std::string& output)
{
    std::string command = environment + " " + program + " " + arguments + " 2>&1";
    FILE* pipe = popen(command.c_str(), "r");
    if (!pipe)
        return -1;
    output.clear();
    std::array<char, 512> buffer;
    while (fgets(buffer.data(), buffer.size(), pipe))
        output += buffer.data();
    int status = pclose(pipe);
    return WIFEXITED(status) ? WEXITSTATUS(status) : -1;
}

int run_program(const std::string& arguments, std::string& output)
{
    return run_program_with("", arguments, output);
}

// Filter

void test_filter_closed_form()
{
    const double r = 7e3, c1 = 45e-12, c2 = 3e-12, current = 60e-6;
    Filter filter(r, c1, c2, 0, 0);
    filter.set(0.5);
    for (int k = 0; k < 10; ++k)
        filter.advance(5e-9, current, false);

    double total = c1 + c2, tau = r * c1 * c2 / total, t = 50e-9;
    double ramp = current * t / total;
    double lift = current * r * (c1 / total) * (c1 / total) * (1 - std::exp(-t / tau));
    expect_near(filter.vctrl(), 0.5 + ramp + lift, 1e-9, "vctrl after 50 ns of 60 uA");
    expect_near(filter.vzero(), 0.5 + ramp - lift * c2 / c1, 1e-9, "C1 node after 50 ns of 60 uA");
}

// A plain Euler integration with tiny steps stands in for the preset's closed form
void test_filter_preset()
{
    const double r = 7e3, c1 = 45e-12, c2 = 3e-12, preset = 5.4e3, vmid = 0.9, current = 2e-6;
    Filter filter(r, c1, c2, preset, vmid);
    filter.set(0.2, 0.3);
    filter.advance(0.3e-6, current, true);

    double v2 = 0.2, v1 = 0.3, step = 1e-12;
    for (int k = 0; k < 300000; ++k) {
        double through = (v2 - v1) / r;
        double dv2 = (current + (vmid - v2) / preset - through) / c2;
        double dv1 = through / c1;
        v2 += dv2 * step;
        v1 += dv1 * step;
    }
    expect_near(filter.vctrl(), v2, 1e-5, "vctrl after 0.3 us of preset");
    expect_near(filter.vzero(), v1, 1e-5, "C1 node after 0.3 us of preset");

    filter.advance(50e-6, current, true);
    expect_near(filter.vctrl(), vmid + current * preset, 1e-9, "preset settles at vmid plus I Rp");
}

// Parameters

void test_curve()
{
    Curve curve({0.4, 0.9, 1.4}, {1.0, 2.0, 2.5});
    expect_near(curve(0.9), 2.0, 1e-12, "curve passes its points");
    expect(curve(0.6) > 1.0 && curve(0.6) < 2.0, "curve stays between monotone points");
    expect_near(curve(1.6), 2.5 + 0.2 * curve.slope(1.4), 1e-12, "curve extends along its end slope");
    expect_near(curve.slope(0.4), 2.0, 1e-12, "end slope is the end secant");
}

void test_params_load()
{
    LoopParams params = load_params(cases + "/typical.txt", kNeedAll);
    expect(params.has(kNeedAll), "typical case loads every group");
    expect_near(params.filter_c1_f, 45e-12, 1e-18, "C1 read");
    expect_near(params.ring_frequency(7, 0.9), 1.210e9, 1, "band 7 at 0.9 V");
    expect(params.corner == "tt", "corner read");
}

void test_params_missing()
{
    expect_param_error([] { load_params(cases + "/no_such_file.txt", kCheckNeeds); }, "no_such_file.txt");
    expect_param_error([] { load_params(cases + "/garbled.txt", kNeedFilter); }, "filter_c1_f");
    expect_param_error([] { load_params(cases + "/missing_limit.txt", kHoldoverNeeds); }, "pfd_limited_pulse_s");

    // Drop each line in turn: every command must refuse, naming what is gone
    std::string text = read_text(cases + "/typical.txt");
    std::vector<std::string> lines;
    std::istringstream in(text);
    for (std::string line; std::getline(in, line);)
        lines.push_back(line);
    const std::vector<std::pair<std::string, unsigned>> commands = {
        {"check", kCheckNeeds}, {"coldstart", kColdstartNeeds}, {"holdover", kHoldoverNeeds},
        {"margin", kMarginNeeds}, {"searched", kSearchedNeeds}, {"step", kStepNeeds}, {"transfer", kTransferNeeds}};
    int dropped = 0;
    for (size_t skip = 0; skip < lines.size(); ++skip) {
        std::istringstream words(lines[skip]);
        std::string name;
        if (!(words >> name) || name[0] == '#' || name == "corner" || name == "vdd_v" || name == "temp_c")
            continue;
        std::string reduced;
        for (size_t k = 0; k < lines.size(); ++k)
            if (k != skip)
                reduced += lines[k] + "\n";
        int refusals = 0;
        for (const auto& command : commands) {
            try {
                std::istringstream stream(reduced);
                read_params(ParamFile::parse(stream, "reduced"), command.second);
            } catch (const ParamError& error) {
                ++refusals;
                expect(std::string(error.what()).find(name) != std::string::npos,
                       command.first + " names " + name + ": " + error.what());
            }
        }
        expect(refusals > 0, "some command needs " + name);
        ++dropped;
    }
    expect(dropped > 40, "every parameter line was dropped once");

    // Both limit figures are needed by holdover (R2-2)
    for (const std::string name : {"pfd_limited_pulse_s", "pfd_missing_edge_charge_c"}) {
        std::string reduced;
        for (const std::string& line : lines)
            if (line.rfind(name + " ", 0) != 0)
                reduced += line + "\n";
        expect_param_error([&] {
            std::istringstream stream(reduced);
            read_params(ParamFile::parse(stream, "reduced"), kHoldoverNeeds);
        }, name);
    }

    // Malformed values
    const std::vector<std::pair<std::string, std::string>> garbles = {
        {"ring_vctrl_v", "ring_vctrl_v 0.4 0.4 0.7 0.8 0.9 1.0 1.1 1.2 1.4"},
        {"ring_band_3_hz", "ring_band_3_hz 1e9 2e9"},
        {"pump_up_a", "pump_up_a 59.8e-6 nan 57.5e-6"},
        {"div_strobes_r1", "div_strobes_r1 0.5"},
        {"pfd_reset_pulse_s", "pfd_reset_pulse_s -267e-12"},
        {"filter_r_ohm", "filter_r_ohm 7000 7000"},
        {"ring_lag_s", "ring_lag_s -1e-12"},
        {"ring_lag_s", "ring_lag_s 100e-9"},
        {"ring_lag_s", "ring_lag_s 2ns"},
        {"ring_lag_s", "ring_lag_s 1e-9 2e-9"},
        {"pfd_gain_vctrl_v", "pfd_gain_vctrl_v 0.6 1.2 0.9"},
        {"pfd_gain_slope_a", "pfd_gain_slope_a 63.4e-6 -64.5e-6 64.1e-6"},
        {"pfd_gain_static_s", "pfd_gain_static_s -25e-12 10.7e-12"}};
    for (const auto& garble : garbles) {
        std::string changed;
        for (const std::string& line : lines)
            changed += (line.rfind(garble.first + " ", 0) == 0 ? garble.second : line) + "\n";
        expect_param_error([&] {
            std::istringstream stream(changed);
            read_params(ParamFile::parse(stream, "garbled"), kNeedAll);
        }, garble.first);
    }
}

void test_check()
{
    expect(check_params(load_params(cases + "/typical.txt", kCheckNeeds)).empty(), "typical case passes check");

    std::vector<std::string> divider = check_params(load_params(cases + "/bad_divider.txt", kCheckNeeds));
    expect(divider.size() == 1 && divider[0].find("div_cycles_r2") != std::string::npos,
           "a 21-cycle period at ratio code 2 fails check");

    std::vector<std::string> strobes = check_params(load_params(cases + "/bad_strobes.txt", kCheckNeeds));
    expect(strobes.size() == 1 && strobes[0].find("div_strobes_r3") != std::string::npos,
           "misplaced strobes at ratio code 3 fail check");

    ParamFile file = typical_file();
    file.set("pfd_missing_edge_charge_c", {31.1e-15});
    expect(check_params(read_params(file, kCheckNeeds)).size() == 1, "a positive limited DN charge fails check");
}

// Detector charge

void test_pair_charge()
{
    LoopParams params = load_params(cases + "/typical.txt", kNeedAll);
    double zero = pair_charge(params, 0, 0.9);
    expect_near(zero, params.pump_cycle_charge_c(0.9), 1e-21, "zero error gives the locked-cycle charge");

    double late = pair_charge(params, 10e-12, 0.9) - zero;
    double early = pair_charge(params, -10e-12, 0.9) - zero;
    expect_near(late, 11.39e-12 * 60e-6 - 0.49e-12 * 60e-6, 1e-20, "fb 10 ps late gives the table's UP charge");
    expect_near(early, -10.24e-12 * 60e-6 - 0.49e-12 * 60e-6, 1e-20, "fb 10 ps early gives the table's DN charge");

    double beyond = pair_charge(params, -1e-9, 0.9) - pair_charge(params, -50e-12, 0.9);
    expect_near(beyond, -params.pump_dn_a(0.9) * 950e-12, 1e-19, "beyond the grid the DN current counts");
}

// Figures

void test_last_entry()
{
    const double target = 1.2e9;
    std::vector<double> times = {1, 2, 3, 4, 5, 6};
    std::vector<double> values = {target * (1 + 300e-6), target * (1 + 50e-6), target * (1 - 50e-6),
                                  target * (1 - 150e-6), target * (1 + 90e-6), target * (1 - 90e-6)};
    expect_near(last_entry_time(times, values, target, 100e-6), 5, 0, "last entry after a late excursion");

    values[3] = target * (1 + 150e-6);
    expect_near(last_entry_time(times, values, target, 100e-6), 5, 0, "last entry after an excursion above");

    values[5] = target * (1 - 110e-6);
    expect(std::isnan(last_entry_time(times, values, target, 100e-6)), "no entry when the last value is outside");

    std::vector<double> inside(6, target);
    expect_near(last_entry_time(times, inside, target, 100e-6), 1, 0, "inside throughout gives the first time");

    bool refused = false;
    try {
        last_entry_time({1, 2}, {target}, target, 100e-6);
    } catch (const std::invalid_argument&) {
        refused = true;
    }
    expect(refused, "unequal series are refused");
}

void test_drift_and_worst()
{
    expect_near(relative_drift(0.99e9, 1.005e9, 1e9), 0.01, 1e-12, "drift takes the low excursion");
    expect_near(relative_drift(0.995e9, 1.02e9, 1e9), 0.02, 1e-12, "drift takes the high excursion");

    auto forward = worst_of({{"ratio 0", 3.0}, {"ratio 4", 7.0}});
    auto backward = worst_of({{"ratio 4", 7.0}, {"ratio 0", 3.0}});
    expect(forward.first == "ratio 4" && forward.second == 7.0, "worst of 3 then 7");
    expect(backward.first == "ratio 4" && backward.second == 7.0, "worst of 7 then 3");
    expect(std::isnan(worst_of({{"a", 1.0}, {"b", std::nan("")}}).second), "a NaN figure poisons the worst");
}

void test_furthest_from_one()
{
    expect(furthest_from_one({0.79, 1.24}) == 0, "0.79 before 1.24 gives 0.79");
    expect(furthest_from_one({1.24, 0.79}) == 1, "1.24 before 0.79 gives 0.79");
    expect(furthest_from_one({1.3, 0.85}) == 0, "1.3 before 0.85 gives 1.3");
    expect(furthest_from_one({0.85, 1.3}) == 1, "0.85 before 1.3 gives 1.3");
    expect(furthest_from_one({1.02, 0.9, 1.05, 1.08}) == 1, "0.9 is furthest of four");
    for (const std::vector<double>& bad : std::vector<std::vector<double>>{
             {}, {1.1, std::nan("")}, {std::nan(""), 1.1}, {0.9, 0.0}, {-1.2}, {1.0, INFINITY}}) {
        bool refused = false;
        try {
            furthest_from_one(bad);
        } catch (const std::invalid_argument&) {
            refused = true;
        }
        expect(refused, "a list of " + std::to_string(bad.size()) + " with an empty, NaN, zero, negative or "
                        "infinite value is refused");
    }
}

// Sampled loop

LoopGain test_loop(double lag_s)
{
    LoopGain gain;
    gain.charge_slope_a = 120e-6;
    gain.ring_gain_hz_per_v = 0.9e9;
    gain.ring_lag_s = lag_s;
    gain.divide = 24;
    gain.r_ohm = 7e3;
    gain.c1_f = 45e-12;
    gain.c2_f = 3e-12;
    gain.reference_hz = 50e6;
    return gain;
}

// The continuous loop written out from its parts
std::complex<double> written_loop(const LoopGain& gain, double omega)
{
    std::complex<double> s(0, omega);
    std::complex<double> z = 1.0 / (s * gain.c2_f + 1.0 / (gain.r_ohm + 1.0 / (s * gain.c1_f)));
    return gain.charge_slope_a * z * gain.ring_gain_hz_per_v / (gain.divide * s) / (1.0 + s * gain.ring_lag_s);
}

// Alias sum term by term, with the aliases paired about zero
std::complex<double> brute_alias_sum(const LoopGain& gain, double omega, int terms)
{
    double sampling = 2 * kPi * gain.reference_hz;
    std::complex<double> sum = written_loop(gain, omega);
    for (int k = terms; k >= 1; --k)
        sum += written_loop(gain, omega + k * sampling) + written_loop(gain, omega - k * sampling);
    return sum;
}

// Impulse-invariant z-transform: T times the sum of h(nT) z^-n, where h is the
// loop's impulse response A t + B + sum C e^(-a t), with its own residues
std::complex<double> z_domain_loop(const LoopGain& gain, double omega)
{
    double total = gain.c1_f + gain.c2_f, t = 1 / gain.reference_hz;
    double k = gain.charge_slope_a * gain.ring_gain_hz_per_v / (gain.divide * total);
    double zero = gain.r_ohm * gain.c1_f, pole = gain.r_ohm * gain.c1_f * gain.c2_f / total, lag = gain.ring_lag_s;
    std::complex<double> back = std::exp(std::complex<double>(0, -omega * t));
    std::complex<double> sum = k * t * t * back / ((1.0 - back) * (1.0 - back));
    sum += t * k * (zero - pole - lag) / (1.0 - back);
    double pole_residue = lag > 0 ? k * pole * (pole - zero) / (pole - lag) : k * (pole - zero);
    sum += t * pole_residue / (1.0 - std::exp(-t / pole) * back);
    if (lag > 0) {
        double lag_residue = k * lag * (lag - zero) / (lag - pole);
        sum += t * lag_residue / (1.0 - std::exp(-t / lag) * back);
    }
    return sum;
}

double relative_error(std::complex<double> value, std::complex<double> expected)
{
    return std::abs(value - expected) / std::abs(expected);
}

void test_sampled_loop()
{
    for (double lag : {0.0, 2e-9}) {
        LoopGain gain = test_loop(lag);
        std::string with = lag > 0 ? " with a 2 ns lag" : " without lag";
        for (double offset : {1e5, 1e6, 2.5e6, 6e6, 13e6, 24.9e6}) {
            double omega = 2 * kPi * offset;
            std::complex<double> sampled = open_loop(gain, omega);
            std::string at = " at " + std::to_string(offset / 1e6) + " MHz" + with;
            expect(relative_error(continuous_loop(gain, omega), written_loop(gain, omega)) < 1e-12,
                   "continuous loop" + at);
            expect(relative_error(sampled, brute_alias_sum(gain, omega, 100000)) < 1e-5, "alias sum by terms" + at);
            expect(relative_error(sampled, z_domain_loop(gain, omega)) < 1e-9, "z-domain form" + at);

            // The tolerance above must see a half-period delay and a doubled gain
            std::complex<double> delayed = written_loop(gain, omega) * std::exp(std::complex<double>(0, -omega * 10e-9));
            expect(relative_error(delayed, sampled) > 1e-3, "the half-period delay differs" + at);
            LoopGain doubled = gain;
            doubled.charge_slope_a *= 2;
            expect(relative_error(open_loop(doubled, omega), 2.0 * sampled) < 1e-12, "twice the slope doubles Ld" + at);
        }
    }

    // A tiny lag must give the loop without one
    LoopGain none = test_loop(0), tiny = test_loop(1e-15);
    for (double offset : {2e5, 3e6, 20e6}) {
        double omega = 2 * kPi * offset;
        expect(relative_error(open_loop(tiny, omega), open_loop(none, omega)) < 1e-6,
               "a 1 fs lag leaves Ld as without lag at " + std::to_string(offset / 1e6) + " MHz");
    }
    expect_near(phase_margin(tiny).degrees, phase_margin(none).degrees, 1e-4, "a 1 fs lag leaves the margin");

    // A lag on the filter's pole, and a hair away from it, still sums
    LoopGain base = test_loop(0);
    double pole = base.r_ohm * base.c1_f * base.c2_f / (base.c1_f + base.c2_f);
    for (double lag : {pole, pole * (1 + 1e-9), pole * (1 - 3e-8), pole * (1 + 0.9e-4), pole * (1 + 1.1e-4),
                       pole * (1 - 1e-3)}) {
        LoopGain gain = test_loop(lag);
        for (double offset : {1e6, 8e6}) {
            double omega = 2 * kPi * offset;
            expect(relative_error(open_loop(gain, omega), brute_alias_sum(gain, omega, 100000)) < 1e-7,
                   "lag within " + std::to_string(lag / pole - 1) + " of the filter pole at "
                       + std::to_string(offset / 1e6) + " MHz");
        }
    }

    // Ld is real at half the reference, where its aliases pair up
    std::complex<double> half = open_loop(test_loop(2e-9), kPi * 50e6);
    expect(std::fabs(half.imag()) < 1e-12 * std::fabs(half.real()), "Ld is real at fref / 2");

    // Garbled loops are refused
    std::vector<std::function<void(LoopGain&)>> garbles = {
        [](LoopGain& g) { g.charge_slope_a = -g.charge_slope_a; }, [](LoopGain& g) { g.ring_gain_hz_per_v = 0; },
        [](LoopGain& g) { g.ring_lag_s = -1e-9; },               [](LoopGain& g) { g.reference_hz = 0; },
        [](LoopGain& g) { g.c2_f = std::nan(""); },              [](LoopGain& g) { g.divide = 0; }};
    int refused = 0;
    for (const auto& garble : garbles) {
        LoopGain gain = test_loop(0);
        garble(gain);
        try {
            open_loop(gain, 1e7);
        } catch (const std::invalid_argument&) {
            ++refused;
        }
        try {
            phase_margin(gain);
        } catch (const std::invalid_argument&) {
            ++refused;
        }
    }
    expect(refused == 2 * static_cast<int>(garbles.size()), "every garbled loop is refused, "
                                                                + std::to_string(refused) + " refusals");
}

// Margin found in the test from the z-domain form, by a scan and bisection of its own
Margin z_domain_margin(const LoopGain& gain)
{
    auto magnitude = [&](double f) { return std::abs(z_domain_loop(gain, 2 * kPi * f)); };
    double low = 1e3, high = 1e3;
    while (magnitude(high) > 1)
        high *= 1.01;
    low = high / 1.01;
    for (int k = 0; k < 100; ++k) {
        double middle = 0.5 * (low + high);
        (magnitude(middle) > 1 ? low : high) = middle;
    }
    Margin margin;
    margin.crossover_hz = 0.5 * (low + high);
    margin.degrees = std::arg(-z_domain_loop(gain, 2 * kPi * margin.crossover_hz)) * 180 / kPi;
    return margin;
}

// A type-2 third-order loop has its largest margin, atan((b - 1) / (2 sqrt b))
// with b = 1 + C1 / C2, when it crosses over at the zero times sqrt b
void test_phase_margin()
{
    const double r = 7e3, c1 = 45e-12, c2 = 3e-12, ring = 0.72e9, divide = 24;
    double b = 1 + c1 / c2;
    double zero = 1 / (r * c1);
    double crossover = zero * std::sqrt(b);
    double series = c1 * c2 / (c1 + c2);
    double impedance = std::sqrt(1 + std::pow(crossover * r * c1, 2))
        / (crossover * (c1 + c2) * std::sqrt(1 + std::pow(crossover * r * series, 2)));
    double slope = crossover * divide / (ring * impedance);
    double best = std::atan((b - 1) / (2 * std::sqrt(b))) * 180 / kPi;

    // Sampled far faster than the loop, it is the continuous loop
    LoopGain gain;
    gain.charge_slope_a = slope;
    gain.ring_gain_hz_per_v = ring;
    gain.divide = divide;
    gain.r_ohm = r;
    gain.c1_f = c1;
    gain.c2_f = c2;
    gain.reference_hz = 50e9;
    Margin fast = phase_margin(gain);
    expect_near(fast.degrees, best, 0.01, "margin at the optimum crossover, sampled at 50 GHz");
    expect_near(fast.crossover_hz, crossover / (2 * kPi), 100, "crossover, sampled at 50 GHz");

    // At 50 MHz against the z-domain form, and away from the delay's answer
    gain.reference_hz = 50e6;
    Margin sampled = phase_margin(gain);
    Margin known = z_domain_margin(gain);
    expect_near(sampled.degrees, known.degrees, 0.01, "sampled margin against the z-domain form");
    expect_near(sampled.crossover_hz, known.crossover_hz, 1, "sampled crossover against the z-domain form");
    double delayed = best - crossover * 0.5 / 50e6 * 180 / kPi;
    expect(sampled.degrees - delayed > 2, "the sampled margin lies above the half-period delay's");

    // With the review's test loop and a lag
    for (double lag : {0.0, 2e-9, 5e-9}) {
        LoopGain lagged = test_loop(lag);
        Margin found = phase_margin(lagged);
        Margin expected = z_domain_margin(lagged);
        std::string with = " with a lag of " + std::to_string(lag * 1e9) + " ns";
        expect_near(found.degrees, expected.degrees, 0.01, "margin" + with);
        expect_near(found.crossover_hz, expected.crossover_hz, 1, "crossover" + with);
    }
    expect(phase_margin(test_loop(10e-9)).degrees < phase_margin(test_loop(0)).degrees - 5,
           "a lag of 10 ns takes margin off");

    gain.charge_slope_a = 2 * slope;
    expect(std::fabs(phase_margin(gain).degrees - sampled.degrees) > 2, "twice the gain moves the margin by 2 degrees");

    // No crossover below fref / 2 fails
    gain.charge_slope_a = 400 * slope;
    bool refused = false;
    try {
        phase_margin(gain);
    } catch (const std::runtime_error& error) {
        refused = std::string(error.what()).find("no crossover") != std::string::npos;
    }
    expect(refused, "a loop with no crossover below fref / 2 throws");

    gain.charge_slope_a = -slope;
    refused = false;
    try {
        phase_margin(gain);
    } catch (const std::invalid_argument&) {
        refused = true;
    }
    expect(refused, "a swapped sign is refused");
}

void test_detector_gain()
{
    ParamFile file = typical_file();
    file.set("pump_vctrl_v", {0.4, 1.4});
    file.set("pump_up_a", {50e-6, 70e-6});
    file.set("pump_dn_a", {54e-6, 74e-6});
    file.set("pump_idle_a", {0, 0});
    file.set("pump_cycle_charge_c", {0, 0});
    file.set("pfd_gain_vctrl_v", {0.6, 1.0});
    file.set("pfd_gain_slope_a", {112e-6, 64e-6});
    file.set("pfd_gain_static_s", {30e-12, 50e-12});
    LoopParams params = read_params(file, kNeedAll);

    // Icp is 56 uA at 0.6 V and 64 uA at 1.0 V, so the ratios are 2.0 and 1.0
    expect_near(pump_current(params, 0.6), 56e-6, 1e-12, "Icp is the mean of UP and DN");
    expect_near(detector_gain_ratio(params, 0.6), 2.0, 1e-9, "ratio at the first voltage");
    expect_near(detector_gain_ratio(params, 0.9), 1.25, 1e-9, "ratio linear between the voltages");
    expect_near(detector_gain_ratio(params, 0.45), 2.0, 1e-9, "ratio held below the first voltage");
    expect_near(detector_gain_ratio(params, 1.3), 1.0, 1e-9, "ratio held above the last voltage");
    expect_near(detector_slope(params, 0.9), 1.25 * 62e-6, 1e-12, "slope is the ratio times Icp there");
    expect_near(detector_slope(params, 1.3), 70e-6, 1e-12, "slope above the voltages follows Icp");
    expect_near(locked_static_phase(params, 0.7), 35e-12, 1e-18, "static phase linear between the voltages");

    file.set("pfd_gain_vctrl_v", {0.9});
    file.set("pfd_gain_slope_a", {93e-6});
    file.set("pfd_gain_static_s", {40e-12});
    params = read_params(file, kNeedAll);
    expect_near(detector_gain_ratio(params, 0.5), 1.5, 1e-9, "one voltage holds its ratio everywhere");
    expect_near(detector_slope(params, 0.5), 1.5 * 54e-6, 1e-12, "one voltage scales with Icp");

    // Malformed groups
    const std::vector<std::vector<std::pair<std::string, std::vector<double>>>> garbles = {
        {{"pfd_gain_vctrl_v", {0.9, 0.8}}, {"pfd_gain_slope_a", {1e-4, 1e-4}}, {"pfd_gain_static_s", {0, 0}}},
        {{"pfd_gain_slope_a", {93e-6, 90e-6}}},
        {{"pfd_gain_static_s", {}}},
        {{"pfd_gain_slope_a", {-93e-6}}},
        {{"pfd_gain_slope_a", {0}}}};
    const std::vector<std::string> names = {"pfd_gain_vctrl_v", "pfd_gain_slope_a", "pfd_gain_static_s",
                                            "pfd_gain_slope_a", "pfd_gain_slope_a"};
    for (size_t k = 0; k < garbles.size(); ++k) {
        ParamFile changed = file;
        for (const auto& field : garbles[k])
            changed.set(field.first, field.second);
        expect_param_error([&] { read_params(changed, kNeedGain); }, names[k]);
    }
}

// Loop

LoopParams linear_ring(double idle_a)
{
    ParamFile file = typical_file();
    file.set("ring_vctrl_v", {0.4, 1.4});
    for (int band = 0; band < kBands; ++band)
        file.set("ring_band_" + std::to_string(band) + "_hz", {0.7e9, 1.7e9});
    file.set("pump_idle_a", {idle_a, idle_a, idle_a});
    return read_params(file, kNeedAll);
}

ControllerOutputs idle_outputs(int ratio)
{
    ControllerOutputs held;
    held.band = 7;
    held.ratio = static_cast<unsigned>(ratio);
    held.preset = false;
    held.pump_en = false;
    held.limit = false;
    return held;
}

// With a linear ring and a constant current, the ring phase has a closed form,
// so each fb edge time is known to well under a picosecond
void test_fb_edges()
{
    const double idle = 1e-6;
    LoopParams params = linear_ring(idle);
    const double v0 = 0.6, total = params.filter_c1_f + params.filter_c2_f;
    const double tau = params.filter_r_ohm * params.filter_c1_f * params.filter_c2_f / total;
    const double lift = idle * params.filter_r_ohm * std::pow(params.filter_c1_f / total, 2);

    // Ring cycles by time t with f = 0.7 GHz + 1 GHz/V (v - 0.4 V)
    auto cycles = [&](double t) {
        double integral = v0 * t + idle * t * t / (2 * total) + lift * (t - tau * (1 - std::exp(-t / tau)));
        return 0.7e9 * t + 1e9 * (integral - 0.4 * t);
    };
    auto time_of = [&](double target) {
        double low = 0, high = 1e-6;
        for (int k = 0; k < 200; ++k) {
            double middle = (low + high) / 2;
            (cycles(middle) < target ? low : high) = middle;
        }
        return (low + high) / 2;
    };

    for (int ratio = 0; ratio < kRatios; ++ratio) {
        HeldController controller(idle_outputs(ratio));
        Loop loop(params, controller);
        loop.set_vctrl(v0);
        loop.set_rst_n(true);
        loop.set_en(true);
        std::vector<double> edges;
        bool strobes = true;
        loop.on_fb_rise = [&](double time) {
            edges.push_back(time);
            strobes = strobes && loop.inputs().early && !loop.inputs().late;
        };
        loop.run_until(0.3e-6);

        int divide = divide_ratio(ratio);
        double worst = 0;
        for (size_t k = 0; k < edges.size(); ++k) {
            double expected = time_of(3.0 + divide * static_cast<double>(k)) + params.div_delay_s;
            worst = std::max(worst, std::fabs(edges[k] - expected));
        }
        expect(edges.size() > 10, "fb runs at ratio code " + std::to_string(ratio));
        expect(worst < 1e-13, "fb edges within 0.1 ps of the closed form at ratio code " + std::to_string(ratio)
                                  + " (worst " + std::to_string(worst * 1e15) + " fs)");
        expect(strobes, "early high and late low at each fb edge at ratio code " + std::to_string(ratio));
    }
}

// The waveform of a segment must be the filter's own closed form, and the
// lagged voltage a plain integration of its lag
void test_waveform()
{
    const double r = 7e3, c1 = 45e-12, c2 = 3e-12, preset = 5.4e3, vmid = 0.9;
    for (bool on : {false, true}) {
        Filter filter(r, c1, c2, preset, vmid);
        filter.set(0.62, 0.55);
        const double current = 40e-6, lag = 1.5e-9;
        Waveform wave = filter.waveform(current, on);
        std::string with = on ? " with preset" : " without preset";
        double worst = 0;
        for (double t : {0.0, 0.3e-9, 2e-9, 17e-9, 60e-9}) {
            double vctrl_v, vzero_v;
            filter.voltages_after(t, current, on, vctrl_v, vzero_v);
            worst = std::max(worst, std::fabs(wave.at(t) - vctrl_v));
        }
        expect(worst < 1e-12, "waveform against voltages_after" + with);

        // Fine RK4 steps on the lag and the running integral
        double lagged = 0.7, area = 0, t = 0, step = 1e-12;
        auto slope = [&](double time, double v) { return (wave.at(time) - v) / lag; };
        while (t < 20e-9 - 1e-18) {
            double k1 = slope(t, lagged), k2 = slope(t + step / 2, lagged + step * k1 / 2);
            double k3 = slope(t + step / 2, lagged + step * k2 / 2), k4 = slope(t + step, lagged + step * k3);
            area += step * (wave.at(t) + 4 * wave.at(t + step / 2) + wave.at(t + step)) / 6;
            lagged += step * (k1 + 2 * k2 + 2 * k3 + k4) / 6;
            t += step;
        }
        expect_near(wave.lagged(20e-9, 0.7, lag), lagged, 1e-9, "lagged voltage after 20 ns" + with);
        expect_near(wave.integral(20e-9), area, 1e-18, "vctrl integral over 20 ns" + with);
        expect_near(wave.lagged(20e-9, 0.7, 1e-18), wave.at(20e-9), 1e-10, "a vanishing lag follows vctrl" + with);
    }

    // A lag on one of the waveform's own rates
    Waveform wave;
    wave.offset = 0.9;
    wave.terms = 1;
    wave.amplitude[0] = -0.1;
    wave.rate[0] = -1 / 2e-9;
    double expected = 0.9 - 0.1 * (3e-9 / 2e-9) * std::exp(-1.5);
    expect_near(wave.lagged(3e-9, 0.9, 2e-9), expected, 1e-12, "lag equal to the waveform's own time constant");
}

// With a lagged linear ring, fb edges against a fine RK4 run of the lag and the ring phase
void test_fb_edges_lagged()
{
    const double idle = 1e-6, v0 = 0.6;
    for (double lag : {0.3e-9, 2e-9}) {
        ParamFile file = typical_file();
        file.set("ring_vctrl_v", {0.4, 1.4});
        for (int band = 0; band < kBands; ++band)
            file.set("ring_band_" + std::to_string(band) + "_hz", {0.7e9, 1.7e9});
        file.set("pump_idle_a", {idle, idle, idle});
        file.set("ring_lag_s", {lag});
        LoopParams params = read_params(file, kNeedAll);

        const double total = params.filter_c1_f + params.filter_c2_f;
        const double tau = params.filter_r_ohm * params.filter_c1_f * params.filter_c2_f / total;
        const double lift = idle * params.filter_r_ohm * std::pow(params.filter_c1_f / total, 2);
        auto vctrl = [&](double t) { return v0 + idle * t / total + lift * (1 - std::exp(-t / tau)); };
        auto frequency = [](double v) { return 0.7e9 + 1e9 * (v - 0.4); };

        // Ring cycles on a 1 ps grid, with the edge times read by Hermite interpolation
        const double step = 1e-12;
        std::vector<double> cycles = {0}, hertz = {frequency(v0)};
        double lagged = v0, phase = 0, t = 0;
        while (t < 0.3e-6) {
            auto dv = [&](double time, double v) { return (vctrl(time) - v) / lag; };
            double k1 = dv(t, lagged), p1 = frequency(lagged);
            double k2 = dv(t + step / 2, lagged + step * k1 / 2), p2 = frequency(lagged + step * k1 / 2);
            double k3 = dv(t + step / 2, lagged + step * k2 / 2), p3 = frequency(lagged + step * k2 / 2);
            double k4 = dv(t + step, lagged + step * k3), p4 = frequency(lagged + step * k3);
            lagged += step * (k1 + 2 * k2 + 2 * k3 + k4) / 6;
            phase += step * (p1 + 2 * p2 + 2 * p3 + p4) / 6;
            t += step;
            cycles.push_back(phase);
            hertz.push_back(frequency(lagged));
        }
        auto time_of = [&](double target) {
            size_t k = std::upper_bound(cycles.begin(), cycles.end(), target) - cycles.begin() - 1;
            double low = 0, high = 1;
            for (int iteration = 0; iteration < 60; ++iteration) {
                double u = 0.5 * (low + high), u2 = u * u, u3 = u2 * u;
                double value = (2 * u3 - 3 * u2 + 1) * cycles[k] + (u3 - 2 * u2 + u) * step * hertz[k]
                    + (-2 * u3 + 3 * u2) * cycles[k + 1] + (u3 - u2) * step * hertz[k + 1];
                (value < target ? low : high) = u;
            }
            return (k + 0.5 * (low + high)) * step;
        };

        HeldController controller(idle_outputs(4));
        Loop loop(params, controller);
        loop.set_vctrl(v0);
        loop.set_rst_n(true);
        loop.set_en(true);
        std::vector<double> edges;
        loop.on_fb_rise = [&](double time) { edges.push_back(time); };
        loop.run_until(0.29e-6);

        double worst = 0;
        for (size_t k = 0; k < edges.size(); ++k)
            worst = std::max(worst, std::fabs(edges[k] - time_of(3.0 + 24.0 * k) - params.div_delay_s));
        expect(edges.size() > 10, "fb runs with a lag");
        expect(worst < 1e-13, "fb edges within 0.1 ps with a lag of " + std::to_string(lag * 1e9) + " ns (worst "
                                  + std::to_string(worst * 1e15) + " fs)");
    }
}

// A vctrl step reaches a linear ring through its lag, so the ring falls behind
// by the lag times the frequency step
void test_ring_lag_step()
{
    for (double lag : {0.0, 2e-9, 8e-9}) {
        ParamFile file = typical_file();
        file.set("ring_vctrl_v", {0.4, 1.4});
        for (int band = 0; band < kBands; ++band)
            file.set("ring_band_" + std::to_string(band) + "_hz", {0.7e9, 1.7e9});
        file.set("pump_idle_a", {0, 0, 0});
        file.set("ring_lag_s", {lag});
        LoopParams params = read_params(file, kNeedAll);
        std::string with = " with a lag of " + std::to_string(lag * 1e9) + " ns";

        // Settled start
        HeldController settled_controller(idle_outputs(4));
        Loop settled(params, settled_controller);
        settled.set_vctrl(0.9);
        settled.set_rst_n(true);
        settled.set_en(true);
        settled.run_until(100e-9);
        expect_near(settled.ring_cycles(), 1.2e9 * 100e-9, 1e-6, "set_vctrl starts the ring settled" + with);

        // Step of 0.1 V, so 100 MHz, with the ring's voltage held at 0.8 V
        HeldController controller(idle_outputs(4));
        Loop loop(params, controller);
        loop.set_vctrl(0.8);
        loop.set_rst_n(true);
        loop.set_en(true);
        loop.set_vctrl_alone(0.9);
        loop.run_until(100e-9);
        double deficit = 1.2e9 * 100e-9 - loop.ring_cycles();
        expect_near(deficit, 100e6 * lag, 0.01 * 100e6 * lag + 1e-9, "ring phase deficit after the step" + with);
        expect_near(loop.ring_frequency(), 1.2e9, 1e3, "the ring reaches the new frequency" + with);
    }
}

// A 1 fs lag must give the fb edges of no lag
void test_tiny_lag()
{
    ParamFile file = typical_file();
    file.set("pump_idle_a", {1e-6, 1e-6, 1e-6});
    std::vector<std::vector<double>> edges(2);
    for (int run = 0; run < 2; ++run) {
        file.set("ring_lag_s", {run == 0 ? 0.0 : 1e-15});
        LoopParams params = read_params(file, kNeedAll);
        HeldController controller(idle_outputs(2));
        Loop loop(params, controller);
        loop.set_vctrl(0.7);
        loop.set_rst_n(true);
        loop.set_en(true);
        loop.on_fb_rise = [&](double time) { edges[run].push_back(time); };
        loop.run_until(0.3e-6);
    }
    double worst = 0;
    for (size_t k = 0; k < edges[0].size() && k < edges[1].size(); ++k)
        worst = std::max(worst, std::fabs(edges[0][k] - edges[1][k]));
    expect(edges[0].size() == edges[1].size() && edges[0].size() > 10, "the same fb edge count with a 1 fs lag");
    expect(worst < 1e-14, "fb edges within 10 fs of no lag with a 1 fs lag (worst " + std::to_string(worst * 1e15)
                              + " fs)");
}

// fb stays high for the first half of the count, in whole ck2 cycles
void test_fb_high_time()
{
    LoopParams params = linear_ring(0.0);
    const double frequency = 0.7e9 + 1e9 * (0.9 - 0.4);
    for (int ratio = 0; ratio < kRatios; ++ratio) {
        HeldController controller(idle_outputs(ratio));
        Loop loop(params, controller);
        loop.set_vctrl(0.9);
        loop.set_rst_n(true);
        loop.set_en(true);
        std::vector<double> rises, falls;
        bool last = false;
        while (loop.time() < 100e-9) {
            loop.run_until(loop.time() + 5e-12);
            bool fb = loop.inputs().fb;
            if (fb != last)
                (fb ? rises : falls).push_back(loop.time());
            last = fb;
        }
        int half = 2 * (divide_ratio(ratio) / 4);
        bool right = rises.size() > 3 && falls.size() > 3;
        for (size_t k = 0; right && k + 1 < rises.size() && k < falls.size(); ++k)
            right = std::fabs(falls[k] - rises[k] - half / frequency) < 10e-12;
        expect(right, "fb high for " + std::to_string(half) + " ring cycles at ratio code " + std::to_string(ratio));
    }
}

// A ratio that changes just after an fb edge sets the count in progress, and
// one that changes later waits for the next count
void test_ratio_change()
{
    LoopParams params = linear_ring(0.0);
    const double frequency = 0.7e9 + 1e9 * (0.9 - 0.4);
    for (double wait_cycles : {1.0, 6.0}) {
        HeldController controller(idle_outputs(4));
        Loop loop(params, controller);
        loop.set_vctrl(0.9);
        loop.set_rst_n(true);
        loop.set_en(true);
        std::vector<double> rises;
        loop.on_fb_rise = [&](double time) { rises.push_back(time); };
        while (rises.size() < 3)
            loop.run_until(loop.time() + 10e-12);
        loop.run_until(rises.back() + wait_cycles / frequency);
        controller.held().ratio = 0;
        loop.refresh_controller();
        while (rises.size() < 6)
            loop.run_until(loop.time() + 1e-9);

        std::vector<int> counts;
        for (size_t k = 2; k + 1 < rises.size(); ++k)
            counts.push_back(static_cast<int>(std::lround((rises[k + 1] - rises[k]) * frequency)));
        std::vector<int> expected = wait_cycles < 2 ? std::vector<int>{16, 16, 16} : std::vector<int>{24, 16, 16};
        std::ostringstream text;
        for (int count : counts)
            text << " " << count;
        expect(counts == expected, "counts after a change " + std::to_string(static_cast<int>(wait_cycles))
                                       + " ring cycles after fb:" + text.str());
    }
}

// A DN pulse cut by limit with no reference edge delivers the limited charge
void test_limited_pulse()
{
    LoopParams params = linear_ring(0.0);
    ControllerOutputs held = idle_outputs(4);
    held.pump_en = true;
    held.limit = true;
    HeldController controller(held);
    Loop loop(params, controller);
    loop.set_vctrl(0.9);
    loop.set_rst_n(true);
    loop.set_en(true);
    loop.run_until(1e-6);

    double total = params.filter_c1_f + params.filter_c2_f;
    expect_near(loop.vctrl() - 0.9, params.pfd_missing_edge_charge_c / total, 1e-3 * 0.65e-3,
                "vctrl after one limited DN pulse");
    expect(loop.inputs().dnreq, "dnreq stays high with no reference edge");
}

// A reference that stops and returns, with edges skipped in between
void test_reference_control()
{
    LoopParams params = linear_ring(0.0);
    HeldController controller(idle_outputs(4));
    Loop loop(params, controller);
    loop.set_vctrl(0.9);
    loop.set_rst_n(true);
    loop.set_en(true);
    int rises = 0;
    bool last = false;
    auto count = [&](double until) {
        while (loop.time() < until) {
            loop.run_until(std::min(until, loop.time() + 1e-9));
            if (loop.inputs().refclk && !last)
                ++rises;
            last = loop.inputs().refclk;
        }
    };
    loop.start_reference(0.0, 5e-9);
    count(200e-9);
    expect(rises == 10, "ten reference edges in 200 ns, got " + std::to_string(rises));

    loop.skip_reference_edges(300e-9, 2);
    count(400e-9);
    expect(rises == 18, "two of ten edges skipped, got " + std::to_string(rises - 10));

    loop.stop_reference(410e-9);
    count(600e-9);
    expect(rises == 19 && !loop.reference_running(), "no edge after the stop");

    loop.restart_reference(600e-9, 7e-9);
    count(700e-9);
    expect(rises == 24, "five edges after the restart, got " + std::to_string(rises - 19));
}

// The step command pairs the reference with the whole-count fb edge
void test_step_program()
{
    std::string output;
    int status = run_program("step " + cases + "/typical.txt 4 7 0.8866 1e-9 30", output);
    expect(status == 0, "step exits 0");
    std::istringstream lines(output);
    std::string line;
    std::vector<double> errors;
    double vlock = std::nan("");
    while (std::getline(lines, line)) {
        int cycle;
        double error, vctrl;
        if (std::sscanf(line.c_str(), "%d %lf %lf", &cycle, &error, &vctrl) == 3)
            errors.push_back(error);
        std::sscanf(line.c_str(), "vlock_v = %lf", &vlock);
    }
    expect(errors.size() == 30, "one line a reference cycle");
    if (errors.size() == 30) {
        expect_near(errors[0], -1e-9, 1e-12, "first error is the step, fb leading");
        expect(errors[1] < 0 && errors[1] > errors[0], "the first correction shortens the error");
        expect(std::fabs(errors[29]) < 100e-12, "the error settles within 100 ps in 30 cycles");
    }
    expect(vlock > 0.85 && vlock < 0.92, "vlock_v printed near the band 7 lock voltage");

    status = run_program("step " + cases + "/typical.txt 4 7 0.8866 1e-9", output);
    expect(status != 0, "step without a cycle count fails");

    // A small step moves t_fb - t_ref at its comparison by exactly its size
    std::string plain, moved;
    int first = run_program("step " + cases + "/typical.txt 4 7 0.8866 1e-9 60", plain);
    int second = run_program("step " + cases + "/typical.txt 4 7 0.8866 1e-9 60 50e-12 50", moved);
    expect(first == 0 && second == 0, "step exits 0 with and without the small step");
    auto errors_of = [](const std::string& text) {
        std::vector<double> found;
        std::istringstream in(text);
        std::string line;
        int cycle;
        double error, vctrl;
        while (std::getline(in, line))
            if (std::sscanf(line.c_str(), "%d %lf %lf", &cycle, &error, &vctrl) == 3)
                found.push_back(error);
        return found;
    };
    std::vector<double> before = errors_of(plain), after = errors_of(moved);
    expect(before.size() == 60 && after.size() == 60, "sixty lines with and without the small step");
    if (before.size() == 60 && after.size() == 60) {
        bool same = true;
        for (int k = 0; k < 50; ++k)
            same = same && before[k] == after[k];
        expect(same, "the lines before the small step are unchanged");
        expect_near(after[50] - before[50], -50e-12, 0.5e-12, "t_fb - t_ref falls by 50 ps at comparison 50");
        expect(after[51] > after[50], "the loop starts to correct the small step");
    }
    std::string late;
    run_program("step " + cases + "/typical.txt 4 7 0.8866 1e-9 60 -20e-12 0", late);
    std::vector<double> early = errors_of(late);
    expect(early.size() == 60 && !before.empty() && std::fabs(early[0] - before[0] - 20e-12) < 0.01e-12,
           "a small step of -20 ps at comparison 0 moves the first error by +20 ps");
    expect(run_program("step " + cases + "/typical.txt 4 7 0.8866 1e-9 60 50e-12", output) == 2,
           "step with a small step and no cycle fails");
    expect(run_program("step " + cases + "/typical.txt 4 7 0.8866 1e-9 60 50e-12 60", output) == 1,
           "a small step past the last cycle fails");
    expect(run_program("step " + cases + "/typical.txt 4 7 0.8866 1e-9 60 6e-9 10", output) == 1,
           "a small step over a quarter period fails");
    expect(run_program("step " + cases + "/typical.txt 4 7 0.8866 1e-9 60 50ps 10", output) == 1,
           "a garbled small step fails");

    // The loop bench measures the locked band alone
    status = run_program("step " + cases + "/step_band7.txt 4 7 0.8866 1e-9 5", output);
    expect(status == 0 && output.find("0 -1.000000e-09") != std::string::npos, "step runs on band 7 alone");
    status = run_program("step " + cases + "/step_band7.txt 4 6 0.8866 1e-9 5", output);
    expect(status == 2 && output.find("ring_band_6_hz") != std::string::npos, "step in a band not given fails");
    status = run_program("margin " + cases + "/step_band7.txt", output);
    expect(status == 2, "margin refuses a file without every band");
}

// The event loop's answer to a small step after lock must be the impulse-sampled
// loop's, x_n = -step - sum T h((n - m) T) x_m with h the loop's impulse response
void test_step_against_sampled_loop()
{
    const int cycles = 200, from = 120, count = 80;
    const double step = 2e-12, period = 20e-9;
    for (double lag : {0.0, 2e-9}) {
        ParamFile file = typical_file();
        file.set("ring_lag_s", {lag});
        LoopParams params = read_params(file, kStepNeeds, 7);
        std::ostringstream plain, moved;
        command_step(params, 4, 7, 0.8866, 1e-9, cycles, plain);
        command_step(params, 4, 7, 0.8866, 1e-9, cycles, moved, step, from);
        auto rows = [](const std::string& text) {
            std::vector<std::pair<double, double>> found;
            std::istringstream in(text);
            std::string line;
            int cycle;
            double error, vctrl;
            while (std::getline(in, line))
                if (std::sscanf(line.c_str(), "%d %lf %lf", &cycle, &error, &vctrl) == 3)
                    found.emplace_back(error, vctrl);
            return found;
        };
        auto before = rows(plain.str()), after = rows(moved.str());
        expect(before.size() == cycles && after.size() == cycles, "two hundred cycles");
        if (before.size() != cycles || after.size() != cycles)
            continue;

        // Linearise at the locked error and voltage
        double locked = before[from - 1].first, vlock = before[from - 1].second;
        double slope = (params.pfd_charge_c(locked) - params.pfd_charge_c(locked - step)) / step;
        double total = params.filter_c1_f + params.filter_c2_f;
        double scale = slope * params.ring_gain(7, vlock) / (24 * total);
        double zero = params.filter_r_ohm * params.filter_c1_f;
        std::vector<double> taus = {params.filter_r_ohm * params.filter_c1_f * params.filter_c2_f / total};
        if (lag > 0)
            taus.push_back(lag);
        auto response = [&](double t) {
            double h = scale * t + scale * zero;
            for (size_t i = 0; i < taus.size(); ++i) {
                double residue = scale * (taus[i] - zero);
                for (size_t j = 0; j < taus.size(); ++j)
                    if (j != i)
                        residue /= 1 - taus[j] / taus[i];
                h += residue * std::exp(-t / taus[i]) - scale * taus[i];
            }
            return h;
        };
        std::vector<double> linear(count);
        double worst = 0;
        for (int n = 0; n < count; ++n) {
            linear[n] = -step;
            for (int m = 0; m < n; ++m)
                linear[n] -= period * response((n - m) * period) * linear[m];
            double event = after[from + n].first - before[from + n].first;
            worst = std::max(worst, std::fabs(event - linear[n]));
        }
        expect(worst < 0.01 * step, "a 2 ps step follows the sampled loop within 1% over 80 cycles with a lag of "
                                        + std::to_string(lag * 1e9) + " ns (worst " + std::to_string(worst * 1e15)
                                        + " fs)");
        expect(std::fabs(linear[1] / linear[0]) < 0.9, "the sampled loop corrects the step");
    }
}

// Closed-loop transfers against the loop's own sums term by term
void test_transfer_known_answer()
{
    using Complex = std::complex<double>;
    for (double lag : {0.0, 2e-9}) {
        LoopGain gain = test_loop(lag);
        std::string with = lag > 0 ? " with a 2 ns lag" : " without lag";

        // Check the ends of the band
        Transfer low = closed_loop(gain, 1e3);
        expect_near(low.reference / 576, 1, 1e-3, "reference transfer is N^2 far below crossover" + with);
        expect(low.ring < 1e-9, "ring transfer vanishes far below crossover" + with);
        Transfer high = closed_loop(gain, 1e9);
        expect(high.reference < 1e-5, "reference transfer vanishes far above crossover" + with);
        expect_near(high.ring, 1, 1e-3, "ring transfer is one far above crossover" + with);

        for (double offset : {1e5, 2e6, 5e6, 25e6}) {
            double omega = 2 * kPi * offset;
            Complex s(0, omega);
            Complex z = 1.0 / (s * gain.c2_f + 1.0 / (gain.r_ohm + 1.0 / (s * gain.c1_f)));
            Complex loop = written_loop(gain, omega);
            Complex tracked = loop / (1.0 + brute_alias_sum(gain, omega, 100000));
            Complex per_volt = 2 * kPi * gain.ring_gain_hz_per_v / s / (1.0 + s * lag);
            Transfer found = closed_loop(gain, offset);
            std::string at = " at " + std::to_string(offset / 1e6) + " MHz" + with;
            expect_near(found.reference / std::norm(gain.divide * tracked), 1, 1e-4, "reference" + at);
            expect_near(found.current / std::norm(z * per_volt * (1.0 - tracked)), 1, 1e-4, "current" + at);
            expect_near(found.ring / std::norm(1.0 - tracked), 1, 1e-4, "ring" + at);

            // The half-period delay's transfers lie outside that tolerance
            Complex delayed = loop * std::exp(-s * 10e-9);
            double ring_delayed = std::norm(1.0 / (1.0 + delayed));
            if (offset >= 2e6)
                expect(std::fabs(ring_delayed / found.ring - 1) > 0.01, "the delay's ring transfer differs" + at);
        }
    }

    // A doubled slope must show
    LoopGain gain = test_loop(0), doubled = test_loop(0);
    doubled.charge_slope_a *= 2;
    expect(closed_loop(doubled, 1e6).ring < 0.5 * closed_loop(gain, 1e6).ring,
           "twice the slope suppresses the ring further at 1 MHz");

    bool refused = false;
    try {
        closed_loop(gain, 0);
    } catch (const std::invalid_argument&) {
        refused = true;
    }
    expect(refused, "a zero offset is refused");
}

// Figures of the transfer call, against a brute-force alias sum of two million
// terms made apart from the model (numpy)
void test_transfer_program()
{
    std::string output;
    int status = run_program("transfer " + cases + "/transfer.txt 4 7 0.9 1e5 2e6 5e6 25e6", output);
    expect(status == 0, "transfer exits 0");
    std::istringstream lines(output);
    std::string line;
    std::vector<std::array<double, 4>> rows;
    double crossover = std::nan(""), margin = std::nan(""), lag = std::nan(""), ratio = std::nan("");
    while (std::getline(lines, line)) {
        std::array<double, 4> row;
        if (std::sscanf(line.c_str(), "offset %lf reference %lf current %lf ring %lf", &row[0], &row[1], &row[2],
                        &row[3]) == 4)
            rows.push_back(row);
        std::sscanf(line.c_str(), "crossover_hz = %lf", &crossover);
        std::sscanf(line.c_str(), "phase_margin_deg = %lf", &margin);
        std::sscanf(line.c_str(), "ring_lag_s = %lf", &lag);
        std::sscanf(line.c_str(), "detector_gain_ratio = %lf", &ratio);
    }
    expect(rows.size() == 4, "one line an offset");
    const double expected[4][4] = {{1e5, 5.8523746e2, 6.1058887e12, 6.5991028e-5},
                                   {2e6, 6.3536737e2, 6.6279089e12, 7.5813173e-1},
                                   {5e6, 1.4653947e2, 1.5274195e12, 1.4981018},
                                   {25e6, 5.5671954e-1, 5.6055901e9, 1.0605028}};
    for (size_t k = 0; k < rows.size() && k < 4; ++k)
        for (int column = 1; column < 4; ++column)
            expect_near(rows[k][column] / expected[k][column], 1, 1e-5,
                        "transfer column " + std::to_string(column) + " at " + std::to_string(expected[k][0]) + " Hz");
    expect_near(crossover, 2336999.05, 1, "crossover as the brute-force sum gives it");
    expect_near(margin, 60.421, 0.002, "margin as the brute-force sum gives it");
    expect(lag == 0, "ring_lag_s printed");
    expect_near(ratio, 1.0, 1e-9, "detector gain ratio printed");

    // A lag reaches the transfers
    ParamFile file = ParamFile::load(cases + "/transfer.txt");
    file.set("ring_lag_s", {2e-9});
    LoopParams params = read_params(file, kTransferNeeds, 7);
    std::ostringstream lagged;
    expect(command_transfer(params, 4, 7, 0.9, {5e6}, lagged) == 0, "transfer runs with a lag");
    expect(lagged.str().find("ring_lag_s = 2e-09") != std::string::npos, "the lag is printed");
    LoopGain gain = test_loop(2e-9);
    gain.charge_slope_a = 60e-6;
    Transfer with_lag = closed_loop(gain, 5e6);
    double ring = 0;
    for (std::istringstream in(lagged.str()); std::getline(in, line);)
        std::sscanf(line.c_str(), "offset %*f reference %*f current %*f ring %lf", &ring);
    expect_near(ring / with_lag.ring, 1, 1e-6, "the lagged ring transfer as closed_loop gives it");
    expect(std::fabs(ring / expected[2][3] - 1) > 0.01, "the lag moves the ring transfer at 5 MHz");

    // Refusals
    expect(run_program("transfer " + cases + "/transfer.txt 4 7 0.9", output) == 2, "transfer without an offset");
    expect(run_program("transfer " + cases + "/transfer.txt 4 7 0.9 1e6 -5", output) == 1,
           "transfer refuses a negative offset");
    expect(run_program("transfer " + cases + "/transfer.txt 4 7 0.9 1e6 x", output) == 1,
           "transfer refuses a garbled offset");
    status = run_program("transfer " + cases + "/transfer.txt 4 6 0.9 1e6", output);
    expect(status == 2 && output.find("ring_band_6_hz") != std::string::npos, "transfer in a band not given");
    status = run_program("transfer " + cases + "/garbled.txt 4 7 0.9 1e6", output);
    expect(status == 2 && output.find("filter_c1_f") != std::string::npos, "transfer refuses a garbled C1");
    status = run_program("transfer " + cases + "/step_band7.txt 4 7 0.9 1e6", output);
    expect(status == 2 && output.find("pfd_gain_vctrl_v") != std::string::npos, "transfer needs the detector gain");
}

// The searched call runs every cold start and linearises there
void test_searched_program()
{
    std::string output;
    int status = run_program("searched " + cases + "/typical.txt", output);
    expect(status == 0, "searched exits 0");
    std::istringstream lines(output);
    std::string line;
    int ratio_lines = 0, figures = 0;
    double least = 1e9, low = 1e9, high = 0;
    std::map<std::string, double> found;
    std::vector<double> icp_r(kRatios, std::nan(""));
    LoopParams params = load_params(cases + "/typical.txt", kSearchedNeeds);
    while (std::getline(lines, line)) {
        int ratio, divide, band;
        double vlock, kvco, relative, icp, icpr, slope, gain_ratio, statics, crossover, degrees;
        if (std::sscanf(line.c_str(),
                        "searched ratio %d (N = %d): band %d, vlock %lf V, kvco %lf GHz/V, kvco/f %lf /V, icp %lf uA, "
                        "icp r %lf V, slope %lf uA, ratio %lf, static %lf ps, crossover %lf MHz, %lf deg",
                        &ratio, &divide, &band, &vlock, &kvco, &relative, &icp, &icpr, &slope, &gain_ratio, &statics,
                        &crossover, &degrees) == 13) {
            ++ratio_lines;
            least = std::min(least, degrees);
            low = std::min(low, crossover);
            high = std::max(high, crossover);
            if (ratio >= 0 && ratio < kRatios)
                icp_r[ratio] = icpr;
            std::string at = " at ratio code " + std::to_string(ratio);
            expect_near(relative, kvco * 1e9 / (divide * 50e6), 2e-3, "kvco/f printed" + at);
            expect_near(icp * 1e-6, pump_current(params, vlock), 0.01e-6, "Icp printed" + at);
            expect_near(gain_ratio, slope / icp, 1e-3, "slope over Icp printed" + at);

            // Margin of the printed lock, found here again
            LoopGain gain;
            gain.charge_slope_a = detector_slope(params, vlock);
            gain.ring_gain_hz_per_v = params.ring_gain(band, vlock);
            gain.ring_lag_s = params.ring_lag_s;
            gain.divide = divide;
            gain.r_ohm = params.filter_r_ohm;
            gain.c1_f = params.filter_c1_f;
            gain.c2_f = params.filter_c2_f;
            expect_near(degrees, phase_margin(gain).degrees, 0.02, "margin of the printed lock" + at);
            expect(vlock > 0.7 && vlock < 1.0, "lock voltage near the middle of the range" + at);
            continue;
        }
        char name[64];
        double value;
        if (std::sscanf(line.c_str(), "%63s = %lf", name, &value) == 2) {
            ++figures;
            found[name] = value;
        }
    }
    expect(ratio_lines == kRatios, "one line a ratio code, got " + std::to_string(ratio_lines));
    expect(figures == 6, "exactly six figures, got " + std::to_string(figures));
    expect_near(found["margin_searched_deg"], least, 0.006, "margin_searched_deg is the least margin");
    expect_near(found["crossover_low_mhz"], low, 0.0006, "crossover_low_mhz is the least crossover");
    expect_near(found["crossover_high_mhz"], high, 0.0006, "crossover_high_mhz is the greatest crossover");
    expect_near(found["icp_r_v"], icp_r[4], 1e-4, "icp_r_v is taken at ratio code 4");
    expect(found["detector_gain_ratio"] > 1.0 && found["detector_gain_ratio"] < 1.1, "detector gain near 1.07");
    expect(found["kvco_over_f_spread"] >= 1, "Kvco/f spread at least one");

    // A ring that slows as vctrl rises never locks, which fails the call
    ParamFile file = typical_file();
    for (int band = 0; band < kBands; ++band) {
        std::vector<double> hertz = file.numbers("ring_band_" + std::to_string(band) + "_hz");
        std::reverse(hertz.begin(), hertz.end());
        file.set("ring_band_" + std::to_string(band) + "_hz", hertz);
    }
    std::ostringstream slow;
    expect(command_searched(read_params(file, kSearchedNeeds), slow) == 1, "searched fails when a ratio cannot lock");
    expect(slow.str().find("not locked") != std::string::npos, "searched names the ratio that did not lock");

    // A ring at 0.4 of its table reaches 1.2 GHz only past 1.4 V, which fails the call
    ParamFile weak = typical_file();
    for (int band = 0; band < kBands; ++band) {
        std::vector<double> hertz = weak.numbers("ring_band_" + std::to_string(band) + "_hz");
        for (double& value : hertz)
            value *= 0.4;
        weak.set("ring_band_" + std::to_string(band) + "_hz", hertz);
    }
    std::ostringstream outside;
    expect(command_searched(read_params(weak, kSearchedNeeds), outside) == 1,
           "searched fails on a lock outside the control range");
    expect(outside.str().find("outside the control range") != std::string::npos,
           "searched names the lock outside the control range");

    status = run_program("searched " + cases + "/missing_limit.txt", output);
    expect(status == 2 && output.find("pfd_limited_pulse_s") != std::string::npos, "searched refuses a missing limit");
}

// The trace leaves the printed figures as they were
void test_coldstart_trace()
{
    std::string plain, traced;
    std::string path = "/tmp/txpll_trace_" + std::to_string(getpid()) + ".csv";
    int first = run_program("coldstart " + cases + "/typical.txt 2", plain);
    int second = run_program_with("TXPLL_COLDSTART_TRACE=" + path, "coldstart " + cases + "/typical.txt 2", traced);
    expect(first == 0 && second == 0, "coldstart exits 0 with and without the trace");
    expect(plain == traced, "the trace leaves every printed line as it was");

    std::istringstream lines(read_text(path));
    std::string line;
    int rows = 0, locked = 0;
    double last_time = -1, time = 0, vctrl = 0, ring = 0;
    bool rising = true;
    unsigned ratio = 0, band = 0, lock = 0;
    while (std::getline(lines, line)) {
        if (std::sscanf(line.c_str(), "%u,%lf,%lf,%lf,%u,%u", &ratio, &time, &vctrl, &ring, &band, &lock) != 6)
            continue;
        ++rows;
        rising = rising && time > last_time;
        last_time = time;
        locked += lock ? 1 : 0;
    }
    std::remove(path.c_str());
    expect(rows > 2900 && rows < 3100, "one trace row a reference period over 60 us");
    expect(rising, "trace times rise");
    expect(ratio == 2 && locked > 0 && lock == 1, "the trace ends in lock at ratio 2");
    expect_near(ring, 20 * 50e6, 20 * 50e6 * 1e-3, "the last trace row runs at N x 50 MHz");
    expect(run_program_with("TXPLL_COLDSTART_TRACE=/no/such/folder/trace.csv",
                            "coldstart " + cases + "/typical.txt 2", traced) == 1,
           "coldstart fails when the trace cannot be written");
}

void test_program_refusals()
{
    std::string output;
    expect(run_program("check " + cases + "/bad_divider.txt", output) == 1, "check fails on a bad divider");
    expect(output.find("div_cycles_r2") != std::string::npos, "check names div_cycles_r2");

    expect(run_program("check " + cases + "/typical.txt", output) == 0, "check passes the typical case");

    for (const std::string command : {"holdover", "coldstart"}) {
        int status = run_program(command + " " + cases + "/missing_limit.txt", output);
        expect(status != 0 && output.find("pfd_limited_pulse_s") != std::string::npos,
               command + " refuses without pfd_limited_pulse_s");
    }
    expect(run_program("margin " + cases + "/garbled.txt", output) != 0
               && output.find("filter_c1_f") != std::string::npos,
           "margin refuses a garbled C1");
    expect(run_program("margin " + cases + "/bad_strobes.txt", output) == 1, "margin runs the check first");
    expect(run_program("coldstart " + cases + "/typical.txt 7", output) != 0, "coldstart refuses ratio code 7");
}

}  // namespace

int main(int argc, char** argv)
{
    if (argc != 3) {
        std::cerr << "usage: test_model PROGRAM CASES\n";
        return 2;
    }
    program = argv[1];
    cases = argv[2];

    const std::vector<std::pair<std::string, std::function<void()>>> tests = {
        {"filter against its closed form", test_filter_closed_form},
        {"filter with preset", test_filter_preset},
        {"curve", test_curve},
        {"parameter file", test_params_load},
        {"missing and garbled parameters", test_params_missing},
        {"divider and limit check", test_check},
        {"detector charge", test_pair_charge},
        {"100 ppm entry time", test_last_entry},
        {"drift and worst", test_drift_and_worst},
        {"furthest from one by |ln|", test_furthest_from_one},
        {"sampled loop against its alias sum", test_sampled_loop},
        {"phase margin known answer", test_phase_margin},
        {"detector gain", test_detector_gain},
        {"fb edges against the closed form", test_fb_edges},
        {"segment waveform and lag", test_waveform},
        {"fb edges with a ring lag", test_fb_edges_lagged},
        {"ring lag after a vctrl step", test_ring_lag_step},
        {"tiny ring lag", test_tiny_lag},
        {"fb high time", test_fb_high_time},
        {"ratio change", test_ratio_change},
        {"limited pulse", test_limited_pulse},
        {"reference start, skip and stop", test_reference_control},
        {"step program", test_step_program},
        {"small step against the sampled loop", test_step_against_sampled_loop},
        {"program refusals", test_program_refusals},
        {"transfer known answer", test_transfer_known_answer},
        {"transfer program", test_transfer_program},
        {"searched program", test_searched_program},
        {"cold-start trace", test_coldstart_trace},
    };
    int failed_tests = 0;
    for (const auto& test : tests) {
        int before = failures;
        try {
            test.second();
        } catch (const std::exception& error) {
            ++failures;
            std::cout << "    FAIL exception: " << error.what() << "\n";
        }
        bool passed = failures == before;
        failed_tests += passed ? 0 : 1;
        std::cout << (passed ? "pass " : "FAIL ") << test.first << std::endl;
    }
    std::cout << "tests = " << tests.size() << ", checks = " << checks << ", failed = " << failed_tests << "\n";
    return failed_tests == 0 ? 0 : 1;
}
