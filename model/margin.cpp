// Lane comparison
#include "margin.h"

#include <algorithm>
#include <cmath>
#include <ostream>
#include <stdexcept>

#include "report.h"

namespace linkmodel {

namespace {

const char* side_name[2] = {"l", "r"};

std::vector<double> crossings(const ParameterFile& file, const std::string& name) {
    std::vector<double> times = file.array(name, 0, 0);
    for (std::size_t i = 1; i < times.size(); ++i)
        if (!(times[i] > times[i - 1]))
            throw ParameterError(file.source + ": line " + std::to_string(file.entry(name).line) +
                                 ": '" + name + "' must rise strictly");
    return times;
}

// The lane's waveform ends at t_stop, so no crossing after it is known.
Driver driver_from(const std::vector<double>& times, double t_stop) {
    Driver d;
    int level = 0;
    for (double t : times) {
        level ^= 1;
        d.schedule(t, level);
    }
    d.known_until(t_stop);
    return d;
}

// The settled value from the crossing on and nothing before it
StepResponse ideal(const StepResponse& response) {
    StepResponse step = response;
    long crossing = std::lround(-response.t0 / response.dt);
    for (std::size_t k = 0; k < step.values.size(); ++k)
        step.values[k] = static_cast<long>(k) >= crossing ? response.settled() : 0.0;
    return step;
}

Parameters with_ideal_steps(const Parameters& measured) {
    Parameters p = measured;
    for (StepResponse* r : {&p.own_rise, &p.own_fall, &p.far_rise, &p.far_fall})
        *r = ideal(*r);
    return p;
}

ClassCentres centres_of(const ClassStats& far1, const ClassStats& far0) {
    ClassCentres c;
    c.offset = 0.5 * (far1.sum / static_cast<double>(far1.count) + far0.sum / static_cast<double>(far0.count));
    c.centre = 0.5 * (far1.lowest + far0.highest);
    return c;
}

std::string option_word(const Options& o, const std::string& name, const std::string& usual,
                        const std::string& other) {
    std::string word = o.has(name) ? o.text(name) : usual;
    if (word != usual && word != other)
        throw UsageError("--" + name + " takes " + usual + " or " + other + ", not '" + word + "'");
    return word;
}

}  // namespace

LaneCodes load_lane_codes(const ParameterFile& file) {
    LaneCodes c;
    c.restore_code = file.integer("restore_code", 0, codes - 1);
    const char* trims[4] = {"trim_n0_", "trim_n1_", "trim_p0_", "trim_p1_"};
    for (int s = 0; s < 2; ++s) {
        std::string side = side_name[s];
        c.refh_code[s] = file.integer("refh_code_" + side, 0, codes - 1);
        c.refl_code[s] = file.integer("refl_code_" + side, 0, codes - 1);
        c.delay_code[s] = file.integer("delay_code_" + side, 0, delay_codes - 1);
        for (int k = 0; k < 4; ++k)
            c.trim[s][k] = file.integer(trims[k] + side, 0, codes - 1);
    }
    return c;
}

LaneStimulus load_lane_stimulus(const ParameterFile& file) {
    LaneStimulus s;
    s.t_release = file.scalar("t_release");
    s.t_refl_change = file.scalar("t_refl_change");
    s.t_compare = file.scalar("t_compare");
    s.t_stop = file.scalar("t_stop");
    if (!(s.t_stop > s.t_compare) || s.t_compare < s.t_release)
        throw ParameterError(file.source + ": the window t_compare to t_stop must lie after t_release");
    for (int d = 0; d < 2; ++d) {
        std::string side = side_name[d];
        s.release_level[d] = file.scalar("release_level_" + side);
        s.clock[d] = crossings(file, "clock_" + side);
        if (s.clock[d].empty())
            throw ParameterError(file.source + ": 'clock_" + side + "' holds no edge");
        s.own[d] = crossings(file, "own_" + side);
        s.aggressor[d][0] = crossings(file, "agg_" + side + "_a");
        s.aggressor[d][1] = crossings(file, "agg_" + side + "_b");
    }
    return s;
}

LaneMargin lane_margin(const Parameters& measured, const LaneCodes& codes_in, const LaneStimulus& s,
                       const MarginVariant& variant) {
    const Parameters p = variant.ideal_steps ? with_ideal_steps(measured) : measured;
    Driver own[2] = {driver_from(s.own[0], s.t_stop), driver_from(s.own[1], s.t_stop)};
    Driver aggressor[2][2] = {
        {driver_from(s.aggressor[0][0], s.t_stop), driver_from(s.aggressor[0][1], s.t_stop)},
        {driver_from(s.aggressor[1][0], s.t_stop), driver_from(s.aggressor[1][1], s.t_stop)}};
    Aggressors seen[2];
    for (int d = 0; d < 2; ++d) {
        seen[d].near_side = {&aggressor[d][0], &aggressor[d][1]};
        seen[d].far_side = {&aggressor[1 - d][0], &aggressor[1 - d][1]};
    }

    // V0 from the node's level at the release, the RefL line from the restore code
    double V0[2];
    ReferenceLine refh[2], refl[2];
    for (int d = 0; d < 2; ++d) {
        V0[d] = s.release_level[d] - node_voltage(p, 0.0, own[d], own[1 - d], seen[d], s.t_release);
        refh[d].settle_at(p.refh_level[codes_in.refh_code[d]]);
        if (variant.settled_lines) {
            refl[d].settle_at(p.refl_level[codes_in.refl_code[d]]);
        } else {
            refl[d].settle_at(p.refl_level[codes_in.restore_code]);
            refl[d].change(p.refl_level[codes_in.refl_code[d]], s.t_refl_change, p.ladder_tau);
        }
    }

    // A strobe in the last lead before t_stop would need crossings the lane never recorded.
    double end = s.t_stop + p.step_t0;
    if (!(end > s.t_compare))
        throw std::runtime_error("step_t0 leaves no time between t_compare and t_stop to judge");

    struct Instant {
        double time;
        int die;
        int phase;
    };
    std::vector<Instant> instants;
    for (int d = 0; d < 2; ++d)
        for (double edge : s.clock[d])
            for (int phase = 0; phase < 2; ++phase) {
                double t = edge + p.delay_ev[codes_in.delay_code[d]] + phase * p.ui;
                if (t >= s.t_compare && t <= end)
                    instants.push_back({t, d, phase});
            }
    std::sort(instants.begin(), instants.end(),
              [](const Instant& x, const Instant& y) { return x.time < y.time; });

    EyeStats stats[2][2];
    ClassStats classes[2][2][2][2];  // [die][phase][own][far]
    double clamp_time = s.t_release + p.ui / 2;
    double shift[2] = {0.0, 0.0};
    auto drift_until = [&](double t) {
        for (; clamp_time <= t; clamp_time += p.ui)
            for (int d = 0; d < 2; ++d) {
                if (variant.held_mean && clamp_time > s.t_compare)
                    continue;
                double node = node_voltage(p, V0[d], own[d], own[1 - d], seen[d], clamp_time);
                double last = std::max(last_crossing(own[d], clamp_time), last_crossing(own[1 - d], clamp_time));
                bool data = data_running(p, clamp_time - last);
                V0[d] = drift_mean(p, V0[d], node, data_mean(p, V0[d], 2), data, false, p.ui);
                double next = data_shift_step(p, shift[d], clamp_time - last, p.ui);
                V0[d] += next - shift[d];
                shift[d] = next;
            }
    };

    LaneMargin result;
    drift_until(s.t_compare);
    for (int d = 0; d < 2; ++d)
        result.node_error_start[d] = data_mean(p, V0[d], 2) - p.vmid;

    for (const Instant& at : instants) {
        drift_until(at.time);
        int d = at.die;
        int own_bit = own[d].level_at(at.time);
        int far_bit = own[1 - d].level_at(at.time);
        int slicer = picked_slicer(own_bit, at.phase);
        double node = node_voltage(p, V0[d], own[d], own[1 - d], seen[d], at.time);
        double reference = (own_bit ? refh[d].at(at.time) : refl[d].at(at.time)) +
                           slicer_kick(p, slicer, codes_in.trim[d][slicer]);
        stats[d][at.phase].add(own_bit, far_bit, node - reference);
        classes[d][at.phase][own_bit][far_bit].add(node - reference);
    }
    drift_until(end);

    result.end = end;
    std::vector<EyeResult> all;
    for (int d = 0; d < 2; ++d) {
        for (int phase = 0; phase < 2; ++phase) {
            result.phase[d][phase] = stats[d][phase].result(
                std::string("die ") + (d ? "R" : "L") + " phase " + std::to_string(phase));
            all.push_back(result.phase[d][phase]);
            for (int own_bit = 0; own_bit < 2; ++own_bit)
                result.own_class[d][phase][own_bit] =
                    centres_of(classes[d][phase][own_bit][1], classes[d][phase][own_bit][0]);
        }
        result.node_error[d] = data_mean(p, V0[d], 2) - p.vmid;
    }
    result.worst = worst_of(all);
    return result;
}

int run_margin(const std::vector<std::string>& args, std::ostream& out, std::ostream& err) {
    try {
        Options o = Options::parse(args, {"codes", "bits", "steps", "mean", "lines"});
        if (o.positional.size() != 1)
            throw UsageError("margin takes one parameter file");
        MarginVariant variant;
        variant.ideal_steps = option_word(o, "steps", "measured", "ideal") == "ideal";
        variant.held_mean = option_word(o, "mean", "free", "held") == "held";
        variant.settled_lines = option_word(o, "lines", "ladder", "settled") == "settled";
        Parameters p = read_parameters(o.positional.front());
        LaneCodes c = load_lane_codes(read_parameter_file(o.text("codes")));
        LaneStimulus s = load_lane_stimulus(read_parameter_file(o.text("bits")));
        LaneMargin m = lane_margin(p, c, s, variant);
        if (variant.ideal_steps)
            out << "# every step response ideal: its settled value from its 50% crossing on\n";
        if (variant.held_mean)
            out << "# V0 held from t_compare on\n";
        if (variant.settled_lines)
            out << "# RefL at its trained code from the start\n";

        print_figure(out, "margin_mv", m.worst.margin * 1e3);
        print_figure(out, "eye_mv", m.worst.eye * 1e3);
        for (int d = 0; d < 2; ++d)
            for (int phase = 0; phase < 2; ++phase) {
                std::string tag = std::string(side_name[d]) + std::to_string(phase);
                const EyeResult& r = m.phase[d][phase];
                print_figure(out, "margin_" + tag + "_mv", r.margin * 1e3);
                print_figure(out, "eye_" + tag + "_mv", r.eye * 1e3);
                print_figure(out, "eye_own1_" + tag + "_mv", r.eye_own1 * 1e3);
                print_figure(out, "eye_own0_" + tag + "_mv", r.eye_own0 * 1e3);
                print_figure(out, "offset_" + tag + "_mv", r.offset * 1e3);
                for (int own_bit = 1; own_bit >= 0; --own_bit) {
                    std::string own = "own" + std::to_string(own_bit) + "_";
                    const ClassCentres& k = m.own_class[d][phase][own_bit];
                    print_figure(out, "offset_" + own + tag + "_mv", k.offset * 1e3);
                    print_figure(out, "centre_" + own + tag + "_mv", k.centre * 1e3);
                }
            }
        for (int d = 0; d < 2; ++d) {
            print_figure(out, std::string("node_error_start_") + side_name[d] + "_mv", m.node_error_start[d] * 1e3);
            print_figure(out, std::string("node_error_") + side_name[d] + "_mv", m.node_error[d] * 1e3);
        }
        print_integer(out, "samples", m.worst.samples);
        print_figure(out, "judged_until_ns", m.end * 1e9, 6);
        return 0;
    } catch (const UsageError& e) {
        err << "link_model margin: " << e.what() << "\n"
            << "usage: link_model margin PARAMS --codes CODES --bits BITS [--steps measured|ideal] "
               "[--mean free|held] [--lines ladder|settled]\n";
        return 2;
    } catch (const std::exception& e) {
        err << "link_model margin: " << e.what() << "\n";
        return 1;
    }
}

}  // namespace linkmodel
