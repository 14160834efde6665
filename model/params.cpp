// Loop parameters
#include "params.h"

#include <algorithm>
#include <cmath>
#include <cstdlib>
#include <fstream>
#include <sstream>

namespace txpll {

int divide_ratio(int ratio_code)
{
    if (ratio_code < 0 || ratio_code > 4)
        return 24;
    return 2 * (8 + ratio_code);
}

ParamFile ParamFile::load(const std::string& path)
{
    std::ifstream in(path);
    if (!in)
        throw ParamError("cannot read parameter file " + path);
    return parse(in, path);
}

ParamFile ParamFile::parse(std::istream& in, const std::string& source)
{
    ParamFile file;
    file.source_ = source;
    std::string line;
    int number = 0;
    while (std::getline(in, line)) {
        ++number;
        std::istringstream words(line);
        std::string name;
        if (!(words >> name) || name[0] == '#')
            continue;
        std::vector<std::string> values;
        std::string value;
        while (words >> value)
            values.push_back(value);
        std::string where = source + ":" + std::to_string(number);
        if (values.empty())
            throw ParamError("malformed parameter " + name + " at " + where + ": no value");
        if (file.fields_.count(name))
            throw ParamError("malformed parameter " + name + " at " + where + ": given twice");
        file.fields_[name] = values;
    }
    if (in.bad())
        throw ParamError("cannot read parameter file " + source);
    if (file.fields_.empty())
        throw ParamError("parameter file " + source + " holds no parameter");
    return file;
}

bool ParamFile::has(const std::string& name) const
{
    return fields_.count(name) != 0;
}

std::string ParamFile::word(const std::string& name) const
{
    auto found = fields_.find(name);
    if (found == fields_.end())
        throw ParamError("missing parameter " + name + " in " + source_);
    if (found->second.size() != 1)
        throw ParamError("malformed parameter " + name + " in " + source_ + ": expected one word");
    return found->second[0];
}

std::vector<double> ParamFile::numbers(const std::string& name) const
{
    auto found = fields_.find(name);
    if (found == fields_.end())
        throw ParamError("missing parameter " + name + " in " + source_);
    std::vector<double> result;
    for (const std::string& text : found->second) {
        char* end = nullptr;
        double value = std::strtod(text.c_str(), &end);
        if (end == text.c_str() || *end != '\0' || !std::isfinite(value))
            throw ParamError("malformed parameter " + name + " in " + source_ + ": '" + text + "'");
        result.push_back(value);
    }
    return result;
}

double ParamFile::number(const std::string& name) const
{
    std::vector<double> values = numbers(name);
    if (values.size() != 1)
        throw ParamError("malformed parameter " + name + " in " + source_ + ": expected one number");
    return values[0];
}

void ParamFile::set(const std::string& name, const std::vector<double>& values)
{
    std::vector<std::string> texts;
    for (double value : values) {
        std::ostringstream out;
        out.precision(17);
        out << value;
        texts.push_back(out.str());
    }
    fields_[name] = texts;
}

// Fritsch-Carlson slopes keep the interpolant monotone between monotone points
Curve::Curve(std::vector<double> x, std::vector<double> y) : x_(std::move(x)), y_(std::move(y))
{
    size_t count = x_.size();
    d_.assign(count, 0.0);
    if (count < 2)
        return;
    std::vector<double> secant(count - 1);
    for (size_t k = 0; k + 1 < count; ++k)
        secant[k] = (y_[k + 1] - y_[k]) / (x_[k + 1] - x_[k]);
    d_[0] = secant[0];
    d_[count - 1] = secant[count - 2];
    for (size_t k = 1; k + 1 < count; ++k) {
        double left = secant[k - 1], right = secant[k];
        if (left * right <= 0) {
            d_[k] = 0;
            continue;
        }
        double h0 = x_[k] - x_[k - 1], h1 = x_[k + 1] - x_[k];
        double w0 = 2 * h1 + h0, w1 = h1 + 2 * h0;
        d_[k] = (w0 + w1) / (w0 / left + w1 / right);
    }
}

double Curve::operator()(double x) const
{
    size_t count = x_.size();
    if (count == 0)
        throw std::logic_error("a curve with no points was read");
    if (count == 1)
        return y_[0];

    // Extend the end points along their end slopes
    if (x <= x_.front())
        return y_.front() + d_.front() * (x - x_.front());
    if (x >= x_.back())
        return y_.back() + d_.back() * (x - x_.back());

    size_t k = std::upper_bound(x_.begin(), x_.end(), x) - x_.begin() - 1;
    double h = x_[k + 1] - x_[k];
    double t = (x - x_[k]) / h;
    double t2 = t * t, t3 = t2 * t;
    return (2 * t3 - 3 * t2 + 1) * y_[k] + (t3 - 2 * t2 + t) * h * d_[k]
        + (-2 * t3 + 3 * t2) * y_[k + 1] + (t3 - t2) * h * d_[k + 1];
}

double Curve::slope(double x) const
{
    size_t count = x_.size();
    if (count == 0)
        throw std::logic_error("a curve with no points was read");
    if (count == 1)
        return 0;
    if (x <= x_.front())
        return d_.front();
    if (x >= x_.back())
        return d_.back();
    size_t k = std::upper_bound(x_.begin(), x_.end(), x) - x_.begin() - 1;
    double h = x_[k + 1] - x_[k];
    double t = (x - x_[k]) / h;
    double t2 = t * t;
    return (6 * t2 - 6 * t) * y_[k] / h + (3 * t2 - 4 * t + 1) * d_[k]
        + (-6 * t2 + 6 * t) * y_[k + 1] / h + (3 * t2 - 2 * t) * d_[k + 1];
}

double LoopParams::ring_frequency(int band, double vctrl) const
{
    int index = std::clamp(band, 0, kBands - 1);
    const Curve& curve = ring_hz[index];
    if (curve.empty())
        throw std::logic_error("ring band " + std::to_string(index) + " was not loaded");
    return std::max(curve(vctrl), ring_floor_hz[index]);
}

double LoopParams::ring_gain(int band, double vctrl) const
{
    return ring_hz[std::clamp(band, 0, kBands - 1)].slope(vctrl);
}

namespace {

std::vector<double> rising(const ParamFile& file, const std::string& name, size_t least)
{
    std::vector<double> values = file.numbers(name);
    if (values.size() < least)
        throw ParamError("malformed parameter " + name + " in " + file.source() + ": needs at least "
                         + std::to_string(least) + " values");
    for (size_t k = 1; k < values.size(); ++k)
        if (!(values[k] > values[k - 1]))
            throw ParamError("malformed parameter " + name + " in " + file.source() + ": not rising");
    return values;
}

std::vector<double> matching(const ParamFile& file, const std::string& name, size_t count)
{
    std::vector<double> values = file.numbers(name);
    if (values.size() != count)
        throw ParamError("malformed parameter " + name + " in " + file.source() + ": expected "
                         + std::to_string(count) + " values");
    return values;
}

double positive(const ParamFile& file, const std::string& name)
{
    double value = file.number(name);
    if (!(value > 0))
        throw ParamError("malformed parameter " + name + " in " + file.source() + ": not positive");
    return value;
}

void all_positive(const ParamFile& file, const std::string& name, const std::vector<double>& values)
{
    for (double value : values)
        if (!(value > 0))
            throw ParamError("malformed parameter " + name + " in " + file.source() + ": not positive");
}

}  // namespace

LoopParams read_params(const ParamFile& file, unsigned needs, int only_band)
{
    LoopParams params;

    // Corner, for the log only
    if (file.has("corner"))
        params.corner = file.word("corner");
    if (file.has("vdd_v"))
        params.vdd_v = file.number("vdd_v");
    if (file.has("temp_c"))
        params.temp_c = file.number("temp_c");

    if (needs & kNeedFilter) {
        params.filter_r_ohm = positive(file, "filter_r_ohm");
        params.filter_c1_f = positive(file, "filter_c1_f");
        params.filter_c2_f = positive(file, "filter_c2_f");
    }

    // The ring keeps its floor current at any vctrl, so below the grid the ring
    // is kept above a quarter of its lowest measured frequency
    if (needs & kNeedRing) {
        std::vector<double> volts = rising(file, "ring_vctrl_v", 2);
        for (int band = 0; band < kBands; ++band) {
            if (only_band >= 0 && band != only_band)
                continue;
            std::string name = "ring_band_" + std::to_string(band) + "_hz";
            std::vector<double> hertz = matching(file, name, volts.size());
            all_positive(file, name, hertz);
            params.ring_hz[band] = Curve(volts, hertz);
            params.ring_floor_hz[band] = 0.25 * *std::min_element(hertz.begin(), hertz.end());
        }
        params.ring_lag_s = file.number("ring_lag_s");
        if (!(params.ring_lag_s >= 0 && params.ring_lag_s < 100e-9))
            throw ParamError("malformed parameter ring_lag_s in " + file.source() + ": outside 0 to 100 ns");
    }

    if (needs & kNeedPump) {
        std::vector<double> volts = rising(file, "pump_vctrl_v", 1);
        std::vector<double> up = matching(file, "pump_up_a", volts.size());
        std::vector<double> down = matching(file, "pump_dn_a", volts.size());
        all_positive(file, "pump_up_a", up);
        all_positive(file, "pump_dn_a", down);
        params.pump_up_a = Curve(volts, up);
        params.pump_dn_a = Curve(volts, down);
        params.pump_idle_a = Curve(volts, matching(file, "pump_idle_a", volts.size()));
        params.pump_cycle_charge_c = Curve(volts, matching(file, "pump_cycle_charge_c", volts.size()));
    }

    if (needs & kNeedDetector) {
        std::vector<double> phase = rising(file, "pfd_phase_s", 2);
        params.pfd_charge_c = Curve(phase, matching(file, "pfd_charge_c", phase.size()));
        params.pfd_reset_pulse_s = positive(file, "pfd_reset_pulse_s");
        params.pfd_dead_zone_s = file.number("pfd_dead_zone_s");
        if (params.pfd_dead_zone_s < 0)
            throw ParamError("malformed parameter pfd_dead_zone_s in " + file.source() + ": negative");
    }

    if (needs & kNeedLimit) {
        params.pfd_limited_pulse_s = positive(file, "pfd_limited_pulse_s");
        params.pfd_missing_edge_charge_c = file.number("pfd_missing_edge_charge_c");
    }

    if (needs & kNeedDelay) {
        params.div_delay_s = file.number("div_delay_s");
        if (params.div_delay_s < 0)
            throw ParamError("malformed parameter div_delay_s in " + file.source() + ": negative");
    }

    if (needs & kNeedDivider) {
        for (int code = 0; code < kRatios; ++code) {
            params.div_cycles[code] = file.numbers("div_cycles_r" + std::to_string(code));
            std::string name = "div_strobes_r" + std::to_string(code);
            double strobes = file.number(name);
            if (strobes != 0 && strobes != 1)
                throw ParamError("malformed parameter " + name + " in " + file.source() + ": not 0 or 1");
            params.div_strobes[code] = static_cast<int>(strobes);
        }
    }

    if (needs & kNeedPreset) {
        params.vmid_v = positive(file, "vmid_v");
        params.preset_r_ohm = positive(file, "preset_r_ohm");
    }

    if (needs & kNeedGain) {
        params.pfd_gain_vctrl_v = rising(file, "pfd_gain_vctrl_v", 1);
        size_t count = params.pfd_gain_vctrl_v.size();
        params.pfd_gain_slope_a = matching(file, "pfd_gain_slope_a", count);
        all_positive(file, "pfd_gain_slope_a", params.pfd_gain_slope_a);
        params.pfd_gain_static_s = matching(file, "pfd_gain_static_s", count);
    }

    params.loaded = needs;
    return params;
}

LoopParams load_params(const std::string& path, unsigned needs, int only_band)
{
    return read_params(ParamFile::load(path), needs, only_band);
}

std::vector<std::string> check_params(const LoopParams& params)
{
    std::vector<std::string> failures;

    // Every measured fb period must be exactly N ring cycles
    if (params.has(kNeedDivider)) {
        for (int code = 0; code < kRatios; ++code) {
            int expected = divide_ratio(code);
            for (double cycles : params.div_cycles[code])
                if (std::fabs(cycles - expected) > 0.05) {
                    std::ostringstream out;
                    out << "div_cycles_r" << code << " holds " << cycles << " ring cycles, expected " << expected;
                    failures.push_back(out.str());
                }
            if (params.div_strobes[code] != 1)
                failures.push_back("div_strobes_r" + std::to_string(code)
                                   + " is 0: early and late are not one ck2 cycle either side of fb");
        }
    } else {
        failures.push_back("divider figures not loaded");
    }

    // A limited pulse after a missing reference edge is a DN pulse
    if (params.has(kNeedLimit)) {
        if (!(params.pfd_missing_edge_charge_c < 0))
            failures.push_back("pfd_missing_edge_charge_c is not negative, so the limited DN pulse has the wrong sign");
    } else {
        failures.push_back("limited pulse figures not loaded");
    }

    return failures;
}

}  // namespace txpll
