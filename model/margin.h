// Lane comparison: the model's node on the transistor lane's own edges and codes
#pragma once

#include <array>
#include <iosfwd>
#include <string>
#include <vector>

#include "parameters.h"
#include "physics.h"

namespace linkmodel {

struct LaneCodes {
    int restore_code = 0;
    std::array<int, 2> refh_code{}, refl_code{}, delay_code{};
    std::array<std::array<int, 4>, 2> trim{};  // n0 n1 p0 p1, per die
};

struct LaneStimulus {
    double t_release = 0.0;
    double t_refl_change = 0.0;
    double t_compare = 0.0;
    double t_stop = 0.0;
    std::array<double, 2> release_level{};     // each node at its strobes after t_release, before data
    std::array<std::vector<double>, 2> clock;  // rising 50% crossings of each die's clock
    std::array<std::vector<double>, 2> own;    // each die's txp crossings, a rise first
    std::array<std::array<std::vector<double>, 2>, 2> aggressor;  // [die][a, b]
};

LaneCodes load_lane_codes(const ParameterFile& file);
LaneStimulus load_lane_stimulus(const ParameterFile& file);

// The lane's eye budget replays the lane with parts of the node taken out
struct MarginVariant {
    bool ideal_steps = false;    // own and far responses clean steps at their 50% crossings
    bool held_mean = false;      // V0 frozen from t_compare on: no clamp drift, no further data shift
    bool settled_lines = false;  // RefL at its trained code from the start, not settling from the restore code
};

struct ClassCentres {
    double offset = 0.0;  // middle of the far-1 and far-0 means, as the lane bench takes it
    double centre = 0.0;  // middle of the class's own eye, lowest far 1 and highest far 0
};

struct LaneMargin {
    std::array<std::array<EyeResult, 2>, 2> phase;  // [die][phase]
    std::array<std::array<std::array<ClassCentres, 2>, 2>, 2> own_class;  // [die][phase][own bit]
    EyeResult worst;
    double end = 0.0;                          // last instant judged
    std::array<double, 2> node_error_start{};  // V0-based mean error at t_compare, per die
    std::array<double, 2> node_error{};        // V0-based mean error at end, per die
};

LaneMargin lane_margin(const Parameters& p, const LaneCodes& codes, const LaneStimulus& stimulus,
                       const MarginVariant& variant = {});

// link_model margin PARAMS --codes CODES --bits BITS [--steps measured|ideal] [--mean free|held]
//     [--lines ladder|settled]
int run_margin(const std::vector<std::string>& args, std::ostream& out, std::ostream& err);

}  // namespace linkmodel
