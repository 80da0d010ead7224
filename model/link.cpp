// Lanes of two dies around the logic
#include "link.h"

#include <algorithm>
#include <cmath>
#include <stdexcept>

#include "registers.h"

namespace linkmodel {

namespace {

uint64_t mix(uint64_t x) {
    x += 0x9E3779B97F4A7C15ull;
    x = (x ^ (x >> 30)) * 0xBF58476D1CE4E5B9ull;
    x = (x ^ (x >> 27)) * 0x94D049BB133111EBull;
    return x ^ (x >> 31);
}

int prbs7_bit(uint8_t& state) {
    int bit = ((state >> 6) ^ (state >> 5)) & 1;
    state = static_cast<uint8_t>(((state << 1) | bit) & 0x7F);
    return bit;
}

double response_window(const Parameters& p) {
    double w = 0.0;
    for (const StepResponse* r : {&p.own_rise, &p.own_fall, &p.far_rise, &p.far_fall,
                                  &p.xtalk_near_rise, &p.xtalk_far_rise})
        w = std::max(w, r->end());
    return w;
}

}  // namespace

Die::Die(Link& link, int lane, Side side) : link_(link), lane_(lane), side_(side) {
    pins_.master_i = side == die_l ? 1 : 0;
}

void Die::set_divider_phases(int tx, int rx) {
    if (link_.started_)
        throw std::logic_error("divider phases are set before the first step");
    tx_phase_ = tx & 3;
    rx_phase_ = rx & 1;
    link_.plan_release(*this);
}

void Die::write_register(int address, int value) {
    writes_.emplace_back(address & 0x3F, value & 0xFF);
}

int Die::read_register(int address) {
    if (!logic_running_)
        throw std::logic_error("register read from a lane whose logic is stopped");
    while (!writes_.empty() || writing_)
        link_.run_for(link_.period());
    pins_.reg_addr_i = static_cast<uint8_t>(address & 0x3F);
    long taken = word_cycles_ + 1;
    while (word_cycles_ < taken)
        link_.run_for(link_.period());
    return pins_.reg_rdata_o;
}

double Die::reference(int line, double t) const {
    return line ? refh_.at(t) : refl_.at(t);
}

double Die::node(double t) const {
    switch (tie_line_) {
        case 1: return refh_.at(t);
        case 2: return refl_.at(t);
        case 3: return (refh_.at(t) + refl_.at(t)) / 2;
        default: break;
    }
    return V0_ + drivers(t);
}

double Die::drivers(double t) const {
    const Die& far = link_.die(lane_, side_ == die_l ? die_r : die_l);
    return node_voltage(link_.p_, 0.0, driver_, far.driver_, aggressors_, t, forces_.far_scale);
}

double Die::node_now() const {
    return node(link_.now_);
}

void Die::eval() {
    logic_->eval(pins_);
}

void Die::start() {
    const Parameters& p = link_.p_;
    pins_.rst_ni = 0;
    eval();
    refh_code_ = pins_.refh_code_o & 63;
    refl_code_ = pins_.refl_code_o & 63;
    refh_.settle_at(p.refh_level[refh_code_]);
    refl_.settle_at(p.refl_level[refl_code_]);
    tie_line_ = (pins_.tie_h_o ? 1 : 0) | (pins_.tie_l_o ? 2 : 0);
    V0_ = refl_.at(0.0);
    last_clamp_ = 0.0;

    // nothing can cross before the first launch comes out of the pipeline
    driver_.known_until(first_edge() + (link_.tx_pipeline_ui() - 1) * p.ui + link_.tx_offset());
}

double Die::first_edge() const {
    return side_ == die_r ? link_.p_.clock_path : 0.0;
}

void Die::after_eval() {
    const Parameters& p = link_.p_;
    double now = link_.now_;
    if ((pins_.refh_code_o & 63) != refh_code_) {
        refh_code_ = pins_.refh_code_o & 63;
        refh_.change(p.refh_level[refh_code_], now, p.ladder_tau);
    }
    if ((pins_.refl_code_o & 63) != refl_code_) {
        refl_code_ = pins_.refl_code_o & 63;
        refl_.change(p.refl_level[refl_code_], now, p.ladder_tau);
    }

    // On release the node keeps the line's level, so V0 takes up what the drivers do not hold.
    int line = (pins_.tie_h_o ? 1 : 0) | (pins_.tie_l_o ? 2 : 0);
    if (line != tie_line_) {
        if (line == 0) {
            V0_ = node(now) - drivers(now) + p.release_shift;
            data_shift_ = 0.0;
            last_clamp_ = now;
        }
        tie_line_ = line;
    }

    if (pins_.done_o && done_time_ < 0.0)
        done_time_ = now;
}

// The node looks ahead by the responses' lead, so every crossing must be scheduled that early.
// The pipeline keeps them at least three UI ahead, and the driver's horizon stops the run if one
// ever is not.
void Die::launch(double t, uint8_t bits) {
    const Parameters& p = link_.p_;
    double first = t + link_.tx_pipeline_ui() * p.ui + link_.tx_offset();
    for (int j = 0; j < 4; ++j)
        driver_.schedule(first + j * p.ui, (bits >> j) & 1);
    driver_.known_until(first + 3 * p.ui);
}

void Die::die_edge(double t) {
    long count = edges_ + tx_phase_;
    bool tx_rise = count % 2 == 0;
    ++edges_;
    link_.push(t + link_.period(), link_.index_of(*this), Link::die_edge);

    if (!logic_running_) {
        if (tx_rise) {
            uint8_t bits = 0;
            for (int j = 0; j < 4; ++j)
                bits = static_cast<uint8_t>(bits | prbs7_bit(prbs_state_) << j);
            launch(t, bits);
        }
        driver_.forget_before(t - link_.window_);
        if (node_simulated_)
            schedule_delayed_edge(t);
        return;
    }

    // tx_clk_i toggles on every die clock edge and clk_i on every rising tx_clk_i edge
    pins_.tx_clk_i = tx_rise ? 1 : 0;
    bool clk_rise = false;
    if (tx_rise) {
        launch(t, pins_.tx_data_o & 0xF);
        clk_rise = count % 4 == 0;
        pins_.clk_i = clk_rise ? 1 : 0;
        if (!clk_rise) {
            if (writing_) {
                pins_.reg_we_i = 0;
                writing_ = false;
            }
            if (!writes_.empty()) {
                pins_.reg_we_i = 1;
                pins_.reg_addr_i = static_cast<uint8_t>(writes_.front().first);
                pins_.reg_wdata_i = static_cast<uint8_t>(writes_.front().second);
                writes_.pop_front();
                writing_ = true;
            }
            pins_.user_word_i = user_word_;
        }
    }
    eval();
    after_eval();
    if (clk_rise) {
        ++word_cycles_;
        if (on_word)
            on_word(*this);
    }

    schedule_delayed_edge(t);
}

// The delay line takes the code in force at its input edge. An edge that would land less than
// 1.5 UI after the previous one is dropped, so a step back in code never makes a runt rx_clk_i
// cycle or puts two decisions out of order.
void Die::schedule_delayed_edge(double t) {
    const Parameters& p = link_.p_;
    if (forces_.rx_clock_stopped)
        return;
    int code = pins_.delay_code_o & 15;
    if (last_code_ >= 0 && code != last_code_)
        rx_skip_ += forces_.edges_dropped_at_code_change;
    last_code_ = code;
    double delayed = t + p.delay_ev[code];
    if (delayed >= last_delayed_ + 1.5 * p.ui) {
        link_.push(delayed, link_.index_of(*this), Link::delayed_edge);
        last_delayed_ = delayed;
    }
}

void Die::delayed_edge(double t) {
    long index = delayed_edges_++;
    sample(t, 0);
    link_.push(t + link_.p_.ui, link_.index_of(*this), Link::phase1);
    if (!released_ || !logic_running_)
        return;
    if (rx_skip_ > 0) {
        --rx_skip_;
        return;
    }

    // rx_demux12 hands over p1, p0, p1, p0 of the last three delayed edges, bit 0 the oldest
    pins_.rx_clk_i ^= 1;
    if (!pins_.rx_clk_i) {
        const Decisions& a = history_[(index + 1) & 3];  // index - 3
        const Decisions& b = history_[(index + 2) & 3];  // index - 2
        const Decisions& c = history_[(index + 3) & 3];  // index - 1
        pins_.rx_data_i = static_cast<uint8_t>(a.bit[1] | b.bit[0] << 1 | b.bit[1] << 2 | c.bit[0] << 3);
        pins_.rx_own_i = static_cast<uint8_t>(a.own[1] | b.own[0] << 1 | b.own[1] << 2 | c.own[0] << 3);
    }
    eval();
    after_eval();
}

void Die::sample(double t, int phase) {
    if (!node_simulated_)
        return;
    const Parameters& p = link_.p_;
    const LinkOptions& o = link_.options_;
    double at = t + (o.jitter > 0.0 ? o.jitter * gauss_(random_) : 0.0);
    const Die& far = link_.die(lane_, side_ == die_l ? die_r : die_l);

    // rx_pick: the own bit in force at the ev instant picks the slicer
    Sample s;
    s.time = at;
    s.phase = phase;
    s.own = driver_.level_at(at);
    int slicer = picked_slicer(s.own, phase);
    int trim = pins_.trim(slicer);

    // eye at the ev instant, against the line with its kick
    s.eye_far = far.driver_.level_at(at);
    s.eye_node = node(at) + forces_.node_offset;
    s.eye_reference = (s.own ? refh_.at(at) : refl_.at(at)) + slicer_kick(p, slicer, trim);

    // decision at the slicer's aperture, where the offset table already holds the kick
    s.decision_time = at + slicer_aperture(p, slicer);
    s.far = far.driver_.level_at(s.decision_time);
    s.node = s.decision_time == at ? s.eye_node : node(s.decision_time) + forces_.node_offset;
    s.reference = s.own ? refh_.at(s.decision_time) : refl_.at(s.decision_time);
    s.threshold = s.reference + slicer_offset(p, slicer, trim) + forces_.slicer_offset[slicer];
    double noise = o.noise > 0.0 ? o.noise * gauss_(random_) : 0.0;
    s.decision = slicer_decision(s.node, s.threshold, 0.0, noise) ? 1 : 0;

    Decisions& slot = history_[(delayed_edges_ - 1) & 3];
    slot.bit[phase] = static_cast<uint8_t>(s.decision);
    slot.own[phase] = static_cast<uint8_t>(s.own);
    last_sample_[phase] = s;
    ++link_.bits_;

    if (collecting_) {
        DieStatistics& st = statistics_;
        st.eye[phase].add(s.own, s.eye_far, s.eye_node - s.eye_reference);
        st.decision[phase].add(s.own, s.far, s.node - s.threshold);
        if (o.noise > 0.0)
            st.rate.add(s.far ? s.node - s.threshold : s.threshold - s.node, o.noise);
        ++st.bits;
        st.errors += s.decision != s.far;
    }
    if (on_sample)
        on_sample(s);
}

void Die::clamp_step(double t) {
    const Parameters& p = link_.p_;
    link_.push(t + p.ui, link_.index_of(*this), Link::clamp);
    driver_.forget_before(t - link_.window_);
    if (!node_simulated_)
        return;
    const Die& far = link_.die(lane_, side_ == die_l ? die_r : die_l);
    last_crossing_ = std::max({last_crossing_, last_crossing(driver_, t), last_crossing(far.driver_, t)});
    if (!tie_line_) {
        bool data = data_running(p, t - last_crossing_);
        double mean = data_mean(p, V0_, aggressors_.near_side.size());
        V0_ = drift_mean(p, V0_, node(t), mean, data, pins_.fast_o != 0, t - last_clamp_);
        double shift = data_shift_step(p, data_shift_, t - last_crossing_, t - last_clamp_);
        V0_ += shift - data_shift_;
        data_shift_ = shift;
    }
    last_clamp_ = t;
    if (collecting_ && !tie_line_) {
        statistics_.mean_sum += data_mean(p, V0_, aggressors_.near_side.size());
        ++statistics_.mean_count;
    }
}

void Die::release_reset() {
    pins_.rst_ni = 1;
    eval();
    after_eval();
    released_ = true;
    rx_skip_ = rx_phase_;
    if (link_.options_.presets) {
        int neighbours = static_cast<int>(link_.neighbours(lane_).size());
        write_register(reg::restore_code, compute_restore_code(link_.p_, neighbours));
        int index = link_.index_of(*this);
        write_register(reg::prbs_seed, (index * 5 + 17) % 127 + 1);
    }
}

Link::Link(const Parameters& p, const LinkOptions& options, LogicFactory factory)
    : p_(p), options_(options) {
    if (options.lanes < 1)
        throw std::invalid_argument("a link needs at least one lane");
    if (!factory)
        throw std::invalid_argument("a link needs a logic factory");
    window_ = response_window(p) + 2 * p.ui;
    for (int lane = 0; lane < options.lanes; ++lane)
        for (Side side : {die_l, die_r}) {
            auto die = std::make_unique<Die>(*this, lane, side);
            die->logic_ = factory();
            int index = 2 * lane + side;
            die->random_.seed(mix(options.seed * 64 + static_cast<uint64_t>(index)));
            uint64_t phases = mix(~options.seed * 64 + static_cast<uint64_t>(index));
            die->tx_phase_ = static_cast<int>(phases & 3);
            die->rx_phase_ = static_cast<int>((phases >> 2) & 1);
            die->prbs_state_ = static_cast<uint8_t>((index * 29 + 5) % 127 + 1);
            plan_release(*die);
            dies_.push_back(std::move(die));
        }
    for (int lane = 0; lane < options.lanes; ++lane)
        for (Side side : {die_l, die_r}) {
            Die& d = die(lane, side);
            Side other = side == die_l ? die_r : die_l;
            for (int n : neighbours(lane)) {
                d.aggressors_.near_side.push_back(&die(n, side).driver_);
                d.aggressors_.far_side.push_back(&die(n, other).driver_);
            }
        }
    simulated_.assign(dies_.size(), true);
}

std::vector<int> Link::neighbours(int lane) const {
    int n = lanes();
    if (!options_.crosstalk || n == 1)
        return {};
    if (n == 2)
        return {1 - lane};
    return {(lane + n - 1) % n, (lane + 1) % n};
}

int Link::index_of(const Die& die) const {
    return 2 * die.lane_ + die.side_;
}

void Link::push(double time, int die, Kind kind) {
    events_.push({time, order_++, die, kind});
}

// released half a UI after a falling clk_i edge, well clear of every clock edge
void Link::plan_release(Die& d) {
    double first = d.first_edge();
    double T = period();
    double wanted = options_.release + (d.side_ == die_r ? options_.skew : 0.0);
    long k = std::max(static_cast<long>(std::ceil((wanted - first) / T)), 0L);
    while ((k + d.tx_phase_) % 4 != 2)
        ++k;
    d.release_time_ = first + static_cast<double>(k) * T + p_.ui / 2;
}

double Link::tx_offset() const {
    double latency = std::fmod(p_.tx_latency, p_.ui);
    return latency < 0.0 ? latency + p_.ui : latency;
}

void Link::start() {
    started_ = true;
    for (auto& owned : dies_) {
        Die& d = *owned;
        d.start();
        int index = index_of(d);
        double first = d.first_edge();
        push(first, index, die_edge);
        push(first + tx_offset() + p_.ui / 2, index, clamp);
        push(d.release_time_, index, reset);
    }
}

void Link::run_until(double t) {
    if (running_)
        throw std::logic_error("the link was run from inside one of its own hooks");
    running_ = true;
    struct Done {
        bool& flag;
        ~Done() { flag = false; }
    } done{running_};
    if (!started_)
        start();
    while (!events_.empty() && events_.top().time <= t) {
        Event e = events_.top();
        events_.pop();
        if (!simulated_[e.die])
            continue;
        now_ = e.time;
        Die& d = *dies_[e.die];
        switch (e.kind) {
            case die_edge: d.die_edge(e.time); break;
            case delayed_edge: d.delayed_edge(e.time); break;
            case phase1: d.sample(e.time, 1); break;
            case clamp: d.clamp_step(e.time); break;
            case reset: d.release_reset(); break;
        }
    }
    now_ = std::max(now_, t);
}

void Link::feed_prbs(int lane, bool keep_nodes) {
    for (Side side : {die_l, die_r}) {
        Die& d = die(lane, side);
        d.logic_running_ = false;
        d.node_simulated_ = keep_nodes;
    }
    auto active = [this](int n) {
        return die(n, die_l).logic_running_ || die(n, die_l).node_simulated_;
    };
    for (int n = 0; n < lanes(); ++n) {
        bool needed = active(n);
        for (int m : neighbours(n))
            needed = needed || active(m);
        for (Side side : {die_l, die_r})
            simulated_[2 * n + side] = needed;
    }
}

}  // namespace linkmodel
