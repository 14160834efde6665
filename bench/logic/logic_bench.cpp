// Controller logic bench
#include "controller.h"
#include "loop.h"
#include "params.h"

#include <algorithm>
#include <cmath>
#include <cstdio>
#include <cstdlib>
#include <functional>
#include <sstream>
#include <string>
#include <vector>

using namespace txpll;

namespace {

constexpr double kRefPeriod = 20e-9;
constexpr double kFbHz = 1 / kRefPeriod;
constexpr double kUs = 1e-6;

// The controller's counts, in fb cycles. The build sets the power-up count to
// the value that it passes to the controller.
#ifndef LOGIC_POWER_UP
#define LOGIC_POWER_UP 128
#endif
constexpr long kPowerUpEdges = LOGIC_POWER_UP;
constexpr long kSearchEdges = 4 * 72;
constexpr long kStartEdges = kPowerUpEdges + kSearchEdges;
constexpr long kTimeoutEdges = 1024;
constexpr long kLockSamples[5] = {384, 342, 308, 280, 256};

// Frequency error that the lock count bounds, 4 / (N (K - 1))
double lock_bound(int ratio_code)
{
    return 4.0 / (2 * (8 + ratio_code) * (kLockSamples[ratio_code] - 1));
}

// Time for a relock after a return, 7.5 us and the lock count
double relock_limit(int ratio_code)
{
    return 7.5 * kUs + kLockSamples[ratio_code] * kRefPeriod;
}

// The filter in the model has no rails, so the pump is cut where it runs out of
// headroom in the transistor pump (0.3 V from either supply)
constexpr double kRailLow = 0.3;
constexpr double kRailHigh = 1.5;

// Pump that runs out of headroom at the rails
// A pulse that pushes vctrl beyond a rail is cut there for the rest of its life,
// reset included, because the model puts a pulse's remaining charge into the reset.
class RailedController : public Controller {
public:
    explicit RailedController(Controller& inner) : inner_(inner) {}

    void attach(const Loop* loop) { loop_ = loop; }

    // Keep the pump idle throughout, so that the ring runs free
    void cut_always(bool cut) { cut_always_ = cut; }

    void evaluate(const ControllerInputs& inputs, double time_s) override
    {
        inner_.evaluate(inputs, time_s);
        outputs_ = inner_.outputs();
        if (cut_always_)
            outputs_.pump_en = false;
        if (loop_ == nullptr)
            return;

        // Note the leading request, and cut its pulse once vctrl passes the rail
        if (!inputs.upreq && !inputs.dnreq) {
            leading_up_ = leading_down_ = cutting_ = false;
        } else if (!leading_up_ && !leading_down_) {
            leading_up_ = inputs.upreq && !inputs.dnreq;
            leading_down_ = inputs.dnreq && !inputs.upreq;
        }
        double vctrl = loop_->vctrl();
        if ((leading_up_ && vctrl >= kRailHigh) || (leading_down_ && vctrl <= kRailLow))
            cutting_ = true;
        if (cutting_)
            outputs_.pump_en = false;
    }

    ControllerOutputs outputs() const override { return outputs_; }
    std::string name() const override { return "railed " + inner_.name(); }

private:
    Controller& inner_;
    const Loop* loop_ = nullptr;
    ControllerOutputs outputs_;
    bool leading_up_ = false, leading_down_ = false;
    bool cutting_ = false;
    bool cut_always_ = false;
};

// Verdicts of every case so far
struct Tally {
    int cases = 0;
    int failures = 0;
};

Tally tally;

// What one case saw at every rising fb edge
struct Watch {
    long fb_edges = 0;
    int lock_rises = 0, lock_falls = 0;
    int lor_rises = 0;
    int preset_rises = 0;
    int pump_rises = 0, pump_falls = 0;
    int cal_fail_edges = 0;
    int search_starts = 0;
    int band_changes_in_preset = 0;
    double first_lock = -1, last_lock_rise = -1;
    long first_lock_edge = -1, lock_rise_edge = -1, longest_lock = 0;
    long first_pump_edge = -1;
    int ratio_changes_in_preset = 0;
    unsigned band_at_ratio_change = 0;
    double first_cal_fail = -1;
    std::vector<double> fb_times;
    ControllerOutputs last;
    bool started = false;
};

class Case {
public:
    Case(const std::string& name, const LoopParams& params)
        : name_(name), params_(params), railed_(rtl_), loop_(params_, railed_)
    {
        railed_.attach(&loop_);
        const char* trace = std::getenv("LOGIC_TRACE");
        trace_ = trace != nullptr && name == trace;
        loop_.on_fb_rise = [this](double time_s) { fb_rise(time_s); };
    }

    Loop& loop() { return loop_; }
    Watch& watch() { return watch_; }
    void cut_pump() { railed_.cut_always(true); }
    double now() const { return loop_.time(); }
    // The controller's own outputs, before the rails cut pump_en
    ControllerOutputs out() const { return rtl_.outputs(); }

    void check(bool ok, const std::string& what)
    {
        if (!ok)
            problems_.push_back(what);
    }

    void note(const std::string& text) { notes_.push_back(text); }

    void run_for(double seconds) { loop_.run_until(loop_.time() + seconds); }

    // Run in steps of 100 ns until the condition holds; false at the limit
    bool run_until(const std::function<bool()>& done, double limit_s)
    {
        double end = loop_.time() + limit_s;
        while (!done()) {
            if (loop_.time() >= end)
                return false;
            loop_.run_until(std::min(end, loop_.time() + 0.1 * kUs));
        }
        return true;
    }

    // Run in steps of 2 ns until the condition holds; false at the limit
    bool run_until_fine(const std::function<bool()>& done, double limit_s)
    {
        double end = loop_.time() + limit_s;
        while (!done()) {
            if (loop_.time() >= end)
                return false;
            loop_.run_until(std::min(end, loop_.time() + 2e-9));
        }
        return true;
    }

    // Run for a number of rising fb edges; false if fb stops
    bool run_edges(long count)
    {
        long end = watch_.fb_edges + count;
        return run_until_fine([this, end] { return watch_.fb_edges >= end; }, count * 100e-9);
    }

    // Write a register at the next reference edges
    bool write(unsigned address, std::uint16_t value)
    {
        loop_.write_register(address, value);
        return run_until([this] { return !loop_.write_pending(); }, 1 * kUs);
    }

    std::uint16_t read(unsigned address) { return loop_.read_register(address); }

    // Average the fb frequency over the last count edges
    double fb_frequency(int count) const
    {
        const std::vector<double>& times = watch_.fb_times;
        if (static_cast<int>(times.size()) <= count)
            return 0;
        return count / (times.back() - times[times.size() - 1 - count]);
    }

    bool finish()
    {
        bool ok = problems_.empty();
        std::ostringstream line;
        line << "case " << name_ << ": " << (ok ? "pass" : "FAIL");
        std::string detail;
        for (const std::string& text : ok ? notes_ : problems_)
            detail += (detail.empty() ? "" : "; ") + text;
        if (!detail.empty())
            line << " (" << detail << ")";
        std::printf("%s\n", line.str().c_str());
        std::fflush(stdout);
        tally.cases++;
        if (!ok)
            tally.failures++;
        return ok;
    }

private:
    void fb_rise(double time_s)
    {
        const ControllerOutputs now = rtl_.outputs();
        Watch& w = watch_;

        if (trace_)
            std::printf("trace %s %.4f us lock %d limit %d pump %d preset %d lor %d cal %d band %u ratio %u "
                        "error %.3f ns vctrl %.4f\n",
                        name_.c_str(), time_s / kUs, now.lock, now.limit, now.pump_en, now.preset, now.lor,
                        now.cal_fail, now.band, now.ratio, loop_.last_phase_error() * 1e9, loop_.vctrl());
        w.fb_edges++;
        w.fb_times.push_back(time_s);
        if (w.fb_times.size() > 4096)
            w.fb_times.erase(w.fb_times.begin(), w.fb_times.begin() + 2048);
        if (w.started) {
            const ControllerOutputs& was = w.last;
            if (now.lock && !was.lock) {
                w.lock_rises++;
                w.last_lock_rise = time_s;
                w.lock_rise_edge = w.fb_edges;
                if (w.first_lock < 0) {
                    w.first_lock = time_s;
                    w.first_lock_edge = w.fb_edges;
                }
            }
            if (now.lock)
                w.longest_lock = std::max(w.longest_lock, w.fb_edges - w.lock_rise_edge);
            if (!now.lock && was.lock)
                w.lock_falls++;
            if (now.lor && !was.lor)
                w.lor_rises++;
            if (now.preset && !was.preset)
                w.preset_rises++;
            if (now.pump_en && !was.pump_en) {
                if (w.pump_rises == 0)
                    w.first_pump_edge = w.fb_edges;
                w.pump_rises++;
            }
            if (now.ratio != was.ratio && now.preset && was.preset) {
                w.ratio_changes_in_preset++;
                w.band_at_ratio_change = was.band;
            }
            if (!now.pump_en && was.pump_en)
                w.pump_falls++;

            // Count a search by its band steps, at least three under one preset
            if (!now.preset || !was.preset)
                w.band_changes_in_preset = 0;
            else if (now.band != was.band && ++w.band_changes_in_preset == 2)
                w.search_starts++;
        }
        if (now.cal_fail) {
            w.cal_fail_edges++;
            if (w.first_cal_fail < 0)
                w.first_cal_fail = time_s;
        }
        w.last = now;
        w.started = true;
    }

    std::string name_;
    LoopParams params_;
    VerilatedController rtl_;
    RailedController railed_;
    Loop loop_;
    Watch watch_;
    std::vector<std::string> problems_, notes_;
    bool trace_ = false;
};

std::string fixed(double value, int digits)
{
    char text[64];
    std::snprintf(text, sizeof text, "%.*f", digits, value);
    return text;
}

std::uint16_t ctrl_word(int ratio_code, bool warm = false, bool band_override = false, bool enable = true)
{
    return static_cast<std::uint16_t>((enable ? 1 : 0) | (ratio_code << 1) | (warm ? 16 : 0)
                                      | (band_override ? 32 : 0));
}

// Start settings, written with the reference running while en holds the fb domain
struct Start {
    int ratio_code = 4;
    double vctrl_v = 0;
    bool warm = false;
    bool band_override = false;
    int band = -1;
    double reference_delay_s = 0;
};

bool power_on(Case& c, const Start& start)
{
    Loop& loop = c.loop();
    loop.set_vctrl(start.vctrl_v);
    loop.set_rst_n(false);
    loop.start_reference(c.now());
    c.run_for(0.1 * kUs);
    loop.set_rst_n(true);
    c.run_for(0.1 * kUs);
    bool written = c.write(kRegCtrl, ctrl_word(start.ratio_code, start.warm, start.band_override));
    if (start.band >= 0)
        written = written && c.write(kRegBand, static_cast<std::uint16_t>(start.band));
    c.check(written, "register writes not taken");
    if (start.reference_delay_s > 0)
        loop.stop_reference(c.now());
    c.run_for(0.1 * kUs);
    loop.set_vctrl(start.vctrl_v);
    loop.set_en(true);
    if (start.reference_delay_s > 0) {
        c.run_for(start.reference_delay_s);
        loop.start_reference(c.now());
    }
    return written;
}

bool wait_lock(Case& c, double limit_s)
{
    return c.run_until([&c] { return c.out().lock; }, limit_s);
}

// Check the flags, filter range and fb frequency of a settled lock
void check_locked(Case& c, int ratio_code, const std::string& when)
{
    const ControllerOutputs& out = c.out();
    c.check(out.lock && out.limit && out.pump_en && !out.preset && !out.lor && !out.cal_fail,
            when + ": flags not those of lock");
    c.check(out.ratio == static_cast<unsigned>(ratio_code), when + ": ratio output " + std::to_string(out.ratio));
    double vctrl = c.loop().vctrl();
    c.check(vctrl > 0.4 && vctrl < 1.4, when + ": vctrl " + fixed(vctrl, 3) + " V outside 0.4 to 1.4 V");
    double error_ppm = (c.fb_frequency(100) / kFbHz - 1) * 1e6;
    c.check(std::fabs(error_ppm) <= 100, when + ": fb off by " + fixed(error_ppm, 1) + " ppm");
    c.check(c.loop().divide_ratio() == 2 * (8 + ratio_code), when + ": divider counts "
            + std::to_string(c.loop().divide_ratio()));
}

// Whether a band can reach the ring frequency of a ratio between the rails
bool band_reaches(const LoopParams& params, int band, int ratio_code, double scale = 1)
{
    double target = 2 * (8 + ratio_code) * kFbHz;
    return scale * params.ring_frequency(band, kRailLow) <= target
        && scale * params.ring_frequency(band, kRailHigh) >= target;
}

// Slowest band that reaches the ratio's target in these parameters, or band 0
int slowest_reaching(const LoopParams& params, int ratio_code)
{
    for (int band = kBands - 1; band > 0; --band)
        if (band_reaches(params, band, ratio_code))
            return band;
    return 0;
}

bool any_band_reaches(const LoopParams& params, int ratio_code, double scale)
{
    for (int band = 0; band < kBands; ++band)
        if (band_reaches(params, band, ratio_code, scale))
            return true;
    return false;
}

// Lock reached by a cold start
struct Locked {
    bool ok = false;
    unsigned band = 0;
    double vctrl_v = 0;
    double lock_s = 0;
};

// Start cold from a discharged filter
Locked cold_start(Case& c, int ratio_code, double limit_s = 40 * kUs)
{
    Locked result;
    Start start;
    start.ratio_code = ratio_code;
    power_on(c, start);
    double enabled = c.now();
    if (!wait_lock(c, limit_s)) {
        c.check(false, "no lock within " + fixed(limit_s / kUs, 0) + " us");
        return result;
    }
    result.lock_s = c.now() - enabled;
    c.run_for(2 * kUs);
    result.ok = c.out().lock;
    result.band = c.out().band;
    result.vctrl_v = c.loop().vctrl();
    return result;
}

// Cases

void case_cold_start(const LoopParams& params, int ratio_code, Locked& locked)
{
    Case c("cold_start_r" + std::to_string(ratio_code), params);
    Locked result = cold_start(c, ratio_code);
    if (result.ok) {
        check_locked(c, ratio_code, "2 us after lock");
        Watch& w = c.watch();
        c.check(w.lor_rises <= 1, "lor rose " + std::to_string(w.lor_rises) + " times");
        c.check(w.pump_rises == 1, "loop closed " + std::to_string(w.pump_rises) + " times");
        c.check(w.cal_fail_edges == 0, "cal_fail seen");
        c.check(w.lock_falls == 0, "lock fell before the hold");
        c.run_for(5 * kUs);
        c.check(c.out().lock && w.lock_falls == 0, "lock not held for 5 us");
        c.note("lock after " + fixed(result.lock_s / kUs, 2) + " us, band " + std::to_string(result.band)
               + ", vctrl " + fixed(result.vctrl_v, 3) + " V");
    }
    locked = result;
    c.finish();
}

void case_warm(const LoopParams& params, const Locked& stored, bool late_reference)
{
    Case c(late_reference ? "warm_late_reference" : "warm_start", params);
    Loop& loop = c.loop();

    // Store the band and set WARM while en holds the fb domain
    loop.set_vctrl(stored.vctrl_v);
    loop.set_rst_n(false);
    loop.start_reference(c.now());
    c.run_for(0.1 * kUs);
    loop.set_rst_n(true);
    c.run_for(0.1 * kUs);
    c.check(c.write(kRegBand, static_cast<std::uint16_t>(stored.band)), "BAND write not taken");
    c.check(c.write(kRegCtrl, ctrl_word(4, true)), "CTRL write not taken");
    if (late_reference)
        loop.stop_reference(c.now());
    c.run_for(0.1 * kUs);
    loop.set_en(true);
    double enabled = c.now();

    // Hold 10 us without the reference
    if (late_reference) {
        c.run_for(10 * kUs);
        const ControllerOutputs& out = c.out();
        c.check(out.preset && !out.pump_en && out.lor && !out.lock && !out.cal_fail,
                "without the reference the loop was not held at preset with lor");
        c.check(c.watch().pump_rises == 0, "loop closed before the reference came");
        loop.start_reference(c.now());
    }
    double reference_on = c.now();
    long reference_edges = c.watch().fb_edges;

    // Close after the power-up count, and within 2 us of a late reference
    bool closed = c.run_until_fine([&c] { return c.out().pump_en; }, late_reference ? 2 * kUs : 20 * kUs);
    c.check(closed, "loop not closed");
    if (closed) {
        double closing = c.now() - reference_on;
        long cycles = c.watch().first_pump_edge;
        c.check(c.out().band == stored.band, "closed at band " + std::to_string(c.out().band));
        c.check(!c.out().preset, "preset high in the closed loop");
        c.check(cycles >= kPowerUpEdges, "closed " + std::to_string(cycles) + " fb cycles after en, before the "
                + "power-up count");
        if (!late_reference)
            c.check(cycles - reference_edges <= kPowerUpEdges + 64, "closed " + std::to_string(cycles)
                    + " fb cycles after en");
        c.note("closed " + fixed(closing / kUs, 2) + " us and " + std::to_string(cycles - reference_edges)
               + " fb cycles after the reference");
    }
    bool locked = wait_lock(c, 10 * kUs);
    c.check(locked, "no lock within 10 us of closing");
    if (locked) {
        c.run_for(2 * kUs);
        check_locked(c, 4, "2 us after lock");
        c.note("lock after " + fixed((c.watch().first_lock - enabled) / kUs, 2) + " us from en");
    }
    c.check(c.watch().search_starts == 0, "a search ran");
    c.check(c.watch().pump_rises == 1, "loop closed " + std::to_string(c.watch().pump_rises) + " times");
    c.finish();
}

void case_late_reference(const LoopParams& params)
{
    Case c("late_reference", params);
    Loop& loop = c.loop();
    loop.set_vctrl(0);
    loop.start_reference(c.now());
    c.run_for(0.1 * kUs);
    loop.set_rst_n(true);
    c.run_for(0.1 * kUs);
    c.check(c.write(kRegCtrl, ctrl_word(2)), "CTRL write not taken");
    loop.stop_reference(c.now());
    c.run_for(0.1 * kUs);
    loop.set_en(true);

    // Watch the first 10 us without a reference
    bool held = true;
    for (int step = 0; step < 100; ++step) {
        c.run_for(0.1 * kUs);
        const ControllerOutputs& out = c.out();
        if (step > 10 && !(out.preset && !out.pump_en && out.lor && !out.cal_fail && out.band == 8))
            held = false;
    }
    c.check(held, "without the reference the loop left preset, band 8 or lor");
    loop.start_reference(c.now());
    double reference_on = c.now();
    bool locked = wait_lock(c, 40 * kUs);
    c.check(locked, "no lock within 40 us of the reference");
    if (locked) {
        c.run_for(2 * kUs);
        check_locked(c, 2, "2 us after lock");
        c.note("lock " + fixed((c.watch().first_lock - reference_on) / kUs, 2) + " us after the reference, band "
               + std::to_string(c.out().band));
    }
    c.check(c.watch().cal_fail_edges == 0, "cal_fail seen");
    c.finish();
}

// Reference stopped in lock and restarted at a phase of the fb period
void case_outage(const LoopParams& params, int ratio_code, double outage_s, double phase, const std::string& name,
                 int skipped_edges = 0)
{
    Case c(name, params);
    Locked locked = cold_start(c, ratio_code);
    if (!locked.ok) {
        c.finish();
        return;
    }
    Loop& loop = c.loop();
    Watch& w = c.watch();
    double locked_hz = loop.ring_frequency();
    unsigned band = c.out().band;
    int preset_before = w.preset_rises;
    int lock_before = w.lock_rises;

    // Stop just after a reference edge
    c.run_until([&loop] { return loop.next_reference_edge() - loop.time() > 0.9 * kRefPeriod; }, kUs);
    double stop = c.now();
    loop.reset_frequency_span();
    if (skipped_edges > 0) {
        loop.skip_reference_edges(stop, skipped_edges);
    } else {
        loop.stop_reference(stop);
    }
    int pump_falls = w.pump_falls, lor_rises = w.lor_rises;
    if (skipped_edges > 0) {
        c.run_for((skipped_edges + 3) * kRefPeriod);
        c.check(w.pump_falls > pump_falls && w.lor_rises > lor_rises, "the gate did not act on the missing edge");
    } else {
        c.run_for(1 * kUs);
        const ControllerOutputs& out = c.out();
        c.check(!out.pump_en && !out.preset && !out.lock && out.lor,
                "1 us into the outage: pump_en, preset or lock high, or lor low");
    }
    bool preset_seen = false;
    while (skipped_edges == 0 && c.now() < stop + outage_s) {
        c.run_for(std::min(0.1 * kUs, stop + outage_s - c.now()));
        preset_seen = preset_seen || c.out().preset || c.out().pump_en;
    }
    c.check(!preset_seen, "preset or pump_en high during the outage");

    // Restart at the given phase after the last fb edge
    double restart = c.now();
    if (skipped_edges == 0) {
        double fb_edge = loop.last_fb_edge();
        double period = loop.fb_period();
        double first = fb_edge + phase * period;
        while (first < restart)
            first += period;
        loop.start_reference(restart, first - restart);
    }
    bool relocked = c.run_until([&c, &w, lock_before] { return c.out().lock && w.lock_rises > lock_before; },
                                relock_limit(ratio_code));
    c.check(relocked, "no lock within " + fixed(relock_limit(ratio_code) / kUs, 2) + " us of the return");
    if (relocked)
        c.run_for(2 * kUs);
    double low = (loop.frequency_min() / locked_hz - 1) * 100;
    double high = (loop.frequency_max() / locked_hz - 1) * 100;
    c.check(low >= -2 && high <= 2, "ring moved " + fixed(low, 2) + " to +" + fixed(high, 2) + " %");
    c.check(w.preset_rises == preset_before, "preset rose");
    c.check(c.out().band == band, "band changed to " + std::to_string(c.out().band));
    c.check(w.cal_fail_edges == 0, "cal_fail seen");
    if (relocked) {
        check_locked(c, ratio_code, "2 us after the return");
        c.note("relock " + fixed((w.last_lock_rise - restart) / kUs, 2) + " us after the return, ring "
               + fixed(low, 3) + " to +" + fixed(high, 3) + " %");
    }
    c.finish();
}

// A second outage 1 us after the reference returns, while the loop is still reacquiring
void case_second_loss(const LoopParams& params)
{
    Case c("second_loss_after_return", params);
    Locked locked = cold_start(c, 4);
    if (!locked.ok) {
        c.finish();
        return;
    }
    Loop& loop = c.loop();
    Watch& w = c.watch();
    double locked_hz = loop.ring_frequency();
    int preset_before = w.preset_rises, lock_before = w.lock_rises;
    loop.reset_frequency_span();

    loop.stop_reference(c.now());
    c.run_for(5 * kUs);
    int pump_rises = w.pump_rises;
    loop.start_reference(c.now(), 0.4 * kRefPeriod);
    c.run_for(1 * kUs);
    c.check(!c.out().lock && c.out().limit && !c.out().lor && w.pump_rises > pump_rises,
            "not reacquiring with limit high 1 us after the return");

    // Check that the pump stays idle over the second microsecond of the second loss
    loop.stop_reference(c.now());
    c.run_for(1 * kUs);
    pump_rises = w.pump_rises;
    c.run_for(1 * kUs);
    c.check(w.pump_rises == pump_rises && !c.out().pump_en && c.out().lor, "the second loss did not idle the pump");
    c.run_for(3 * kUs);
    double restart = c.now();
    loop.start_reference(restart, 0.8 * kRefPeriod);
    bool relocked = c.run_until([&c, &w, lock_before] { return c.out().lock && w.lock_rises > lock_before; },
                                relock_limit(4));
    c.check(relocked, "no lock within " + fixed(relock_limit(4) / kUs, 2) + " us of the second return");
    if (relocked) {
        c.run_for(2 * kUs);
        check_locked(c, 4, "2 us after relock");
    }
    double low = (loop.frequency_min() / locked_hz - 1) * 100;
    double high = (loop.frequency_max() / locked_hz - 1) * 100;
    c.check(low >= -2 && high <= 2, "ring moved " + fixed(low, 2) + " to +" + fixed(high, 2) + " %");
    c.check(w.preset_rises == preset_before, "preset rose");
    c.note("ring " + fixed(low, 3) + " to +" + fixed(high, 3) + " %");
    c.finish();
}

// Pump pacing after a return at N = 16, where the alignment leaves the widest residue
void case_pacing(const LoopParams& params, double phase, const std::string& name)
{
    Case c(name, params);
    Locked locked = cold_start(c, 0);
    if (!locked.ok) {
        c.finish();
        return;
    }
    Loop& loop = c.loop();
    Watch& w = c.watch();
    double locked_hz = loop.ring_frequency();
    int lock_before = w.lock_rises;
    loop.reset_frequency_span();

    loop.stop_reference(c.now());
    c.run_for(5 * kUs);
    double restart = c.now();
    loop.start_reference(restart, phase * kRefPeriod);

    // Note pump_en at every fb edge until lock
    std::vector<bool> pump;
    while (c.now() < restart + relock_limit(0) && !(c.out().lock && w.lock_rises > lock_before)) {
        long edges = w.fb_edges;
        loop.run_until(w.fb_times.back() + 1.5 * kRefPeriod);
        if (w.fb_edges > edges)
            pump.push_back(c.out().pump_en);
    }
    bool relocked = c.out().lock && w.lock_rises > lock_before;
    c.check(relocked, "no lock within " + fixed(relock_limit(0) / kUs, 2) + " us of the return");

    // Split the record into single-cycle windows and the closed run that ends it
    std::vector<std::size_t> windows;
    std::size_t closed = pump.size();
    for (std::size_t i = 0; i < pump.size(); ++i) {
        if (!pump[i] || (i > 0 && pump[i - 1]))
            continue;
        std::size_t end = i;
        while (end < pump.size() && pump[end])
            ++end;
        if (end - i > 1) {
            closed = i;
            break;
        }
        windows.push_back(i);
    }
    c.check(!windows.empty(), "no single-cycle window before the loop closed");
    c.check(windows.size() <= 4, std::to_string(windows.size()) + " windows before the loop closed");
    for (std::size_t k = 1; k < windows.size(); ++k)
        c.check(windows[k] - windows[k - 1] == 33, "windows " + std::to_string(windows[k] - windows[k - 1])
                + " cycles apart, not 33");
    bool held = closed < pump.size();
    for (std::size_t i = closed; i < pump.size(); ++i)
        held = held && pump[i];
    c.check(held, "pump not held on from the closing to lock");
    if (!windows.empty() && held)
        c.check(closed > windows.back() && closed - windows.back() <= 33, "loop closed "
                + std::to_string(closed - windows.back()) + " cycles after the last window");

    if (relocked) {
        c.run_for(2 * kUs);
        check_locked(c, 0, "2 us after relock");
    }
    double low = (loop.frequency_min() / locked_hz - 1) * 100;
    double high = (loop.frequency_max() / locked_hz - 1) * 100;
    c.check(low >= -2 && high <= 2, "ring moved " + fixed(low, 2) + " to +" + fixed(high, 2) + " %");
    c.note(std::to_string(windows.size()) + " windows, closed " + std::to_string(closed) + " cycles after the return"
           + ", ring " + fixed(low, 3) + " to +" + fixed(high, 3) + " %");
    c.finish();
}

// Reference lost while the loop acquires, before the gate is armed
void case_loss_in_acquire(const LoopParams& params)
{
    Case c("loss_during_acquire", params);
    Start start;
    start.ratio_code = 2;
    power_on(c, start);
    Loop& loop = c.loop();
    Watch& w = c.watch();
    bool closed = c.run_until([&c] { return c.out().pump_en; }, 20 * kUs);
    c.check(closed, "loop not closed");
    c.run_for(0.3 * kUs);
    c.check(!c.out().lock, "locked 0.3 us after closing");
    loop.stop_reference(c.now());
    c.run_for(5 * kUs);
    c.check(c.out().lor && !c.out().pump_en && c.out().preset, "not waiting for the reference at preset 5 us "
            "after the loss");
    int searches = w.search_starts;
    loop.start_reference(c.now(), 0.3 * kRefPeriod);
    double restart = c.now();
    bool locked = wait_lock(c, 40 * kUs);
    c.check(locked, "no lock within 40 us of the return");
    c.check(w.search_starts > searches, "no search after the return");
    c.check(w.cal_fail_edges == 0, "cal_fail seen");
    if (locked) {
        c.run_for(2 * kUs);
        check_locked(c, 2, "2 us after lock");
        c.note("lock " + fixed((w.first_lock - restart) / kUs, 2) + " us after the return, " + std::to_string(w.search_starts)
               + " searches");
    }
    c.finish();
}

void case_enable_cycle(const LoopParams& params)
{
    Case c("en_low_in_lock", params);
    Locked locked = cold_start(c, 1);
    if (!locked.ok) {
        c.finish();
        return;
    }
    Loop& loop = c.loop();
    Watch& w = c.watch();
    c.check(c.write(kRegBand, 5), "BAND write not taken");
    std::uint16_t ctrl = c.read(kRegCtrl), band = c.read(kRegBand);

    loop.set_en(false);
    const ControllerOutputs& out = c.out();
    c.check(!out.lock && !out.pump_en && out.preset && !out.limit && !out.lor && !out.cal_fail && out.band == 8,
            "en low did not give the reset state at once");
    c.run_for(2 * kUs);
    c.check(!c.out().lock && c.out().preset && !c.out().pump_en, "reset state not held while en is low");
    c.check(c.read(kRegCtrl) == ctrl && c.read(kRegBand) == band, "registers changed while en was low");
    c.check(c.out().ratio == 1, "ratio output not the register's while en is low");

    int pump_before = w.pump_rises;
    loop.set_en(true);
    double enabled = c.now();
    long edges = w.fb_edges;
    bool closed = c.run_until([&c] { return c.out().pump_en; }, 40 * kUs);
    c.check(closed, "loop not closed again");
    if (closed)
        c.check(w.fb_edges - edges >= kStartEdges, "closed " + std::to_string(w.fb_edges - edges)
                + " fb cycles after en, too soon for power-up and search");
    c.check(w.search_starts >= 1, "no search after en rose");
    bool relocked = c.run_until([&c, &w, pump_before] { return c.out().lock && w.pump_rises > pump_before; },
                                40 * kUs);
    c.check(relocked, "no lock after en rose");
    if (relocked) {
        c.run_for(2 * kUs);
        check_locked(c, 1, "2 us after relock");
        c.note("relock " + fixed((c.now() - 2 * kUs - enabled) / kUs, 2) + " us after en");
    }
    c.finish();
}

void case_warm_unusable(const LoopParams& params)
{
    Case c("warm_band14_n24", params);
    c.check(!band_reaches(params, 14, 4), "band 14 reaches N = 24 in these parameters, so the case cannot test a timeout");
    Start start;
    start.ratio_code = 4;
    start.warm = true;
    start.band = 14;
    start.vctrl_v = params.vmid_v;
    Loop& loop = c.loop();
    loop.set_vctrl(start.vctrl_v);
    loop.start_reference(c.now());
    c.run_for(0.1 * kUs);
    loop.set_rst_n(true);
    c.run_for(0.1 * kUs);
    c.check(c.write(kRegBand, 14), "BAND write not taken");
    c.check(c.write(kRegCtrl, ctrl_word(4, true)), "CTRL write not taken");
    loop.set_en(true);
    double enabled = c.now();
    long edges = c.watch().fb_edges;
    bool closed = c.run_until_fine([&c] { return c.out().pump_en; }, 20 * kUs);
    c.check(closed && c.out().band == 14, "warm start did not close at band 14");
    c.check(c.watch().first_pump_edge - edges >= kPowerUpEdges, "warm start closed before the power-up count");
    bool locked = wait_lock(c, 80 * kUs);
    Watch& w = c.watch();
    c.check(locked, "no lock within 80 us");
    c.check(w.search_starts >= 1, "no search after the timeout");
    c.check(w.cal_fail_edges == 0, "cal_fail seen");
    if (locked) {
        c.check(c.out().band != 14, "locked at band 14");
        c.check(w.first_lock_edge - edges > kPowerUpEdges + kTimeoutEdges, "locked before the timeout");
        c.run_for(2 * kUs);
        check_locked(c, 4, "2 us after lock");
        c.note("lock at band " + std::to_string(c.out().band) + " after " + fixed((w.first_lock - enabled) / kUs, 2)
               + " us");
    }
    c.finish();
}

// Calibration that cannot succeed, the ring scaled until no band reaches the target
void case_cal_fail(const LoopParams& params, double scale, const std::string& name, int ratio_code)
{
    Case c(name, params);
    c.check(!any_band_reaches(params, ratio_code, scale), "a band reaches the target with the ring scaled by "
            + fixed(scale, 2));
    c.loop().set_ring_scale(scale);
    Start start;
    start.ratio_code = ratio_code;
    power_on(c, start);
    Watch& w = c.watch();
    bool failed = c.run_until([&c] { return c.out().cal_fail; }, 250 * kUs);
    c.check(failed, "no cal_fail within 250 us");
    c.check(w.lock_rises == 0, "lock declared");
    c.check(w.pump_rises == 2, "loop closed " + std::to_string(w.pump_rises) + " times before cal_fail");
    c.check(w.search_starts == 2, std::to_string(w.search_starts) + " searches before cal_fail");
    if (failed) {
        bool held = true;
        for (int step = 0; step < 100; ++step) {
            c.run_for(0.1 * kUs);
            const ControllerOutputs& out = c.out();
            held = held && out.cal_fail && out.preset && !out.pump_en && !out.lock;
        }
        c.check(held, "cal_fail, preset or pump idle not held for 10 us");
        c.note("cal_fail at " + fixed(w.first_cal_fail / kUs, 2) + " us, ring at "
               + fixed(c.loop().ring_frequency() / 1e9, 3) + " GHz");
    }
    c.finish();
}

// Ring held at a rail a fraction off the target, which must end in cal_fail with at
// most the given number of brief locks, none held for a whole timeout
void case_offset(const LoopParams& params, int ratio_code, double offset, const std::string& name, int max_locks = 0)
{
    int n = 2 * (8 + ratio_code);
    double target = n / kRefPeriod;
    bool slow = offset < 0;
    int band = slow ? 0 : 15;
    double rail = slow ? kRailHigh : kRailLow;
    double scale = target * (1 + offset) / params.ring_frequency(band, rail);
    Case c(name, params);
    c.loop().set_ring_scale(scale);
    Start start;
    start.ratio_code = ratio_code;
    power_on(c, start);
    Watch& w = c.watch();
    double stop = c.now() + 250 * kUs;
    double error_sum = 0;
    long samples = 0;
    while (c.now() < stop && !c.out().cal_fail) {
        c.run_for(0.1 * kUs);

        // Trim the ring at the rail, where pulses that overshoot it leave vctrl a little beyond
        bool at_rail = c.out().pump_en && std::fabs(c.loop().vctrl() - rail) < 0.05;
        if (at_rail)
            c.loop().set_ring_scale(target * (1 + offset) / params.ring_frequency(band, c.loop().vctrl()));
        if (at_rail) {
            error_sum += c.loop().ring_frequency() / target - 1;
            samples++;
        }
    }
    c.check(w.lock_rises <= max_locks, "lock declared " + std::to_string(w.lock_rises) + " times");
    c.check(w.longest_lock < kTimeoutEdges, "lock held " + std::to_string(w.longest_lock) + " fb cycles");
    c.check(c.out().cal_fail, "no cal_fail within 250 us");
    c.check(samples > 0, "the ring never reached the rail");
    if (samples > 0)
        c.note("ring off by " + fixed(error_sum / samples * 100, 4) + " % at the rail, " + std::to_string(w.lock_rises)
               + " locks, longest " + std::to_string(w.longest_lock) + " fb cycles, cal_fail at "
               + fixed(w.first_cal_fail / kUs, 2) + " us");
    c.finish();
}

// Ratio written in the middle of search step k (3 = b3)
// The step is found from STATUS's state and the band output's lowest set bit, the
// bit on trial, so the write lands in that step at any power-up count.
void case_ratio_in_search(const LoopParams& params, int bit)
{
    Case c("ratio_during_search_b" + std::to_string(bit), params);
    Start start;
    start.ratio_code = 0;
    power_on(c, start);
    Watch& w = c.watch();
    unsigned trial = 1u << bit;
    bool found = c.run_until_fine([&c, trial] {
        unsigned state = (c.read(kRegStatus) >> 4) & 15u;
        return state == 3 && c.out().preset && (c.out().band & (2 * trial - 1)) == trial;
    }, 40 * kUs);
    c.check(found, "search never tried b" + std::to_string(bit));
    c.run_edges(24);
    c.check(c.out().preset && !c.out().pump_en, "not searching at the write");
    c.check(c.write(kRegCtrl, ctrl_word(4)), "CTRL write not taken");
    double written = c.now();
    long edges = w.fb_edges;
    c.run_until([&w] { return w.ratio_changes_in_preset > 0; }, 1 * kUs);
    unsigned landed = w.band_at_ratio_change;
    c.check(w.ratio_changes_in_preset == 1 && (landed & (2 * trial - 1)) == trial,
            "the write landed at band " + std::to_string(landed) + ", not in step b" + std::to_string(bit));
    bool closed = c.run_until([&c] { return c.out().pump_en; }, 40 * kUs);
    c.check(closed, "loop not closed after the write");
    if (closed)
        c.check(w.fb_edges - edges >= kStartEdges, "closed " + std::to_string(w.fb_edges - edges)
                + " fb cycles after the write, so the search did not restart");
    bool locked = wait_lock(c, 40 * kUs);
    c.check(locked, "no lock after the write");
    if (locked) {
        c.run_for(2 * kUs);
        check_locked(c, 4, "2 us after lock");
        c.note("lock at band " + std::to_string(c.out().band) + " " + fixed((w.first_lock - written) / kUs, 2)
               + " us after the write");
    }
    c.check(w.cal_fail_edges == 0, "cal_fail seen");
    c.finish();
}

void case_ratio_in_lock(const LoopParams& params)
{
    Case c("ratio_while_locked", params);
    Locked locked = cold_start(c, 0);
    if (!locked.ok) {
        c.finish();
        return;
    }
    Watch& w = c.watch();
    int lock_before = w.lock_rises, preset_before = w.preset_rises;
    c.check(c.write(kRegCtrl, ctrl_word(3)), "CTRL write not taken");
    bool dropped = c.run_until([&c] { return !c.out().lock && c.out().preset; }, 1 * kUs);
    c.check(dropped, "lock held or preset low 1 us after the write");
    c.check(w.preset_rises > preset_before || c.out().preset, "no restart from preset");
    bool relocked = c.run_until([&c, &w, lock_before] { return c.out().lock && w.lock_rises > lock_before; },
                                40 * kUs);
    c.check(relocked, "no lock at the new ratio");
    if (relocked) {
        c.run_for(2 * kUs);
        check_locked(c, 3, "2 us after relock");
        c.note("relock at band " + std::to_string(c.out().band));
    }
    c.finish();
}

void case_refused_ratio(const LoopParams& params, int code)
{
    Case c("refused_ratio_" + std::to_string(code), params);
    Locked locked = cold_start(c, 2);
    if (!locked.ok) {
        c.finish();
        return;
    }
    Watch& w = c.watch();
    std::uint16_t ctrl = c.read(kRegCtrl);
    int falls = w.lock_falls;
    // Flip every other field too, so that a partial write shows
    c.check(c.write(kRegCtrl, static_cast<std::uint16_t>(ctrl_word(code, true, true, false) | 0xffc0u)),
            "CTRL write not taken");
    c.run_for(3 * kUs);
    c.check(c.read(kRegCtrl) == ctrl, "CTRL changed to " + std::to_string(c.read(kRegCtrl)));
    c.check(w.lock_falls == falls && c.out().lock, "lock fell");
    c.check(c.out().ratio == 2 && c.loop().divide_ratio() == 20, "ratio output changed");
    check_locked(c, 2, "3 us after the write");
    c.finish();
}

void case_register_limits(const LoopParams& params)
{
    Case c("register_limits", params);
    Locked locked = cold_start(c, 2);
    if (!locked.ok) {
        c.finish();
        return;
    }
    Watch& w = c.watch();
    int falls = w.lock_falls;

    // BAND takes 0 to 15 and ignores the bits above
    c.check(c.write(kRegBand, 0xffff) && c.read(kRegBand) == 15, "BAND 0xffff did not read 15");
    c.check(c.write(kRegBand, 0xfff0) && c.read(kRegBand) == 0, "BAND 0xfff0 did not read 0");
    c.check(c.write(kRegBand, 0x000f) && c.read(kRegBand) == 15, "BAND 15 did not read back");

    // CTRL ignores the bits above its fields, and the same ratio restarts nothing
    c.check(c.write(kRegCtrl, static_cast<std::uint16_t>(0xffc0u | ctrl_word(2))) && c.read(kRegCtrl) == ctrl_word(2),
            "CTRL with the upper bits set did not read back its fields");

    // STATUS and address 3 take no writes
    std::uint16_t status = c.read(kRegStatus);
    c.check(c.write(kRegStatus, 0xffff) && c.write(3, 0xffff), "writes not taken");
    c.check(c.read(kRegCtrl) == ctrl_word(2) && c.read(kRegBand) == 15, "a write to STATUS or 3 changed a register");
    c.check(c.read(3) == 0, "address 3 did not read 0");
    c.run_for(1 * kUs);
    status = c.read(kRegStatus);
    unsigned band = c.out().band;
    std::uint16_t expected = static_cast<std::uint16_t>(1 | (1 << 3) | (5 << 4) | (band << 8));
    c.check(status == expected, "STATUS read " + std::to_string(status) + ", expected " + std::to_string(expected));
    c.check(w.lock_falls == falls && c.out().lock, "lock fell");

    // WARM and the band override take effect only at a start
    c.check(c.write(kRegCtrl, ctrl_word(2, true, true)) && c.read(kRegCtrl) == ctrl_word(2, true, true),
            "CTRL with WARM and override did not read back");
    c.run_for(2 * kUs);
    c.check(w.lock_falls == falls && c.out().lock && c.out().band == band, "WARM or override disturbed the lock");

    // enable low idles the loop, high starts it again from power-up
    c.check(c.write(kRegCtrl, ctrl_word(2, false, false, false)), "CTRL write not taken");
    bool idle = c.run_until([&c] { return c.out().preset && !c.out().pump_en && !c.out().lock; }, 1 * kUs);
    c.check(idle, "enable low did not idle the loop within 1 us");
    c.run_for(2 * kUs);
    c.check(c.out().preset && !c.out().pump_en && !c.out().lock && !c.out().cal_fail, "idle state not held");
    int lock_before = w.lock_rises;
    c.check(c.write(kRegCtrl, ctrl_word(2)), "CTRL write not taken");
    bool relocked = c.run_until([&c, &w, lock_before] { return c.out().lock && w.lock_rises > lock_before; },
                                40 * kUs);
    c.check(relocked, "no lock after enable rose");
    c.check(w.search_starts >= 2, "no search after enable rose");
    if (relocked) {
        c.run_for(2 * kUs);
        check_locked(c, 2, "2 us after relock");
    }
    c.finish();
}

// Band override: the search is skipped and the loop closes at the BAND code
void case_override(const LoopParams& params, int ratio_code, int band, bool expect_lock, const std::string& name)
{
    Case c(name, params);
    c.check(band_reaches(params, band, ratio_code) == expect_lock, "band " + std::to_string(band)
            + (expect_lock ? " cannot reach" : " reaches") + " the target in these parameters");
    Start start;
    start.ratio_code = ratio_code;
    start.band_override = true;
    start.band = band;
    start.vctrl_v = params.vmid_v;
    power_on(c, start);
    Watch& w = c.watch();
    bool closed = c.run_until_fine([&c] { return c.out().pump_en; }, 20 * kUs);
    c.check(closed && c.out().band == static_cast<unsigned>(band), "did not close at band " + std::to_string(band));
    c.check(w.first_pump_edge >= kPowerUpEdges, "closed before the power-up count");
    if (expect_lock) {
        bool locked = wait_lock(c, 20 * kUs);
        c.check(locked, "no lock within 20 us");
        if (locked) {
            c.run_for(2 * kUs);
            check_locked(c, ratio_code, "2 us after lock");
        }
    } else {
        bool failed = c.run_until([&c] { return c.out().cal_fail; }, 250 * kUs);
        c.check(failed, "no cal_fail within 250 us");
        c.check(w.lock_rises == 0, "lock declared");
        c.check(w.pump_rises == 2, "loop closed " + std::to_string(w.pump_rises) + " times");
    }
    c.check(w.search_starts == 0, "a search ran");
    c.finish();
}

// The lock count against its bound. The bench keeps the pump idle so that the ring runs
// free a fixed fraction off the target, and places the reference so that the phase error
// enters the lock window at once. Under the bound lock must come in this first closing,
// above it never before the timeout restarts the loop.
void case_lock_window(const LoopParams& params, int ratio_code, double multiple)
{
    int n = 2 * (8 + ratio_code);
    double target = n / kRefPeriod;
    bool slow = ratio_code % 2 == 0;
    double offset = (slow ? -1 : 1) * multiple * lock_bound(ratio_code);
    bool expect_lock = multiple < 1;
    int band = slowest_reaching(params, ratio_code);
    Case c("lock_window_r" + std::to_string(ratio_code) + (slow ? "_slow_x" : "_fast_x") + fixed(multiple, 2), params);
    c.check(band_reaches(params, band, ratio_code), "no band reaches the target in these parameters");
    c.cut_pump();
    Start start;
    start.ratio_code = ratio_code;
    start.band_override = true;
    start.band = band;
    start.vctrl_v = params.vmid_v;
    power_on(c, start);
    Loop& loop = c.loop();
    Watch& w = c.watch();
    auto trim = [&] { loop.set_ring_scale(target * (1 + offset) / params.ring_frequency(band, loop.vctrl())); };
    bool closed = c.run_until_fine([&c] { return c.out().pump_en && !c.out().preset; }, 20 * kUs);
    c.check(closed, "loop not closed");
    if (!closed) {
        c.finish();
        return;
    }
    trim();

    // Place the reference one ck2 cycle and 0.1 ns outside the window on the side it drifts in from
    c.run_until_fine([&loop] { return loop.next_reference_edge() - loop.time() > 0.9 * kRefPeriod; }, kUs);
    double period = loop.fb_period();
    double fb_edge = loop.last_fb_edge() + period;
    while (fb_edge < c.now() + 0.6 * kRefPeriod)
        fb_edge += period;
    double outside = 2 * period / n + 0.1e-9;
    double wanted = slow ? -outside : outside;
    double first = fb_edge - wanted;
    loop.start_reference(c.now(), first - c.now());

    // Correct the placing by the error that the detector then sees, since the divider's delay
    // moves the edge that it compares
    for (int round = 0; round < 2; ++round) {
        c.run_edges(3);
        c.run_until_fine([&loop] { return loop.next_reference_edge() - loop.time() > 0.9 * kRefPeriod; }, kUs);
        double shift = loop.last_phase_error() - wanted;
        first = loop.next_reference_edge() + shift;
        loop.start_reference(c.now(), first - c.now());
    }
    long placed = w.fb_edges;
    int preset_before = w.preset_rises;

    double error_sum = 0;
    long samples = 0;
    while (!c.out().lock && w.preset_rises == preset_before && c.now() < first + 60 * kUs) {
        c.run_for(0.1 * kUs);
        trim();
        error_sum += loop.ring_frequency() / target - 1;
        samples++;
    }
    bool locked = c.out().lock;
    c.check(locked || w.preset_rises > preset_before, "neither lock nor a restart within 60 us");
    c.check(locked == expect_lock, expect_lock ? "no lock under the bound" : "lock declared over the bound");
    std::string mean = samples > 0 ? fixed(error_sum / samples * 100, 4) : "none";
    c.check(std::fabs(offset - error_sum / std::max(samples, 1L)) < 0.05 * std::fabs(offset),
            "ring off by " + mean + " %, not the offset");
    c.note("bound " + fixed(lock_bound(ratio_code) * 100, 4) + " %, ring off by " + mean + " %, "
           + (locked ? "lock " : "restart ") + std::to_string(w.fb_edges - placed) + " fb cycles after the placing");
    c.finish();
}

// Two 2 us reference dropouts while the loop first acquires, each 0.3 us after a
// closing; each must return to preset and a new search, and end in lock (R6-8)
void case_start_dropouts(const LoopParams& params)
{
    Case c("start_dropouts_r2", params);
    Start start;
    start.ratio_code = 2;
    power_on(c, start);
    Loop& loop = c.loop();
    Watch& w = c.watch();
    for (int dropout = 1; dropout <= 2; ++dropout) {
        int pump_before = w.pump_rises;
        bool closed = c.run_until_fine([&c, &w, pump_before] { return w.pump_rises > pump_before; }, 40 * kUs);
        c.check(closed, "loop not closed before dropout " + std::to_string(dropout));
        if (!closed)
            break;
        c.run_for(0.3 * kUs);
        c.check(!c.out().lock, "locked 0.3 us after closing");
        loop.stop_reference(c.now());
        c.run_for(2 * kUs);
        const ControllerOutputs& out = c.out();
        c.check(out.preset && !out.pump_en && out.lor && !out.cal_fail,
                "not waiting for the reference at preset at the end of dropout " + std::to_string(dropout));
        int searches = w.search_starts;
        loop.start_reference(c.now(), 0.3 * kRefPeriod);
        c.run_until([&w, searches] { return w.search_starts > searches; }, 20 * kUs);
        c.check(w.search_starts > searches, "no search after dropout " + std::to_string(dropout));
    }
    bool locked = wait_lock(c, 60 * kUs);
    c.check(locked, "no lock after the dropouts");
    c.check(w.cal_fail_edges == 0, "cal_fail seen");
    if (locked) {
        c.run_for(2 * kUs);
        check_locked(c, 2, "2 us after lock");
        c.note("lock at " + fixed(w.first_lock / kUs, 2) + " us, band " + std::to_string(c.out().band) + ", "
               + std::to_string(w.search_starts) + " searches");
    }
    c.finish();
}

// enable cleared for a number of refclk cycles in lock, with new settings that act only
// at a start (band override at another band); the loop must restart from power-up and
// close at the new band with no search (R6-9)
void case_enable_pulse(const LoopParams& params, int cycles)
{
    Case c("enable_low_" + std::to_string(cycles) + "_refclk", params);
    Locked locked = cold_start(c, 2);
    if (!locked.ok) {
        c.finish();
        return;
    }
    Loop& loop = c.loop();
    Watch& w = c.watch();
    int band = -1;
    for (int candidate = kBands - 1; candidate >= 0 && band < 0; --candidate)
        if (candidate != static_cast<int>(locked.band) && band_reaches(params, candidate, 2))
            band = candidate;
    c.check(band >= 0, "no second band reaches N = 20 in these parameters");
    if (band < 0) {
        c.finish();
        return;
    }
    c.check(c.write(kRegBand, static_cast<std::uint16_t>(band)), "BAND write not taken");
    int preset_before = w.preset_rises, pump_before = w.pump_rises, searches = w.search_starts;
    int lock_before = w.lock_rises;

    // Write one register a refclk edge: enable low, fillers to address 3, enable high
    loop.write_register(kRegCtrl, ctrl_word(2, false, true, false));
    for (int filler = 1; filler < cycles; ++filler)
        loop.write_register(3, 0);
    loop.write_register(kRegCtrl, ctrl_word(2, false, true, true));
    c.check(c.run_until_fine([&loop] { return !loop.write_pending(); }, 2 * kUs), "writes not taken");
    long written = w.fb_edges;

    bool restarted = c.run_until([&w, preset_before] { return w.preset_rises > preset_before; }, 2 * kUs);
    c.check(restarted, "no restart within 2 us of the enable pulse");
    bool closed = c.run_until_fine([&w, pump_before] { return w.pump_rises > pump_before; }, 20 * kUs);
    c.check(closed, "loop not closed again");
    if (closed) {
        c.check(c.out().band == static_cast<unsigned>(band), "closed at band " + std::to_string(c.out().band)
                + ", not the new BAND " + std::to_string(band));
        c.check(w.fb_edges - written >= kPowerUpEdges, "closed " + std::to_string(w.fb_edges - written)
                + " fb cycles after the write, before the power-up count");
    }
    c.check(w.search_starts == searches, "a search ran");
    bool relocked = c.run_until([&c, &w, lock_before] { return c.out().lock && w.lock_rises > lock_before; },
                                40 * kUs);
    c.check(relocked, "no lock after the restart");
    if (relocked) {
        c.run_for(2 * kUs);
        check_locked(c, 2, "2 us after relock");
        c.note("from band " + std::to_string(locked.band) + " to band " + std::to_string(band));
    }
    c.check(w.cal_fail_edges == 0, "cal_fail seen");
    c.finish();
}

// STATUS through an outage: frozen while refclk is absent, the sticky losses of
// reference and lock read after the return in every read, and cleared by writing 1s (R6-10)
void case_status_outage(const LoopParams& params)
{
    Case c("status_outage", params);
    Locked locked = cold_start(c, 4);
    if (!locked.ok) {
        c.finish();
        return;
    }
    Loop& loop = c.loop();
    Watch& w = c.watch();
    const std::uint16_t lor_seen = 1u << 12, unlock_seen = 1u << 13;
    std::uint16_t before = c.read(kRegStatus);
    c.check((before & 0x300f) == 0x0009, "STATUS in lock read " + std::to_string(before));

    loop.stop_reference(c.now());
    bool frozen = true;
    for (int step = 0; step < 50; ++step) {
        c.run_for(0.2 * kUs);
        frozen = frozen && c.read(kRegStatus) == before;
    }
    c.check(frozen, "STATUS changed while refclk was stopped");
    c.check(c.out().lor && !c.out().lock, "lor low or lock high at the end of the outage");

    int lock_before = w.lock_rises;
    loop.start_reference(c.now(), 0.5 * kRefPeriod);
    double restart = c.now();

    // Check that every read from 1 us after the return shows both losses
    c.run_for(1 * kUs);
    int reads = 0, shown = 0;
    while (reads < 200) {
        std::uint16_t status = c.read(kRegStatus);
        reads++;
        if ((status & (lor_seen | unlock_seen)) == (lor_seen | unlock_seen))
            shown++;
        c.run_for(50e-9);
    }
    c.check(shown == reads, "losses shown in " + std::to_string(shown) + " of " + std::to_string(reads) + " reads");
    bool relocked = c.run_until([&c, &w, lock_before] { return c.out().lock && w.lock_rises > lock_before; },
                                relock_limit(4));
    c.check(relocked, "no relock after the return");
    c.run_for(1 * kUs);
    std::uint16_t status = c.read(kRegStatus);
    c.check((status & 0x300f) == (0x0009 | lor_seen | unlock_seen), "STATUS after relock read " + std::to_string(status));

    // Clear one bit, then the other, and see that they stay clear
    c.check(c.write(kRegStatus, lor_seen), "STATUS write not taken");
    status = c.read(kRegStatus);
    c.check((status & (lor_seen | unlock_seen)) == unlock_seen, "clearing bit 12 read " + std::to_string(status));
    c.check(c.write(kRegStatus, unlock_seen), "STATUS write not taken");
    c.check((c.read(kRegStatus) & (lor_seen | unlock_seen)) == 0, "clearing bit 13 left it set");
    bool stayed = true;
    for (int step = 0; step < 20; ++step) {
        c.run_for(0.1 * kUs);
        stayed = stayed && (c.read(kRegStatus) & 0x300f) == 0x0009;
    }
    c.check(stayed, "STATUS did not read lock with both losses cleared for 2 us");
    c.check(c.read(kRegCtrl) == ctrl_word(4), "a STATUS write changed CTRL");
    c.note("relock " + fixed((w.last_lock_rise - restart) / kUs, 2) + " us after the return");
    c.finish();
}

}  // namespace

int main(int argc, char** argv)
{
    if (argc != 2) {
        std::fprintf(stderr, "usage: logic_bench PARAMS\n");
        return 2;
    }
    LoopParams params;
    try {
        params = load_params(argv[1], kNeedAll);
    } catch (const std::exception& error) {
        std::fprintf(stderr, "logic: %s\n", error.what());
        return 2;
    }
    std::printf("logic: parameters %s, corner %s\n", argv[1], params.corner.c_str());
    std::fflush(stdout);

    std::vector<std::function<void()>> list;
    Locked locked[5];
    for (int code = 0; code <= 4; ++code)
        list.push_back([&, code] { case_cold_start(params, code, locked[code]); });
    list.push_back([&] { case_warm(params, locked[4], false); });
    list.push_back([&] { case_warm(params, locked[4], true); });
    list.push_back([&] { case_late_reference(params); });
    for (double phase : {0.1, 0.35, 0.6, 0.85})
        list.push_back([&, phase] {
            case_outage(params, 4, 20 * kUs, phase, "outage_20us_n24_phase" + fixed(phase, 2));
        });
    for (double phase : {0.25, 0.75})
        list.push_back([&, phase] {
            case_outage(params, 0, 20 * kUs, phase, "outage_20us_n16_phase" + fixed(phase, 2));
        });
    list.push_back([&] { case_outage(params, 2, 0, 0, "missing_edge", 1); });
    list.push_back([&] { case_outage(params, 2, 0, 0, "dropout_3_edges", 3); });
    list.push_back([&] { case_outage(params, 2, 0, 0, "dropout_25_edges", 25); });
    list.push_back([&] { case_outage(params, 3, 1 * kUs, 0.5, "outage_1us_n22"); });
    list.push_back([&] { case_second_loss(params); });
    for (double phase : {0.3, 0.7})
        list.push_back([&, phase] { case_pacing(params, phase, "reacquire_pacing_phase" + fixed(phase, 2)); });
    list.push_back([&] { case_loss_in_acquire(params); });
    list.push_back([&] { case_enable_cycle(params); });
    list.push_back([&] { case_warm_unusable(params); });
    list.push_back([&] { case_cal_fail(params, 0.3, "cal_fail_slow_ring", 4); });
    list.push_back([&] { case_cal_fail(params, 3.0, "cal_fail_fast_ring", 0); });
    list.push_back([&] { case_offset(params, 4, -0.005, "offset_minus_0.5pct"); });
    list.push_back([&] { case_offset(params, 0, 0.005, "offset_plus_0.5pct"); });

    // Offsets about the lock bound at every ratio, slow at even codes and fast at odd ones.
    // Under it lock may rise briefly, at most once a search, above it never.
    for (int code = 0; code <= 4; ++code)
        for (double multiple : {1.2, 0.8}) {
            bool slow = code % 2 == 0;
            double offset = (slow ? -1 : 1) * multiple * lock_bound(code);
            std::string name = "lock_bound_r" + std::to_string(code) + (slow ? "_slow_x" : "_fast_x")
                + fixed(multiple, 1);
            list.push_back([&, code, offset, name, multiple] {
                case_offset(params, code, offset, name, multiple < 1 ? 2 : 0);
            });
        }
    for (int code = 0; code <= 4; ++code)
        for (double multiple : {0.85, 1.15})
            list.push_back([&, code, multiple] { case_lock_window(params, code, multiple); });
    list.push_back([&] { case_start_dropouts(params); });
    for (int cycles : {1, 2, 4, 16})
        list.push_back([&, cycles] { case_enable_pulse(params, cycles); });
    list.push_back([&] { case_status_outage(params); });
    for (int bit = 3; bit >= 0; --bit)
        list.push_back([&, bit] { case_ratio_in_search(params, bit); });
    list.push_back([&] { case_ratio_in_lock(params); });
    for (int code = 5; code <= 7; ++code)
        list.push_back([&, code] { case_refused_ratio(params, code); });
    list.push_back([&] { case_register_limits(params); });
    list.push_back([&] { case_override(params, 0, 15, true, "override_band15_n16"); });
    list.push_back([&] { case_override(params, 0, slowest_reaching(params, 0), true, "override_slowest_n16"); });
    list.push_back([&] { case_override(params, 4, 0, false, "override_band0_n24"); });

    // Run every case, each on a fresh controller and loop
    for (const auto& run : list) {
        try {
            run();
        } catch (const std::exception& error) {
            std::printf("case aborted: FAIL (%s)\n", error.what());
            tally.cases++;
            tally.failures++;
        }
    }
    std::printf("cases = %d\nfailures = %d\n", tally.cases, tally.failures);
    return 0;
}
