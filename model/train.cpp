// Training run of all lanes, then lane 0 alone for the wander and the error rate
#include "train.h"

#include <algorithm>
#include <cmath>
#include <cstdio>
#include <ctime>
#include <ostream>

#include "link.h"
#include "report.h"

namespace linkmodel {

namespace {

constexpr double training_timeout = 100e-6;
constexpr double user_data_timeout = 100e-6;
constexpr double collect_delay = 0.2e-6;
constexpr double collect_window = 4e-6;
constexpr double chunk = 0.25e-6;
constexpr double mean_window = 1e-6;

const char* side_tag[2] = {"_l", "_r"};

struct Shortfall {
    std::vector<std::string> reasons;
    void add(const std::string& why) { reasons.push_back(why); }
};

void start_collecting(Link& link) {
    for (int lane = 0; lane < link.lanes(); ++lane)
        for (Side side : {die_l, die_r}) {
            Die& d = link.die(lane, side);
            if (d.done_time() >= 0.0 && link.now() >= d.done_time() + collect_delay)
                d.collect(true);
        }
}

// the die's eye results of both phases, or none if it never collected a whole eye
bool die_eyes(Die& d, bool decision, std::vector<EyeResult>& into, std::string& why) {
    try {
        for (int phase = 0; phase < 2; ++phase) {
            EyeStats& e = decision ? d.statistics().decision[phase] : d.statistics().eye[phase];
            into.push_back(e.result("lane " + std::to_string(d.lane()) + " die " +
                                    (d.side() == die_l ? "L" : "R") + " phase " +
                                    std::to_string(phase)));
        }
        return true;
    } catch (const std::exception& e) {
        why = e.what();
        return false;
    }
}

double mean_error(Die& d, const Parameters& p) {
    DieStatistics& s = d.statistics();
    if (s.mean_count == 0)
        return std::nan("");
    return s.mean_sum / s.mean_count - p.vmid;
}

// the bisection leaves rounding noise of about 1e-17 V on an exact zero
double round_to_nanovolt(double volts) {
    return std::round(volts * 1e9) / 1e9 + 0.0;
}

void print_ber(std::ostream& out, double log10_rate) {
    double exponent = std::floor(log10_rate);
    double mantissa = std::pow(10.0, log10_rate - exponent);
    char text[64];
    std::snprintf(text, sizeof text, "%.2fe%+.0f", mantissa, exponent);
    out << "ber_estimate = " << text << "\n";
}

}  // namespace

int run_train(const std::vector<std::string>& args, std::ostream& out, std::ostream& err,
              LogicFactory factory) {
    std::clock_t cpu_start = std::clock();
    Shortfall shortfall;
    try {
        Options o = Options::parse(args, {"lanes", "skew-us", "seed", "noise-mv", "jitter-ps",
                                          "wander-us"});
        if (o.positional.size() != 1)
            throw UsageError("train takes one parameter file");
        LinkOptions lo;
        double lanes = o.number("lanes", 16);
        double seed = o.number("seed", 1);
        lo.skew = o.number("skew-us", 1) * 1e-6;
        lo.noise = o.number("noise-mv", 1) * 1e-3;
        lo.jitter = o.number("jitter-ps", 5) * 1e-12;
        double wander_us = o.number("wander-us", 1000);
        double wander = wander_us * 1e-6;
        if (lanes < 1 || lanes > 64 || lanes != std::floor(lanes))
            throw UsageError("--lanes takes 1 to 64");
        if (seed < 0 || seed != std::floor(seed) || seed > 9e15)
            throw UsageError("--seed takes a whole number");
        if (lo.skew < 0 || lo.noise < 0 || lo.jitter < 0)
            throw UsageError("--skew-us, --noise-mv and --jitter-ps must not be negative");
        if (wander_us < 10)
            throw UsageError("--wander-us takes at least 10");
        lo.lanes = static_cast<int>(lanes);
        lo.seed = static_cast<uint64_t>(seed);

        Parameters p = read_parameters(o.positional.front());

        out << "# corner " << p.corner << (p.synthetic ? ", synthetic parameters" : "") << "\n";
        out << "# decisions at ev + " << p.aperture_n * 1e12 << " ps (N) and ev + " << p.aperture_p * 1e12
            << " ps (P); eyes and margins at ev against the line's DC level plus the picked slicer's"
               " kick; steps from " << p.step_t0 * 1e12 << " ps\n";
        print_integer(out, "seed", static_cast<long>(lo.seed));
        print_integer(out, "lanes", lo.lanes);
        print_figure(out, "skew_us", lo.skew * 1e6);

        // clamp figures from the DC sweep
        ClampFigures slow = clamp_large_signal(p, false);
        ClampFigures fast = clamp_large_signal(p, true);
        if (slow.found) {
            print_figure(out, "clamp_mean_error_mv", round_to_nanovolt(slow.mean_error) * 1e3);
            print_figure(out, "clamp_tau_us", slow.tau * 1e6);
        } else {
            shortfall.add("the slow clamp's data-averaged current has no restoring zero within 300 mV");
        }
        if (fast.found) {
            print_figure(out, "fast_mean_error_mv", round_to_nanovolt(fast.mean_error) * 1e3);
            print_figure(out, "fast_tau_ns", fast.tau * 1e9);
        } else {
            shortfall.add("slow and fast clamp together have no restoring zero within 300 mV");
        }

        // clamp figures from the PRBS7 table, which the node's mean follows under data
        if (p.has_clamp_data()) {
            ClampFigures data = clamp_data_figures(p);
            if (data.found) {
                print_figure(out, "clamp_data_mean_error_mv", round_to_nanovolt(data.mean_error) * 1e3);
                print_figure(out, "clamp_data_tau_us", data.tau * 1e6);
            } else {
                char span[80];
                std::snprintf(span, sizeof span, "%.3g and %.3g mV", p.clamp_data_error.front() * 1e3,
                              p.clamp_data_error.back() * 1e3);
                shortfall.add(std::string("the slow clamp's PRBS7 table has no restoring zero between ") + span);
            }
        } else {
            out << "# no PRBS7 clamp table, so the DC sweep drives the node's mean under data too\n";
        }

        // training of every lane
        Link link(p, lo, std::move(factory));
        print_integer(out, "restore_code",
                      compute_restore_code(p, static_cast<int>(link.neighbours(0).size())));
        link.die(0, die_l).set_user_word(0x00);
        link.die(0, die_r).set_user_word(0x00);
        link.run_until(0.0);
        double deadline = link.die(0, die_r).release_time() + training_timeout;
        auto settled = [&](int lane) {
            for (Side side : {die_l, die_r}) {
                const Die& d = link.die(lane, side);
                if (d.done_time() < 0.0 && !d.pins().error_o)
                    return false;
            }
            return true;
        };
        auto all_settled = [&] {
            for (int lane = 0; lane < link.lanes(); ++lane)
                if (!settled(lane))
                    return false;
            return true;
        };
        while (link.now() < deadline && !all_settled()) {
            link.run_for(chunk);
            start_collecting(link);
        }

        auto train_time = [&](const Die& d) {
            return d.done_time() >= 0.0 ? d.done_time() - d.release_time() : training_timeout;
        };
        double train_l = train_time(link.die(0, die_l));
        double train_r = train_time(link.die(0, die_r));
        double train_16 = 0.0;
        int trained = 0;
        for (int lane = 0; lane < link.lanes(); ++lane)
            for (Side side : {die_l, die_r}) {
                train_16 = std::max(train_16, train_time(link.die(lane, side)));
                trained += link.die(lane, side).done_time() >= 0.0;
            }
        print_figure(out, "train_us", std::max(train_l, train_r) * 1e6);
        print_figure(out, "train_us_l", train_l * 1e6);
        print_figure(out, "train_us_r", train_r * 1e6);
        print_figure(out, "train_16_us", train_16 * 1e6);
        print_integer(out, "dies_trained", trained);

        // on to user data on lane 0, every lane still running, and each trained die collects
        // long enough for its own eye
        double latest_done = 0.0;
        for (int lane = 0; lane < link.lanes(); ++lane)
            for (Side side : {die_l, die_r})
                latest_done = std::max(latest_done, link.die(lane, side).done_time());
        double enough = latest_done + collect_delay + collect_window;
        double user_deadline = link.now() + user_data_timeout;
        auto in_user_data = [&] {
            for (Side side : {die_l, die_r}) {
                const Die& d = link.die(0, side);
                if (!d.pins().user_ready_o || d.pins().error_o)
                    return false;
            }
            return true;
        };
        auto lane0_stopped = [&] {
            return link.die(0, die_l).pins().error_o || link.die(0, die_r).pins().error_o ||
                   !settled(0);
        };
        while (link.now() < user_deadline &&
               (link.now() < enough || (!in_user_data() && !lane0_stopped()))) {
            link.run_for(chunk);
            start_collecting(link);
        }
        bool user_data = in_user_data();

        // Every trained die has collected since collect_delay after its done_o; its decisions are
        // judged against the far bit in force at each decision. Lane 0 goes on collecting in the
        // long run below, so the sums are taken here, before it.
        long decisions_16 = 0, decision_errors_16 = 0;
        bool every_die_decided = true;
        for (int lane = 0; lane < link.lanes(); ++lane)
            for (Side side : {die_l, die_r}) {
                Die& d = link.die(lane, side);
                const LogicPins& pins = d.pins();
                char line[256];
                std::snprintf(line, sizeof line, "# lane %d die %c: state %d, error %d, ", lane,
                              side == die_l ? 'L' : 'R', pins.state_o, pins.error_o);
                out << line;
                if (d.done_time() < 0.0) {
                    out << "not trained\n";
                    continue;
                }
                const DieStatistics& st = d.statistics();
                if (st.bits == 0) {
                    every_die_decided = false;
                    shortfall.add("decision_errors_16: lane " + std::to_string(lane) + " die " +
                                  (side == die_l ? "L" : "R") + " made no decision after training");
                }
                decisions_16 += st.bits;
                decision_errors_16 += st.errors;
                std::snprintf(line, sizeof line,
                              "trained in %.2f us, delay code %d, RefH %d, RefL %d, %ld wrong of %ld "
                              "decisions", (d.done_time() - d.release_time()) * 1e6,
                              pins.delay_code_o, pins.refh_code_o, pins.refl_code_o, st.errors, st.bits);
                out << line;
                std::vector<EyeResult> decision;
                std::string why;
                if (die_eyes(d, true, decision, why)) {
                    std::snprintf(line, sizeof line, ", decision margin %.1f mV",
                                  worst_of(decision).margin * 1e3);
                    out << line;
                }
                out << "\n";
            }
        print_integer(out, "decisions_16", decisions_16);
        if (decisions_16 > 0 && every_die_decided)
            print_integer(out, "decision_errors_16", decision_errors_16);
        else if (decisions_16 == 0)
            shortfall.add("decision_errors_16: no trained die made a decision after training");

        for (Side side : {die_l, die_r}) {
            const LogicPins& pins = link.die(0, side).pins();
            std::string tag = side_tag[side];
            print_integer(out, "state" + tag, pins.state_o);
            print_integer(out, "error" + tag, pins.error_o);
            print_integer(out, "refh_code" + tag, pins.refh_code_o);
            print_integer(out, "refl_code" + tag, pins.refl_code_o);
            print_integer(out, "delay_code" + tag, pins.delay_code_o);
            print_integer(out, "trim_n0" + tag, pins.trim_n0_o);
            print_integer(out, "trim_n1" + tag, pins.trim_n1_o);
            print_integer(out, "trim_p0" + tag, pins.trim_p0_o);
            print_integer(out, "trim_p1" + tag, pins.trim_p1_o);
        }

        // margins over the bits after training, every lane
        std::vector<EyeResult> all;
        bool every_lane = true;
        for (int lane = 0; lane < link.lanes(); ++lane)
            for (Side side : {die_l, die_r}) {
                Die& d = link.die(lane, side);
                std::string why;
                if (d.done_time() < 0.0) {
                    every_lane = false;
                    shortfall.add("margin_16_mv: lane " + std::to_string(lane) + " die " +
                                  (side == die_l ? "L" : "R") + " never raised done_o (state " +
                                  std::to_string(d.pins().state_o) + ", error " +
                                  std::to_string(d.pins().error_o) + ")");
                } else if (!die_eyes(d, false, all, why)) {
                    every_lane = false;
                    shortfall.add("margin_16_mv: " + why);
                }
            }
        if (every_lane)
            print_figure(out, "margin_16_mv", worst_of(all).margin * 1e3);

        // lane 0 alone: scrambled user words, then PRBS7
        for (int lane = 1; lane < link.lanes(); ++lane)
            link.detach(lane);
        long user_words = 0, word_errors = 0;
        bool checking = false;
        for (Side side : {die_l, die_r})
            link.die(0, side).on_word = [&](Die& d) {
                if (checking && d.pins().user_valid_o) {
                    ++user_words;
                    word_errors += d.pins().user_word_o != 0x00;
                }
            };

        std::vector<int> fed = link.neighbours(0);
        out << "# lane 0 after training: " << wander_us
            << " us of scrambled user words 0x00 both ways, then " << wander_us
            << " us of PRBS7 from the model's generators on both drivers with the logic stopped\n";
        if (!fed.empty()) {
            out << "# lane 0's neighbours (lanes";
            for (int n : fed)
                out << " " << n;
            out << ") are driven by seeded PRBS7 generators on both dies after training\n";
        }
        out << "# node mean: V0 plus half of every driver's settled step, averaged over the last"
               " microsecond of each millisecond; its target is vmid\n";

        double wander_worst[2] = {0.0, 0.0};
        double last_error[2][2] = {{0.0, 0.0}, {0.0, 0.0}};
        auto run_period = [&](int period) {
            int steps = std::max(1, static_cast<int>(std::ceil(wander / 1e-3 - 1e-9)));
            for (int step = 0; step < steps; ++step) {
                link.run_for(wander / steps - mean_window);
                for (Side side : {die_l, die_r}) {
                    link.die(0, side).statistics().mean_sum = 0.0;
                    link.die(0, side).statistics().mean_count = 0;
                }
                link.run_for(mean_window);
                for (Side side : {die_l, die_r}) {
                    double e = mean_error(link.die(0, side), p);
                    last_error[period][side] = e;
                    wander_worst[side] = std::max(wander_worst[side], std::fabs(e));
                }
            }
        };

        bool lane0_trained = link.die(0, die_l).done_time() >= 0.0 &&
                             link.die(0, die_r).done_time() >= 0.0;
        if (user_data) {
            checking = true;
            run_period(0);
            checking = false;
        } else {
            shortfall.add("lane 0 never reached user data, so no user words were sent");
        }
        if (lane0_trained) {
            link.feed_prbs(0, true);
            run_period(1);
        } else {
            shortfall.add("lane 0 did not train, so no PRBS7 run followed");
        }

        std::vector<EyeResult> lane0, lane0_decision;
        bool lane0_eyes = true;
        for (Side side : {die_l, die_r}) {
            std::string why;
            if (!die_eyes(link.die(0, side), false, lane0, why) ||
                !die_eyes(link.die(0, side), true, lane0_decision, why)) {
                lane0_eyes = false;
                shortfall.add("margin_mv: " + why);
            }
        }
        if (lane0_eyes) {
            EyeResult worst = worst_of(lane0);
            print_figure(out, "margin_mv", worst.margin * 1e3);
            print_figure(out, "eye_mv", worst.eye * 1e3);
            print_figure(out, "margin_decision_mv", worst_of(lane0_decision).margin * 1e3);
            for (Side side : {die_l, die_r})
                for (int phase = 0; phase < 2; ++phase)
                    print_figure(out, std::string("margin") + side_tag[side] + std::to_string(phase) + "_mv",
                                 lane0[2 * side + phase].margin * 1e3);
        }

        if (user_data && lane0_trained) {
            print_figure(out, "node_wander_mv", std::max(wander_worst[0], wander_worst[1]) * 1e3);
            for (Side side : {die_l, die_r}) {
                std::string tag = side_tag[side];
                print_figure(out, "node_wander" + tag + "_mv", wander_worst[side] * 1e3);
                print_figure(out, "node_error_user" + tag + "_mv", last_error[0][side] * 1e3);
                print_figure(out, "node_error_prbs" + tag + "_mv", last_error[1][side] * 1e3);
            }
            print_figure(out, "wander_run_us", wander * 1e6);
            print_integer(out, "user_words", user_words);
            print_integer(out, "user_word_errors", word_errors);
            if (user_words == 0)
                shortfall.add("no user word arrived on lane 0");
        }

        long bits = 0, errors = 0;
        for (Side side : {die_l, die_r}) {
            bits += link.die(0, side).statistics().bits;
            errors += link.die(0, side).statistics().errors;
        }
        print_integer(out, "bits_compared", bits);
        print_integer(out, "bit_errors", errors);
        if (lo.noise > 0.0 && bits > 0) {
            ErrorRate rate = link.die(0, die_l).statistics().rate;
            rate.merge(link.die(0, die_r).statistics().rate);
            print_ber(out, rate.log10_rate());
        } else if (bits == 0) {
            shortfall.add("ber_estimate: no bit compared on lane 0");
        } else {
            out << "# ber_estimate needs decision noise, and --noise-mv is 0\n";
        }
        print_figure(out, "noise_mv", lo.noise * 1e3);
        print_figure(out, "jitter_ps", lo.jitter * 1e12);

        double cpu = static_cast<double>(std::clock() - cpu_start) / CLOCKS_PER_SEC;
        print_integer(out, "bits_simulated", link.bits_simulated());
        print_figure(out, "cpu_s", cpu);
        print_figure(out, "bits_per_cpu_s", link.bits_simulated() / std::max(cpu, 1e-3));

        // A die that does not train is a result of the design, not a failed run: its figures are
        // left out, so every row that needs them fails as not measured, and train_us carries the
        // time-out.
        for (const std::string& why : shortfall.reasons) {
            out << "# not measured: " << why << "\n";
            err << "link_model train: not measured: " << why << "\n";
        }
        return 0;
    } catch (const UsageError& e) {
        err << "link_model train: " << e.what() << "\n"
            << "usage: link_model train PARAMS [--lanes 16] [--skew-us 1] [--seed N] [--noise-mv S]\n"
               "           [--jitter-ps S] [--wander-us 1000]\n";
        return 2;
    } catch (const std::exception& e) {
        err << "link_model train: " << e.what() << "\n";
        return 1;
    }
}

}  // namespace linkmodel
