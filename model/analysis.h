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

// Linearised loop: charge slope of the detector and pump (C per s of phase
// error, so A), ring gain, divide ratio, filter and reference
struct LoopGain {
    double charge_slope_a = 0;
    double ring_gain_hz_per_v = 0;
    double divide = 1;
    double r_ohm = 0, c1_f = 0, c2_f = 0;
    double reference_hz = 0;    // 0 leaves out the sampling delay
};

struct Margin {
    double crossover_hz = 0;
    double degrees = 0;
};

// Phase margin with the reference sampling taken as a delay of half a period
Margin phase_margin(const LoopGain& gain);

// Open-loop gain at an angular frequency, with the sampling delay
std::complex<double> open_loop(const LoopGain& gain, double omega);

// Impedance of the filter at vctrl, C2 beside R in series with C1
std::complex<double> filter_impedance(const LoopGain& gain, double omega);

// Squared magnitudes of the closed loop's transfers to the output phase at one offset
struct Transfer {
    double reference = 0;   // reference phase, N G / (1 + G)
    double current = 0;     // current into vctrl, in rad^2 per A^2
    double ring = 0;        // free-running ring phase, 1 / (1 + G)
};

Transfer closed_loop(const LoopGain& gain, double offset_hz);

// Slope of pfd_charge_c across zero phase error, fitted within 60 ps
double charge_slope(const LoopParams& params);

// Control voltage at which a band reaches a frequency, or NaN when the band
// cannot reach it between low_v and high_v
double locking_voltage(const LoopParams& params, int band, double frequency, double low_v, double high_v,
                       double scale = 1);

}  // namespace txpll
