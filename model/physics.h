// Link equations: node, clamp, ladder, slicers and the figures taken from them
#pragma once

#include <deque>
#include <limits>
#include <vector>

#include "parameters.h"

namespace linkmodel {

// A driver's txp as a list of 50% crossings
class Driver {
public:
    struct Transition {
        double time;
        int level;
    };

    explicit Driver(int level = 0) : base_level_(level), last_level_(level) {}

    // crossings must come in time order; a repeated level is no crossing
    void schedule(double time, int level);
    // No crossing will come at or before t. A driver that never declares it holds every
    // crossing it will ever have.
    void known_until(double t);
    double horizon() const { return horizon_; }
    int level_at(double t) const;
    int last_level() const { return last_level_; }
    // folds crossings before t into the base level
    void forget_before(double t);
    const std::deque<Transition>& transitions() const { return transitions_; }

private:
    std::deque<Transition> transitions_;
    int base_level_;
    int last_level_;
    double horizon_ = std::numeric_limits<double>::infinity();
};

// Voltage that one driver puts on a node: the settled step while it is at 1, plus the
// unsettled part of every crossing still inside its response, plus the part that every crossing
// up to the response's lead after t already puts on the node. Throws when the driver's crossings
// are not known that far ahead.
double coupled_voltage(const Driver& driver, const StepResponse& rise, const StepResponse& fall,
                       double t);

struct Aggressors {
    std::vector<const Driver*> near_side;  // neighbour drivers on this die
    std::vector<const Driver*> far_side;   // neighbour drivers on the far die
};

double own_echo(const Parameters& p, const Driver& own, double t);
double far_step(const Parameters& p, const Driver& far, double t);
double crosstalk(const Parameters& p, const Aggressors& aggressors, double t);

// node(t) = V0 + own echo + far step + crosstalk
double node_voltage(const Parameters& p, double V0, const Driver& own, const Driver& far,
                    const Aggressors& aggressors, double t, double far_scale = 1.0);

// node mean over equiprobable data of every driver that reaches it
double data_mean(const Parameters& p, double V0, std::size_t neighbours);

// Clamp current into the node (slow leg, plus the fast leg when on), interpolated in the DC
// sweep and extended along its end segments
double clamp_current(const Parameters& p, double node_minus_vmid, bool fast_on);

// Slow clamp under data from the PRBS7 table: its data-averaged current at the node mean's error
double data_clamp_current(const Parameters& p, double mean_error);

// Latest crossing of the driver at or before t, or minus infinity
double last_crossing(const Driver& driver, double t);

// data runs while the own or the far driver crossed within this many UI
constexpr double data_running_ui = 8.0;
bool data_running(const Parameters& p, double since_crossing);

// V0 after one step of dt, dV0/dt = I / node_cap. While data runs and the set holds the PRBS7
// table, the slow leg gives the table's current at the node mean's error (mean - vmid); with the
// drivers held, or without the table, the DC sweep's current at the node's voltage. The fast leg
// always comes from the DC sweep.
double drift_mean(const Parameters& p, double V0, double node, double mean, bool data, bool fast_on,
                  double dt);

// The charge that the front end takes up under data, one step of dt: the node's shift moves
// towards data_shift while data runs and back towards 0 when it stops, with data_shift_tau.
double data_shift_step(const Parameters& p, double shift, double since_crossing, double dt);

// Large-signal clamp from the DC sweep: the node mean error at which the current averaged over
// the four data levels V0 + {0, aV, bV, (a+b)V} is zero, and the time constant around it
double data_averaged_current(const Parameters& p, double mean_error, bool fast_on);

struct ClampFigures {
    bool found = false;
    double mean_error = 0.0;
    double tau = 0.0;
};

ClampFigures clamp_large_signal(const Parameters& p, bool fast_on);

// The same from the PRBS7 table: the restoring zero nearest 0 between neighbouring points, and the
// time constant from the least-squares slope over every point, as the bench takes them
ClampFigures clamp_data_figures(const Parameters& p);

// Ladder output: level of the code, settling first order with ladder_tau after each change
class ReferenceLine {
public:
    void settle_at(double level) {
        start_ = target_ = level;
        changed_ = -std::numeric_limits<double>::infinity();
    }
    void change(double level, double t, double tau);
    double at(double t) const;
    double target() const { return target_; }

private:
    double start_ = 0.0;
    double target_ = 0.0;
    double changed_ = -std::numeric_limits<double>::infinity();
    double tau_ = 1.0;
};

// Slicer threshold minus its reference at a 6-bit trim code
double slicer_offset(const Parameters& p, int slicer, int trim);
// the line's kick at the slicer's evaluation edges, and the slicer's sampling instant after ev
double slicer_kick(const Parameters& p, int slicer, int trim);
double slicer_aperture(const Parameters& p, int slicer);
inline int picked_slicer(int own, int phase) { return own ? slicer_n0 + phase : slicer_p0 + phase; }
inline bool slicer_decision(double node, double reference, double offset, double noise) {
    return node - reference - offset + noise > 0.0;
}

// Far-data eye of one phase: x = node - picked reference, sorted by own and far bit
struct ClassStats {
    long count = 0;
    double lowest = std::numeric_limits<double>::infinity();
    double highest = -std::numeric_limits<double>::infinity();
    double sum = 0.0;

    void add(double x);
    void merge(const ClassStats& other);
};

struct EyeResult {
    double eye = 0.0;
    double margin = 0.0;
    double offset = 0.0;
    double eye_own1 = 0.0;
    double eye_own0 = 0.0;
    long samples = 0;
};

class EyeStats {
public:
    void add(int own, int far, double x);
    long samples() const;
    // throws when a class of own and far bit holds no sample
    EyeResult result(const std::string& what) const;

private:
    ClassStats stats_[2][2];
};

// Worst of several phases: the smallest margin and the smallest eye, each on its own
EyeResult worst_of(const std::vector<EyeResult>& results);

// log10 of the Gaussian tail probability Q(x)
double log10_q(double x);

// Error rate estimated from noiseless decision margins under Gaussian decision noise
class ErrorRate {
public:
    void add(double margin, double sigma);
    void merge(const ErrorRate& other);
    long samples() const { return samples_; }
    double log10_rate() const;

private:
    long samples_ = 0;
    double log10_peak_ = -std::numeric_limits<double>::infinity();
    double scaled_sum_ = 0.0;
};

}  // namespace linkmodel
