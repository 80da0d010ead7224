// Characterised parameters of one corner, as the bench run wrote them
#pragma once

#include <array>
#include <iosfwd>
#include <map>
#include <set>
#include <stdexcept>
#include <string>
#include <vector>

namespace linkmodel {

struct ParameterError : std::runtime_error {
    using std::runtime_error::runtime_error;
};

// Node change against time tau after a driver's txp 50% crossing. The first value is at t0 (at
// most 0, so the node can move before the crossing) and the last is the settled step.
struct StepResponse {
    double dt = 0.0;
    double t0 = 0.0;
    std::vector<double> values;

    double settled() const { return values.back(); }
    double lead() const { return -t0; }
    double end() const { return t0 + dt * static_cast<double>(values.size() - 1); }
    double at(double tau) const;
    StepResponse negated() const;
};

enum SlicerIndex { slicer_n0 = 0, slicer_n1 = 1, slicer_p0 = 2, slicer_p1 = 3 };

constexpr int codes = 64;
constexpr int delay_codes = 16;

// Ladder of the synthetic set: RefH = vmid + VDD (base + span n/63), RefL likewise below vmid
constexpr double ladder_base = 0.16;
constexpr double ladder_span = 0.14;

struct Parameters {
    std::string source;
    std::string corner;
    bool synthetic = false;

    double vdd = 0.0;
    double ui = 0.0;
    double step_dt = 0.0;
    double step_t0 = 0.0;

    StepResponse own_rise, own_fall, far_rise, far_fall;
    StepResponse xtalk_near_rise, xtalk_near_fall, xtalk_far_rise, xtalk_far_fall;

    std::vector<double> clamp_dv, clamp_i, fast_i;
    double node_cap = 0.0;

    // slow clamp under PRBS7: data-averaged current against the node mean's error, error rising
    std::vector<double> clamp_data_error, clamp_data_i;
    bool has_clamp_data() const { return !clamp_data_error.empty(); }

    // node at the strobes just after the tie opens, less the tied level
    double release_shift = 0.0;
    // charge that the front end takes up once the drivers switch, as a node shift settling with tau
    double data_shift = 0.0;
    double data_shift_tau = 1e-9;

    double vmid = 0.0;
    std::array<double, codes> refh_level{}, refl_level{};
    double ladder_tau = 0.0;

    std::array<std::array<double, codes>, 4> offset{};
    // reference line's settled excess over its DC level at each slicer's evaluation edges
    std::array<std::array<double, codes>, 4> kick{};
    // effective sampling instant of the N and P slicers after the ev edge
    double aperture_n = 0.0;
    double aperture_p = 0.0;

    std::array<double, delay_codes> delay_ev{};
    double ev_width = 0.0;
    double clock_path = 0.0;
    double tx_latency = 0.0;

    // own echo a·V and far step b·V, settled
    double aV() const { return own_rise.settled(); }
    double bV() const { return far_rise.settled(); }
};

// name = value lines, '#' starts a comment
struct ParameterFile {
    struct Entry {
        std::vector<std::string> words;
        int line = 0;
    };
    std::string source;
    std::map<std::string, Entry> entries;

    bool has(const std::string& name) const { return entries.count(name) != 0; }
    const Entry& entry(const std::string& name) const;
    std::string token(const std::string& name) const;
    double scalar(const std::string& name) const;
    int integer(const std::string& name, int lowest, int highest) const;
    // length 0 takes any length of at least minimum
    std::vector<double> array(const std::string& name, std::size_t length,
                              std::size_t minimum = 0) const;
};

ParameterFile parse_parameter_file(std::istream& in, const std::string& source);
ParameterFile read_parameter_file(const std::string& path);

Parameters load_parameters(const ParameterFile& file);

// every name that a synthetic set may hold (synthetic = 1), required and optional
const std::set<std::string>& synthetic_names();
// every name of a characterised set, as the model bench writes it
const std::set<std::string>& characterised_names();
Parameters read_parameters(const std::string& path);

// RefL code nearest vmid - (a+b)V/2 less the mean crosstalk of the given number of neighbour
// electrodes, the level that centres the eye with both drivers at 0
int compute_restore_code(const Parameters& p, int neighbours = 2);

}  // namespace linkmodel
