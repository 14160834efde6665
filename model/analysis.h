// Loop figures
#pragma once

#include <complex>
#include <string>
#include <utility>
#include <vector>

#include "params.h"

namespace txpll {

// Time of the last entry into the band |value / target - 1| <= tolerance, or
// NaN when the last sample lies outside it
double last_entry_time(const std::vector<double>& times, const std::vector<double>& values,
                       double target, double tolerance);

// Largest |f - f_locked| / f_locked over a frequency span
double relative_drift(double frequency_min, double frequency_max, double locked);

// Largest value and its label, or NaN when any value is NaN
std::pair<std::string, double> worst_of(const std::vector<std::pair<std::string, double>>& figures);

// Value furthest from one by |ln value|, as an index. An empty list, a NaN or a
// value that is not positive throws.
size_t furthest_from_one(const std::vector<double>& values);

// Linearised loop: detector charge slope (C per s of phase error, so A), ring
// gain and its lag, divide ratio, filter and reference
struct LoopGain {
    double charge_slope_a = 0;
    double ring_gain_hz_per_v = 0;
    double ring_lag_s = 0;
    double divide = 1;
    double r_ohm = 0, c1_f = 0, c2_f = 0;
    double reference_hz = kReferenceHz;
};

struct Margin {
    double crossover_hz = 0;
    double degrees = 0;
};

// Continuous loop gain L(jw) = slope Z Kvco / (N s) / (1 + s lag)
std::complex<double> continuous_loop(const LoopGain& gain, double omega);

// Sampled loop gain, the sum of L(j(w + 2 pi k fref)) over every k
std::complex<double> open_loop(const LoopGain& gain, double omega);

// Crossover of the sampled loop below fref / 2 and its margin. A loop with no
// crossover there, or with more than one, throws.
Margin phase_margin(const LoopGain& gain);

// Impedance of the filter at vctrl, C2 beside R in series with C1
std::complex<double> filter_impedance(const LoopGain& gain, double omega);

// Squared magnitudes of the sampled loop's transfers to the output phase at one
// offset, for sources whose aliases are not folded
struct Transfer {
    double reference = 0;   // reference phase, N L / (1 + Ld)
    double current = 0;     // current into vctrl, in rad^2 per A^2
    double ring = 0;        // free-running ring phase, 1 - L / (1 + Ld)
};

Transfer closed_loop(const LoopGain& gain, double offset_hz);

// Mean pump current Icp, (Iup + Idn) / 2, at a control voltage
double pump_current(const LoopParams& params, double vctrl_v);

// Detector slope over Icp about the locked static phase, linear between the
// measured voltages and held at the end values beyond them
double detector_gain_ratio(const LoopParams& params, double vctrl_v);

// Detector charge slope about the locked static phase (A), the ratio times Icp
double detector_slope(const LoopParams& params, double vctrl_v);

// Locked static phase t_fb - t_ref, interpolated as the ratio is
double locked_static_phase(const LoopParams& params, double vctrl_v);

// Control voltage at which a band reaches a frequency, or NaN when the band
// cannot reach it between low_v and high_v
double locking_voltage(const LoopParams& params, int band, double frequency, double low_v, double high_v,
                       double scale = 1);

}  // namespace txpll
