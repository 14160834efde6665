// Loop figures
#include "analysis.h"

#include <algorithm>
#include <cmath>
#include <complex>
#include <limits>
#include <stdexcept>

namespace txpll {

namespace {
constexpr double kPi = 3.14159265358979323846;
const double kNaN = std::numeric_limits<double>::quiet_NaN();
}  // namespace

double last_entry_time(const std::vector<double>& times, const std::vector<double>& values,
                       double target, double tolerance)
{
    if (times.size() != values.size() || times.empty())
        throw std::invalid_argument("last_entry_time needs equal, non-empty series");
    size_t k = values.size();
    while (k > 0 && std::fabs(values[k - 1] / target - 1) <= tolerance)
        --k;
    if (k == values.size())
        return kNaN;
    return times[k];
}

double relative_drift(double frequency_min, double frequency_max, double locked)
{
    return std::max(std::fabs(frequency_max - locked), std::fabs(frequency_min - locked)) / locked;
}

std::pair<std::string, double> worst_of(const std::vector<std::pair<std::string, double>>& figures)
{
    if (figures.empty())
        throw std::invalid_argument("worst_of needs at least one figure");
    std::pair<std::string, double> worst = figures.front();
    for (const auto& figure : figures) {
        if (std::isnan(figure.second))
            return {figure.first, kNaN};
        if (figure.second > worst.second)
            worst = figure;
    }
    return worst;
}

size_t furthest_from_one(const std::vector<double>& values)
{
    if (values.empty())
        throw std::invalid_argument("furthest_from_one needs at least one value");
    size_t furthest = 0;
    for (size_t k = 0; k < values.size(); ++k) {
        if (!(values[k] > 0) || !std::isfinite(values[k]))
            throw std::invalid_argument("a gain ratio must be positive and finite, not " + std::to_string(values[k]));
        if (std::fabs(std::log(values[k])) > std::fabs(std::log(values[furthest])))
            furthest = k;
    }
    return furthest;
}

namespace {

using Complex = std::complex<double>;

void require_loop(const LoopGain& gain)
{
    auto positive = [](double value) { return value > 0 && std::isfinite(value); };
    if (!positive(gain.charge_slope_a) || !positive(gain.ring_gain_hz_per_v) || !positive(gain.divide)
        || !positive(gain.r_ohm) || !positive(gain.c1_f) || !positive(gain.c2_f) || !positive(gain.reference_hz))
        throw std::invalid_argument("the loop needs a positive, finite detector slope, ring gain, divide ratio, "
                                    "filter and reference");
    if (!(gain.ring_lag_s >= 0) || !std::isfinite(gain.ring_lag_s))
        throw std::invalid_argument("the ring lag must be zero or positive");
}

// coth of a complex argument with a positive real part, without overflow
Complex coth(Complex z)
{
    if (z.real() > 20) {
        Complex decay = std::exp(-2.0 * z);
        return (1.0 + decay) / (1.0 - decay);
    }
    return std::cosh(z) / std::sinh(z);
}

// 1 / sinh^2 of a complex argument with a positive real part, without overflow
Complex inverse_sinh_squared(Complex z)
{
    if (z.real() > 20) {
        Complex decay = std::exp(-2.0 * z);
        return 4.0 * decay / ((1.0 - decay) * (1.0 - decay));
    }
    Complex sine = std::sinh(z);
    return 1.0 / (sine * sine);
}

// Poles closer than this, relative to their mean, are summed through the derivative
constexpr double kMergedPoles = 1e-4;

}  // namespace

Complex filter_impedance(const LoopGain& gain, double omega)
{
    double total = gain.c1_f + gain.c2_f;
    double series = gain.c1_f * gain.c2_f / total;
    Complex s(0, omega);
    return (1.0 + s * gain.r_ohm * gain.c1_f) / (s * total * (1.0 + s * gain.r_ohm * series));
}

Complex continuous_loop(const LoopGain& gain, double omega)
{
    require_loop(gain);
    Complex s(0, omega);
    return gain.charge_slope_a * filter_impedance(gain, omega) * gain.ring_gain_hz_per_v
        / (gain.divide * s * (1.0 + s * gain.ring_lag_s));
}

// Write L(s) = A / s^2 + B / s + the filter's pole and the ring's lag, and sum
// each part over the aliases in closed form, with
// sum 1 / (x + j k ws) = (T/2) coth(x T/2) and
// sum 1 / (x + j k ws)^2 = (T/2)^2 / sinh^2(x T/2). The single-pole sums only
// converge together, and their residues add to zero for this loop. A pole at
// rate a carries K (1 - a tz) / a^2 / prod(other rate - a), so two poles give a
// divided difference of that shape times its alias sum, which near equal poles
// is taken as the derivative at their mean.
Complex open_loop(const LoopGain& gain, double omega)
{
    require_loop(gain);
    double total = gain.c1_f + gain.c2_f;
    double scale = gain.charge_slope_a * gain.ring_gain_hz_per_v / (gain.divide * total);
    double zero = gain.r_ohm * gain.c1_f;
    double pole = gain.r_ohm * gain.c1_f * gain.c2_f / total;
    double lag = gain.ring_lag_s;
    double half = 0.5 / gain.reference_hz;

    double angle = omega * half;
    double sine = std::sin(angle);
    Complex sum = -scale * half * half / (sine * sine);
    sum += Complex(0, -scale * (zero - pole - lag) * half * std::cos(angle) / sine);

    auto shape = [&](double rate) { return (1 - rate * zero) / (rate * rate); };
    auto aliases = [&](double rate) { return half * coth(Complex(rate, omega) * half); };
    double first = 1 / pole;
    if (lag == 0)
        return sum + scale * first * shape(first) * aliases(first);

    double second = 1 / lag;
    double product = scale * first * second;
    if (std::fabs(second - first) >= kMergedPoles * 0.5 * (first + second))
        return sum - product * (shape(second) * aliases(second) - shape(first) * aliases(first)) / (second - first);
    double mean = 0.5 * (first + second);
    Complex slope = (mean * zero - 2) / (mean * mean * mean) * aliases(mean)
        - shape(mean) * half * half * inverse_sinh_squared(Complex(mean, omega) * half);
    return sum - product * slope;
}

Transfer closed_loop(const LoopGain& gain, double offset_hz)
{
    if (!(offset_hz > 0) || !std::isfinite(offset_hz))
        throw std::invalid_argument("an offset frequency must be positive and finite");
    double omega = 2 * kPi * offset_hz;
    Complex s(0, omega);
    Complex loop = continuous_loop(gain, omega);
    Complex tracked = loop / (1.0 + open_loop(gain, omega));
    Complex phase_per_volt = 2 * kPi * gain.ring_gain_hz_per_v / (s * (1.0 + s * gain.ring_lag_s));

    Transfer result;
    result.reference = std::norm(gain.divide * tracked);
    result.current = std::norm(filter_impedance(gain, omega) * phase_per_volt * (1.0 - tracked));
    result.ring = std::norm(1.0 - tracked);
    if (!std::isfinite(result.reference) || !std::isfinite(result.current) || !std::isfinite(result.ring))
        throw std::runtime_error("the transfers at " + std::to_string(offset_hz) + " Hz are not finite");
    return result;
}

Margin phase_margin(const LoopGain& gain)
{
    require_loop(gain);
    auto magnitude = [&](double omega) { return std::abs(open_loop(gain, omega)); };

    // Scan from far below the loop up to fref / 2 on a log grid
    const int per_decade = 200;
    double top = kPi * gain.reference_hz;
    double bottom = top * 2e-6;
    int points = static_cast<int>(std::ceil(per_decade * std::log10(top / bottom)));
    std::vector<double> grid(points + 1);
    for (int k = 0; k <= points; ++k)
        grid[k] = bottom * std::pow(top / bottom, static_cast<double>(k) / points);
    grid[points] = top;

    if (!(magnitude(bottom) > 1))
        throw std::runtime_error("the sampled loop gain is not above one at " + std::to_string(bottom / (2 * kPi))
                                 + " Hz");
    int above = 0;
    while (above < points && magnitude(grid[above + 1]) > 1)
        ++above;
    if (above == points)
        throw std::runtime_error("the sampled loop gain has no crossover below fref / 2");
    for (int k = above + 2; k <= points; ++k)
        if (magnitude(grid[k]) > 1)
            throw std::runtime_error("the sampled loop gain crosses one more than once below fref / 2");

    // Bisect for |Ld| = 1 on a log scale
    double low = grid[above], high = grid[above + 1];
    for (int iteration = 0; iteration < 100; ++iteration) {
        double middle = std::sqrt(low * high);
        (magnitude(middle) > 1 ? low : high) = middle;
    }
    double crossover = std::sqrt(low * high);

    // Unwrap the phase of -Ld from far below the loop, where it is near zero
    auto lead = [&](double omega) { return std::arg(-open_loop(gain, omega)); };
    double phase = lead(grid[0]);
    double last = phase;
    std::vector<double> path(grid.begin() + 1, grid.begin() + above + 1);
    path.push_back(crossover);
    for (double omega : path) {
        double next = lead(omega);
        double turn = next - last;
        turn -= 2 * kPi * std::round(turn / (2 * kPi));
        phase += turn;
        last = next;
    }

    Margin margin;
    margin.crossover_hz = crossover / (2 * kPi);
    margin.degrees = phase * 180 / kPi;
    return margin;
}

double pump_current(const LoopParams& params, double vctrl_v)
{
    if (!params.has(kNeedPump))
        throw std::logic_error("the pump currents were not loaded");
    return 0.5 * (params.pump_up_a(vctrl_v) + params.pump_dn_a(vctrl_v));
}

namespace {

// Linear between the measured voltages, held at the end values beyond them
double gain_table(const LoopParams& params, const std::vector<double>& values, double vctrl_v)
{
    if (!params.has(kNeedGain))
        throw std::logic_error("the detector gain was not loaded");
    const std::vector<double>& volts = params.pfd_gain_vctrl_v;
    if (vctrl_v <= volts.front())
        return values.front();
    if (vctrl_v >= volts.back())
        return values.back();
    size_t k = std::upper_bound(volts.begin(), volts.end(), vctrl_v) - volts.begin() - 1;
    double t = (vctrl_v - volts[k]) / (volts[k + 1] - volts[k]);
    return values[k] + t * (values[k + 1] - values[k]);
}

}  // namespace

double detector_gain_ratio(const LoopParams& params, double vctrl_v)
{
    std::vector<double> ratios;
    for (size_t k = 0; k < params.pfd_gain_vctrl_v.size(); ++k)
        ratios.push_back(params.pfd_gain_slope_a[k] / pump_current(params, params.pfd_gain_vctrl_v[k]));
    return gain_table(params, ratios, vctrl_v);
}

double detector_slope(const LoopParams& params, double vctrl_v)
{
    return detector_gain_ratio(params, vctrl_v) * pump_current(params, vctrl_v);
}

double locked_static_phase(const LoopParams& params, double vctrl_v)
{
    return gain_table(params, params.pfd_gain_static_s, vctrl_v);
}

double locking_voltage(const LoopParams& params, int band, double frequency, double low_v, double high_v,
                       double scale)
{
    auto error = [&](double vctrl) { return scale * params.ring_frequency(band, vctrl) - frequency; };
    double low = error(low_v), high = error(high_v);
    if (low > 0 || high < 0)
        return kNaN;
    double a = low_v, b = high_v;
    for (int iteration = 0; iteration < 100; ++iteration) {
        double middle = (a + b) / 2;
        if (error(middle) < 0)
            a = middle;
        else
            b = middle;
    }
    return (a + b) / 2;
}

}  // namespace txpll
