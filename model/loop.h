// Event-driven loop
#pragma once

#include <cstdint>
#include <deque>
#include <functional>
#include <limits>
#include <map>
#include <vector>

#include "controller.h"
#include "params.h"

namespace txpll {

// vctrl over one segment, offset + slope t + sum amplitude_k e^(rate_k t)
struct Waveform {
    double offset = 0, slope = 0;
    int terms = 0;
    double amplitude[2] = {0, 0}, rate[2] = {0, 0};

    double at(double t) const;
    double integral(double t) const;

    // Output at t of a first-order lag, lag dv/dt = vctrl - v, that starts at start_v
    double lagged(double t, double start_v, double lag_s) const;
};

// Second-order filter: R in series with C1, C2 across, current into vctrl, and
// the preset path from vctrl to vmid when it is on
class Filter {
public:
    Filter() = default;
    Filter(double r_ohm, double c1_f, double c2_f, double preset_r_ohm, double vmid_v);

    void set(double vctrl_v) { vctrl_ = vctrl_v; vzero_ = vctrl_v; }
    void set(double vctrl_v, double vzero_v) { vctrl_ = vctrl_v; vzero_ = vzero_v; }
    double vctrl() const { return vctrl_; }
    double vzero() const { return vzero_; }

    // Voltages after dt with a constant current and the preset path as given
    void voltages_after(double dt, double current_a, bool preset, double& vctrl_v, double& vzero_v) const;
    void advance(double dt, double current_a, bool preset);

    // vctrl from now on with a constant current and the preset path as given
    Waveform waveform(double current_a, bool preset) const;

private:
    // State matrix, settled point, offsets from it and poles of the filter with preset on
    struct PresetModes {
        double a11 = 0, a12 = 0, a21 = 0, a22 = 0;
        double settled = 0, y1 = 0, y2 = 0;
        double l1 = 0, l2 = 0;
    };
    PresetModes preset_modes(double current_a) const;

    double r_ = 0, c1_ = 0, c2_ = 0, preset_r_ = 0, vmid_ = 0;
    double vctrl_ = 0, vzero_ = 0;
};

// One detector comparison: both edges seen and the requests cleared
struct Comparison {
    long index = 0;
    double ref_time_s = 0;
    double fb_time_s = 0;
    double error_s = 0;     // t_fb - t_ref
    double vctrl_v = 0;     // at the reference edge
    bool limited = false;   // the leading pulse was cut by limit
};

// Charge of one detector comparison (both pulses and the reset overlap) at a
// phase error t_fb - t_ref. The measured table is used inside its grid and the
// pump current beyond it, and the locked-cycle charge replaces the table's own
// charge at zero error.
double pair_charge(const LoopParams& params, double error_s, double vctrl_v);

class Loop {
public:
    Loop(const LoopParams& params, Controller& controller);

    // Pins, taking effect at the present time
    void set_en(bool en);
    void set_rst_n(bool rst_n);

    // Evaluate the controller again with unchanged inputs, for held outputs
    void refresh_controller() { apply_inputs(); }

    // Host port. A write is taken at the next rising refclk edge, so it waits
    // while the reference is stopped. A read returns the register at once.
    void write_register(unsigned address, std::uint16_t value);
    bool write_pending() const { return !writes_.empty(); }
    std::uint16_t read_register(unsigned address);

    // Reference. The first rising edge after a start comes at time_s + phase_s,
    // and edges then follow every period. Times before the present are refused.
    void start_reference(double time_s, double phase_s = 0);
    void restart_reference(double time_s, double phase_s) { start_reference(time_s, phase_s); }
    void stop_reference(double time_s);
    void skip_reference_edges(double time_s, int count = 1);
    void set_reference_period(double period_s);
    bool reference_running() const { return reference_on_; }
    double next_reference_edge() const { return next_ref_rise_; }

    // Ring and filter. set_vctrl settles the ring's own control voltage there
    // too, and set_vctrl_alone leaves it to follow through the ring's lag.
    void set_ring_scale(double scale) { ring_scale_ = scale; }
    void set_vctrl(double vctrl_v) { filter_.set(vctrl_v); ring_vctrl_ = vctrl_v; }
    void set_vctrl_alone(double vctrl_v) { filter_.set(vctrl_v); }

    // Run the model up to time_s
    void run_until(double time_s);

    // Observations
    double time() const { return time_; }
    double vctrl() const { return filter_.vctrl(); }
    double ring_vctrl() const { return lag_ > 0 ? ring_vctrl_ : filter_.vctrl(); }
    double vctrl_integral() const { return vctrl_integral_; }   // volt seconds since the loop was made
    double ring_frequency() const;
    double ring_cycles() const { return ring_phase_; }   // since en rose
    double last_phase_error() const { return last_error_; }
    bool has_phase_error() const { return comparisons_ > 0; }
    long comparisons() const { return comparisons_; }
    const ControllerOutputs& outputs() const { return outputs_; }
    const ControllerInputs& inputs() const { return inputs_; }
    int divide_ratio() const { return count_n_; }
    double last_fb_edge() const { return last_fb_rise_; }
    double fb_period() const { return fb_period_; }
    long fb_edges() const { return fb_rises_; }
    bool pump_on() const;

    // Ring frequency span since the last reset, sampled at every event and at
    // least every 2 ns
    void reset_frequency_span();
    double frequency_min() const { return span_min_; }
    double frequency_max() const { return span_max_; }

    // Called after every detector comparison and every rising fb edge
    std::function<void(const Comparison&)> on_comparison;
    std::function<void(double time_s)> on_fb_rise;

private:
    enum class DividerEdge { EarlyRise, FbRise, LateRise, EarlyFall, FbFall, LateFall, Load };
    struct Pending { double time; DividerEdge edge; };

    double frequency_at(double vctrl_v) const;
    double lead_current(double vctrl_v) const;
    double current_now() const;
    bool preset_on() const;
    double phase_gain(double dt, double current, bool preset) const;
    double ring_vctrl_after(double dt, double current, bool preset) const;
    double find_crossing(double dt, double target, double current, bool preset) const;
    void advance(double dt, double current, bool preset);
    void load_count();
    void divider_edge(DividerEdge edge);
    void reference_rise();
    void reference_fall();
    void detector_edge(bool reference);
    void begin_reset();
    void end_reset();
    void cut_pulse();
    void apply_inputs();
    void sample_span();

    const LoopParams& params_;
    Controller& controller_;
    ControllerInputs inputs_;
    ControllerOutputs outputs_;
    Filter filter_;

    double time_ = 0;
    double ring_scale_ = 1;
    double lag_ = 0;
    double ring_vctrl_ = 0;
    double vctrl_integral_ = 0;

    // Divider, with phases in ring cycles since en rose
    bool divider_on_ = false;
    double ring_phase_ = 0;
    double count_start_ = 0;
    int count_n_ = 24;
    std::multimap<double, DividerEdge> targets_;
    std::deque<Pending> pending_;
    double last_fb_rise_ = -1, fb_period_ = 0;
    long fb_rises_ = 0;

    // Reference
    bool reference_on_ = false;
    double ref_period_ = 1 / kReferenceHz;
    double next_ref_rise_ = std::numeric_limits<double>::infinity();
    double next_ref_fall_ = std::numeric_limits<double>::infinity();
    double ref_stop_ = std::numeric_limits<double>::infinity();
    double skip_from_ = 0;
    int skip_count_ = 0;
    std::deque<std::pair<unsigned, std::uint16_t>> writes_;

    // Detector and pump
    bool up_req_ = false, dn_req_ = false;
    bool pulse_active_ = false, lead_up_ = false, lead_limited_ = false, cut_ = false;
    bool resetting_ = false;
    double ref_edge_time_ = 0, fb_edge_time_ = 0, ref_edge_vctrl_ = 0;
    double request_start_ = 0, pulse_start_ = 0, pulse_charge_ = 0;
    double pulse_cut_ = std::numeric_limits<double>::infinity();
    double reset_end_ = std::numeric_limits<double>::infinity();
    double reset_current_ = 0;
    double last_error_ = 0;
    long comparisons_ = 0;

    double span_min_ = std::numeric_limits<double>::infinity();
    double span_max_ = 0;
};

}  // namespace txpll
