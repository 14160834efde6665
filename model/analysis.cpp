// Loop figures
#include "analysis.h"

#include <cmath>
#include <complex>
#include <limits>
#include <stdexcept>

namespace txpll {

namespace {
constexpr double kPi = 3.14159265358979323846;
const double kNaN = std::numeric_limits<double>::quiet_NaN();
constexpr double kSlopeWindow = 60e-12;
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

std::complex<double> filter_impedance(const LoopGain& gain, double omega)
{
    using Complex = std::complex<double>;
    double total = gain.c1_f + gain.c2_f;
    double series = gain.c1_f * gain.c2_f / total;
    Complex s(0, omega);
    return (1.0 + s * gain.r_ohm * gain.c1_f) / (s * total * (1.0 + s * gain.r_ohm * series));
}

// Open-loop gain of detector and pump, filter, and ring over N
std::complex<double> open_loop(const LoopGain& gain, double omega)
{
    using Complex = std::complex<double>;
    double delay = gain.reference_hz > 0 ? 0.5 / gain.reference_hz : 0;
    Complex s(0, omega);
    Complex z = filter_impedance(gain, omega);
    return gain.charge_slope_a * z * gain.ring_gain_hz_per_v / (gain.divide * s) * std::exp(-s * delay);
}

Transfer closed_loop(const LoopGain& gain, double offset_hz)
{
    using Complex = std::complex<double>;
    if (!(offset_hz > 0) || !std::isfinite(offset_hz))
        throw std::invalid_argument("an offset frequency must be positive and finite");
    double omega = 2 * kPi * offset_hz;
    Complex loop = open_loop(gain, omega);
    Complex sensitivity = 1.0 / (1.0 + loop);
    Complex phase_per_volt = 2 * kPi * gain.ring_gain_hz_per_v / Complex(0, omega);

    Transfer result;
    result.reference = std::norm(gain.divide * loop * sensitivity);
    result.current = std::norm(filter_impedance(gain, omega) * phase_per_volt * sensitivity);
    result.ring = std::norm(sensitivity);
    return result;
}

Margin phase_margin(const LoopGain& gain)
{
    using Complex = std::complex<double>;
    double delay = gain.reference_hz > 0 ? 0.5 / gain.reference_hz : 0;
    auto open_loop = [&](double omega) { return txpll::open_loop(gain, omega); };

    // Bisect for |L| = 1 on a log scale
    double low = 2 * kPi * 1e3, high = 2 * kPi * 1e11;
    if (!(std::abs(open_loop(low)) > 1 && std::abs(open_loop(high)) < 1))
        throw std::runtime_error("the loop gain has no crossover between 1 kHz and 100 GHz");
    for (int iteration = 0; iteration < 200; ++iteration) {
        double middle = std::sqrt(low * high);
        if (std::abs(open_loop(middle)) > 1)
            low = middle;
        else
            high = middle;
    }
    double omega = std::sqrt(low * high);
    Margin margin;
    margin.crossover_hz = omega / (2 * kPi);

    // Unwrap the phase, which is -180 degrees plus the filter's lead less the delay
    Complex shape = open_loop(omega) * std::exp(Complex(0, omega * delay));
    double phase = std::arg(shape);
    if (phase > 0)
        phase -= 2 * kPi;
    margin.degrees = 180 + (phase - omega * delay) * 180 / kPi;
    return margin;
}

// Fit a line by least squares to the points within kSlopeWindow of zero error.
// The model bench's points near zero scatter by about 1 fC, which the two
// points nearest zero alone would turn into a slope of either sign.
double charge_slope(const LoopParams& params)
{
    const std::vector<double>& phase = params.pfd_charge_c.x();
    const std::vector<double>& charge = params.pfd_charge_c.y();
    double count = 0, sum_x = 0, sum_y = 0, sum_xx = 0, sum_xy = 0;
    bool below = false, above = false;
    for (size_t k = 0; k < phase.size(); ++k) {
        if (std::fabs(phase[k]) > kSlopeWindow)
            continue;
        below = below || phase[k] < -1e-12;
        above = above || phase[k] > 1e-12;
        count += 1;
        sum_x += phase[k];
        sum_y += charge[k];
        sum_xx += phase[k] * phase[k];
        sum_xy += phase[k] * charge[k];
    }
    if (count < 3 || !below || !above)
        throw ParamError("malformed parameter pfd_phase_s: the slope needs three errors within 60 ps, "
                         "on both sides of zero");
    return (count * sum_xy - sum_x * sum_y) / (count * sum_xx - sum_x * sum_x);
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
