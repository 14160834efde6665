// Loop model tests
#include <array>
#include <cmath>
#include <complex>
#include <cstdio>
#include <fstream>
#include <functional>
#include <iostream>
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
        {"margin", kMarginNeeds}, {"step", kStepNeeds}};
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
        {"filter_r_ohm", "filter_r_ohm 7000 7000"}};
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

    LoopGain gain;
    gain.charge_slope_a = slope;
    gain.ring_gain_hz_per_v = ring;
    gain.divide = divide;
    gain.r_ohm = r;
    gain.c1_f = c1;
    gain.c2_f = c2;
    double best = std::atan((b - 1) / (2 * std::sqrt(b))) * 180 / kPi;

    Margin continuous = phase_margin(gain);
    expect_near(continuous.degrees, best, 0.01, "margin at the optimum crossover");
    expect_near(continuous.crossover_hz, crossover / (2 * kPi), 1, "crossover frequency");

    gain.reference_hz = 50e6;
    Margin sampled = phase_margin(gain);
    expect_near(sampled.degrees, best - crossover * 0.5 / 50e6 * 180 / kPi, 0.01, "margin with the sampling delay");

    gain.charge_slope_a = 2 * slope;
    double doubled = phase_margin(gain).degrees;
    expect(std::fabs(doubled - sampled.degrees) > 2, "twice the gain moves the margin by more than 2 degrees");

    gain.charge_slope_a = -slope;
    expect(phase_margin(gain).degrees < 0, "a swapped sign leaves no margin");
}

void test_charge_slope()
{
    LoopParams params = load_params(cases + "/typical.txt", kNeedAll);
    ParamFile file = typical_file();
    std::vector<double> x = {-50e-12, -10e-12, 0, 10e-12, 50e-12};
    std::vector<double> widths = {-52.2e-12, -10.24e-12, 0.49e-12, 11.39e-12, 54.6e-12};
    double sxy = 0, sxx = 0;
    for (size_t k = 0; k < x.size(); ++k) {
        sxy += x[k] * widths[k] * 60e-6;
        sxx += x[k] * x[k];
    }
    expect_near(charge_slope(params), sxy / sxx, 1e-9, "slope fitted across zero");
    expect(std::fabs(charge_slope(params) - 1.07 * 60e-6) < 0.02 * 60e-6, "slope near 1.07 times 60 uA");

    // A scattered point at zero must not turn the slope round
    file = typical_file();
    file.set("pfd_charge_c", {-3.132e-15, -0.2e-15, -0.9e-15, 0.683e-15, 3.276e-15});
    expect(charge_slope(read_params(file, kNeedAll)) > 50e-6, "a scattered zero point leaves the slope positive");

    file = typical_file();
    file.set("pfd_phase_s", {-1e-9, -0.5e-9, 0, 0.5e-9, 1e-9});
    bool refused = false;
    try {
        charge_slope(read_params(file, kNeedAll));
    } catch (const ParamError&) {
        refused = true;
    }
    expect(refused, "a grid with nothing within 60 ps is refused");

    file = typical_file();
    file.set("pfd_charge_c", {3.276e-15, 0.683e-15, 0.0294e-15, -0.614e-15, -3.132e-15});
    expect(charge_slope(read_params(file, kNeedAll)) < 0, "a swapped table gives a negative slope");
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

    // The loop bench measures the locked band alone
    status = run_program("step " + cases + "/step_band7.txt 4 7 0.8866 1e-9 5", output);
    expect(status == 0 && output.find("0 -1.000000e-09") != std::string::npos, "step runs on band 7 alone");
    status = run_program("step " + cases + "/step_band7.txt 4 6 0.8866 1e-9 5", output);
    expect(status == 2 && output.find("ring_band_6_hz") != std::string::npos, "step in a band not given fails");
    status = run_program("margin " + cases + "/step_band7.txt", output);
    expect(status == 2, "margin refuses a file without every band");
}

// Closed-loop transfers against the loop written out by hand
void test_transfer_known_answer()
{
    using Complex = std::complex<double>;
    LoopGain gain;
    gain.charge_slope_a = 60e-6;
    gain.ring_gain_hz_per_v = 0.9e9;
    gain.divide = 24;
    gain.r_ohm = 7e3;
    gain.c1_f = 45e-12;
    gain.c2_f = 3e-12;
    gain.reference_hz = 50e6;

    // Check the ends of the band
    Transfer low = closed_loop(gain, 1e3);
    expect_near(low.reference / 576, 1, 1e-3, "reference transfer is N^2 far below crossover");
    expect(low.ring < 1e-9, "ring transfer vanishes far below crossover");
    Transfer high = closed_loop(gain, 1e9);
    expect(high.reference < 1e-5, "reference transfer vanishes far above crossover");
    expect_near(high.ring, 1, 1e-3, "ring transfer is one far above crossover");

    // Compare with the loop in its own form at offsets around crossover
    for (double offset : {1e5, 2e6, 5e6, 25e6}) {
        Complex s(0, 2 * kPi * offset);
        Complex z = 1.0 / (s * gain.c2_f + 1.0 / (gain.r_ohm + 1.0 / (s * gain.c1_f)));
        Complex loop = gain.charge_slope_a * z * gain.ring_gain_hz_per_v / (gain.divide * s)
            * std::exp(-s * 0.5 / gain.reference_hz);
        Transfer found = closed_loop(gain, offset);
        std::string at = " at " + std::to_string(offset / 1e6) + " MHz";
        expect_near(found.reference / std::norm(gain.divide * loop / (1.0 + loop)), 1, 0.01, "reference" + at);
        expect_near(found.current / std::norm(z * 2.0 * kPi * gain.ring_gain_hz_per_v / s / (1.0 + loop)), 1,
                    0.01, "current" + at);
        expect_near(found.ring / std::norm(1.0 / (1.0 + loop)), 1, 0.01, "ring" + at);
    }

    // A doubled slope must show
    LoopGain doubled = gain;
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

// Figures of the transfer call, checked against a separate hand computation
void test_transfer_program()
{
    std::string output;
    int status = run_program("transfer " + cases + "/transfer.txt 4 7 0.9 1e5 2e6 5e6 25e6", output);
    expect(status == 0, "transfer exits 0");
    std::istringstream lines(output);
    std::string line;
    std::vector<std::array<double, 4>> rows;
    double crossover = std::nan(""), margin = std::nan("");
    while (std::getline(lines, line)) {
        std::array<double, 4> row;
        if (std::sscanf(line.c_str(), "offset %lf reference %lf current %lf ring %lf", &row[0], &row[1], &row[2],
                        &row[3]) == 4)
            rows.push_back(row);
        std::sscanf(line.c_str(), "crossover_hz = %lf", &crossover);
        std::sscanf(line.c_str(), "phase_margin_deg = %lf", &margin);
    }
    expect(rows.size() == 4, "one line an offset");
    const double expected[4][4] = {{1e5, 5.854844e2, 6.420554e12, 6.939186e-5},
                                   {2e6, 7.775564e2, 8.526860e12, 9.753428e-1},
                                   {5e6, 1.862632e2, 2.042605e12, 2.003398},
                                   {25e6, 4.897676e-1, 5.370903e9, 1.016103}};
    for (size_t k = 0; k < rows.size() && k < 4; ++k)
        for (int column = 1; column < 4; ++column)
            expect_near(rows[k][column] / expected[k][column], 1, 0.01,
                        "transfer column " + std::to_string(column) + " at " + std::to_string(expected[k][0]) + " Hz");

    // Same loop through phase_margin
    LoopGain gain;
    gain.charge_slope_a = 60e-6;
    gain.ring_gain_hz_per_v = 0.9e9;
    gain.divide = 24;
    gain.r_ohm = 7e3;
    gain.c1_f = 45e-12;
    gain.c2_f = 3e-12;
    gain.reference_hz = 50e6;
    Margin known = phase_margin(gain);
    expect_near(crossover, known.crossover_hz, 1, "crossover printed as phase_margin finds it");
    expect_near(margin, known.degrees, 0.01, "margin printed as phase_margin finds it");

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
        {"phase margin known answer", test_phase_margin},
        {"charge slope", test_charge_slope},
        {"fb edges against the closed form", test_fb_edges},
        {"fb high time", test_fb_high_time},
        {"ratio change", test_ratio_change},
        {"limited pulse", test_limited_pulse},
        {"reference start, skip and stop", test_reference_control},
        {"step program", test_step_program},
        {"program refusals", test_program_refusals},
        {"transfer known answer", test_transfer_known_answer},
        {"transfer program", test_transfer_program},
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
        std::cout << (passed ? "pass " : "FAIL ") << test.first << "\n";
    }
    std::cout << "tests = " << tests.size() << ", checks = " << checks << ", failed = " << failed_tests << "\n";
    return failed_tests == 0 ? 0 : 1;
}
