// Event-driven loop
#include "loop.h"

#include <algorithm>
#include <cmath>
#include <stdexcept>

namespace txpll {

namespace {

constexpr double kInfinity = std::numeric_limits<double>::infinity();

// Pump currents are re-read from vctrl at least this often
constexpr double kLongestSegment = 2e-9;

// Three-point Gauss-Legendre on sub-intervals of this length integrates the ring
// phase to well under a femtosecond a nanosecond
constexpr double kPhaseStep = 1e-9;
const double kGaussNode = std::sqrt(0.15);

}  // namespace

Filter::Filter(double r_ohm, double c1_f, double c2_f, double preset_r_ohm, double vmid_v)
    : r_(r_ohm), c1_(c1_f), c2_(c2_f), preset_r_(preset_r_ohm), vmid_(vmid_v)
{
}

void Filter::voltages_after(double dt, double current_a, bool preset, double& vctrl_v, double& vzero_v) const
{
    // Without preset the total charge ramps and the voltage across R settles with tau
    if (!preset || preset_r_ <= 0) {
        double total = c1_ + c2_;
        double charge = c1_ * vzero_ + c2_ * vctrl_ + current_a * dt;
        double tau = r_ * c1_ * c2_ / total;
        double settled = current_a * r_ * c1_ / total;
        double across = settled + (vctrl_ - vzero_ - settled) * std::exp(-dt / tau);
        vctrl_v = (charge + c1_ * across) / total;
        vzero_v = (charge - c2_ * across) / total;
        return;
    }

    // With preset two real poles settle towards vmid plus the current times the path
    PresetModes modes = preset_modes(current_a);
    double e1 = std::exp(modes.l1 * dt), e2 = std::exp(modes.l2 * dt);
    double span = modes.l1 - modes.l2;
    double m11 = ((modes.a11 - modes.l2) * e1 - (modes.a11 - modes.l1) * e2) / span;
    double m12 = modes.a12 * (e1 - e2) / span;
    double m21 = modes.a21 * (e1 - e2) / span;
    double m22 = ((modes.a22 - modes.l2) * e1 - (modes.a22 - modes.l1) * e2) / span;
    vctrl_v = modes.settled + m11 * modes.y1 + m12 * modes.y2;
    vzero_v = modes.settled + m21 * modes.y1 + m22 * modes.y2;
}

Filter::PresetModes Filter::preset_modes(double current_a) const
{
    PresetModes modes;
    double g = 1 / preset_r_, gr = 1 / r_;
    modes.a11 = -(gr + g) / c2_;
    modes.a12 = gr / c2_;
    modes.a21 = gr / c1_;
    modes.a22 = -gr / c1_;
    modes.settled = vmid_ + current_a * preset_r_;
    modes.y1 = vctrl_ - modes.settled;
    modes.y2 = vzero_ - modes.settled;
    double half = (modes.a11 + modes.a22) / 2;
    double root = std::sqrt(half * half - (modes.a11 * modes.a22 - modes.a12 * modes.a21));
    modes.l1 = half + root;
    modes.l2 = half - root;
    return modes;
}

Waveform Filter::waveform(double current_a, bool preset) const
{
    Waveform wave;
    if (!preset || preset_r_ <= 0) {
        double total = c1_ + c2_;
        double charge = c1_ * vzero_ + c2_ * vctrl_;
        double settled = current_a * r_ * c1_ / total;
        wave.offset = (charge + c1_ * settled) / total;
        wave.slope = current_a / total;
        wave.terms = 1;
        wave.amplitude[0] = c1_ * (vctrl_ - vzero_ - settled) / total;
        wave.rate[0] = -total / (r_ * c1_ * c2_);
        return wave;
    }

    // Same poles as voltages_after, each with its share of both starting voltages
    PresetModes modes = preset_modes(current_a);
    double span = modes.l1 - modes.l2;
    wave.offset = modes.settled;
    wave.terms = 2;
    wave.amplitude[0] = ((modes.a11 - modes.l2) * modes.y1 + modes.a12 * modes.y2) / span;
    wave.amplitude[1] = (-(modes.a11 - modes.l1) * modes.y1 - modes.a12 * modes.y2) / span;
    wave.rate[0] = modes.l1;
    wave.rate[1] = modes.l2;
    return wave;
}

double Waveform::at(double t) const
{
    double v = offset + slope * t;
    for (int k = 0; k < terms; ++k)
        v += amplitude[k] * std::exp(rate[k] * t);
    return v;
}

double Waveform::integral(double t) const
{
    double area = offset * t + 0.5 * slope * t * t;
    for (int k = 0; k < terms; ++k)
        area += amplitude[k] * std::expm1(rate[k] * t) / rate[k];
    return area;
}

// Each exponential term gives (e^(rate t) - e^(-t/lag)) / (1 + rate lag), which
// is taken through expm1 where the two rates nearly meet
double Waveform::lagged(double t, double start_v, double lag_s) const
{
    if (lag_s <= 0)
        return at(t);
    double decay = std::exp(-t / lag_s);
    double rise = -std::expm1(-t / lag_s);
    double v = start_v * decay + offset * rise + slope * (t - lag_s * rise);
    for (int k = 0; k < terms; ++k) {
        double apart = (rate[k] + 1 / lag_s) * t;
        double share;
        if (std::fabs(apart) <= 1)
            share = decay * (t / lag_s) * (apart == 0 ? 1.0 : std::expm1(apart) / apart);
        else
            share = (std::exp(rate[k] * t) - decay) / (1 + rate[k] * lag_s);
        v += amplitude[k] * share;
    }
    return v;
}

void Filter::advance(double dt, double current_a, bool preset)
{
    double vctrl_v, vzero_v;
    voltages_after(dt, current_a, preset, vctrl_v, vzero_v);
    vctrl_ = vctrl_v;
    vzero_ = vzero_v;
}

double pair_charge(const LoopParams& params, double error_s, double vctrl_v)
{
    const Curve& table = params.pfd_charge_c;
    double first = table.x().front(), last = table.x().back();
    double error = std::fabs(error_s) < params.pfd_dead_zone_s ? 0.0 : error_s;

    double net;
    if (error > last)
        net = table(last) + params.pump_up_a(vctrl_v) * (error - last);
    else if (error < first)
        net = table(first) - params.pump_dn_a(vctrl_v) * (first - error);
    else
        net = table(error);
    return net - table(0.0) + params.pump_cycle_charge_c(vctrl_v);
}

Loop::Loop(const LoopParams& params, Controller& controller) : params_(params), controller_(controller)
{
    const unsigned needs = kNeedFilter | kNeedRing | kNeedPump | kNeedDetector | kNeedDelay;
    if (!params.has(needs))
        throw std::invalid_argument("the loop needs the filter, ring, pump, detector and divider delay");
    filter_ = Filter(params.filter_r_ohm, params.filter_c1_f, params.filter_c2_f,
                     params.has(kNeedPreset) ? params.preset_r_ohm : 0, params.vmid_v);
    ref_period_ = 1 / params.reference_hz;
    lag_ = params.ring_lag_s;
    apply_inputs();
}

// Pins

void Loop::set_en(bool en)
{
    if (en == inputs_.en)
        return;
    inputs_.en = en;
    targets_.clear();
    pending_.clear();
    divider_on_ = en;

    // Release the counters from their cleared state, which gives early after one
    // ck2 cycle and fb after two
    if (en) {
        ring_phase_ = 0;
        count_start_ = 3;
        targets_.emplace(1.0, DividerEdge::EarlyRise);
        targets_.emplace(3.0, DividerEdge::FbRise);
    } else {
        inputs_.fb = inputs_.early = inputs_.late = false;
    }
    apply_inputs();
}

void Loop::set_rst_n(bool rst_n)
{
    inputs_.rst_n = rst_n;
    apply_inputs();
}

// Host port

void Loop::write_register(unsigned address, std::uint16_t value)
{
    writes_.emplace_back(address, value);
}

std::uint16_t Loop::read_register(unsigned address)
{
    inputs_.host_addr = address;
    apply_inputs();
    return outputs_.host_rdata;
}

// Reference

void Loop::start_reference(double time_s, double phase_s)
{
    if (time_s < time_ || phase_s < 0)
        throw std::invalid_argument("the reference cannot start in the past");
    reference_on_ = true;
    ref_stop_ = kInfinity;
    next_ref_rise_ = time_s + phase_s;
}

void Loop::stop_reference(double time_s)
{
    if (time_s < time_)
        throw std::invalid_argument("the reference cannot stop in the past");
    ref_stop_ = time_s;
    if (next_ref_rise_ >= ref_stop_) {
        next_ref_rise_ = kInfinity;
        reference_on_ = false;
    }
}

void Loop::skip_reference_edges(double time_s, int count)
{
    skip_from_ = time_s;
    skip_count_ = count;
}

void Loop::set_reference_period(double period_s)
{
    if (!(period_s > 0))
        throw std::invalid_argument("the reference period must be positive");
    ref_period_ = period_s;
}

void Loop::reference_rise()
{
    double now = next_ref_rise_;
    next_ref_rise_ = now + ref_period_;
    if (next_ref_rise_ >= ref_stop_) {
        next_ref_rise_ = kInfinity;
        reference_on_ = false;
    }

    // Drop a skipped edge with its whole cycle, as a held-low reference would
    if (skip_count_ > 0 && now >= skip_from_) {
        --skip_count_;
        return;
    }
    next_ref_fall_ = now + ref_period_ / 2;

    // Present a host write ahead of the edge that takes it
    bool writing = !writes_.empty();
    if (writing) {
        inputs_.host_write = true;
        inputs_.host_addr = writes_.front().first;
        inputs_.host_wdata = writes_.front().second;
        writes_.pop_front();
        apply_inputs();
    }
    inputs_.refclk = true;
    apply_inputs();
    if (writing) {
        inputs_.host_write = false;
        apply_inputs();
    }

    detector_edge(true);
}

void Loop::reference_fall()
{
    next_ref_fall_ = kInfinity;
    inputs_.refclk = false;
    apply_inputs();
}

// Ring and divider

double Loop::frequency_at(double vctrl_v) const
{
    return ring_scale_ * params_.ring_frequency(static_cast<int>(outputs_.band), vctrl_v);
}

double Loop::ring_frequency() const
{
    return frequency_at(ring_vctrl());
}

double Loop::ring_vctrl_after(double dt, double current, bool preset) const
{
    if (lag_ > 0)
        return filter_.waveform(current, preset).lagged(dt, ring_vctrl_, lag_);
    double vctrl_v, vzero_v;
    filter_.voltages_after(dt, current, preset, vctrl_v, vzero_v);
    return vctrl_v;
}

double Loop::phase_gain(double dt, double current, bool preset) const
{
    if (dt <= 0)
        return 0;
    Waveform wave;
    if (lag_ > 0)
        wave = filter_.waveform(current, preset);
    int pieces = std::max(1, static_cast<int>(std::ceil(dt / kPhaseStep)));
    double piece = dt / pieces;
    double cycles = 0;
    for (int k = 0; k < pieces; ++k) {
        double middle = (k + 0.5) * piece;
        double nodes[3] = {middle - kGaussNode * piece, middle, middle + kGaussNode * piece};
        double weights[3] = {5.0 / 18, 8.0 / 18, 5.0 / 18};
        for (int n = 0; n < 3; ++n) {
            double control_v, vzero_v;
            if (lag_ > 0)
                control_v = wave.lagged(nodes[n], ring_vctrl_, lag_);
            else
                filter_.voltages_after(nodes[n], current, preset, control_v, vzero_v);
            cycles += weights[n] * piece * frequency_at(control_v);
        }
    }
    return cycles;
}

// Newton steps from a linear guess, on the phase integrated from the segment start
double Loop::find_crossing(double dt, double target, double current, bool preset) const
{
    double need = target - ring_phase_;
    if (dt <= 0 || need <= 0)
        return 0;
    double total = phase_gain(dt, current, preset);
    double guess = dt * std::clamp(need / total, 0.0, 1.0);
    for (int iteration = 0; iteration < 8; ++iteration) {
        double step = (need - phase_gain(guess, current, preset)) / frequency_at(ring_vctrl_after(guess, current, preset));
        guess = std::clamp(guess + step, 0.0, dt);
        if (std::fabs(step) < 1e-16)
            break;
    }
    return guess;
}

// The counter takes a new ratio into the count in progress until two ck2 cycles
// after the count starts, so the ratio is read there. A later change waits for
// the next count, where divn can give one count of mixed length instead.
void Loop::load_count()
{
    count_n_ = txpll::divide_ratio(static_cast<int>(outputs_.ratio));
    int high = 2 * (count_n_ / 4);
    double start = count_start_;
    targets_.emplace(start - 2 + high, DividerEdge::EarlyFall);
    targets_.emplace(start + high, DividerEdge::FbFall);
    targets_.emplace(start + 2 + high, DividerEdge::LateFall);
    targets_.emplace(start + count_n_ - 2, DividerEdge::EarlyRise);
    targets_.emplace(start + count_n_, DividerEdge::FbRise);
    count_start_ = start + count_n_;
}

void Loop::divider_edge(DividerEdge edge)
{
    switch (edge) {
    case DividerEdge::EarlyRise: inputs_.early = true; break;
    case DividerEdge::EarlyFall: inputs_.early = false; break;
    case DividerEdge::LateRise: inputs_.late = true; break;
    case DividerEdge::LateFall: inputs_.late = false; break;
    case DividerEdge::FbFall: inputs_.fb = false; break;
    case DividerEdge::Load: return;
    case DividerEdge::FbRise:
        inputs_.fb = true;
        if (last_fb_rise_ >= 0)
            fb_period_ = time_ - last_fb_rise_;
        last_fb_rise_ = time_;
        ++fb_rises_;
        break;
    }
    apply_inputs();
    if (edge == DividerEdge::FbRise) {
        detector_edge(false);
        if (on_fb_rise)
            on_fb_rise(time_);
    }
}

// Detector and pump

void Loop::detector_edge(bool reference)
{
    bool& request = reference ? up_req_ : dn_req_;
    if (request || resetting_)
        return;
    request = true;
    if (reference) {
        ref_edge_time_ = time_;
        ref_edge_vctrl_ = filter_.vctrl();
        inputs_.upreq = true;
    } else {
        fb_edge_time_ = time_;
        inputs_.dnreq = true;
    }

    if (up_req_ && dn_req_) {
        begin_reset();
    } else {
        pulse_active_ = true;
        lead_up_ = reference;
        lead_limited_ = outputs_.limit;
        cut_ = false;
        pulse_start_ = request_start_ = time_;
        pulse_charge_ = 0;
        if (params_.has(kNeedLimit))
            pulse_cut_ = time_ + params_.pfd_limited_pulse_s;
        else if (outputs_.limit)
            throw std::logic_error("limit is high but pfd_limited_pulse_s was not loaded");
    }
    apply_inputs();
}

// With limit high from its start a pulse carries the measured limited charge
// spread over its measured width, so a cut pulse delivers exactly that charge
double Loop::lead_current(double vctrl_v) const
{
    double up = params_.pump_up_a(vctrl_v), down = params_.pump_dn_a(vctrl_v);
    if (lead_limited_) {
        double charge = params_.pfd_missing_edge_charge_c / params_.pfd_limited_pulse_s;
        return lead_up_ ? -charge * up / down : charge;
    }
    return lead_up_ ? up : -down;
}

void Loop::begin_reset()
{
    double error = fb_edge_time_ - ref_edge_time_;
    double pumped = lead_up_ ? time_ - pulse_start_ : pulse_start_ - time_;
    double vctrl_v = filter_.vctrl();
    double charge;
    if (cut_)
        charge = lead_up_ ? -params_.pump_dn_a(vctrl_v) * params_.pfd_reset_pulse_s
                          : params_.pump_up_a(vctrl_v) * params_.pfd_reset_pulse_s;
    else
        charge = pair_charge(params_, pumped, vctrl_v) - pulse_charge_;
    reset_current_ = charge / params_.pfd_reset_pulse_s;
    resetting_ = true;
    pulse_active_ = false;
    pulse_cut_ = kInfinity;
    reset_end_ = time_ + params_.pfd_reset_pulse_s;

    last_error_ = error;
    Comparison record;
    record.index = comparisons_++;
    record.ref_time_s = ref_edge_time_;
    record.fb_time_s = fb_edge_time_;
    record.error_s = error;
    record.vctrl_v = ref_edge_vctrl_;
    record.limited = cut_;
    if (on_comparison)
        on_comparison(record);
}

void Loop::end_reset()
{
    resetting_ = false;
    reset_current_ = 0;
    reset_end_ = kInfinity;
    up_req_ = dn_req_ = false;
    inputs_.upreq = inputs_.dnreq = false;
    apply_inputs();
}

void Loop::cut_pulse()
{
    pulse_cut_ = kInfinity;
    if (pulse_active_ && outputs_.limit) {
        pulse_active_ = false;
        cut_ = true;
    }
}

bool Loop::pump_on() const
{
    return inputs_.en && outputs_.pump_en && (pulse_active_ || resetting_);
}

bool Loop::preset_on() const
{
    return inputs_.en && outputs_.preset && params_.has(kNeedPreset);
}

double Loop::current_now() const
{
    if (!inputs_.en)
        return 0;
    double vctrl_v = filter_.vctrl();
    double current = params_.pump_idle_a(vctrl_v);
    if (!outputs_.pump_en)
        return current;
    if (resetting_)
        current += reset_current_;
    else if (pulse_active_)
        current += lead_current(vctrl_v);
    return current;
}

// Controller

void Loop::apply_inputs()
{
    controller_.evaluate(inputs_, time_);
    ControllerOutputs next = controller_.outputs();
    bool limit_rose = next.limit && !outputs_.limit;
    bool pump_rose = next.pump_en && !outputs_.pump_en;
    outputs_ = next;
    if (outputs_.preset && !params_.has(kNeedPreset))
        throw std::logic_error("preset is high but vmid_v and preset_r_ohm were not loaded");

    // A pump enabled during a request pumps from now on, so the pulse and its
    // charge are counted from here
    if (pump_rose && pulse_active_) {
        pulse_start_ = time_;
        pulse_charge_ = 0;
    }

    // A limit raised late still cuts a pulse that has outlived its timer
    if (limit_rose && pulse_active_ && params_.has(kNeedLimit)
        && time_ >= request_start_ + params_.pfd_limited_pulse_s)
        cut_pulse();
}

// Run

void Loop::advance(double dt, double current, bool preset)
{
    if (dt <= 0)
        return;
    if (divider_on_)
        ring_phase_ += phase_gain(dt, current, preset);
    if (inputs_.en && outputs_.pump_en && pulse_active_)
        pulse_charge_ += lead_current(filter_.vctrl()) * dt;
    Waveform wave = filter_.waveform(current, preset);
    vctrl_integral_ += wave.integral(dt);
    if (lag_ > 0)
        ring_vctrl_ = wave.lagged(dt, ring_vctrl_, lag_);
    filter_.advance(dt, current, preset);
    time_ += dt;
}

void Loop::run_until(double time_s)
{
    while (time_ < time_s) {
        double next = std::min({time_s, next_ref_rise_, next_ref_fall_, reset_end_, pulse_cut_,
                                time_ + kLongestSegment});
        if (!pending_.empty())
            next = std::min(next, pending_.front().time);

        double current = current_now();
        bool preset = preset_on();
        double dt = next - time_;

        // Stop at a count target that the ring reaches inside this segment
        bool crossed = false;
        if (divider_on_ && !targets_.empty()) {
            double target = targets_.begin()->first;
            if (ring_phase_ + phase_gain(dt, current, preset) >= target) {
                dt = find_crossing(dt, target, current, preset);
                crossed = true;
            }
        }
        advance(dt, current, preset);

        if (crossed) {
            auto target = targets_.begin();
            ring_phase_ = target->first;
            DividerEdge edge = target->second;
            targets_.erase(target);
            if (edge == DividerEdge::Load) {
                load_count();
            } else {
                pending_.push_back({time_ + params_.div_delay_s, edge});
                if (edge == DividerEdge::FbRise) {
                    targets_.emplace(count_start_ + 2, DividerEdge::LateRise);
                    targets_.emplace(count_start_ + 4, DividerEdge::Load);
                }
            }
        }

        // Handle every event due now
        while (!pending_.empty() && pending_.front().time <= time_) {
            DividerEdge edge = pending_.front().edge;
            pending_.pop_front();
            divider_edge(edge);
        }
        if (next_ref_fall_ <= time_)
            reference_fall();
        if (next_ref_rise_ <= time_)
            reference_rise();
        if (pulse_cut_ <= time_)
            cut_pulse();
        if (reset_end_ <= time_)
            end_reset();
        sample_span();
    }
}

void Loop::reset_frequency_span()
{
    span_min_ = span_max_ = ring_frequency();
}

void Loop::sample_span()
{
    double frequency = ring_frequency();
    span_min_ = std::min(span_min_, frequency);
    span_max_ = std::max(span_max_, frequency);
}

}  // namespace txpll
