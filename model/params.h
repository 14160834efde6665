// Loop parameters
#pragma once

#include <array>
#include <istream>
#include <map>
#include <stdexcept>
#include <string>
#include <vector>

namespace txpll {

constexpr int kBands = 16;
constexpr int kRatios = 5;
constexpr double kReferenceHz = 50e6;

// Divide ratio N of a ratio code (codes above 4 divide by 24, as divn does)
int divide_ratio(int ratio_code);

class ParamError : public std::runtime_error {
public:
    using std::runtime_error::runtime_error;
};

// One parameter file, as text fields
class ParamFile {
public:
    static ParamFile load(const std::string& path);
    static ParamFile parse(std::istream& in, const std::string& source);

    bool has(const std::string& name) const;
    std::string word(const std::string& name) const;
    std::vector<double> numbers(const std::string& name) const;
    double number(const std::string& name) const;
    void set(const std::string& name, const std::vector<double>& values);
    const std::string& source() const { return source_; }

private:
    std::string source_;
    std::map<std::string, std::vector<std::string>> fields_;
};

// Piecewise table with a smooth monotone (PCHIP) interpolant and linear ends
class Curve {
public:
    Curve() = default;
    Curve(std::vector<double> x, std::vector<double> y);

    bool empty() const { return x_.empty(); }
    double operator()(double x) const;
    double slope(double x) const;
    const std::vector<double>& x() const { return x_; }
    const std::vector<double>& y() const { return y_; }

private:
    std::vector<double> x_, y_, d_;
};

// Groups of parameters that a command can ask for
enum Need : unsigned {
    kNeedFilter = 1u << 0,   // filter_r_ohm, filter_c1_f, filter_c2_f
    kNeedRing = 1u << 1,     // ring_vctrl_v, ring_band_B_hz, ring_lag_s
    kNeedPump = 1u << 2,     // pump_vctrl_v, pump_up_a, pump_dn_a, pump_idle_a, pump_cycle_charge_c
    kNeedDetector = 1u << 3, // pfd_phase_s, pfd_charge_c, pfd_reset_pulse_s, pfd_dead_zone_s
    kNeedLimit = 1u << 4,    // pfd_limited_pulse_s, pfd_missing_edge_charge_c
    kNeedDelay = 1u << 5,    // div_delay_s
    kNeedDivider = 1u << 6,  // div_cycles_rK, div_strobes_rK
    kNeedPreset = 1u << 7,   // vmid_v, preset_r_ohm
    kNeedGain = 1u << 8,     // pfd_gain_vctrl_v, pfd_gain_slope_a, pfd_gain_static_s
    kNeedAll = 0x1ffu,
};

struct LoopParams {
    std::string corner = "unknown";
    double vdd_v = 0, temp_c = 0;
    unsigned loaded = 0;

    // Filter
    double filter_r_ohm = 0, filter_c1_f = 0, filter_c2_f = 0;

    // Ring, frequency against vctrl in each band, and the floor kept below the grid
    std::array<Curve, kBands> ring_hz;
    std::array<double, kBands> ring_floor_hz{};
    double ring_lag_s = 0;      // first-order lag from vctrl to the ring frequency

    // Pump, against vctrl
    Curve pump_up_a, pump_dn_a, pump_idle_a, pump_cycle_charge_c;

    // Detector
    Curve pfd_charge_c;
    double pfd_reset_pulse_s = 0, pfd_dead_zone_s = 0;
    double pfd_limited_pulse_s = 0, pfd_missing_edge_charge_c = 0;

    // Detector gain about the locked static phase, at rising control voltages
    std::vector<double> pfd_gain_vctrl_v, pfd_gain_slope_a, pfd_gain_static_s;

    // Dividers
    double div_delay_s = 0;
    std::array<std::vector<double>, kRatios> div_cycles;
    std::array<int, kRatios> div_strobes{};

    // Preset path
    double vmid_v = 0, preset_r_ohm = 0;

    double reference_hz = kReferenceHz;

    bool has(unsigned needs) const { return (loaded & needs) == needs; }
    double ring_frequency(int band, double vctrl) const;
    double ring_gain(int band, double vctrl) const;
};

// Read the groups in needs. A missing or malformed parameter throws ParamError
// naming it. With only_band set, the ring needs that band alone.
LoopParams read_params(const ParamFile& file, unsigned needs, int only_band = -1);
LoopParams load_params(const std::string& path, unsigned needs, int only_band = -1);

// Divider and limit checks (R2-1, R2-2), one line of text a failure
std::vector<std::string> check_params(const LoopParams& params);

}  // namespace txpll
