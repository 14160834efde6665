// Model commands
#include "commands.h"

#include <algorithm>
#include <cmath>
#include <cstdio>
#include <cstdlib>
#include <fstream>
#include <iomanip>
#include <limits>
#include <sstream>
#include <stdexcept>

#include "analysis.h"
#include "controller.h"
#include "loop.h"

namespace txpll {

namespace {

const double kNaN = std::numeric_limits<double>::quiet_NaN();

// Power-up timing of the cold start
constexpr double kReleaseTime = 10e-9;
constexpr double kEnableTime = 200e-9;
constexpr double kColdRun = 60e-6;

// Holdover cases
constexpr double kHoldoverWindow = 20e-6;
constexpr double kAfterReturn = 10e-6;
constexpr double kSettleAfterLock = 2e-6;
const double kOutages[] = {1e-6, 5e-6, 19e-6};
constexpr int kStopPhases = 8;
constexpr int kReturnPhases = 8;

// Control range over which a band counts as able to lock
constexpr double kRangeLow = 0.4;
constexpr double kRangeHigh = 1.4;

std::string format(double value, int digits)
{
    std::ostringstream text;
    text << std::fixed << std::setprecision(digits) << value;
    return text.str();
}

struct Session {
    VerilatedController controller;
    Loop loop;
    explicit Session(const LoopParams& params) : loop(params, controller) {}
};

// Mean ring frequency and vctrl over windows of one reference period
struct Sampler {
    std::vector<double> times, frequencies, vctrls, mean_vctrls;
    std::vector<unsigned> bands, locks;
    double last_time = 0, last_cycles = 0, last_area = 0;

    void start(const Loop& loop)
    {
        last_time = loop.time();
        last_cycles = loop.ring_cycles();
        last_area = loop.vctrl_integral();
    }

    void run(Loop& loop, double until, double window)
    {
        while (loop.time() < until) {
            loop.run_until(std::min(until, loop.time() + window));
            double span = loop.time() - last_time;
            if (span <= 0)
                continue;
            times.push_back(loop.time());
            frequencies.push_back((loop.ring_cycles() - last_cycles) / span);
            vctrls.push_back(loop.vctrl());
            mean_vctrls.push_back((loop.vctrl_integral() - last_area) / span);
            bands.push_back(loop.outputs().band);
            locks.push_back(loop.outputs().lock);
            start(loop);
        }
    }
};

// Release reset, write the ratio, then raise en with the reference running
double power_up(Loop& loop, int ratio)
{
    loop.set_vctrl(0.0);
    loop.set_en(false);
    loop.set_rst_n(false);
    loop.start_reference(0.0, 5e-9);
    loop.run_until(kReleaseTime);
    loop.set_rst_n(true);

    std::uint16_t ctrl = static_cast<std::uint16_t>(1u | (static_cast<unsigned>(ratio) << 1));
    loop.write_register(kRegCtrl, ctrl);
    loop.run_until(kEnableTime);
    std::uint16_t readback = loop.read_register(kRegCtrl);
    if (loop.write_pending() || (readback & 0x3f) != ctrl)
        throw std::runtime_error("CTRL reads back " + std::to_string(readback) + " after writing "
                                 + std::to_string(ctrl));
    loop.set_en(true);
    return loop.time();
}

// Run from power-up until lock has held for 2 us, or return NaN without lock
double lock_up(Loop& loop, int ratio)
{
    double enabled = power_up(loop, ratio);
    while (!loop.outputs().lock && loop.time() < enabled + kColdRun)
        loop.run_until(loop.time() + 0.1e-6);
    if (!loop.outputs().lock)
        return kNaN;
    loop.run_until(loop.time() + kSettleAfterLock);
    return loop.outputs().lock ? loop.time() : kNaN;
}

// One cold start as coldstart runs it, 60 us from en with the search's own band
struct ColdStart {
    Sampler sampler;
    ControllerOutputs state;
    double enabled = 0;
    double entry = kNaN;    // time of the last entry within 100 ppm, NaN if none
    double vctrl_v = 0;
};

ColdStart cold_start(const LoopParams& params, int ratio)
{
    Session session(params);
    Loop& loop = session.loop;
    ColdStart run;
    double target = divide_ratio(ratio) * params.reference_hz;
    run.enabled = power_up(loop, ratio);
    run.sampler.start(loop);
    run.sampler.run(loop, run.enabled + kColdRun, 1 / params.reference_hz);
    run.entry = last_entry_time(run.sampler.times, run.sampler.frequencies, target, 100e-6);
    run.state = loop.outputs();
    run.vctrl_v = loop.vctrl();
    return run;
}

LoopGain loop_gain(const LoopParams& params, int ratio, int band, double vlock_v)
{
    LoopGain gain;
    gain.charge_slope_a = detector_slope(params, vlock_v);
    gain.ring_gain_hz_per_v = params.ring_gain(band, vlock_v);
    gain.ring_lag_s = params.ring_lag_s;
    gain.divide = divide_ratio(ratio);
    gain.r_ohm = params.filter_r_ohm;
    gain.c1_f = params.filter_c1_f;
    gain.c2_f = params.filter_c2_f;
    gain.reference_hz = params.reference_hz;
    return gain;
}

bool passes_check(const LoopParams& params, std::ostream& out)
{
    std::vector<std::string> failures = check_params(params);
    for (const std::string& failure : failures)
        out << "check failed: " << failure << "\n";
    return failures.empty();
}

struct HoldoverCase {
    std::string label;
    int stop_phase = 0;
    double outage = 0;       // 0 for a reference that never returns
    int return_phase = 0;
    bool second_loss = false;
};

double run_holdover_case(const LoopParams& params, int ratio, const HoldoverCase& setup, std::string& note)
{
    Session session(params);
    Loop& loop = session.loop;
    double period = 1 / params.reference_hz;
    if (std::isnan(lock_up(loop, ratio))) {
        note = "no lock before the reference stops";
        return kNaN;
    }

    // Locked frequency over the last ten reference periods
    double start_time = loop.time(), start_cycles = loop.ring_cycles();
    loop.run_until(start_time + 10 * period);
    double locked = (loop.ring_cycles() - start_cycles) / (loop.time() - start_time);

    // Stop the reference, each phase one and an eighth periods later than the last
    double stop = loop.time() + setup.stop_phase * 9 * period / 8;
    loop.stop_reference(stop);
    loop.run_until(stop);
    loop.reset_frequency_span();
    double end = stop + kHoldoverWindow;

    // Keep the excursion of each stretch apart, so that the note shows where the worst lies
    std::vector<std::pair<std::string, double>> parts;
    auto close_part = [&](const std::string& name) {
        parts.emplace_back(name, relative_drift(loop.frequency_min(), loop.frequency_max(), locked));
        loop.reset_frequency_span();
    };

    if (setup.outage > 0) {
        double back = stop + setup.outage + setup.return_phase * period / 8;
        loop.run_until(back);
        close_part("stop");
        loop.start_reference(back, 0.0);
        end = std::max(end, back + kAfterReturn);

        if (setup.second_loss) {
            double again = back + 1e-6;
            loop.stop_reference(again);
            loop.run_until(again);
            close_part("return");
            double back_again = again + 5e-6 + setup.return_phase * period / 8;
            loop.run_until(back_again);
            loop.start_reference(back_again, 0.0);
            end = std::max(end, back_again + kAfterReturn);
            loop.run_until(end);
            close_part("second loss");
        } else {
            loop.run_until(end);
            close_part("return");
        }
    } else {
        loop.run_until(end);
        close_part("stop");
    }

    double drift = 0;
    note.clear();
    for (const auto& part : parts) {
        drift = std::max(drift, part.second);
        note += part.first + " " + format(part.second * 100, 3) + " %, ";
    }
    note += "lock " + std::to_string(loop.outputs().lock) + ", lor " + std::to_string(loop.outputs().lor)
        + ", preset " + std::to_string(loop.outputs().preset);
    return drift;
}

// Margin of a linearised loop, or the reason it has none on its own line
bool margin_or_reason(const LoopGain& gain, Margin& margin, std::ostream& out)
{
    try {
        margin = phase_margin(gain);
    } catch (const std::exception& error) {
        out << error.what() << "\n";
        return false;
    }
    return true;
}

int parse_int(const std::string& text, const std::string& what)
{
    std::size_t used = 0;
    int value = 0;
    try {
        value = std::stoi(text, &used);
    } catch (const std::exception&) {
        used = 0;
    }
    if (used != text.size() || text.empty())
        throw std::invalid_argument("bad " + what + " '" + text + "'");
    return value;
}

double parse_double(const std::string& text, const std::string& what)
{
    std::size_t used = 0;
    double value = 0;
    try {
        value = std::stod(text, &used);
    } catch (const std::exception&) {
        used = 0;
    }
    if (used != text.size() || text.empty() || !std::isfinite(value))
        throw std::invalid_argument("bad " + what + " '" + text + "'");
    return value;
}

}  // namespace

int command_check(const LoopParams& params, std::ostream& out)
{
    for (int code = 0; code < kRatios; ++code) {
        out << "ratio " << code << " (N = " << divide_ratio(code) << "): fb periods";
        for (double cycles : params.div_cycles[code])
            out << " " << cycles;
        out << ", strobes " << params.div_strobes[code] << "\n";
    }
    out << "limited pulse " << format(params.pfd_limited_pulse_s * 1e9, 3) << " ns, charge "
        << format(params.pfd_missing_edge_charge_c * 1e15, 2) << " fC\n";
    std::vector<std::string> failures = check_params(params);
    for (const std::string& failure : failures)
        out << "check failed: " << failure << "\n";
    out << "check_failures = " << failures.size() << "\n";
    return failures.empty() ? 0 : 1;
}

int command_coldstart(const LoopParams& params, const std::vector<int>& ratios, std::ostream& out)
{
    if (!passes_check(params, out))
        return 1;

    // Open the optional trace before the runs, so that a bad path fails at once
    std::ofstream trace;
    const char* trace_path = std::getenv("TXPLL_COLDSTART_TRACE");
    if (trace_path && *trace_path) {
        trace.open(trace_path);
        if (!trace)
            throw std::runtime_error(std::string("cannot write the trace ") + trace_path);
        trace << "# Generated by txpll_model coldstart from " << params.corner << " parameters\n"
              << "ratio,time_us,vctrl_v,ring_hz,band,lock\n";
    }

    std::vector<std::pair<std::string, double>> figures;
    bool failed = false;
    for (int ratio : ratios) {
        double target = divide_ratio(ratio) * params.reference_hz;
        ColdStart run = cold_start(params, ratio);
        const Sampler& sampler = run.sampler;
        double enabled = run.enabled, entry = run.entry;
        if (trace.is_open()) {
            char line[128];
            for (size_t k = 0; k < sampler.times.size(); ++k) {
                std::snprintf(line, sizeof line, "%d,%.6f,%.6f,%.6e,%u,%u\n", ratio,
                              (sampler.times[k] - enabled) * 1e6, sampler.vctrls[k], sampler.frequencies[k],
                              sampler.bands[k], sampler.locks[k]);
                trace << line;
            }
            if (!trace)
                throw std::runtime_error(std::string("cannot write the trace ") + trace_path);
        }
        const ControllerOutputs& state = run.state;

        out << "coldstart ratio " << ratio << " (N = " << divide_ratio(ratio) << "): band " << state.band
            << ", vctrl " << format(run.vctrl_v, 4) << " V, lock " << state.lock << ", cal_fail "
            << state.cal_fail << ", ";
        if (std::isnan(entry)) {
            out << "not within 100 ppm at " << format(kColdRun * 1e6, 0) << " us (last "
                << format((sampler.frequencies.back() / target - 1) * 1e6, 1) << " ppm)\n";
            failed = true;
            continue;
        }
        double microseconds = (entry - enabled) * 1e6;
        out << "cold_start_us_r" << ratio << " = " << format(microseconds, 3) << "\n";
        figures.emplace_back("ratio " + std::to_string(ratio), microseconds);
    }
    if (failed || figures.empty())
        return 1;
    auto worst = worst_of(figures);
    out << "worst at " << worst.first << "\n";
    out << "cold_start_us = " << format(worst.second, 3) << "\n";
    return 0;
}

int command_holdover(const LoopParams& params, std::ostream& out)
{
    if (!passes_check(params, out))
        return 1;

    // Plain stops, outages with the return swept over a period, and a second
    // loss soon after a return
    std::vector<HoldoverCase> cases;
    for (int phase = 0; phase < kStopPhases; ++phase)
        cases.push_back({"stop phase " + std::to_string(phase), phase, 0, 0, false});
    for (double outage : kOutages)
        for (int phase = 0; phase < kReturnPhases; ++phase)
            cases.push_back({"outage " + format(outage * 1e6, 0) + " us return phase " + std::to_string(phase),
                             0, outage, phase, false});
    for (int phase : {0, kReturnPhases / 2})
        cases.push_back({"outage 1 us return phase " + std::to_string(phase) + " second loss",
                         0, 1e-6, phase, true});

    std::vector<std::pair<std::string, double>> figures;
    bool failed = false;
    for (int ratio = 0; ratio < kRatios; ++ratio) {
        for (const HoldoverCase& setup : cases) {
            std::string note;
            double drift = run_holdover_case(params, ratio, setup, note);
            std::string label = "ratio " + std::to_string(ratio) + " " + setup.label;
            if (std::isnan(drift)) {
                out << "holdover " << label << ": " << note << "\n";
                failed = true;
                continue;
            }
            out << "holdover " << label << ": drift " << format(drift * 100, 3) << " %, " << note << "\n";
            figures.emplace_back(label, drift * 100);
        }
        out.flush();
    }
    if (failed)
        return 1;
    auto worst = worst_of(figures);
    out << "worst at " << worst.first << "\n";
    out << "holdover_drift_pct = " << format(worst.second, 4) << "\n";
    return 0;
}

int command_margin(const LoopParams& params, std::ostream& out)
{
    if (!passes_check(params, out))
        return 1;

    out << "ring lag " << format(params.ring_lag_s * 1e9, 3) << " ns\n";
    std::vector<std::pair<std::string, double>> figures;
    bool failed = false;
    for (int ratio = 0; ratio < kRatios; ++ratio) {
        int divide = divide_ratio(ratio);
        double target = divide * params.reference_hz;
        int usable = 0;
        for (int band = 0; band < kBands; ++band) {
            double vlock = locking_voltage(params, band, target, kRangeLow, kRangeHigh);
            if (std::isnan(vlock))
                continue;
            ++usable;
            LoopGain gain = loop_gain(params, ratio, band, vlock);
            std::string label = "ratio " + std::to_string(ratio) + " band " + std::to_string(band);
            out << "margin " << label << ": vlock " << format(vlock, 3) << " V, kvco "
                << format(gain.ring_gain_hz_per_v / 1e9, 3) << " GHz/V, slope "
                << format(gain.charge_slope_a * 1e6, 2) << " uA (" << format(detector_gain_ratio(params, vlock), 3)
                << " Icp), ";
            Margin margin;
            if (!margin_or_reason(gain, margin, out)) {
                failed = true;
                continue;
            }
            out << "crossover " << format(margin.crossover_hz / 1e6, 2) << " MHz, " << format(margin.degrees, 2)
                << " deg\n";
            figures.emplace_back(label, -margin.degrees);
        }
        if (usable == 0) {
            out << "margin ratio " << ratio << ": no band reaches " << format(target / 1e9, 3)
                << " GHz within " << kRangeLow << " to " << kRangeHigh << " V\n";
            failed = true;
        }
    }
    if (failed)
        return 1;
    auto worst = worst_of(figures);
    out << "least margin at " << worst.first << "\n";
    out << "phase_margin_min_deg = " << format(-worst.second, 2) << "\n";
    return 0;
}

int command_searched(const LoopParams& params, std::ostream& out)
{
    if (!passes_check(params, out))
        return 1;

    std::vector<double> margins, crossovers, ratios, kvco_over_f;
    double icp_r = kNaN;
    bool failed = false;
    for (int ratio = 0; ratio < kRatios; ++ratio) {
        int divide = divide_ratio(ratio);
        double target = divide * params.reference_hz;
        ColdStart run = cold_start(params, ratio);
        int band = static_cast<int>(run.state.band);
        out << "searched ratio " << ratio << " (N = " << divide << "): band " << band << ", ";
        if (std::isnan(run.entry) || !run.state.lock) {
            out << "not locked at " << format(kColdRun * 1e6, 0) << " us (lock " << run.state.lock << ", last "
                << format((run.sampler.frequencies.back() / target - 1) * 1e6, 1) << " ppm)\n";
            failed = true;
            continue;
        }

        // Linearise about the mean vctrl of the last reference period
        double vlock = run.sampler.mean_vctrls.back();

        // Refuse a lock that the ring table reaches only by extrapolation past the control range
        if (vlock < kRangeLow || vlock > kRangeHigh) {
            out << "locks at " << format(vlock, 4) << " V, outside the control range " << kRangeLow << " to "
                << kRangeHigh << " V\n";
            failed = true;
            continue;
        }
        LoopGain gain = loop_gain(params, ratio, band, vlock);
        double icp = pump_current(params, vlock);
        double gain_ratio = gain.charge_slope_a / icp;
        double relative = gain.ring_gain_hz_per_v / target;
        out << "vlock " << format(vlock, 4) << " V, kvco " << format(gain.ring_gain_hz_per_v / 1e9, 3)
            << " GHz/V, kvco/f " << format(relative, 3) << " /V, icp " << format(icp * 1e6, 2) << " uA, icp r "
            << format(icp * params.filter_r_ohm, 4) << " V, slope " << format(gain.charge_slope_a * 1e6, 2)
            << " uA, ratio " << format(gain_ratio, 4) << ", static "
            << format(locked_static_phase(params, vlock) * 1e12, 1) << " ps, ";
        Margin margin;
        if (!margin_or_reason(gain, margin, out)) {
            failed = true;
            continue;
        }
        out << "crossover " << format(margin.crossover_hz / 1e6, 3) << " MHz, " << format(margin.degrees, 2)
            << " deg\n";
        margins.push_back(margin.degrees);
        crossovers.push_back(margin.crossover_hz);
        ratios.push_back(gain_ratio);
        kvco_over_f.push_back(relative);
        if (ratio == kRatios - 1)
            icp_r = icp * params.filter_r_ohm;
        out.flush();
    }
    if (failed)
        return 1;

    out << "margin_searched_deg = " << format(*std::min_element(margins.begin(), margins.end()), 2) << "\n";
    out << "crossover_low_mhz = " << format(*std::min_element(crossovers.begin(), crossovers.end()) / 1e6, 3)
        << "\n";
    out << "crossover_high_mhz = " << format(*std::max_element(crossovers.begin(), crossovers.end()) / 1e6, 3)
        << "\n";
    out << "detector_gain_ratio = " << format(ratios[furthest_from_one(ratios)], 4) << "\n";
    out << "kvco_over_f_spread = "
        << format(*std::max_element(kvco_over_f.begin(), kvco_over_f.end())
                  / *std::min_element(kvco_over_f.begin(), kvco_over_f.end()), 4)
        << "\n";
    out << "icp_r_v = " << format(icp_r, 4) << "\n";
    return 0;
}

int command_step(const LoopParams& params, int ratio, int band, double vstart_v, double step_s, int cycles,
                 std::ostream& out, double small_step_s, int small_cycle)
{
    if (ratio < 0 || ratio >= kRatios || band < 0 || band >= kBands || cycles < 1)
        throw std::invalid_argument("step needs a ratio code 0 to 4, a band 0 to 15 and at least one cycle");
    double period = 1 / params.reference_hz;
    bool small = small_cycle >= 0;
    if (small && (small_cycle >= cycles || !(std::fabs(small_step_s) < period / 4)))
        throw std::invalid_argument("the small step needs a comparison index below the cycle count and a step "
                                    "under a quarter of the reference period");

    ControllerOutputs held;
    held.band = static_cast<unsigned>(band);
    held.ratio = static_cast<unsigned>(ratio);
    held.preset = false;
    held.pump_en = false;
    held.limit = false;

    // Find the end of the first whole count with the pump idle
    double whole = kNaN;
    {
        HeldController controller(held);
        Loop loop(params, controller);
        loop.set_vctrl(vstart_v);
        loop.set_rst_n(true);
        loop.set_en(true);
        loop.on_fb_rise = [&](double time) {
            if (loop.fb_edges() == 2)
                whole = time;
        };
        while (std::isnan(whole) && loop.time() < 1e-6)
            loop.run_until(loop.time() + 1e-9);
        if (std::isnan(whole))
            throw std::runtime_error("no whole count within 1 us");
    }

    // Close the loop there, with the reference lagging that edge by the step. The
    // bench's pump_en source ramps over 50 ps ending at that edge, so the pump is
    // taken as enabled at the middle of its ramp.
    HeldController controller(held);
    Loop loop(params, controller);
    loop.set_vctrl(vstart_v);
    loop.set_rst_n(true);
    loop.set_en(true);
    std::vector<double> fb_edges;
    loop.on_fb_rise = [&](double time) { fb_edges.push_back(time); };
    std::vector<Comparison> records;
    loop.on_comparison = [&](const Comparison& record) { records.push_back(record); };
    double first = whole + step_s;
    double enable = whole - 25e-12;
    loop.start_reference(0.0, first + (small && small_cycle == 0 ? small_step_s : 0));

    // Move every reference edge from the small step's comparison on, by starting
    // the reference again a quarter period before that edge
    double restart = small && small_cycle > 0 ? first + (small_cycle - 0.25) * period : kNaN;
    auto enable_pump = [&] {
        loop.run_until(enable);
        controller.held().pump_en = true;
        loop.refresh_controller();
    };
    auto move_reference = [&] {
        loop.run_until(restart);
        loop.restart_reference(restart, 0.25 * period + small_step_s);
    };
    if (restart < enable) {
        move_reference();
        enable_pump();
    } else {
        enable_pump();
        if (!std::isnan(restart))
            move_reference();
    }
    loop.run_until(first + (cycles - 0.5) * period + (small ? small_step_s : 0));

    if (static_cast<int>(records.size()) < cycles)
        throw std::runtime_error("only " + std::to_string(records.size()) + " comparisons in "
                                 + std::to_string(cycles) + " reference cycles");
    if (small) {
        double expected = first + small_cycle * period + small_step_s;
        if (std::fabs(records[small_cycle].ref_time_s - expected) > 1e-15)
            throw std::runtime_error("comparison " + std::to_string(small_cycle)
                                     + " does not hold the moved reference edge");
    }

    // Pair each reference edge with its nearest fb edge, as the transistor bench does
    char line[96];
    for (int cycle = 0; cycle < cycles; ++cycle) {
        double reference = records[cycle].ref_time_s;
        double nearest = fb_edges.front();
        for (double edge : fb_edges)
            if (std::fabs(edge - reference) < std::fabs(nearest - reference))
                nearest = edge;
        std::snprintf(line, sizeof line, "%d %.6e %.6f\n", cycle, nearest - reference, records[cycle].vctrl_v);
        out << line;
    }
    out << "vlock_v = " << format(loop.vctrl(), 5) << "\n";
    return 0;
}

int command_transfer(const LoopParams& params, int ratio, int band, double vlock_v,
                     const std::vector<double>& offsets_hz, std::ostream& out)
{
    if (ratio < 0 || ratio >= kRatios || band < 0 || band >= kBands || offsets_hz.empty())
        throw std::invalid_argument("transfer needs a ratio code 0 to 4, a band 0 to 15 and an offset");

    LoopGain gain = loop_gain(params, ratio, band, vlock_v);
    if (!(gain.ring_gain_hz_per_v > 0))
        throw std::runtime_error("the ring gain must be positive, not " + format(gain.ring_gain_hz_per_v / 1e9, 4)
                                 + " GHz/V");
    double gain_ratio = detector_gain_ratio(params, vlock_v);
    Margin margin = phase_margin(gain);

    out << "transfer ratio " << ratio << " (N = " << gain.divide << ") band " << band << ": vlock "
        << format(vlock_v, 4) << " V, kvco " << format(gain.ring_gain_hz_per_v / 1e9, 4) << " GHz/V, ring lag "
        << format(gain.ring_lag_s * 1e9, 3) << " ns, charge slope " << format(gain.charge_slope_a * 1e6, 2)
        << " uA (" << format(gain_ratio, 4) << " Icp), crossover " << format(margin.crossover_hz / 1e6, 3)
        << " MHz, " << format(margin.degrees, 2) << " deg\n";

    // One line an offset, as squared magnitudes
    char line[160];
    for (double offset : offsets_hz) {
        Transfer found = closed_loop(gain, offset);
        std::snprintf(line, sizeof line, "offset %.9e reference %.9e current %.9e ring %.9e\n", offset,
                      found.reference, found.current, found.ring);
        out << line;
    }
    out << "crossover_hz = " << format(margin.crossover_hz, 1) << "\n";
    out << "phase_margin_deg = " << format(margin.degrees, 3) << "\n";
    out << "charge_slope_a = " << gain.charge_slope_a << "\n";
    out << "detector_gain_ratio = " << format(gain_ratio, 5) << "\n";
    out << "ring_gain_hz_per_v = " << gain.ring_gain_hz_per_v << "\n";
    out << "ring_lag_s = " << gain.ring_lag_s << "\n";
    return 0;
}

int run_model(const std::vector<std::string>& args, std::ostream& out, std::ostream& err)
{
    const char* usage =
        "usage: txpll_model check PARAMS\n"
        "       txpll_model coldstart PARAMS [RATIO]\n"
        "       txpll_model holdover PARAMS\n"
        "       txpll_model margin PARAMS\n"
        "       txpll_model searched PARAMS\n"
        "       txpll_model step PARAMS RATIO BAND VSTART STEP_S CYCLES [SMALL_STEP_S SMALL_CYCLE]\n"
        "       txpll_model transfer PARAMS RATIO BAND VLOCK OFFSET_HZ...\n";
    if (args.size() < 2) {
        err << usage;
        return 2;
    }
    const std::string& command = args[0];
    const std::string& path = args[1];
    try {
        if (command == "check" && args.size() == 2) {
            err << "model: check of " << path << "\n";
            return command_check(load_params(path, kCheckNeeds), out);
        }
        if (command == "coldstart" && args.size() <= 3) {
            std::vector<int> ratios = {0, 1, 2, 3, 4};
            if (args.size() == 3) {
                int ratio = parse_int(args[2], "ratio code");
                if (ratio < 0 || ratio >= kRatios)
                    throw std::invalid_argument("ratio code must be 0 to 4");
                ratios = {ratio};
            }
            err << "model: cold start from " << path << "\n";
            return command_coldstart(load_params(path, kColdstartNeeds), ratios, out);
        }
        if (command == "holdover" && args.size() == 2) {
            err << "model: holdover from " << path << "\n";
            return command_holdover(load_params(path, kHoldoverNeeds), out);
        }
        if (command == "margin" && args.size() == 2) {
            err << "model: phase margin from " << path << "\n";
            return command_margin(load_params(path, kMarginNeeds), out);
        }
        if (command == "searched" && args.size() == 2) {
            err << "model: margin at the searched bands from " << path << "\n";
            return command_searched(load_params(path, kSearchedNeeds), out);
        }
        if (command == "step" && (args.size() == 7 || args.size() == 9)) {
            int ratio = parse_int(args[2], "ratio code");
            int band = parse_int(args[3], "band");
            double vstart = parse_double(args[4], "start voltage");
            double step = parse_double(args[5], "step");
            int cycles = parse_int(args[6], "cycle count");
            double small_step = 0;
            int small_cycle = -1;
            if (args.size() == 9) {
                small_step = parse_double(args[7], "small step");
                small_cycle = parse_int(args[8], "small step cycle");
                if (small_cycle < 0)
                    throw std::invalid_argument("the small step cycle must be 0 or more");
            }
            err << "model: phase step of " << step * 1e12 << " ps from " << path;
            if (small_cycle >= 0)
                err << ", then " << small_step * 1e12 << " ps from comparison " << small_cycle;
            err << "\n";
            if (band < 0 || band >= kBands)
                throw std::invalid_argument("band must be 0 to 15");
            return command_step(load_params(path, kStepNeeds, band), ratio, band, vstart, step, cycles, out,
                                small_step, small_cycle);
        }
        if (command == "transfer" && args.size() >= 6) {
            int ratio = parse_int(args[2], "ratio code");
            int band = parse_int(args[3], "band");
            double vlock = parse_double(args[4], "lock voltage");
            std::vector<double> offsets;
            for (size_t k = 5; k < args.size(); ++k) {
                offsets.push_back(parse_double(args[k], "offset"));
                if (!(offsets.back() > 0))
                    throw std::invalid_argument("offset " + args[k] + " is not positive");
            }
            err << "model: closed-loop transfers at " << offsets.size() << " offsets from " << path << "\n";
            if (band < 0 || band >= kBands)
                throw std::invalid_argument("band must be 0 to 15");
            return command_transfer(load_params(path, kTransferNeeds, band), ratio, band, vlock, offsets, out);
        }
    } catch (const ParamError& error) {
        err << "txpll_model: " << error.what() << "\n";
        return 2;
    } catch (const std::exception& error) {
        err << "txpll_model: " << command << " failed: " << error.what() << "\n";
        return 1;
    }
    err << usage;
    return 2;
}

}  // namespace txpll
