// Self-checking bench of the slice logic, both dies Verilated inside the link model
#include <algorithm>
#include <array>
#include <cmath>
#include <cstdio>
#include <ctime>
#include <fstream>
#include <functional>
#include <iostream>
#include <memory>
#include <random>
#include <regex>
#include <set>
#include <sstream>
#include <string>
#include <vector>

#include "bench_case.h"
#include "bench_measure.h"
#include "link.h"
#include "registers.h"

using namespace linkmodel;

namespace logicbench {

namespace {

// registers that registers.h leaves out (register table of the logic)
constexpr int reg_refh_low = 0x12;
constexpr int reg_refh_high = 0x13;
constexpr int reg_refl_low = 0x14;
constexpr int reg_refl_high = 0x15;
constexpr int reg_phase_pass_low = 0x16;
constexpr int reg_phase_pass_high = 0x17;
constexpr int reg_coarse_code = 0x18;
constexpr int reg_coarse_errors = 0x19;
constexpr int reg_errors_h = 0x1A;
constexpr int reg_errors_l = 0x1B;
constexpr int reg_bits_h = 0x1C;
constexpr int reg_bits_l = 0x1D;
constexpr int reg_ref_points = 0x1E;
constexpr int reg_drain = 0x2B;

constexpr int state_clock_detect = 1;
constexpr int state_offset_cal = 2;
constexpr int state_ref_scan = 7;
constexpr int state_phase_scan = 8;
constexpr int cause_timeout = 1;

constexpr double training_limit = 100e-6;
// the model's eye is taken at the codes found, from shortly after done_o
constexpr double eye_delay = 0.2e-6;
constexpr double eye_window = 4e-6;
constexpr double chunk = 0.25e-6;

bool verbose = false;  // prints passed checks too

const char* die_name[2] = {"L", "R"};
const char* die_suffix[2] = {"_l", "_r"};

std::string format(const char* pattern, double value) {
    char text[64];
    std::snprintf(text, sizeof text, pattern, value);
    return text;
}

class Tally {
public:
    // A listed miss prints its failed checks as MISS, so that they are seen but counted apart.
    Tally(const std::string& name, bool listed_miss) : name_(name), label_(listed_miss ? "MISS " : "FAIL ") {}

    bool check(bool passed, const std::string& what) {
        ++checks_;
        if (!passed) {
            ++failures_;
            std::cout << label_ << name_ << ": " << what << "\n";
        } else if (verbose) {
            std::cout << "pass " << name_ << ": " << what << "\n";
        }
        return passed;
    }
    long checks() const { return checks_; }
    long failures() const { return failures_; }

private:
    std::string name_;
    std::string label_;
    long checks_ = 0;
    long failures_ = 0;
};

// Conditions and expectations

struct DieConditions {
    std::vector<int> registers;  // address, value pairs written at reset release
    std::array<double, 4> slicer_offset{};
    std::array<double, 4> offset_after_cal{};
    double far_scale = 1.0;
    double node_offset = 0.0;
    bool rx_clock_stopped = false;
    int edges_dropped = 0;  // delayed edges lost after each delay-code change
    std::vector<int> user;  // constant user words, each held for user_hold cycles in turn; none: random
    long user_hold = 0;
};

struct Conditions {
    int lanes = 1;
    uint64_t seed = 1;
    double noise = 1e-3;
    double jitter = 5e-12;
    std::array<DieConditions, 2> die;
};

void read_die(CaseFile& c, Conditions& conditions) {
    for (int side = 0; side < 2; ++side) {
        DieConditions& d = conditions.die[side];
        std::string s = die_suffix[side];
        if (c.has("registers")) {
            std::vector<int> both = c.integers("registers", 0, 255, 2);
            d.registers.insert(d.registers.end(), both.begin(), both.end());
        }
        if (c.has("registers" + s)) {
            std::vector<int> own = c.integers("registers" + s, 0, 255, 2);
            d.registers.insert(d.registers.end(), own.begin(), own.end());
        }
        if (c.has("slicer_offset" + s)) {
            std::vector<double> v = c.numbers("slicer_offset" + s, 4);
            std::copy(v.begin(), v.end(), d.slicer_offset.begin());
        }
        if (c.has("offset_after_cal" + s)) {
            std::vector<double> v = c.numbers("offset_after_cal" + s, 4);
            std::copy(v.begin(), v.end(), d.offset_after_cal.begin());
        }
        d.far_scale = c.number("far_scale" + s, 1.0);
        d.node_offset = c.number("node_offset" + s, 0.0);
        d.rx_clock_stopped = c.integer("rx_clock_stopped" + s, 0, 1, 0) == 1;
        d.edges_dropped = c.integer("edges_dropped" + s, 0, 7, 0);
        if (c.has("user" + s)) {
            d.user = c.integers("user" + s, 0, 255);
            double hold_us = d.user.size() > 1 ? c.number("user_hold_us") : 1.0;
            d.user_hold = static_cast<long>(hold_us * 1e-6 / (8 * c.parameters().ui));
            if (d.user_hold < 1)
                throw CaseError(c.name() + ": 'user_hold_us' must hold a word for a cycle at least");
        }
    }
}

Conditions read_conditions(CaseFile& c) {
    Conditions conditions;
    conditions.lanes = c.integer("lanes", 1, 16, 1);
    conditions.seed = static_cast<uint64_t>(c.integer("seed", 0, 1000000, 1));
    conditions.noise = c.number("noise_mv", 1.0) * 1e-3;
    conditions.jitter = c.number("jitter_ps", 5.0) * 1e-12;
    read_die(c, conditions);
    return conditions;
}

// One die of lane 0 as the bench sees it

struct Point {
    int state = 0;
    int refh = 0, refl = 0, delay = 0;
    int errors_h = -1, errors_l = -1, bits_h = -1, bits_l = -1;
    long wrong_h = 0, wrong_l = 0;  // wrong decisions of each class while the point's codes held
};

struct Track {
    Link* link = nullptr;
    Die* die = nullptr;
    int side = 0;
    const DieConditions* conditions = nullptr;
    std::mt19937_64 random;

    long cycle = -1;
    bool writes_queued = false;
    bool offset_applied = false;

    std::vector<uint8_t> sent;  // the user word presented before each rising clk_i edge
    long first_ready = -1;
    std::vector<uint8_t> received;
    std::vector<long> received_cycle;
    std::vector<double> received_time;

    std::vector<uint8_t> tx_bits;  // as driven, one bit a UI
    std::vector<double> tx_start;  // time of each group of eight

    bool record_decisions = false;
    std::vector<uint8_t> decisions;
    std::vector<double> decision_time;

    std::array<ClassEye, 2> eye, eye_plain;  // by own bit, over the eye window after done_o
    DecisionCount after_done;  // every decision from done_o on, while no error

    int sweep_code = -1;
    double sweep_from = 0.0;
    std::array<long, 16> sweep_errors{}, sweep_bits{};

    int last_state = 0, last_refh = -1, last_refl = -1, last_delay = -1, last_trim = -1;
    bool watch_points = false;
    std::array<long, 2> wrong{};  // by own bit, since the last code change
    std::vector<Point> points;
    std::size_t points_read = 0;
    std::vector<long> trim_changes, ref_changes;

    void word();
    void sample(const Sample& s);
    int user_word(long index);
};

// Constant words take turns from the first user word on, so each is held for its whole time.
int Track::user_word(long index) {
    const std::vector<int>& user = conditions->user;
    while (static_cast<long>(sent.size()) <= index) {
        long n = static_cast<long>(sent.size());
        int word = static_cast<int>(random() & 0xFF);
        if (!user.empty()) {
            long since = first_ready >= 0 ? std::max(0L, n - first_ready - 1) : 0;
            word = user[static_cast<std::size_t>(since / conditions->user_hold) % user.size()];
        }
        sent.push_back(static_cast<uint8_t>(word));
    }
    return sent[static_cast<std::size_t>(index)];
}

void Track::word() {
    ++cycle;
    const LogicPins& pins = die->pins();
    const Parameters& p = link->parameters();

    if (!writes_queued && pins.rst_ni) {
        for (std::size_t i = 0; i + 1 < conditions->registers.size(); i += 2)
            die->write_register(conditions->registers[i], conditions->registers[i + 1]);
        writes_queued = true;
    }

    // An offset added once calibration is over stays out of the trims.
    if (!offset_applied && pins.rst_ni && pins.state_o > state_offset_cal) {
        for (int k = 0; k < 4; ++k)
            die->forces().slicer_offset[k] += conditions->offset_after_cal[k];
        offset_applied = true;
    }

    if (first_ready < 0 && pins.user_ready_o)
        first_ready = cycle;
    die->set_user_word(user_word(cycle + 1));
    if (pins.user_valid_o) {
        received.push_back(pins.user_word_o);
        received_cycle.push_back(cycle);
        received_time.push_back(link->now());
    }

    // The bits launched at this edge and at the one before cover the next eight UIs.
    double latency = std::fmod(p.tx_latency, p.ui);
    if (latency < 0.0)
        latency += p.ui;
    double start = link->now() + latency;
    for (int j = 0; j < 8; ++j)
        tx_bits.push_back(static_cast<uint8_t>(die->driver().level_at(start + (j + 0.5) * p.ui)));
    tx_start.push_back(start);

    int state = pins.state_o;
    bool scanning = (state == state_ref_scan || state == state_phase_scan) && !pins.error_o;
    if (watch_points && scanning && state == last_state &&
        (pins.refh_code_o != last_refh || pins.refl_code_o != last_refl ||
         pins.delay_code_o != last_delay)) {
        Point point;
        point.state = state;
        point.refh = last_refh;
        point.refl = last_refl;
        point.delay = last_delay;
        point.wrong_h = wrong[1];
        point.wrong_l = wrong[0];
        points.push_back(point);
    }
    if (pins.refh_code_o != last_refh || pins.refl_code_o != last_refl ||
        pins.delay_code_o != last_delay)
        wrong = {0, 0};
    if (last_trim >= 0 && pins.trim_n0_o != last_trim)
        trim_changes.push_back(cycle);
    if (last_refh >= 0 && pins.refh_code_o != last_refh)
        ref_changes.push_back(cycle);
    last_state = state;
    last_refh = pins.refh_code_o;
    last_refl = pins.refl_code_o;
    last_delay = pins.delay_code_o;
    last_trim = pins.trim_n0_o;
}

void Track::sample(const Sample& s) {
    if (record_decisions) {
        decisions.push_back(static_cast<uint8_t>(s.decision));
        decision_time.push_back(s.time);
    }
    double done = die->done_time();
    if (done >= 0.0 && s.time >= done && !die->pins().error_o) {
        after_done.add(s.decision, s.far);
    }
    if (done >= 0.0 && s.time >= done + eye_delay && s.time < done + eye_delay + eye_window &&
        !die->pins().error_o) {
        double x = s.node - (s.threshold - s.reference);
        eye[s.own].add(s.phase, s.far, x);
        int slicer = picked_slicer(s.own, s.phase);
        double added = offset_applied ? conditions->offset_after_cal[slicer] : 0.0;
        eye_plain[s.own].add(s.phase, s.far, x + added);
    }
    if (watch_points)
        wrong[s.own] += s.decision != s.far;
    if (sweep_code >= 0 && s.time >= sweep_from) {
        ++sweep_bits[sweep_code];
        sweep_errors[sweep_code] += s.decision != s.far;
    }
}

// One link of the case's conditions, lane 0 tracked

class Run {
public:
    Run(const Parameters& p, const Conditions& conditions, double skew,
        const std::array<int, 4>* dividers);

    Link& link() { return *link_; }
    Track& track(int side) { return track_[side]; }
    Die& die(int side) { return *track_[side].die; }

    bool settled(int side) {
        return die(side).done_time() >= 0.0 || die(side).pins().error_o;
    }
    bool user_data(int side) { return die(side).pins().user_ready_o && !die(side).pins().error_o; }
    double last_release() { return std::max(die(0).release_time(), die(1).release_time()); }

    void step(double duration);
    void train();
    bool reach_user_data(double limit);
    void read_points();

private:
    std::unique_ptr<Link> link_;
    std::array<Track, 2> track_;
};

Run::Run(const Parameters& p, const Conditions& conditions, double skew,
         const std::array<int, 4>* dividers) {
    LinkOptions options;
    options.lanes = conditions.lanes;
    options.crosstalk = conditions.lanes > 1;
    options.seed = conditions.seed;
    options.noise = conditions.noise;
    options.jitter = conditions.jitter;
    options.skew = skew;
    // a negative skew releases die R first
    options.release = 100e-9 + std::max(0.0, -skew);
    link_ = std::make_unique<Link>(p, options);
    for (int side = 0; side < 2; ++side) {
        Track& t = track_[side];
        t.link = link_.get();
        t.die = &link_->die(0, static_cast<Side>(side));
        t.side = side;
        t.conditions = &conditions.die[side];
        t.random.seed(conditions.seed * 7919 + static_cast<uint64_t>(side) * 104729 + 17);
        Die& d = *t.die;
        if (dividers)
            d.set_divider_phases((*dividers)[2 * side], (*dividers)[2 * side + 1]);
        const DieConditions& dc = conditions.die[side];
        for (int k = 0; k < 4; ++k)
            d.forces().slicer_offset[k] = dc.slicer_offset[k];
        d.forces().far_scale = dc.far_scale;
        d.forces().node_offset = dc.node_offset;
        d.forces().rx_clock_stopped = dc.rx_clock_stopped;
        d.forces().edges_dropped_at_code_change = dc.edges_dropped;
        d.on_word = [&t](Die&) { t.word(); };
        d.on_sample = [&t](const Sample& s) { t.sample(s); };
    }
}

void Run::read_points() {
    for (Track& t : track_)
        while (t.points_read < t.points.size()) {
            std::size_t index = t.points_read++;
            int errors_h = t.die->read_register(reg_errors_h);
            int errors_l = t.die->read_register(reg_errors_l);
            int bits_h = t.die->read_register(reg_bits_h);
            int bits_l = t.die->read_register(reg_bits_l);
            Point& point = t.points[index];
            point.errors_h = errors_h;
            point.errors_l = errors_l;
            point.bits_h = bits_h;
            point.bits_l = bits_l;
        }
}

// With points watched the link runs a word at a time, so that each point's counts are read
// before the next point ends.
void Run::step(double duration) {
    bool watching = track_[0].watch_points || track_[1].watch_points;
    if (!watching) {
        link_->run_for(duration);
        return;
    }
    double until = link_->now() + duration;
    while (link_->now() < until) {
        link_->run_words(1);
        read_points();
    }
}

void Run::train() {
    double deadline = last_release() + training_limit;
    while (link_->now() < deadline && !(settled(0) && settled(1)))
        step(chunk);
}

bool Run::reach_user_data(double limit) {
    double deadline = link_->now() + limit;
    while (link_->now() < deadline && !(user_data(0) && user_data(1)) &&
           !die(0).pins().error_o && !die(1).pins().error_o)
        step(chunk);
    return user_data(0) && user_data(1);
}

// Expectations of the train scenario

struct Expectations {
    std::array<int, 2> done{-1, -1};
    std::array<int, 2> error{-1, -1};
    std::array<int, 2> state{-1, -1};
    std::array<int, 2> cause{-1, -1};
    std::array<int, 2> flags{-1, -1};
    std::array<int, 2> delay_code{-1, -1};
    double train_us_max = -1.0;
    bool centres = false;
    bool offset_centring = false;
    long user_errors = -1;
    long decision_errors = -1;
    int cal_failure_die = -1;
    int slips = -1;
    bool prbs_to_end = false;
    int class_bits = -1;        // every reference point
    int phase_class_bits = -1;  // every phase point, at each margin
    bool attribution = false;
    bool sweep_words = false;
    bool phase_mask = false;
    bool window_beyond = false;
    std::array<int, 2> coarse_errors{-1, -1};  // at least this many at the best coarse phase
    bool polynomials_differ = false;
};

int die_index(const std::string& token, const std::string& key) {
    if (token == "l")
        return 0;
    if (token == "r")
        return 1;
    throw CaseError("'" + key + "' takes l or r");
}

Expectations read_expectations(CaseFile& c) {
    Expectations e;
    if (c.has("expect_done")) {
        std::vector<int> v = c.integers("expect_done", 0, 1, 2);
        if (v.size() != 2)
            throw CaseError("'expect_done' takes one value a die (L R)");
        e.done = {v[0], v[1]};
    }
    if (c.has("expect_error")) {
        std::vector<int> v = c.integers("expect_error", 0, 1, 2);
        if (v.size() != 2)
            throw CaseError("'expect_error' takes one value a die (L R)");
        e.error = {v[0], v[1]};
    }
    for (int side = 0; side < 2; ++side) {
        std::string s = die_suffix[side];
        e.state[side] = c.integer("expect_state" + s, 0, 15, -1);
        e.cause[side] = c.integer("expect_cause" + s, 0, 7, -1);
        e.flags[side] = c.integer("expect_flags" + s, 0, 15, -1);
        e.coarse_errors[side] = c.integer("expect_coarse_errors" + s, 1, 255, -1);
    }
    if (c.has("expect_delay_code")) {
        std::vector<int> v = c.integers("expect_delay_code", 0, 15, 2);
        if (v.size() != 2)
            throw CaseError("'expect_delay_code' takes one code a die (L R)");
        e.delay_code = {v[0], v[1]};
    }
    e.train_us_max = c.number("expect_train_us_max", -1.0);
    e.centres = c.integer("expect_centres", 0, 1, 0) == 1;
    e.offset_centring = c.integer("expect_offset_centring", 0, 1, 0) == 1;
    e.user_errors = c.integer("expect_user_errors", 0, 0, -1);
    e.decision_errors = c.integer("expect_decision_errors", 0, 0, -1);
    if (c.has("expect_cal_failure"))
        e.cal_failure_die = die_index(c.token("expect_cal_failure"), "expect_cal_failure");
    e.slips = c.integer("expect_slips", 1, 8, -1);
    e.prbs_to_end = c.integer("expect_prbs_to_end", 0, 1, 0) == 1;
    e.class_bits = c.integer("expect_class_bits", 1, 255, -1);
    e.phase_class_bits = c.integer("expect_phase_class_bits", 1, 255, -1);
    if ((e.class_bits > 0) != (e.phase_class_bits > 0))
        throw CaseError(c.name() + ": expect_class_bits and expect_phase_class_bits go together");
    e.attribution = c.integer("expect_attribution", 0, 1, 0) == 1;
    e.sweep_words = c.integer("expect_sweep_words", 0, 1, 0) == 1;
    e.phase_mask = c.integer("expect_phase_mask", 0, 1, 0) == 1;
    e.window_beyond = c.integer("expect_window_beyond", 0, 1, 0) == 1;
    e.polynomials_differ = c.integer("expect_polynomials_differ", 0, 1, 0) == 1;
    return e;
}

struct Outcome {
    long cal_failure = -1;  // -1 when the case does not measure it
};

double far_phase(const Parameters& p, int side) {
    return side == 0 ? p.clock_path + p.tx_latency : p.tx_latency - p.clock_path;
}

// Checks common to every training run

void check_training(Tally& tally, Run& run, const Expectations& e, const std::string& tag,
                    std::array<int, 2>& final_refh, std::array<int, 2>& final_refl,
                    std::array<int, 2>& final_delay) {
    for (int side = 0; side < 2; ++side) {
        Die& d = run.die(side);
        const LogicPins& pins = d.pins();
        std::string who = tag + "die " + die_name[side];
        std::ostringstream status;
        status << "state " << int(pins.state_o) << ", error_o " << int(pins.error_o);
        bool done = d.done_time() >= 0.0;
        if (e.done[side] >= 0)
            tally.check(done == (e.done[side] == 1),
                        who + (done ? " raised done_o (" : " never raised done_o (") + status.str() +
                            "), " + (e.done[side] ? "done" : "no done") + " expected");
        if (e.error[side] >= 0)
            tally.check(pins.error_o == e.error[side],
                        who + " ended with " + status.str() + ", error_o " +
                            std::to_string(e.error[side]) + " expected");
        if (e.state[side] >= 0)
            tally.check(pins.state_o == e.state[side],
                        who + " ended in state " + std::to_string(pins.state_o) + ", state " +
                            std::to_string(e.state[side]) + " expected");
        if (e.delay_code[side] >= 0)
            tally.check(done && pins.delay_code_o == e.delay_code[side],
                        who + " trained at delay code " + std::to_string(pins.delay_code_o) +
                            ", code " + std::to_string(e.delay_code[side]) + " expected");
        if (e.train_us_max > 0.0 && e.done[side] == 1) {
            double train_us = done ? (d.done_time() - d.release_time()) * 1e6 : training_limit * 1e6;
            tally.check(done && train_us < e.train_us_max,
                        who + " trained in " + format("%.2f", train_us) +
                            " us from its reset release, limit " + format("%.0f", e.train_us_max) +
                            " us");
        }
        final_refh[side] = pins.refh_code_o;
        final_refl[side] = pins.refl_code_o;
        final_delay[side] = pins.delay_code_o;
    }
}

void check_centres(Tally& tally, Run& run, const Parameters& p, const std::string& tag,
                   const std::array<int, 2>& refh, const std::array<int, 2>& refl,
                   const std::array<int, 2>& done) {
    for (int side = 0; side < 2; ++side) {
        if (done[side] == 0)
            continue;
        Track& t = run.track(side);
        std::string who = tag + "die " + die_name[side];
        for (int own = 1; own >= 0; --own) {
            std::string line = own ? "RefH" : "RefL";
            double level = 0.0;
            std::string why;
            bool open = t.eye[own].centre(level, why);
            tally.check(open, who + " " + line + ": no model eye after training (" + why + ")");
            if (!open)
                continue;
            int expected = nearest_code(own ? p.refh_level : p.refl_level, level);
            int found = own ? refh[side] : refl[side];
            tally.check(std::abs(found - expected) <= 1,
                        who + " " + line + " code " + std::to_string(found) +
                            ", the model's eye centres the class at code " + std::to_string(expected) +
                            " (" + format("%.1f", (level - p.vmid) * 1e3) + " mV from vmid)");
        }
    }
}

// With an offset added to the N slicers alone after calibration, RefH must move by the offset
// and RefL must stay where the class without it is centred.
void check_offset_centring(Tally& tally, Run& run, const Parameters& p, const std::string& tag,
                           const std::array<int, 2>& refh, const std::array<int, 2>& refl) {
    for (int side = 0; side < 2; ++side) {
        Track& t = run.track(side);
        const std::array<double, 4>& added = t.conditions->offset_after_cal;
        std::string who = tag + "die " + die_name[side];
        double lsb = std::fabs(p.refh_level[63] - p.refh_level[0]) / 63;
        for (int own = 1; own >= 0; --own) {
            std::string line = own ? "RefH" : "RefL";
            double offset = own ? (added[0] + added[1]) / 2 : (added[2] + added[3]) / 2;
            double level = 0.0;
            std::string why;
            bool open = t.eye_plain[own].centre(level, why);
            tally.check(open, who + " " + line + ": no model eye without the added offset (" + why + ")");
            if (!open)
                continue;
            int plain = nearest_code(own ? p.refh_level : p.refl_level, level);
            int found = own ? refh[side] : refl[side];
            // a higher threshold needs RefH lower (code down) and RefL lower (code up)
            int shift = static_cast<int>(std::lround(offset / lsb)) * (own ? -1 : 1);
            tally.check(std::abs(found - plain - shift) <= 1,
                        who + " " + line + " code " + std::to_string(found) + ", the class without the " +
                            format("%.1f", offset * 1e3) + " mV offset is centred at code " +
                            std::to_string(plain) + ", so code " + std::to_string(plain + shift) +
                            " expected");
        }
    }
}

// Every decision of a trained die from its done_o to the end of the run, against the far bit
void check_decisions(Tally& tally, Run& run, const Expectations& e, const std::string& tag) {
    for (int side = 0; side < 2; ++side) {
        const Track& t = run.track(side);
        std::string who = tag + "die " + die_name[side];
        if (e.done[side] == 0)
            continue;
        tally.check(t.after_done.decisions > 0, who + " made no decision after done_o");
        tally.check(t.after_done.wrong <= e.decision_errors,
                    who + " made " + std::to_string(t.after_done.wrong) + " wrong decisions of " +
                        std::to_string(t.after_done.decisions) + " after done_o, at the delay code " +
                        std::to_string(run.die(side).pins().delay_code_o) + ", " +
                        std::to_string(e.decision_errors) + " allowed");
    }
}

void check_user_words(Tally& tally, Run& run, const std::string& tag, double user_us) {
    for (int side = 0; side < 2; ++side) {
        Track& near = run.track(side);
        Track& far = run.track(1 - side);
        std::string who = tag + "die " + die_name[side];
        long first = far.first_ready >= 0 ? far.first_ready + 1 : -1;
        WordComparison c = compare_words(far.sent, first, near.received);
        long least = static_cast<long>(user_us * 1e-6 / (8 * run.link().parameters().ui) * 0.9);
        tally.check(c.compared >= least,
                    who + " received " + std::to_string(c.compared) + " user words, at least " +
                        std::to_string(least) + " expected");
        std::ostringstream what;
        what << who << " received " << c.errors << " wrong user words of " << c.compared;
        if (c.errors > 0) {
            // where the received words do sit in the sent list, for the report
            long best = -1, best_errors = 1 << 30;
            long span = std::min<long>(64, static_cast<long>(near.received.size()));
            for (long o = std::max(0L, first - 64); o < first + 256; ++o) {
                long errors = 0;
                for (long k = 0; k < span; ++k) {
                    std::size_t index = static_cast<std::size_t>(o + k);
                    errors += index >= far.sent.size() ||
                              far.sent[index] != near.received[static_cast<std::size_t>(k)];
                }
                if (errors < best_errors) {
                    best_errors = errors;
                    best = o;
                }
            }
            what << ", the first at word " << c.first_error << " (words from the far die's word " << first
                 << " expected; the first " << span << " received match best from word " << best
                 << " with " << best_errors << " wrong)";
        }
        tally.check(c.errors == 0, what.str());
    }
}

// The far die's training PRBS7 is the first long run on its line; it must last until this die's
// scans are over.
void check_prbs_to_end(Tally& tally, Run& run, const std::string& tag) {
    for (int side = 0; side < 2; ++side) {
        Track& far = run.track(1 - side);
        Die& near = run.die(side);
        std::string who = tag + "die " + die_name[side];
        std::vector<PrbsRun> runs = prbs7_runs(far.tx_bits, 2000);
        double end = -1.0;
        if (!runs.empty()) {
            std::size_t group = static_cast<std::size_t>(runs.front().end / 8);
            end = group < far.tx_start.size()
                      ? far.tx_start[group] + (runs.front().end % 8) * run.link().parameters().ui
                      : run.link().now();
        }
        bool running = !runs.empty() && runs.front().end == static_cast<long>(far.tx_bits.size());
        tally.check(!runs.empty() && near.done_time() >= 0.0 && end >= near.done_time(),
                    who + ": the far die's PRBS7 " + (running ? "still runs at " : "ends at ") +
                        format("%.3f", end * 1e6) + " us, this die's scans end at " +
                        format("%.3f", near.done_time() * 1e6) + " us");
    }
    int points_l = run.die(0).read_register(reg_ref_points);
    int points_r = run.die(1).read_register(reg_ref_points);
    tally.check(std::abs(points_l - points_r) >= 10,
                tag + "reference scans of " + std::to_string(points_l) + " and " +
                    std::to_string(points_r) + " points, at least 10 apart expected");
}

void check_points(Tally& tally, Run& run, const Expectations& e, const std::string& tag) {
    for (int side = 0; side < 2; ++side) {
        Track& t = run.track(side);
        std::string who = tag + "die " + die_name[side];
        long counted = 0, short_points = 0, h_alone = 0, misplaced = 0;
        std::string first_short, first_misplaced;
        for (const Point& point : t.points) {
            if (point.bits_h <= 0 && point.bits_l <= 0)
                continue;  // a point that never locked is no counted point
            ++counted;
            std::string where = "state " + std::to_string(point.state) + " RefH " +
                                std::to_string(point.refh) + " RefL " + std::to_string(point.refl) +
                                " delay " + std::to_string(point.delay);
            int bits = point.state == state_phase_scan ? e.phase_class_bits : e.class_bits;
            if (e.class_bits > 0 && (point.bits_h < bits || point.bits_l < bits)) {
                ++short_points;
                if (first_short.empty())
                    first_short = where + ": " + std::to_string(point.bits_h) + " and " +
                                  std::to_string(point.bits_l) + " bits";
            }
            if (point.state != state_ref_scan)
                continue;
            // The model's wrong decisions over the whole time the codes held include every bit
            // the point counted, so a class with none may be charged none.
            if (point.errors_h > 0 && point.wrong_l == 0)
                ++h_alone;
            bool wrong_class = (point.wrong_l == 0 && point.errors_l > 0) ||
                               (point.wrong_h == 0 && point.errors_h > 0);
            if (wrong_class) {
                ++misplaced;
                if (first_misplaced.empty())
                    first_misplaced = where + ": " + std::to_string(point.errors_h) + " RefH and " +
                                      std::to_string(point.errors_l) + " RefL errors counted, " +
                                      std::to_string(point.wrong_h) + " and " +
                                      std::to_string(point.wrong_l) + " wrong decisions";
            }
        }
        tally.check(counted > 0, who + ": " + std::to_string(counted) + " counted scan points read");
        if (e.class_bits > 0)
            tally.check(short_points == 0,
                        who + ": " + std::to_string(short_points) + " of " + std::to_string(counted) +
                            " counted points hold fewer than " + std::to_string(e.class_bits) +
                            " bits of an own-bit class (first " + first_short + ")");
        if (e.attribution) {
            tally.check(misplaced == 0,
                        who + ": " + std::to_string(misplaced) +
                            " reference points charged errors to a class with no wrong decision (first " +
                            first_misplaced + ")");
            if (t.conditions->offset_after_cal[0] != 0.0 || t.conditions->offset_after_cal[1] != 0.0)
                tally.check(h_alone > 0,
                            who + ": " + std::to_string(h_alone) +
                                " reference points counted RefH errors with every RefL decision "
                                "right, one at least expected");
        }
    }
}

// Steps the delay code of one die through every value by override, up and then down, and gives
// it back. Returns the FIFO flags seen (bit 0 underflow, bit 1 overflow) after any code.
int sweep_delay(Run& run, int side, double hold) {
    Die& d = run.die(side);
    Track& t = run.track(side);
    int flags = 0;
    d.write_register(reg::delay_override, 0);
    d.write_register(reg::override_enable, 0x04);
    for (int step = 0; step < 32; ++step) {
        int code = step < 16 ? step : 31 - step;
        d.write_register(reg::delay_override, code);
        double deadline = run.link().now() + 1e-6;
        while (d.pins().delay_code_o != code && run.link().now() < deadline)
            run.link().run_words(1);
        t.sweep_code = code;
        t.sweep_from = run.link().now() + 20e-9;
        run.step(hold);
        t.sweep_code = -1;
        flags |= d.read_register(reg::link) & 0x03;
    }
    d.write_register(reg::override_enable, 0);
    run.step(1e-6);
    flags |= d.read_register(reg::link) & 0x03;
    return flags;
}

// Latency from a code change of one die to its first wrong received word, in word cycles
long measure_latency(Run& run, int side, bool trim, long& change_cycle) {
    Die& d = run.die(side);
    Track& t = run.track(side);
    Track& far = run.track(1 - side);
    std::vector<long>& changes = trim ? t.trim_changes : t.ref_changes;
    std::size_t before = changes.size();
    std::size_t words_before = t.received.size();
    if (trim) {
        // N thresholds up and P thresholds down by the whole range, so about half of the bits fail
        d.write_register(reg::trim_n0_override, 31);
        d.write_register(reg::trim_n1_override, 31);
        d.write_register(reg::trim_p0_override, 32 + 31);
        d.write_register(reg::trim_p1_override, 32 + 31);
        d.write_register(reg::override_enable, 0x78);
    } else {
        d.write_register(reg::refh_override, 63);
        d.write_register(reg::refl_override, 63);
        d.write_register(reg::override_enable, 0x03);
    }
    run.step(1e-6);
    d.write_register(reg::override_enable, 0);
    run.step(3e-6);
    change_cycle = changes.size() > before ? changes[before] : -1;
    if (change_cycle < 0)
        return -1;
    std::vector<long> cycles;
    std::vector<bool> wrong;
    long first = far.first_ready + 1;
    for (std::size_t k = words_before; k < t.received.size(); ++k) {
        long index = first + static_cast<long>(k);
        cycles.push_back(t.received_cycle[k]);
        wrong.push_back(index >= static_cast<long>(far.sent.size()) ||
                        far.sent[static_cast<std::size_t>(index)] != t.received[k]);
    }
    return first_wrong_after(cycles, wrong, change_cycle);
}

// The train scenario: every run trains both dies and is checked the same way

using CaseRun = std::function<Outcome(Tally&)>;

struct TrainCase {
    std::string name;
    Parameters p;
    Conditions conditions;
    std::vector<double> skews, clock_paths;
    std::vector<std::array<int, 4>> dividers;
    std::vector<int> seeds;
    double user_us = 0.0;
    int sweep_side = -1;
    double sweep_hold = 0.0;
    int latency_side = -1;
    Expectations e;
};

Outcome run_train_case(const TrainCase& k, Tally& tally);

CaseRun prepare_train_case(CaseFile& c) {
    const Parameters& p = c.parameters();
    Conditions conditions = read_conditions(c);
    std::vector<double> skews = c.has("skew_us") ? c.numbers("skew_us") : std::vector<double>{};
    if (c.has("skew_sweep_us")) {
        // first skew, step, count
        std::vector<double> sweep = c.numbers("skew_sweep_us", 3);
        if (sweep[2] < 1 || sweep[2] > 1000 || sweep[2] != std::floor(sweep[2]))
            throw CaseError(c.name() + ": 'skew_sweep_us' takes a first skew, a step and a count");
        for (int k = 0; k < static_cast<int>(sweep[2]); ++k)
            skews.push_back(sweep[0] + k * sweep[1]);
    }
    if (skews.empty())
        skews.push_back(1.0);
    std::vector<double> clock_paths =
        c.has("clock_path_ps") ? c.numbers("clock_path_ps") : std::vector<double>{p.clock_path * 1e12};
    if (c.has("seed") && c.has("seeds"))
        throw CaseError(c.name() + ": 'seed' and 'seeds' exclude each other");
    std::vector<int> seeds = c.has("seeds") ? c.integers("seeds", 0, 1000000)
                                            : std::vector<int>{static_cast<int>(conditions.seed)};
    std::vector<std::array<int, 4>> dividers;
    if (c.has("dividers")) {
        std::vector<int> v = c.integers("dividers", 0, 3, 4);
        for (std::size_t i = 0; i < v.size(); i += 4)
            dividers.push_back({v[i], v[i + 1] & 1, v[i + 2], v[i + 3] & 1});
    }
    double user_us = c.number("user_us", 0.0);
    int sweep_side = c.has("sweep") ? die_index(c.token("sweep"), "sweep") : -1;
    double sweep_hold = c.number("sweep_hold_us", 0.5) * 1e-6;
    int latency_side = c.has("latency") ? die_index(c.token("latency"), "latency") : -1;
    Expectations e = read_expectations(c);
    c.check_all_read();

    if ((e.user_errors >= 0 || e.decision_errors >= 0 || e.sweep_words || latency_side >= 0) &&
        user_us <= 0.0)
        throw CaseError(c.name() + ": user words, the sweep and the latency need user_us");
    if (e.phase_mask && sweep_side < 0)
        throw CaseError(c.name() + ": expect_phase_mask needs a sweep");

    TrainCase k{c.name(), p, conditions, skews, clock_paths, dividers, seeds, user_us, sweep_side,
                 sweep_hold, latency_side, e};
    return [k](Tally& tally) { return run_train_case(k, tally); };
}

Outcome run_train_case(const TrainCase& k, Tally& tally) {
    const Parameters& p = k.p;
    const Conditions& conditions = k.conditions;
    const std::vector<double>& skews = k.skews;
    const std::vector<double>& clock_paths = k.clock_paths;
    const std::vector<std::array<int, 4>>& dividers = k.dividers;
    const Expectations& e = k.e;
    double user_us = k.user_us;
    int sweep_side = k.sweep_side;
    int latency_side = k.latency_side;
    Outcome outcome;

    std::array<std::set<int>, 2> slips;
    long cal_failure = 1;
    std::size_t runs = std::max<std::size_t>(1, dividers.size());
    struct Setting {
        double clock_path_ps, skew_us;
        std::size_t dividers;
        int seed;
    };
    std::vector<Setting> settings;
    for (int seed : k.seeds)
        for (double clock_path_ps : clock_paths)
            for (double skew_us : skews)
                for (std::size_t r = 0; r < runs; ++r)
                    settings.push_back({clock_path_ps, skew_us, r, seed});

    for (const Setting& setting : settings) {
        double skew_us = setting.skew_us;
        std::size_t r = setting.dividers;
        Parameters run_p = p;
        run_p.clock_path = setting.clock_path_ps * 1e-12;
        Conditions run_conditions = conditions;
        run_conditions.seed = static_cast<uint64_t>(setting.seed);
        std::ostringstream name;
        if (k.seeds.size() > 1)
            name << "seed " << setting.seed << ", ";
        if (clock_paths.size() > 1)
            name << "clock path " << setting.clock_path_ps << " ps, ";
        if (skews.size() > 1)
            name << "skew " << skew_us << " us, ";
        if (!dividers.empty())
            name << "dividers " << dividers[r][0] << " " << dividers[r][1] << " " << dividers[r][2]
                 << " " << dividers[r][3] << ", ";
        std::string tag = name.str();

        Run run(run_p, run_conditions, skew_us * 1e-6, dividers.empty() ? nullptr : &dividers[r]);
        for (int side = 0; side < 2; ++side) {
            run.track(side).watch_points = e.class_bits > 0 || e.attribution;
            run.track(side).record_decisions = e.sweep_words && side == sweep_side;
        }
        run.link().run_until(0.0);
        run.train();

        std::array<int, 2> refh{}, refl{}, delay{};
        check_training(tally, run, e, tag, refh, refl, delay);
        if (verbose)
            for (int side = 0; side < 2; ++side) {
                Die& d = run.die(side);
                std::cout << "info " << k.name << ": " << tag << "die " << die_name[side] << " RefH "
                          << d.read_register(reg_refh_low) << " to " << d.read_register(reg_refh_high)
                          << ", RefL " << d.read_register(reg_refl_low) << " to "
                          << d.read_register(reg_refl_high) << ", codes " << refh[side] << " "
                          << refl[side] << " " << delay[side] << ", coarse code "
                          << d.read_register(reg_coarse_code) << " with " << d.read_register(reg_coarse_errors)
                          << " errors, " << d.read_register(reg_ref_points) << " reference points, phase pass "
                          << std::hex << std::uppercase
                          << (d.read_register(reg_phase_pass_high) << 8 | d.read_register(reg_phase_pass_low))
                          << std::dec
                          << ", trims";
                for (int k = 0; k < 4; ++k)
                    std::cout << " " << d.read_register(reg::trim_n0 + k);
                std::cout << ", error register " << d.read_register(reg::error) << ", done at "
                          << format("%.2f", d.done_time() * 1e6) << " us\n";
            }
        if (e.centres || e.offset_centring || e.attribution) {
            double latest = std::max(run.die(0).done_time(), run.die(1).done_time());
            if (latest >= 0.0 && run.link().now() < latest + eye_delay + eye_window)
                run.step(latest + eye_delay + eye_window - run.link().now());
        }
        for (int side = 0; side < 2; ++side) {
            if (e.cause[side] < 0 && e.flags[side] < 0 && e.cal_failure_die != side)
                continue;
            int error = run.die(side).read_register(reg::error);
            std::string who = tag + "die " + die_name[side];
            if (e.cause[side] >= 0)
                tally.check((error & 7) == e.cause[side],
                            who + " error cause " + std::to_string(error & 7) + ", " +
                                std::to_string(e.cause[side]) + " expected");
            if (e.flags[side] >= 0)
                tally.check((error >> 4) == e.flags[side],
                            who + " calibration flags " + std::to_string(error >> 4) + ", " +
                                std::to_string(e.flags[side]) + " expected");
            if (e.cal_failure_die == side) {
                bool flagged = (error >> 4) != 0 && run.die(side).pins().error_o;
                tally.check(flagged, who + ": a slicer beyond its trim range left flags " +
                                         std::to_string(error >> 4) + " and error_o " +
                                         std::to_string(run.die(side).pins().error_o));
                cal_failure = cal_failure && flagged;
            }
        }
        for (int side = 0; side < 2; ++side)
            if (e.coarse_errors[side] > 0) {
                int fewest = run.die(side).read_register(reg_coarse_errors);
                tally.check(fewest >= e.coarse_errors[side] && fewest != 255,
                            tag + "die " + die_name[side] + ": the best coarse phase read " +
                                std::to_string(fewest) + " errors at the default codes, at least " +
                                std::to_string(e.coarse_errors[side]) + " expected");
            }
        if (e.polynomials_differ) {
            std::array<int, 2> taps{};
            for (int side = 0; side < 2; ++side) {
                std::vector<PrbsRun> runs = prbs7_runs(run.track(side).tx_bits, 2000);
                taps[side] = runs.empty() ? 0 : runs.front().tap;
            }
            tally.check(taps[0] != 0 && taps[1] != 0 && taps[0] != taps[1],
                        tag + "training PRBS7 taps " + std::to_string(taps[0]) + " on die L and " +
                            std::to_string(taps[1]) + " on die R, two polynomials expected");
        }
        if (e.centres)
            check_centres(tally, run, run_p, tag, refh, refl, e.done);
        if (e.offset_centring)
            check_offset_centring(tally, run, run_p, tag, refh, refl);
        if (e.prbs_to_end)
            check_prbs_to_end(tally, run, tag);
        if (e.class_bits > 0 || e.attribution)
            check_points(tally, run, e, tag);

        uint16_t rtl_mask = 0;
        if (e.phase_mask) {
            int side = sweep_side;
            rtl_mask = static_cast<uint16_t>(run.die(side).read_register(reg_phase_pass_low) |
                                             run.die(side).read_register(reg_phase_pass_high) << 8);
        }

        if (user_us > 0.0) {
            bool reached = run.reach_user_data(training_limit);
            tally.check(reached, tag + "both dies in user data (die L state " +
                                     std::to_string(run.die(0).pins().state_o) + ", die R state " +
                                     std::to_string(run.die(1).pins().state_o) + ")");
            run.step(user_us * 1e-6);
            if (e.user_errors >= 0)
                check_user_words(tally, run, tag, user_us);
            if (e.decision_errors >= 0)
                check_decisions(tally, run, e, tag);
            if (e.slips > 0)
                for (int side = 0; side < 2; ++side) {
                    int link = run.die(side).read_register(reg::link);
                    if (link & 0x04)
                        slips[side].insert(link >> 3 & 7);
                    if (verbose)
                        std::cout << "info " << k.name << ": " << tag << "die " << die_name[side]
                                  << " link status 0x" << std::hex << link << std::dec << ", slip "
                                  << (link >> 3 & 7) << "\n";
                }
        }

        if (latency_side >= 0) {
            int settle = run.die(latency_side).read_register(reg::settle);
            int drain = run.die(latency_side).read_register(reg_drain);
            for (bool trim : {true, false}) {
                long change = -1;
                long latency = measure_latency(run, latency_side, trim, change);
                std::string what =
                    tag + "die " + die_name[latency_side] + (trim ? " trim" : " reference code");
                tally.check(change >= 0, what + " change never reached the pins");
                tally.check(latency >= 0 && latency <= settle + drain,
                            what + " change reached the received words after " + std::to_string(latency) +
                                " word cycles, settling wait " + std::to_string(settle) + " plus drain " +
                                std::to_string(drain) + " allowed");
                // a trim acts at once, so the drain alone must cover it
                if (trim)
                    tally.check(latency >= 0 && latency <= drain,
                                what + " change reached the received words after " +
                                    std::to_string(latency) + " word cycles, drain " +
                                    std::to_string(drain));
            }
        }

        if (sweep_side >= 0) {
            Track& t = run.track(sweep_side);
            std::size_t before = t.received.size();
            int flags = sweep_delay(run, sweep_side, k.sweep_hold);
            std::string who = tag + "die " + die_name[sweep_side];
            if (e.sweep_words) {
                tally.check(flags == 0, who + " FIFO flags " + std::to_string(flags) +
                                            " (1 underflow, 2 overflow) over the delay sweep");
                // the decided bits that can hold the first received word
                long from = 0, to = 0;
                if (!t.received_time.empty()) {
                    double first = t.received_time.front();
                    auto at = [&](double time) {
                        return static_cast<long>(std::lower_bound(t.decision_time.begin(),
                                                                  t.decision_time.end(), time) -
                                                 t.decision_time.begin());
                    };
                    from = at(first - 0.5e-6);
                    to = at(first);
                }
                StreamCheck s = check_word_stream(t.decisions, t.received, from, to, 254);
                tally.check(s.located && before >= 254,
                            who + ": the received words could not be located in the decided bits (" +
                                std::to_string(before) + " words before the sweep)");
                if (s.located) {
                    long end_gap = static_cast<long>(t.decisions.size()) -
                                   (s.position + 8 * static_cast<long>(t.received.size()));
                    tally.check(s.misplaced == 0,
                                who + ": " + std::to_string(s.misplaced) + " of " +
                                    std::to_string(s.checked) +
                                    " received words are not the next word written, the first at word " +
                                    std::to_string(s.first_misplaced));
                    tally.check(s.checked == static_cast<long>(t.received.size()) && end_gap >= 0 &&
                                    end_gap <= 200,
                                who + ": reading ends " + std::to_string(end_gap) +
                                    " decided bits behind the last one written");
                }
            }
            if (e.phase_mask) {
                uint16_t model = pass_mask(t.sweep_errors, t.sweep_bits, 200);
                uint16_t firm = firm_differences(model, rtl_mask);
                std::ostringstream what;
                what << who << " phase scan passed codes 0x" << std::hex << rtl_mask
                     << ", the model's decisions pass 0x" << model << " (firm differences 0x" << firm
                     << ")";
                tally.check(firm == 0 && model != 0, what.str());
                int centre = run_centre(model);
                tally.check(centre >= 0 && std::abs(delay[sweep_side] - centre) <= 1,
                            who + " final delay code " + std::to_string(delay[sweep_side]) +
                                ", the middle of the model's widest window is " + std::to_string(centre));
                if (e.window_beyond) {
                    int from_code = -1;
                    for (std::size_t i = 0; i + 1 < conditions.die[sweep_side].registers.size(); i += 2)
                        if (conditions.die[sweep_side].registers[i] == reg::delay_default)
                            from_code = conditions.die[sweep_side].registers[i + 1];
                    int crossed = 0;
                    if (from_code >= 0 && centre >= 0)
                        crossed = transitions_crossed(run_p.delay_ev[from_code], run_p.delay_ev[centre],
                                                      far_phase(run_p, sweep_side), run_p.ui);
                    tally.check(crossed != 0,
                                who + ": the model's widest window (centre " + std::to_string(centre) +
                                    ") is not beyond a far transition from the default code " +
                                    std::to_string(from_code));
                }
            }
        }
    }

    if (e.slips > 0)
        for (int side = 0; side < 2; ++side) {
            std::ostringstream seen;
            for (int slip : slips[side])
                seen << " " << slip;
            tally.check(static_cast<int>(slips[side].size()) >= e.slips,
                        std::string("die ") + die_name[side] + " word slips seen:" + seen.str() + ", " +
                            std::to_string(e.slips) + " distinct expected");
        }
    if (e.cal_failure_die >= 0)
        outcome.cal_failure = cal_failure;
    return outcome;
}

// Clock detect at many receive clock phases, and with the receive clock stopped

CaseRun prepare_clock_detect_case(CaseFile& c) {
    const Parameters& base = c.parameters();
    Conditions conditions = read_conditions(c);
    std::vector<double> delay_zeros = c.numbers("delay_zero_ns");
    double within = c.number("expect_detect_us") * 1e-6;
    int stopped_side = c.has("stopped") ? die_index(c.token("stopped"), "stopped") : -1;
    double stopped_within = c.number("expect_stopped_error_us", 0.0) * 1e-6;
    c.check_all_read();
    if (stopped_side >= 0 && stopped_within <= 0.0)
        throw CaseError(c.name() + ": a stopped clock needs expect_stopped_error_us");

    return [=](Tally& tally) -> Outcome {
        for (double delay_zero : delay_zeros)
            for (int tx = 0; tx < 4; ++tx)
                for (int rx = 0; rx < 2; ++rx) {
                    Parameters p = base;
                    double step = p.delay_ev[1] - p.delay_ev[0];
                    for (int code = 0; code < 16; ++code)
                        p.delay_ev[code] = delay_zero * 1e-9 + code * step;
                    std::array<int, 4> dividers{tx, rx, tx, rx};
                    Run run(p, conditions, 0.0, &dividers);
                    run.link().run_until(run.last_release() + within);
                    std::ostringstream tag;
                    tag << "delay_zero " << delay_zero << " ns, tx divider " << tx << ", rx divider " << rx
                        << ": die ";
                    for (int side = 0; side < 2; ++side) {
                        const LogicPins& pins = run.die(side).pins();
                        tally.check(pins.state_o > state_clock_detect && !pins.error_o,
                                    tag.str() + die_name[side] + " in state " +
                                        std::to_string(pins.state_o) + " with error_o " +
                                        std::to_string(pins.error_o) + " " +
                                        format("%.2f", within * 1e6) + " us after its release");
                    }
                }

        if (stopped_side >= 0) {
            Conditions stopped = conditions;
            stopped.die[stopped_side].rx_clock_stopped = true;
            Run run(base, stopped, 0.0, nullptr);
            run.link().run_until(run.die(stopped_side).release_time() + stopped_within);
            const LogicPins& pins = run.die(stopped_side).pins();
            std::string who = std::string("stopped receive clock: die ") + die_name[stopped_side];
            tally.check(pins.error_o && pins.state_o == state_clock_detect,
                        who + " in state " + std::to_string(pins.state_o) + " with error_o " +
                            std::to_string(pins.error_o));
            int error = run.die(stopped_side).read_register(reg::error);
            tally.check((error & 7) == cause_timeout,
                        who + " error cause " + std::to_string(error & 7) + ", a time-out expected");
        }
        return {};
    };
}

// A small time-out limit in one state at a time

CaseRun prepare_timeout_case(CaseFile& c) {
    const Parameters& p = c.parameters();
    Conditions conditions = read_conditions(c);
    std::vector<int> states = c.integers("timeout_states", 1, 10);
    std::vector<int> limits = c.integers("timeout_limits", 0, 255);
    int side = die_index(c.token("timeout_die"), "timeout_die");
    double skew = c.number("skew_us", 1.0) * 1e-6;
    bool far_trains = c.integer("expect_far_done", 0, 1, 0) == 1;
    c.check_all_read();
    if (limits.size() != states.size())
        throw CaseError(c.name() + ": one time-out limit a state");

    return [=](Tally& tally) -> Outcome {
        for (std::size_t i = 0; i < states.size(); ++i) {
            Conditions run_conditions = conditions;
            std::vector<int>& writes = run_conditions.die[side].registers;
            writes.push_back(reg::timeout_base + states[i] - 1);
            writes.push_back(limits[i]);
            Run run(p, run_conditions, skew, nullptr);
            run.link().run_until(0.0);
            double deadline = run.last_release() + training_limit;
            while (run.link().now() < deadline && !run.die(side).pins().error_o)
                run.step(chunk);
            if (far_trains)
                while (run.link().now() < deadline && !run.settled(1 - side))
                    run.step(chunk);
            std::string who = "time-out in state " + std::to_string(states[i]) + ": die " + die_name[side];
            const LogicPins& pins = run.die(side).pins();
            tally.check(pins.error_o && pins.state_o == states[i],
                        who + " ended in state " + std::to_string(pins.state_o) + " with error_o " +
                            std::to_string(pins.error_o));
            int error = run.die(side).read_register(reg::error);
            tally.check((error & 7) == cause_timeout,
                        who + " error cause " + std::to_string(error & 7) + ", a time-out expected");
            if (far_trains) {
                Die& far = run.die(1 - side);
                tally.check(far.done_time() >= 0.0 && !far.pins().error_o,
                            who + ": the far die " +
                                (far.done_time() >= 0.0 ? "trained" : "did not train") + " (state " +
                                std::to_string(far.pins().state_o) + ", error_o " +
                                std::to_string(far.pins().error_o) + ")");
            }
        }
        return {};
    };
}

// Reads every key of a case and checks the file, so that a garbled case stops the bench before
// any case runs.
CaseRun prepare_case(CaseFile& c) {
    std::string scenario = c.token("scenario");
    if (scenario == "train")
        return prepare_train_case(c);
    if (scenario == "clock_detect")
        return prepare_clock_detect_case(c);
    if (scenario == "timeouts")
        return prepare_timeout_case(c);
    throw CaseError(c.name() + ": unknown scenario '" + scenario + "'");
}

// the reset test's one figure line
long read_reset_line(const std::string& path) {
    std::ifstream in(path);
    if (!in)
        throw CaseError(path + ": cannot open the reset test's output");
    std::regex figure("^reset_unknowns = ([0-9]+)$");
    std::string line;
    long value = -1;
    int found = 0;
    while (std::getline(in, line)) {
        std::smatch m;
        if (std::regex_match(line, m, figure)) {
            value = std::stol(m[1]);
            ++found;
        }
    }
    if (found != 1)
        throw CaseError(path + ": " + std::to_string(found) +
                        " lines 'reset_unknowns = N', one expected");
    return value;
}

}  // namespace

}  // namespace logicbench

int main(int argc, char** argv) {
    using namespace logicbench;
    std::vector<std::string> cases;
    std::string reset_log;
    for (int i = 1; i < argc; ++i) {
        std::string a = argv[i];
        if (a == "--reset-log" && i + 1 < argc)
            reset_log = argv[++i];
        else if (a == "--verbose")
            verbose = true;
        else if (a.rfind("--", 0) == 0) {
            std::cerr << "logic_bench: unknown option " << a << "\n";
            return 2;
        } else
            cases.push_back(a);
    }
    if (cases.empty() || reset_log.empty()) {
        std::cerr << "usage: logic_bench [--verbose] --reset-log FILE CASE...\n";
        return 2;
    }

    long reset_unknowns = 0;
    std::vector<std::unique_ptr<CaseFile>> files;
    std::vector<CaseRun> runs;
    std::vector<std::string> listed_miss;  // the reason, empty for an ordinary case
    try {
        reset_unknowns = read_reset_line(reset_log);
        for (const std::string& path : cases) {
            files.push_back(std::make_unique<CaseFile>(path));
            listed_miss.push_back(files.back()->text("listed_miss", ""));
            runs.push_back(prepare_case(*files.back()));
        }
    } catch (const std::exception& e) {
        std::cerr << "logic_bench: " << e.what() << "\n";
        return 1;
    }

    std::clock_t cpu_start = std::clock();
    long failures = 0, checks = 0, misses = 0;
    int measured = 0, flagged = 0;
    for (std::size_t i = 0; i < files.size(); ++i) {
        bool miss = !listed_miss[i].empty();
        Tally tally(files[i]->name(), miss);
        try {
            Outcome o = runs[i](tally);
            if (o.cal_failure >= 0) {
                ++measured;
                flagged += o.cal_failure == 1;
            }
        } catch (const std::exception& e) {
            tally.check(false, std::string("the case stopped: ") + e.what());
        }
        std::cout << "case " << files[i]->name() << ": " << tally.checks() << " checks, "
                  << tally.failures() << " failed" << (miss ? " (listed miss)" : "") << "\n";
        checks += tally.checks();
        if (!miss) {
            failures += tally.failures();
        } else if (tally.failures() > 0) {
            misses += tally.failures();
            std::cout << "MISS case " << files[i]->name() << " is a listed miss: " << listed_miss[i] << "\n";
        } else {
            // a listed miss that now passes must leave the list
            std::cout << "FAIL " << files[i]->name() << ": listed as a miss but every check passed\n";
            ++failures;
        }
    }
    int cal_failure_flagged = measured > 0 && flagged == measured ? 1 : 0;
    if (measured == 0) {
        std::cout << "FAIL no case measures a calibration that cannot succeed\n";
        ++failures;
        ++checks;
    }

    std::cout << "failures = " << failures << "\n";
    std::cout << "cases = " << files.size() << "\n";
    std::cout << "checks = " << checks << "\n";
    std::cout << "listed_misses = " << misses << "\n";
    std::cout << "cal_failure_flagged = " << cal_failure_flagged << "\n";
    std::cout << "reset_unknowns = " << reset_unknowns << "\n";
    std::cout << "cpu_s = " << format("%.1f", double(std::clock() - cpu_start) / CLOCKS_PER_SEC) << "\n";
    return 0;
}
