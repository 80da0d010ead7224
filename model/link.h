// Lanes of two dies: the link equations around each die's logic, bit by bit in time order
#pragma once

#include <algorithm>
#include <array>
#include <limits>
#include <cstdint>
#include <deque>
#include <functional>
#include <memory>
#include <queue>
#include <random>
#include <vector>

#include "logic.h"
#include "parameters.h"
#include "physics.h"

namespace linkmodel {

enum Side { die_l = 0, die_r = 1 };

struct LinkOptions {
    int lanes = 16;
    bool crosstalk = true;      // lanes form a ring, each with the two lanes beside it
    double release = 100e-9;    // die L's reset release
    double skew = 1e-6;         // die R's release after die L's
    uint64_t seed = 1;
    // 1 mV rms is the usual input-referred noise of a StrongARM with a 2/0.13 um pair, and 5 ps
    // rms allows for the forwarded clock receiver and the starved delay line. Neither has been
    // characterised here yet, so both are assumptions that every rate carries.
    double noise = 1e-3;
    double jitter = 5e-12;
    bool presets = true;        // restore code and PRBS seeds written during clock detect
};

// Conditions a testbench can impose on one die
struct Forces {
    std::array<double, 4> slicer_offset{};  // added to the threshold of n0, n1, p0, p1 (V)
    double far_scale = 1.0;                 // far step scale; 0 closes the eye
    double node_offset = 0.0;               // added to the node at every decision (V)
    bool rx_clock_stopped = false;          // no receive clock: no decisions, rx_clk_i holds
    int edges_dropped_at_code_change = 0;   // delayed edges lost after each delay-code change
};

// One decision. The own bit in force at the ev instant (time) picks the slicer, which compares
// at its aperture after ev (decision_time), so the decision is judged against the far bit in
// force there. The eye is taken at the ev instant, as the lane measures it.
struct Sample {
    double time = 0.0;
    double decision_time = 0.0;
    int phase = 0;
    int own = 0;
    int far = 0;  // at decision_time
    int decision = 0;
    double node = 0.0;       // at decision_time
    double reference = 0.0;  // the picked line's DC level at decision_time
    double threshold = 0.0;  // reference plus the picked slicer's offset
    int eye_far = 0;             // at time
    double eye_node = 0.0;       // at time
    double eye_reference = 0.0;  // the picked line's DC level plus its kick, at time
};

// Figures gathered while a die collects
struct DieStatistics {
    std::array<EyeStats, 2> eye;       // eye_node - eye_reference, per phase
    std::array<EyeStats, 2> decision;  // node - threshold, per phase
    ErrorRate rate;
    long bits = 0;
    long errors = 0;  // decisions that differ from the far bit in force at the decision
    double mean_sum = 0.0;  // V0-based node mean over equiprobable data
    long mean_count = 0;
};

class Link;

class Die {
public:
    Die(Link& link, int lane, Side side);

    int lane() const { return lane_; }
    Side side() const { return side_; }
    const LogicPins& pins() const { return pins_; }

    // register port: a write is held for one word cycle from the next falling clk_i edge
    void write_register(int address, int value);
    // Reads are registered, so this lets queued writes go out, sets the address and runs the
    // link on until a rising clk_i edge has taken it (about two word cycles).
    int read_register(int address);
    void set_user_word(int word) { user_word_ = static_cast<uint8_t>(word); }

    Forces& forces() { return forces_; }
    // word boundary of the transmit dividers (die clock cycles, 0 to 3) and the receive
    // divider (0 or 1 delayed edges skipped); take effect only before the first step
    void set_divider_phases(int tx, int rx);
    int tx_divider_phase() const { return tx_phase_; }
    int rx_divider_phase() const { return rx_phase_; }

    double node(double t) const;
    double node_now() const;
    double mean_level() const { return V0_; }  // V0, the node with both drivers at 0
    bool tied() const { return tie_line_ != 0; }
    double reference(int line, double t) const;  // 1: RefH, 0: RefL
    const Sample& last_sample(int phase) const { return last_sample_[phase]; }
    const Driver& driver() const { return driver_; }

    double release_time() const { return release_time_; }
    double done_time() const { return done_time_; }  // negative until done_o rises
    bool logic_running() const { return logic_running_; }
    bool node_simulated() const { return node_simulated_; }

    // hooks: after every rising clk_i edge, and after every decision (a hook must not run the
    // link, so no register read from here)
    std::function<void(Die&)> on_word;
    std::function<void(const Sample&)> on_sample;

    void collect(bool on) { collecting_ = on; }
    DieStatistics& statistics() { return statistics_; }

private:
    friend class Link;

    void start();
    double first_edge() const;       // the die clock's first rising edge
    double drivers(double t) const;  // the node with V0 = 0
    void eval();
    void after_eval();
    void die_edge(double t);
    void schedule_delayed_edge(double t);
    void delayed_edge(double t);
    void sample(double t, int phase);
    void clamp_step(double t);
    void release_reset();
    void launch(double t, uint8_t bits);

    Link& link_;
    int lane_;
    Side side_;
    std::unique_ptr<DieLogic> logic_;
    LogicPins pins_;
    Forces forces_;

    Driver driver_;
    bool logic_running_ = true;
    bool node_simulated_ = true;
    uint8_t prbs_state_ = 0x7F;

    long edges_ = 0;
    int tx_phase_ = 0;
    int rx_phase_ = 0;
    int rx_skip_ = 0;
    bool rx_running_ = false;

    bool released_ = false;
    double release_time_ = 0.0;
    double done_time_ = -1.0;

    double V0_ = 0.0;
    double data_shift_ = 0.0;  // part of V0_ that the front end took up under data
    double last_crossing_ = -std::numeric_limits<double>::infinity();
    int tie_line_ = 0;  // 0 untied, 1 RefH, 2 RefL, 3 both
    ReferenceLine refh_, refl_;
    uint8_t refh_code_ = 0, refl_code_ = 0;
    double last_clamp_ = 0.0;

    long delayed_edges_ = 0;
    double last_delayed_ = -1.0;
    int last_code_ = -1;
    struct Decisions {
        uint8_t bit[2];
        uint8_t own[2];
    };
    std::array<Decisions, 4> history_{};
    std::array<Sample, 2> last_sample_{};

    std::deque<std::pair<int, int>> writes_;
    bool writing_ = false;
    long word_cycles_ = 0;
    uint8_t user_word_ = 0;

    Aggressors aggressors_;
    std::mt19937_64 random_;
    std::normal_distribution<double> gauss_{0.0, 1.0};

    bool collecting_ = false;
    DieStatistics statistics_;
};

class Link {
public:
    Link(const Parameters& p, const LinkOptions& options, LogicFactory factory = make_verilated_logic);

    const Parameters& parameters() const { return p_; }
    const LinkOptions& options() const { return options_; }
    int lanes() const { return static_cast<int>(dies_.size() / 2); }
    Die& die(int lane, Side side) { return *dies_[2 * lane + side]; }
    const Die& die(int lane, Side side) const { return *dies_[2 * lane + side]; }
    std::vector<int> neighbours(int lane) const;

    double now() const { return now_; }
    void run_until(double t);
    void run_for(double duration) { run_until(now_ + duration); }
    void run_words(long words) { run_for(static_cast<double>(words) * 8 * p_.ui); }

    // The lane's logic stops and seeded PRBS7 generators drive both of its drivers. With
    // keep_nodes its nodes, clamps and decisions go on (frozen codes and trims); without, the
    // lane only drives its neighbours, and is dropped once it is nobody's neighbour.
    void feed_prbs(int lane, bool keep_nodes);
    void detach(int lane) { feed_prbs(lane, false); }

    // decisions taken on every simulated node so far
    long bits_simulated() const { return bits_; }

    double period() const { return 2 * p_.ui; }
    int tx_pipeline_ui() const { return 4; }
    double tx_offset() const;  // tx_latency modulo one UI

private:
    friend class Die;

    enum Kind { die_edge = 0, delayed_edge = 1, phase1 = 2, clamp = 3, reset = 4 };
    struct Event {
        double time;
        uint64_t order;
        int die;
        Kind kind;
        bool operator>(const Event& other) const {
            return time != other.time ? time > other.time : order > other.order;
        }
    };

    void push(double time, int die, Kind kind);
    int index_of(const Die& die) const;
    void plan_release(Die& die);
    void start();

    Parameters p_;
    LinkOptions options_;
    std::vector<std::unique_ptr<Die>> dies_;
    std::priority_queue<Event, std::vector<Event>, std::greater<Event>> events_;
    uint64_t order_ = 0;
    double now_ = 0.0;
    bool started_ = false;
    bool running_ = false;
    long bits_ = 0;
    double window_ = 0.0;  // how long a crossing stays in a node's sum
    std::vector<bool> simulated_;
};

}  // namespace linkmodel
