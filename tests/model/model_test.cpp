// Link model tests
#include <cmath>
#include <cstdio>
#include <cstdlib>
#include <fstream>
#include <functional>
#include <iostream>
#include <map>
#include <memory>
#include <set>
#include <sstream>
#include <string>
#include <vector>

#include "link.h"
#include "margin.h"
#include "parameters.h"
#include "physics.h"
#include "stand_in_logic.h"

using namespace linkmodel;

namespace {

int passed = 0;
int failed = 0;

void check(bool ok, const std::string& what) {
    if (ok) {
        ++passed;
    } else {
        ++failed;
        std::cout << "FAIL " << what << "\n";
    }
}

std::string show(double v) {
    char text[40];
    std::snprintf(text, sizeof text, "%.6g", v);
    return text;
}

void near(double got, double want, double tolerance, const std::string& what) {
    check(std::fabs(got - want) <= tolerance, what + ": got " + show(got) + ", want " + show(want));
}

void fails_naming(const std::function<void()>& action, const std::vector<std::string>& words,
                  const std::string& what) {
    try {
        action();
        check(false, what + ": no error");
    } catch (const std::exception& e) {
        std::string message = e.what();
        for (const std::string& w : words)
            check(message.find(w) != std::string::npos,
                  what + ": message '" + message + "' lacks '" + w + "'");
    }
}

// Synthetic set as name -> text, so a test can change or drop one name
std::map<std::string, std::string> synthetic_entries() {
    return {
        {"synthetic", "1"}, {"corner", "test"}, {"vdd", "1.2"}, {"ui", "1e-9"},
        {"a", "0.44"}, {"b", "0.09"}, {"settle_tau", "30e-12"},
        {"xtalk_near", "12e-3"}, {"xtalk_far", "4.5e-3"},
        {"clamp_g", "4e-8"}, {"fast_g", "2e-6"}, {"node_cap", "400e-15"},
        {"vmid", "0.6"}, {"ladder_tau", "2e-9"},
        {"offset_zero_n0", "4e-3"}, {"offset_zero_n1", "-3e-3"},
        {"offset_zero_p0", "1e-3"}, {"offset_zero_p1", "-2e-3"},
        {"trim_lsb_n0", "1.5e-3"}, {"trim_lsb_n1", "1.4e-3"},
        {"trim_lsb_p0", "1.3e-3"}, {"trim_lsb_p1", "1.2e-3"},
        {"delay_zero", "0.85e-9"}, {"delay_step", "75e-12"},
        {"clock_path", "0.5e-9"}, {"tx_latency", "0.3e-9"},
    };
}

std::string as_text(const std::map<std::string, std::string>& names) {
    std::ostringstream out;
    for (const auto& [name, value] : names)
        out << name << " = " << value << "\n";
    return out.str();
}

Parameters parse(const std::string& text) {
    std::istringstream in(text);
    return load_parameters(parse_parameter_file(in, "test.txt"));
}

Parameters synthetic(std::map<std::string, std::string> changes = {}) {
    auto names = synthetic_entries();
    for (const auto& [name, value] : changes)
        names[name] = value;
    return parse(as_text(names));
}

std::string join(const std::vector<double>& values) {
    std::ostringstream out;
    out.precision(12);
    for (double v : values)
        out << " " << v;
    return out.str();
}

template <std::size_t N>
std::vector<double> vec(const std::array<double, N>& a) {
    return std::vector<double>(a.begin(), a.end());
}

// The characterised names, as the bench writes them
std::map<std::string, std::string> characterised_names(const Parameters& p) {
    std::map<std::string, std::string> n;
    auto number = [](double v) {
        std::ostringstream out;
        out.precision(12);
        out << v;
        return out.str();
    };
    n["corner"] = "tt";
    n["vdd"] = number(p.vdd);
    n["ui"] = number(p.ui);
    n["step_dt"] = number(p.step_dt);
    n["own_rise"] = join(p.own_rise.values);
    n["own_fall"] = join(p.own_fall.values);
    n["far_rise"] = join(p.far_rise.values);
    n["far_fall"] = join(p.far_fall.values);
    n["xtalk_near_rise"] = join(p.xtalk_near_rise.values);
    n["xtalk_far_rise"] = join(p.xtalk_far_rise.values);
    n["clamp_dv"] = join(p.clamp_dv);
    n["clamp_i"] = join(p.clamp_i);
    n["fast_i"] = join(p.fast_i);
    n["node_cap"] = number(p.node_cap);
    if (p.has_clamp_data()) {
        n["clamp_data_error"] = join(p.clamp_data_error);
        n["clamp_data_i"] = join(p.clamp_data_i);
    } else {
        n["clamp_data_error"] = "-0.049 -0.020 0.017 0.045";
        n["clamp_data_i"] = "4.44e-9 2.19e-9 -1.77e-9 -4.16e-9";
    }
    n["release_shift"] = number(p.release_shift);
    n["data_shift"] = number(p.data_shift);
    n["data_shift_tau"] = number(p.data_shift_tau);
    n["vmid"] = number(p.vmid);
    n["refh_level"] = join(vec(p.refh_level));
    n["refl_level"] = join(vec(p.refl_level));
    n["ladder_tau"] = number(p.ladder_tau);
    const char* offsets[4] = {"offset_n0", "offset_n1", "offset_p0", "offset_p1"};
    const char* kicks[4] = {"kick_n0", "kick_n1", "kick_p0", "kick_p1"};
    for (int s = 0; s < 4; ++s) {
        n[offsets[s]] = join(vec(p.offset[s]));
        n[kicks[s]] = join(vec(p.kick[s]));
    }
    n["step_t0"] = number(p.step_t0);
    n["aperture_n"] = number(p.aperture_n);
    n["aperture_p"] = number(p.aperture_p);
    n["delay_ev"] = join(vec(p.delay_ev));
    n["ev_width"] = number(p.ev_width);
    n["clock_path"] = number(p.clock_path);
    n["tx_latency"] = number(p.tx_latency);
    return n;
}

std::vector<double> split_numbers(const std::string& text) {
    std::istringstream in(text);
    std::vector<double> out;
    double v;
    while (in >> v)
        out.push_back(v);
    return out;
}

// Parameter reader

void test_reader() {
    Parameters s = synthetic();
    auto names = characterised_names(s);
    Parameters c = parse(as_text(names));
    check(!c.synthetic, "characterised file read as characterised");
    near(c.aV(), 0.44 * 1.2, 1e-12, "characterised own echo");
    near(c.bV(), 0.09 * 1.2, 1e-12, "characterised far step");
    check(compute_restore_code(c) == compute_restore_code(s), "restore code the same from both sets");
    near(c.delay_ev[15], s.delay_ev[15], 1e-21, "delay_ev read");

    for (const char* name : {"clamp_i", "delay_ev", "corner", "own_fall", "tx_latency", "offset_p1",
                             "release_shift", "data_shift", "data_shift_tau", "clamp_data_error",
                             "clamp_data_i"}) {
        auto less = names;
        less.erase(name);
        fails_naming([&] { parse(as_text(less)); }, {"missing", name}, std::string("missing ") + name);
    }

    auto short_offset = names;
    auto values = split_numbers(short_offset["offset_n0"]);
    values.pop_back();
    short_offset["offset_n0"] = join(values);
    fails_naming([&] { parse(as_text(short_offset)); }, {"offset_n0", "63", "64"}, "offset_n0 of 63 values");

    auto long_delay = names;
    long_delay["delay_ev"] += " 2e-9";
    fails_naming([&] { parse(as_text(long_delay)); }, {"delay_ev", "17", "16"}, "delay_ev of 17 values");

    auto uneven_clamp = names;
    values = split_numbers(uneven_clamp["fast_i"]);
    values.pop_back();
    uneven_clamp["fast_i"] = join(values);
    fails_naming([&] { parse(as_text(uneven_clamp)); }, {"fast_i"}, "fast_i shorter than clamp_dv");

    auto garbled = names;
    garbled["vdd"] = "1.2x";
    fails_naming([&] { parse(as_text(garbled)); }, {"vdd", "1.2x"}, "garbled vdd");

    auto garbled_entry = names;
    values = split_numbers(garbled_entry["refh_level"]);
    std::string text;
    for (std::size_t i = 0; i < values.size(); ++i)
        text += i == 7 ? " 0.7q" : " " + show(values[i]);
    garbled_entry["refh_level"] = text;
    fails_naming([&] { parse(as_text(garbled_entry)); }, {"refh_level", "0.7q", "index 7"},
                 "garbled refh_level entry");

    auto not_a_number = names;
    not_a_number["node_cap"] = "nan";
    fails_naming([&] { parse(as_text(not_a_number)); }, {"node_cap"}, "node_cap of nan");

    fails_naming([&] { parse(""); }, {"test.txt", "empty"}, "empty file");
    fails_naming([&] { parse("# only a comment\n\n"); }, {"empty"}, "file of comments");
    fails_naming([&] { parse(as_text(names) + "vdd 1.2\n"); }, {"line", "no '='"}, "line without =");
    fails_naming([&] { parse(as_text(names) + "vdd = 1.3\n"); }, {"vdd", "given again"},
                 "name given twice");
    fails_naming([&] { read_parameters("/nonexistent/link_params.txt"); },
                 {"/nonexistent/link_params.txt", "cannot open"}, "missing file");

    for (const char* name : {"step_t0", "aperture_n", "aperture_p", "kick_n0", "kick_n1", "kick_p0", "kick_p1"}) {
        auto less = names;
        less.erase(name);
        fails_naming([&] { parse(as_text(less)); }, {"missing", name}, std::string("missing ") + name);
    }
    auto changed = [&](const std::string& name, const std::string& value) {
        auto out = names;
        out[name] = value;
        return as_text(out);
    };
    fails_naming([&] { parse(changed("step_t0", "-2e-10x")); }, {"step_t0", "-2e-10x"}, "garbled step_t0");
    fails_naming([&] { parse(changed("step_t0", "1e-12")); }, {"step_t0", "positive"}, "step_t0 after the crossing");
    fails_naming([&] { parse(changed("step_t0", "-1e-6")); }, {"own_rise", "ends before its crossing"},
                 "step_t0 beyond the responses' length");
    fails_naming([&] { parse(changed("aperture_p", "5e-11q")); }, {"aperture_p", "5e-11q"}, "garbled aperture_p");
    fails_naming([&] { parse(changed("aperture_n", "0.6e-9")); }, {"aperture_n", "half a UI"},
                 "aperture_n beyond half a UI");
    fails_naming([&] { parse(changed("aperture_n", "")); }, {"aperture_n", "one value"}, "empty aperture_n");
    values = split_numbers(names["kick_p1"]);
    values.pop_back();
    fails_naming([&] { parse(changed("kick_p1", join(values))); }, {"kick_p1", "63", "64"}, "kick_p1 of 63 values");
    values = split_numbers(names["kick_n1"]);
    text.clear();
    for (std::size_t i = 0; i < values.size(); ++i)
        text += i == 40 ? " 3e-3m" : " " + show(values[i]);
    fails_naming([&] { parse(changed("kick_n1", text)); }, {"kick_n1", "3e-3m", "index 40"}, "garbled kick_n1 entry");

    auto read_back = names;
    read_back["step_t0"] = "-2e-10";
    read_back["aperture_n"] = "3.5e-11";
    read_back["aperture_p"] = "-1e-11";
    values = split_numbers(read_back["kick_p0"]);
    values[17] = -4.25e-3;
    read_back["kick_p0"] = join(values);
    Parameters r = parse(as_text(read_back));
    near(r.step_t0, -2e-10, 1e-22, "step_t0 read");
    near(r.far_fall.t0, -2e-10, 1e-22, "step_t0 reaches every response");
    near(r.xtalk_far_fall.t0, -2e-10, 1e-22, "step_t0 reaches the derived falls");
    near(r.aperture_n, 3.5e-11, 1e-22, "aperture_n read");
    near(r.aperture_p, -1e-11, 1e-22, "aperture_p read");
    near(slicer_aperture(r, slicer_n1), 3.5e-11, 1e-22, "N slicers take aperture_n");
    near(slicer_aperture(r, slicer_p0), -1e-11, 1e-22, "P slicers take aperture_p");
    near(slicer_kick(r, slicer_p0, 17), -4.25e-3, 1e-12, "kick_p0 read at its code");

    // a compact set is taken only when it says so, never as a fallback
    auto compact = synthetic_entries();
    compact.erase("synthetic");
    fails_naming([&] { parse(as_text(compact)); }, {"missing parameter", "step_dt"},
                 "synthetic names without synthetic = 1");
    auto compact_missing = synthetic_entries();
    compact_missing.erase("a");
    fails_naming([&] { parse(as_text(compact_missing)); }, {"missing parameter 'a'"}, "synthetic without a");
    auto compact_garbled = synthetic_entries();
    compact_garbled["trim_lsb_p1"] = "1.2e-3e";
    fails_naming([&] { parse(as_text(compact_garbled)); }, {"trim_lsb_p1", "1.2e-3e"},
                 "synthetic with a garbled LSB");
    fails_naming([&] { synthetic({{"step_t0", "-0.1ns"}}); }, {"step_t0", "-0.1ns"}, "synthetic garbled step_t0");
    fails_naming([&] { synthetic({{"step_t0", "2e-11"}}); }, {"step_t0", "positive"}, "synthetic step_t0 positive");
    fails_naming([&] { synthetic({{"step_t0", "-4e-9"}}); }, {"step_t0", "ahead of its crossing"},
                 "synthetic step_t0 beyond the step");
    fails_naming([&] { synthetic({{"aperture_p", "x"}}); }, {"aperture_p", "'x'"}, "synthetic garbled aperture_p");
    fails_naming([&] { synthetic({{"kick_n1", "1e-3 2e-3 3e-3 4e-3 5e-3"}}); }, {"kick_n1", "5 values"},
                 "synthetic kick_n1 of 5 values");
    fails_naming([&] { synthetic({{"kick_p0", "2e-3V"}}); }, {"kick_p0", "2e-3V"}, "synthetic garbled kick_p0");
}

// the model's list of synthetic names holds every required one here and the optional ones
void test_synthetic_name_list() {
    const std::set<std::string>& listed = linkmodel::synthetic_names();
    auto entries = synthetic_entries();
    for (const auto& entry : entries)
        check(listed.count(entry.first) == 1, "synthetic name list holds " + entry.first);
    const std::vector<std::string> optional = {"step_t0", "aperture_n", "aperture_p",
                                               "kick_n0", "kick_n1", "kick_p0", "kick_p1",
                                               "release_shift", "data_shift", "data_shift_tau",
                                               "clamp_data_error", "clamp_data_i"};
    for (const std::string& name : optional)
        check(listed.count(name) == 1, "synthetic name list holds " + name);
    check(listed.size() == entries.size() + optional.size(), "synthetic name list holds nothing else");
    Parameters p = synthetic({{"step_t0", "-1e-10"}, {"aperture_n", "3e-11"}, {"aperture_p", "4e-11"},
                              {"kick_n0", "1e-3"}, {"kick_n1", "2e-3"}, {"kick_p0", "-1e-3"},
                              {"kick_p1", "-2e-3"}});
    near(p.aperture_p, 4e-11, 1e-18, "an optional synthetic name is read");
}

void test_synthetic_expansion() {
    Parameters p = synthetic();
    near(p.refh_level[63], 0.6 + 1.2 * 0.30, 1e-12, "RefH at code 63");
    near(p.refl_level[0], 0.6 - 1.2 * 0.16, 1e-12, "RefL at code 0");
    near(p.offset[slicer_n0][5], 4e-3 + 5 * 1.5e-3, 1e-12, "n0 trim +5 raises the threshold");
    near(p.offset[slicer_n0][33], 4e-3 - 1.5e-3, 1e-12, "n0 trim code 33 (sign 1, 1 LSB) lowers it");
    near(p.offset[slicer_p1][63], -2e-3 - 31 * 1.2e-3, 1e-12, "p1 trim code 63");
    near(p.delay_ev[15], 0.85e-9 + 15 * 75e-12, 1e-21, "delay at code 15");
    near(p.clamp_i.front(), 4e-8 * 0.6, 1e-15, "linear clamp pushes up below vmid");
    // vmid - (a+b)V/2 less 12 + 4.5 mV of mean crosstalk is 0.2655 V, so
    // 0.16 + 0.14 n/63 = 0.27875 gives n = 53.44
    check(compute_restore_code(p) == 53, "restore code 53, got " + std::to_string(compute_restore_code(p)));
    // a node released 3 mV low that loses another 2.4 mV under data is tied 5.4 mV higher, which is
    // two codes down, because RefL falls as its code rises
    Parameters shifted = synthetic({{"release_shift", "-3e-3"}, {"data_shift", "-2.4e-3"}});
    check(compute_restore_code(shifted) == 51, "restore code 51 with the shifts, got " +
                                                  std::to_string(compute_restore_code(shifted)));
    Parameters raised = synthetic({{"release_shift", "3e-3"}, {"data_shift", "2.4e-3"}});
    check(compute_restore_code(raised) == 55, "restore code 55 with shifts upward, got " +
                                                 std::to_string(compute_restore_code(raised)));

    check(p.step_t0 == 0.0 && p.own_rise.t0 == 0.0 && p.aperture_n == 0.0 && p.aperture_p == 0.0,
          "synthetic steps start at the crossing and decide at ev unless told");
    bool no_kick = true;
    for (int k = 0; k < 4; ++k)
        for (double v : p.kick[k])
            no_kick = no_kick && v == 0.0;
    check(no_kick, "synthetic set without a kick has none");

    // a given step_t0 moves the whole first-order step ahead of its crossing
    Parameters lead = synthetic({{"step_t0", "-50e-12"}, {"aperture_n", "20e-12"},
                                 {"kick_n0", "3e-3"}, {"kick_p1", join(std::vector<double>(64, -1e-3))}});
    near(lead.own_rise.at(-20e-12), lead.aV() * (1 - std::exp(-1.0)), 1e-6, "synthetic step one tau after step_t0");
    near(lead.far_fall.at(-50e-12), 0.0, 1e-12, "synthetic fall starts at step_t0");
    near(lead.aperture_n, 20e-12, 1e-22, "synthetic aperture_n");
    near(slicer_kick(lead, slicer_n0, 45), 3e-3, 1e-12, "one synthetic kick value serves every trim code");
    near(slicer_kick(lead, slicer_p1, 63), -1e-3, 1e-12, "synthetic kick of 64 values");
    near(slicer_kick(lead, slicer_n1, 0), 0.0, 1e-12, "a kick not given is 0");
}

// Node

void test_node() {
    Parameters p = synthetic();
    const double V0 = 0.3;
    Driver own, far, idle;
    Aggressors none;
    own.schedule(1e-9, 1);
    near(node_voltage(p, V0, own, idle, none, 0.999e-9), V0, 1e-12, "node before the own step");
    near(node_voltage(p, V0, own, idle, none, 1.03e-9), V0 + p.aV() * (1 - std::exp(-1.0)), 1e-6,
         "own step one settling tau after its crossing");
    near(node_voltage(p, V0, own, idle, none, 4e-9), V0 + 0.44 * 1.2, 1e-9, "own step settles to aV");
    own.schedule(5e-9, 0);
    near(node_voltage(p, V0, own, idle, none, 5.03e-9), V0 + p.aV() * std::exp(-1.0), 1e-6,
         "own fall one tau after its crossing");
    near(node_voltage(p, V0, own, idle, none, 9e-9), V0, 1e-9, "own fall settles back to V0");

    far.schedule(2e-9, 1);
    near(node_voltage(p, V0, idle, far, none, 6e-9), V0 + 0.09 * 1.2, 1e-9, "far step settles to bV");
    near(node_voltage(p, V0, idle, far, none, 6e-9, 0.0), V0, 1e-12, "far scale 0 removes the far step");

    Driver near_side, far_side;
    Aggressors neighbours;
    neighbours.near_side = {&near_side};
    neighbours.far_side = {&far_side};
    near_side.schedule(1e-9, 1);
    near(node_voltage(p, V0, idle, idle, neighbours, 5e-9), V0 + 12e-3, 1e-9, "near neighbour crosstalk");
    far_side.schedule(1.5e-9, 1);
    near(node_voltage(p, V0, idle, idle, neighbours, 5e-9), V0 + 16.5e-3, 1e-9,
         "near and far neighbour crosstalk");
    near_side.schedule(6e-9, 0);
    near(node_voltage(p, V0, idle, idle, neighbours, 10e-9), V0 + 4.5e-3, 1e-9,
         "a neighbour's fall takes its crosstalk away");
    near(data_mean(p, V0, 2), V0 + (0.44 + 0.09) * 1.2 / 2 + 16.5e-3, 1e-12, "data mean of the node");

    // unequal rise and fall responses leave no residue once the driver is back at 0
    Parameters u = p;
    u.own_fall.values.back() = -0.52;
    u.own_fall.values[u.own_fall.values.size() - 2] = -0.52;
    Driver pulse;
    pulse.schedule(1e-9, 1);
    pulse.schedule(2e-9, 0);
    near(own_echo(u, pulse, 8e-9), 0.0, 1e-12, "asymmetric own step returns to 0");

    // forgotten crossings keep their level
    Driver history;
    history.schedule(1e-9, 1);
    history.schedule(2e-9, 0);
    history.schedule(3e-9, 1);
    history.forget_before(2.5e-9);
    check(history.level_at(2.6e-9) == 0 && history.level_at(3.1e-9) == 1, "level kept after forgetting");
    near(own_echo(p, history, 9e-9), p.aV(), 1e-9, "echo after forgetting old crossings");
}

// Steps that start before their crossing. Values at -200, -100, 0, 100 and 200 ps.
StepResponse leading_step() {
    StepResponse r;
    r.dt = 100e-12;
    r.t0 = -200e-12;
    r.values = {0.01, 0.02, 0.06, 0.40, 0.50};
    return r;
}

void test_step_lead() {
    StepResponse r = leading_step();
    near(r.at(-150e-12), 0.015, 1e-12, "step 150 ps before its crossing");
    near(r.at(-50e-12), 0.04, 1e-12, "step 50 ps before its crossing");
    near(r.at(50e-12), 0.23, 1e-12, "step 50 ps after its crossing");
    near(r.at(-300e-12), 0.01, 1e-12, "step before its first sample");
    near(r.at(1e-9), 0.5, 1e-12, "step settled");
    near(r.end(), 200e-12, 1e-21, "step ends 200 ps after its crossing");

    Parameters p = synthetic();
    p.own_rise = r;
    p.own_fall = r.negated();
    const double V0 = 0.3;
    Driver idle;
    Aggressors none;
    auto rising_at = [](double t) {
        Driver d;
        d.schedule(t, 1);
        return d;
    };
    near(node_voltage(p, V0, rising_at(1e-9), idle, none, 0.95e-9), V0 + 0.04, 1e-9,
         "node 50 ps before the own crossing carries the step's lead");
    near(node_voltage(p, V0, rising_at(1e-9), idle, none, 1.05e-9), V0 + 0.23, 1e-9,
         "node 50 ps after the own crossing");
    near(node_voltage(p, V0, rising_at(1.01e-9), idle, none, 1e-9), V0 + 0.056, 1e-9,
         "a crossing 10 ps after the node's instant is included");
    near(node_voltage(p, V0, rising_at(1.19e-9), idle, none, 1e-9), V0 + 0.011, 1e-9,
         "a crossing 190 ps after the node's instant is included");
    near(node_voltage(p, V0, rising_at(1.21e-9), idle, none, 1e-9), V0, 1e-12,
         "a crossing 210 ps after the node's instant, beyond -step_t0, is not");

    Driver pulse;
    pulse.schedule(0.0, 1);
    pulse.schedule(2e-9, 0);
    near(node_voltage(p, V0, pulse, idle, none, 1.95e-9), V0 + 0.5 - 0.04, 1e-9,
         "a fall's lead takes the node down before its crossing");
    Driver two;
    two.schedule(1.02e-9, 1);
    two.schedule(1.12e-9, 0);
    near(node_voltage(p, V0, two, idle, none, 1e-9), V0 + 0.052 - 0.018, 1e-9,
         "two crossings ahead of the node both count");

    Driver known;
    known.schedule(1e-9, 1);
    known.known_until(1.5e-9);
    near(node_voltage(p, V0, known, idle, none, 1.3e-9), V0 + 0.5, 1e-9, "node that needs crossings up to the horizon");
    fails_naming([&] { node_voltage(p, V0, known, idle, none, 1.31e-9); },
                 {"1.31e-09 s", "1.51e-09 s", "known only up to 1.5e-09 s"}, "node beyond the horizon");
    fails_naming([&] { known.schedule(1.4e-9, 0); }, {"inside its horizon"}, "crossing inside the horizon");
    Driver far_known;
    far_known.known_until(2e-9);
    near(node_voltage(p, V0, idle, far_known, none, 2e-9), V0, 1e-12, "far step that starts at its crossing, at the horizon");
    fails_naming([&] { node_voltage(p, V0, idle, far_known, none, 2.1e-9); }, {"known only up to 2e-09 s"},
                 "far driver beyond its horizon");
}

// Clamp

// V0 released 20 mV above its centre with both drivers at 0; tau fitted after one nominal tau
double fitted_tau(const Parameters& p, bool fast_on, double nominal) {
    double V0 = p.vmid + 0.02;
    const double dt = 1e-9;
    long steps = static_cast<long>(nominal / dt);
    for (long i = 0; i < steps; ++i)
        V0 = drift_mean(p, V0, V0, V0, false, fast_on, dt);
    double ratio = (V0 - p.vmid) / 0.02;
    return ratio > 0.0 && ratio < 1.0 ? -nominal / std::log(ratio) : -1.0;
}

bool decays_with(const Parameters& p, bool fast_on, double tau) {
    return std::fabs(fitted_tau(p, fast_on, tau) - tau) < 0.03 * tau;
}

void test_clamp() {
    Parameters p = synthetic();
    double tau = 400e-15 / 4e-8;
    near(fitted_tau(p, false, tau), tau, 0.01 * tau, "linear clamp decays with node_cap / g");
    check(decays_with(p, false, tau), "decay check passes the right sign");
    double tau_fast = 400e-15 / (4e-8 + 2e-6);
    near(fitted_tau(p, true, tau_fast), tau_fast, 0.01 * tau_fast, "fast leg adds its conductance");

    Parameters swapped = p;
    for (double& i : swapped.clamp_i)
        i = -i;
    check(!decays_with(swapped, false, tau), "decay check fails a clamp of swapped sign");
    Parameters doubled = p;
    for (double& i : doubled.clamp_i)
        i *= 2;
    check(!decays_with(doubled, false, tau), "decay check fails a clamp twice as strong");

    ClampFigures linear = clamp_large_signal(p, false);
    check(linear.found, "linear clamp has a restoring zero");
    near(linear.mean_error, 0.0, 1e-6, "linear clamp centres the data mean");
    near(linear.tau, tau, 0.005 * tau, "large-signal tau of a linear clamp");

    Parameters offset = p;
    for (std::size_t k = 0; k < offset.clamp_dv.size(); ++k)
        offset.clamp_i[k] = -4e-8 * (offset.clamp_dv[k] - 0.005);
    near(clamp_large_signal(offset, false).mean_error, 0.005, 1e-5, "clamp centred 5 mV high");

    // twice the conductance above vmid: the mean settles (g1 - g2) aV / (2 (g1 + g2)) off
    Parameters bent = p;
    const double g1 = 4e-8, g2 = 8e-8;
    for (std::size_t k = 0; k < bent.clamp_dv.size(); ++k) {
        double dv = bent.clamp_dv[k];
        bent.clamp_i[k] = dv < 0 ? -g1 * dv : -g2 * dv;
    }
    ClampFigures kinked = clamp_large_signal(bent, false);
    near(kinked.mean_error, (g1 - g2) * p.aV() / (2 * (g1 + g2)), 2e-4, "kinked clamp settles off centre");
    near(kinked.tau, 400e-15 / ((g1 + g2) / 2), 0.02 * 400e-15 / ((g1 + g2) / 2), "kinked clamp tau");

    check(!clamp_large_signal(swapped, false).found, "a clamp of swapped sign has no restoring zero");

    // a clamp limited to 3 nA that is stronger below vmid walks the mean up
    Parameters limited = p;
    for (std::size_t k = 0; k < limited.clamp_dv.size(); ++k) {
        double dv = limited.clamp_dv[k];
        limited.clamp_i[k] = dv < 0 ? 3e-9 * std::tanh(-dv / 0.02) : -2.2e-9 * std::tanh(dv / 0.02);
    }
    ClampFigures walking = clamp_large_signal(limited, false);
    check(walking.found && walking.mean_error > 0.05, "saturating clamp settles far from the centre");
}

// Clamp under data from the PRBS7 table

// linear table of conductance g about zero, at -50, -20, +20 and +50 mV
std::map<std::string, std::string> linear_table(double zero, double g) {
    std::vector<double> errors = {-0.05, -0.02, 0.02, 0.05}, currents;
    for (double e : errors)
        currents.push_back(-g * (e - zero));
    return {{"clamp_data_error", join(errors)}, {"clamp_data_i", join(currents)}};
}

void test_clamp_data_table() {
    auto names = characterised_names(synthetic());
    Parameters c = parse(as_text(names));
    check(c.has_clamp_data() && c.clamp_data_error.size() == 4, "a measured file's table is read");
    near(c.clamp_data_i[1], 2.19e-9, 1e-18, "table current read at its point");

    auto changed = [&](const std::string& name, const std::string& value) {
        auto out = names;
        out[name] = value;
        return as_text(out);
    };
    fails_naming([&] { parse(changed("clamp_data_error", "-0.049 0.017 -0.020 0.045")); },
                 {"clamp_data_error", "rise strictly", "sorted"}, "unsorted table");
    fails_naming([&] { parse(changed("clamp_data_error", "-0.049 -0.020 -0.020 0.045")); },
                 {"clamp_data_error", "rise strictly"}, "table with a repeated error");
    fails_naming([&] { parse(changed("clamp_data_i", "4.44e-9 2.19e-9 -1.77e-9")); },
                 {"clamp_data_i", "3 values", "needs 4"}, "table with a current short");
    fails_naming([&] { parse(changed("clamp_data_i", "4.44e-9 2.19e-9 -1.77nA -4.16e-9")); },
                 {"clamp_data_i", "-1.77nA", "index 2"}, "table with a garbled current");
    fails_naming([&] { parse(changed("clamp_data_error", "0.01")); }, {"clamp_data_error", "at least 2"},
                 "table of one point");
    fails_naming([&] { parse(changed("clamp_data_error", "")); }, {"clamp_data_error", "at least 2"},
                 "empty table");

    Parameters none = synthetic();
    check(!none.has_clamp_data(), "a synthetic set has no table unless given");
    Parameters given = synthetic(linear_table(0.002, 2e-7));
    check(given.has_clamp_data(), "a synthetic set takes a table");
    auto half = linear_table(0.002, 2e-7);
    half.erase("clamp_data_i");
    fails_naming([&] { synthetic(half); }, {"missing", "clamp_data_i"}, "synthetic table without its currents");
    half = linear_table(0.002, 2e-7);
    half.erase("clamp_data_error");
    fails_naming([&] { synthetic(half); }, {"missing", "clamp_data_error"}, "synthetic table without its errors");
    fails_naming([&] { synthetic({{"clamp_data_error", "0.02 -0.02"}, {"clamp_data_i", "-1e-9 1e-9"}}); },
                 {"rise strictly"}, "unsorted synthetic table");

    // inside the table the current is interpolated; beyond it held, never extended
    Parameters t = synthetic({{"clamp_data_error", "-0.05 -0.02 0.02 0.05"},
                              {"clamp_data_i", "4e-9 2e-9 -1e-9 -3e-9"}});
    near(data_clamp_current(t, 0.0), 0.5e-9, 1e-18, "current between two points");
    near(data_clamp_current(t, -0.035), 3e-9, 1e-18, "current between the lower points");
    near(data_clamp_current(t, 0.05), -3e-9, 1e-18, "current at the upper end");
    near(data_clamp_current(t, 0.2), -3e-9, 1e-18, "current held beyond the upper end");
    near(data_clamp_current(t, -0.3), 4e-9, 1e-18, "current held beyond the lower end");
    fails_naming([&] { data_clamp_current(none, 0.0); }, {"no PRBS7 clamp table"}, "current without a table");

    // figures: the zero between neighbours and tau from the least-squares slope
    Parameters linear = synthetic(linear_table(0.002, 400e-15 / 5e-6));
    ClampFigures f = clamp_data_figures(linear);
    check(f.found, "linear table has a restoring zero");
    near(f.mean_error, 0.002, 1e-9, "zero of a table centred at +2 mV");
    near(f.tau, 5e-6, 1e-9, "tau of the table's slope and node_cap");
    Parameters low = synthetic(linear_table(-0.003, 400e-15 / 2e-6));
    near(clamp_data_figures(low).mean_error, -0.003, 1e-9, "zero of a table centred at -3 mV");
    near(clamp_data_figures(low).tau, 2e-6, 1e-12, "tau of a steeper table");
    Parameters unequal = synthetic({{"clamp_data_error", "-0.05 -0.02 0.02 0.05"},
                                    {"clamp_data_i", "4e-9 2e-9 -1e-9 -3e-9"}});
    ClampFigures u = clamp_data_figures(unequal);
    near(u.mean_error, -0.02 + 0.04 * 2.0 / 3.0, 1e-9, "zero between unequal neighbours");
    // slope of the least-squares line through the four points: -7e-9 A / 0.1 V less curvature
    double slope = (-0.05 * 4e-9 + -0.02 * 2e-9 + 0.02 * -1e-9 + 0.05 * -3e-9) / (2 * (0.05 * 0.05 + 0.02 * 0.02));
    near(u.tau, -400e-15 / slope, 1e-12, "tau over every point of an unequal table");

    // two restoring zeros: the one nearer 0 is taken, whichever side it lies on
    Parameters upper = synthetic({{"clamp_data_error", "-0.04 -0.02 0 0.04"}, {"clamp_data_i", "1e-9 -1e-9 1e-9 -3e-9"}});
    near(clamp_data_figures(upper).mean_error, 0.01, 1e-9, "nearer zero above (-30 and +10 mV)");
    Parameters lower = synthetic({{"clamp_data_error", "-0.04 0 0.02 0.04"}, {"clamp_data_i", "3e-9 -1e-9 1e-9 -1e-9"}});
    near(clamp_data_figures(lower).mean_error, -0.01, 1e-9, "nearer zero below (-10 and +30 mV)");

    Parameters swapped = synthetic({{"clamp_data_error", "-0.05 0.05"}, {"clamp_data_i", "-2e-9 2e-9"}});
    check(!clamp_data_figures(swapped).found, "a table of swapped sign has no restoring zero");
    Parameters pushing = synthetic({{"clamp_data_error", "-0.05 0.05"}, {"clamp_data_i", "3e-9 1e-9"}});
    check(!clamp_data_figures(pushing).found, "a table that never crosses zero has none");
}

// V0 from 20 mV above the table's zero under data, tau fitted after one nominal tau
void test_clamp_data_rule() {
    const double tau = 2e-6, g = 400e-15 / tau;
    Parameters p = synthetic(linear_table(0.002, g));  // DC sweep: clamp_g 4e-8, 10 us
    const double dt = 1e-9;
    double centre = p.vmid + 0.002;
    double V0 = centre + 0.02;
    for (long i = 0; i < static_cast<long>(tau / dt); ++i)
        V0 = drift_mean(p, V0, V0 + 0.3, V0, true, false, dt);
    near(-tau / std::log((V0 - centre) / 0.02), tau, 0.01 * tau, "mean follows the table under data");
    for (long i = 0; i < static_cast<long>(20 * tau / dt); ++i)
        V0 = drift_mean(p, V0, V0 + 0.3, V0, true, false, dt);
    near(V0 - p.vmid, 0.002, 1e-6, "mean settles at the table's zero");

    // held drivers: the DC sweep at the node's voltage, whatever the mean
    double held = drift_mean(p, p.vmid - 0.1, p.vmid - 0.1, p.vmid + 0.05, false, false, 1e-9);
    near((held - (p.vmid - 0.1)) / 1e-9, 4e-8 * 0.1 / 400e-15, 1e-3, "held drivers take the DC sweep");
    double data = drift_mean(p, p.vmid - 0.1, p.vmid - 0.1, p.vmid + 0.05, true, false, 1e-9);
    near((data - (p.vmid - 0.1)) / 1e-9, data_clamp_current(p, 0.05) / 400e-15, 1e-3,
         "data takes the table at the mean's error, not the node's voltage");

    // without a table the DC sweep serves under data as well
    Parameters linear = synthetic();
    near(drift_mean(linear, p.vmid - 0.1, p.vmid - 0.1, p.vmid + 0.05, true, false, 1e-9),
         held, 1e-15, "a set without a table keeps the DC sweep under data");

    // the fast leg adds its DC current under both rules
    double fast = drift_mean(p, p.vmid - 0.1, p.vmid - 0.1, p.vmid + 0.05, true, true, 1e-9);
    near((fast - data) / 1e-9, 2e-6 * 0.1 / 400e-15, 1e-3, "fast leg adds its current under data");
    check(data_running(p, 7.9e-9) && !data_running(p, 8.1e-9), "data runs for 8 UI after a crossing");
}

// Ladder and slicers

void test_ladder_and_slicers() {
    ReferenceLine line;
    line.settle_at(0.40);
    near(line.at(5e-9), 0.40, 1e-12, "settled line");
    line.change(0.45, 10e-9, 20e-9);
    near(line.at(9e-9), 0.40, 1e-12, "line before its code change");
    near(line.at(30e-9), 0.45 - 0.05 * std::exp(-1.0), 1e-9, "line one tau after the change");
    line.change(0.40, 30e-9, 20e-9);
    near(line.at(50e-9), 0.40 + 0.05 * (1 - std::exp(-1.0)) * std::exp(-1.0), 1e-9,
         "change during settling starts from the present level");

    Parameters p = synthetic();
    check(picked_slicer(1, 0) == slicer_n0 && picked_slicer(1, 1) == slicer_n1, "own 1 picks N");
    check(picked_slicer(0, 0) == slicer_p0 && picked_slicer(0, 1) == slicer_p1, "own 0 picks P");
    near(slicer_offset(p, slicer_p0, 2), 1e-3 + 2 * 1.3e-3, 1e-12, "p0 offset at trim 2");
    check(slicer_decision(0.501, 0.5, 0.0, 0.0), "node above the reference decides 1");
    check(!slicer_decision(0.501, 0.5, 0.002, 0.0), "the offset raises the threshold");
    check(slicer_decision(0.501, 0.5, 0.002, 0.0015), "noise adds to the node");
}

// Eye and rate

void test_eye() {
    EyeStats e;
    e.add(0, 1, 0.030);
    e.add(1, 1, 0.050);
    e.add(0, 0, -0.040);
    e.add(1, 0, -0.020);
    EyeResult r = e.result("eye");
    near(r.eye, 0.050, 1e-12, "known eye");
    near(r.margin, 0.020, 1e-12, "margin on the far-0 side");
    near(r.eye_own1, 0.070, 1e-12, "own-1 class eye");
    near(r.eye_own0, 0.070, 1e-12, "own-0 class eye");

    EyeStats f;
    f.add(0, 1, 0.015);
    f.add(1, 1, 0.050);
    f.add(0, 0, -0.040);
    f.add(1, 0, -0.025);
    near(f.result("eye").margin, 0.015, 1e-12, "margin on the far-1 side");

    EyeResult small = r, large = r;
    small.margin = 0.010;
    small.eye = 0.030;
    large.margin = 0.020;
    large.eye = 0.025;
    near(worst_of({small, large}).margin, 0.010, 1e-12, "worst margin, smaller first");
    near(worst_of({large, small}).margin, 0.010, 1e-12, "worst margin, smaller last");
    near(worst_of({small, large}).eye, 0.025, 1e-12, "worst eye taken on its own, larger margin first");
    near(worst_of({large, small}).eye, 0.025, 1e-12, "worst eye taken on its own, larger margin last");

    EyeStats missing;
    missing.add(0, 0, -0.01);
    missing.add(1, 1, 0.01);
    missing.add(1, 0, -0.01);
    fails_naming([&] { missing.result("phase 0"); }, {"phase 0", "own bit 0 and far bit 1"}, "empty class");
}

void test_rate() {
    near(log10_q(0.0), std::log10(0.5), 1e-12, "Q(0)");
    near(log10_q(3.0), std::log10(1.3498980316e-3), 1e-8, "Q(3)");
    near(log10_q(40.0), -349.4357, 2e-3, "Q(40) from the asymptotic series");
    near(log10_q(29.99999), log10_q(30.00001), 1e-3, "Q continuous where the series takes over");

    ErrorRate mixed;
    mixed.add(0.0, 1e-3);
    mixed.add(0.040, 1e-3);
    near(mixed.log10_rate(), std::log10(0.25), 1e-9, "rate of one sample at 0 and one at 40 sigma");

    ErrorRate a, b, c, d;
    a.add(0.003, 1e-3);
    b.add(0.006, 1e-3);
    b.add(0.006, 1e-3);
    c = a;
    c.merge(b);
    d = b;
    d.merge(a);
    double expected = std::log10((std::pow(10.0, log10_q(3)) + 2 * std::pow(10.0, log10_q(6))) / 3);
    near(c.log10_rate(), expected, 1e-9, "merged rates, larger first");
    near(d.log10_rate(), expected, 1e-9, "merged rates, larger last");
    ErrorRate none;
    fails_naming([&] { none.log10_rate(); }, {"no sample"}, "rate of nothing");
}

// Lane comparison

std::vector<int> prbs7(int count, uint8_t state) {
    std::vector<int> bits;
    for (int i = 0; i < count; ++i) {
        int bit = ((state >> 6) ^ (state >> 5)) & 1;
        state = static_cast<uint8_t>(((state << 1) | bit) & 0x7F);
        bits.push_back(bit);
    }
    return bits;
}

std::vector<double> crossings_of(const std::vector<int>& bits, double first) {
    std::vector<double> out;
    int level = 0;
    for (std::size_t k = 0; k < bits.size(); ++k)
        if (bits[k] != level) {
            level = bits[k];
            out.push_back(first + static_cast<double>(k) * 1e-9);
        }
    return out;
}

struct MarginCase {
    std::string params, codes, stimulus;
};

struct MarginSetting {
    int refl_shift[2] = {0, 0};
    double tie_shift[2] = {0.0, 0.0};  // release level above the restore code's RefL level
    std::map<std::string, std::string> names = {{"clamp_g", "0"}, {"fast_g", "0"}};
    int trims[2][4] = {};
};

// No clamp, no crosstalk and sampling well inside the settled window, so each class sits at
// V0 + {0, aV, bV, (a+b)V} against its reference
MarginCase write_margin_case(const std::string& folder, const MarginSetting& setting) {
    MarginCase files{folder + "/margin_params.txt", folder + "/margin_codes.txt",
                     folder + "/margin_stimulus.txt"};
    auto names = synthetic_entries();
    for (const auto& [name, value] : setting.names)
        names[name] = value;
    std::ofstream(files.params) << as_text(names);
    Parameters p = synthetic(names);

    // the restore code as without the shifts, so that a case moves only what it sets
    Parameters unshifted = p;
    unshifted.release_shift = 0.0;
    unshifted.data_shift = 0.0;
    int restore = compute_restore_code(unshifted);

    std::ofstream codes(files.codes);
    codes << "restore_code = " << restore << "\n";
    int delay[2] = {10, 3};
    const char* trims[4] = {"trim_n0", "trim_n1", "trim_p0", "trim_p1"};
    for (int d = 0; d < 2; ++d) {
        std::string s = d ? "_r" : "_l";
        codes << "refh_code" << s << " = 27\nrefl_code" << s << " = " << 27 + setting.refl_shift[d] << "\n"
              << "delay_code" << s << " = " << delay[d] << "\n";
        for (int k = 0; k < 4; ++k)
            codes << trims[k] << s << " = " << setting.trims[d][k] << "\n";
    }

    std::vector<double> clock_l, clock_r;
    for (int k = 0; k <= 160; ++k) {
        clock_l.push_back(k * 2e-9);
        clock_r.push_back(k * 2e-9 + 0.5e-9);
    }
    std::vector<int> data_l(20, 0), data_r(20, 0);
    for (int bit : prbs7(280, 0x7F))
        data_l.push_back(bit);
    for (int bit : prbs7(280, 0x35))
        data_r.push_back(bit);
    double tied = p.refl_level[restore];
    std::ofstream s(files.stimulus);
    s.precision(12);
    s << "t_release = 10e-9\nt_refl_change = 11e-9\nt_compare = 60e-9\nt_stop = 290e-9\n";
    s << "release_level_l = " << tied + setting.tie_shift[0] << "\nrelease_level_r = " << tied + setting.tie_shift[1] << "\n";
    s << "clock_l =" << join(clock_l) << "\nclock_r =" << join(clock_r) << "\n";
    s << "own_l =" << join(crossings_of(data_l, 0.3e-9)) << "\n";
    s << "own_r =" << join(crossings_of(data_r, 0.8e-9)) << "\n";
    s << "agg_l_a =\nagg_l_b =\nagg_r_a =\nagg_r_b =\n";
    return files;
}

MarginCase write_margin_case(const std::string& folder, int refl_shift_l, int refl_shift_r) {
    MarginSetting setting;
    setting.refl_shift[0] = refl_shift_l;
    setting.refl_shift[1] = refl_shift_r;
    return write_margin_case(folder, setting);
}

// kick_n and kick_p are added to RefH and RefL
EyeResult expected_eye(const Parameters& p, int refl_code, double kick_n = 0.0, double kick_p = 0.0) {
    double V0 = p.refl_level[compute_restore_code(p)];
    double refh = p.refh_level[27] + kick_n, refl = p.refl_level[refl_code] + kick_p;
    double far1 = std::min(V0 + p.bV() - refl, V0 + p.aV() + p.bV() - refh);
    double far0 = std::max(V0 - refl, V0 + p.aV() - refh);
    EyeResult r;
    r.margin = std::min(far1, -far0);
    r.eye = far1 - far0;
    return r;
}

std::map<std::string, double> figures(const std::string& text) {
    std::map<std::string, double> out;
    std::istringstream in(text);
    std::string line;
    while (std::getline(in, line)) {
        std::size_t eq = line.find(" = ");
        if (eq != std::string::npos && line[0] != '#')
            out[line.substr(0, eq)] = std::atof(line.c_str() + eq + 3);
    }
    return out;
}

void test_lane_margin(const std::string& folder) {
    Parameters p = synthetic({{"clamp_g", "0"}, {"fast_g", "0"}});
    for (int order = 0; order < 2; ++order) {
        int shift_l = order ? 3 : 0, shift_r = order ? 0 : 3;
        MarginCase c = write_margin_case(folder, shift_l, shift_r);
        std::ostringstream out, err;
        int status = run_margin({c.params, "--codes", c.codes, "--bits", c.stimulus}, out, err);
        check(status == 0, "margin command runs: " + err.str());
        auto f = figures(out.str());
        double good = expected_eye(p, 27).margin, bad = expected_eye(p, 30).margin;
        std::string which = order ? "die L shifted" : "die R shifted";
        near(f["margin_mv"], std::min(good, bad) * 1e3, 0.05, "worst margin, " + which);
        near(f[order ? "margin_l0_mv" : "margin_r1_mv"], bad * 1e3, 0.05, "shifted die's margin, " + which);
        near(f[order ? "margin_r0_mv" : "margin_l1_mv"], good * 1e3, 0.05, "other die's margin, " + which);
        double eye = std::min(expected_eye(p, 27).eye, expected_eye(p, 30).eye);
        near(f["eye_mv"], eye * 1e3, 0.05, "worst eye, " + which);
        check(eye < p.bV() - 1e-3, "classes off their references narrow the merged eye below bV");
        check(f["samples"] > 400, "samples judged");
    }

    MarginCase c = write_margin_case(folder, 0, 0);
    std::string text;
    {
        std::ifstream in(c.stimulus);
        std::stringstream all;
        all << in.rdbuf();
        text = all.str();
    }
    std::string without = text.substr(0, text.find("clock_r")) + text.substr(text.find("own_l"));
    std::ofstream(c.stimulus) << without;
    std::ostringstream out, err;
    check(run_margin({c.params, "--codes", c.codes, "--bits", c.stimulus}, out, err) != 0 &&
              err.str().find("clock_r") != std::string::npos,
          "margin fails naming a missing clock_r: " + err.str());

    std::ofstream(c.stimulus) << text << "t_stop = 3e-7\n";
    std::ostringstream out2, err2;
    check(run_margin({c.params, "--codes", c.codes, "--bits", c.stimulus}, out2, err2) != 0,
          "margin fails on a stimulus with t_stop twice");
    std::ostringstream out3, err3;
    check(run_margin({c.params, "--bits", c.stimulus}, out3, err3) == 2 &&
              err3.str().find("--codes") != std::string::npos,
          "margin fails without --codes");
}

LaneMargin margin_of(const MarginCase& c) {
    return lane_margin(read_parameters(c.params), load_lane_codes(read_parameter_file(c.codes)),
                       load_lane_stimulus(read_parameter_file(c.stimulus)));
}

std::string file_text(const std::string& path) {
    std::ifstream in(path);
    std::stringstream all;
    all << in.rdbuf();
    return all.str();
}

std::string without_line(const std::string& text, const std::string& name) {
    std::size_t at = text.find(name + " =");
    return text.substr(0, at) + text.substr(text.find('\n', at) + 1);
}

void test_lane_margin_revision(const std::string& folder) {
    Parameters p = synthetic({{"clamp_g", "0"}, {"fast_g", "0"}});
    LaneMargin base = margin_of(write_margin_case(folder, 0, 0));

    // the picked slicer's kick at its own trim code: die L phase 0 only
    MarginSetting kicked;
    std::vector<double> rising, falling;
    for (int code = 0; code < 64; ++code) {
        rising.push_back(0.2e-3 * code);
        falling.push_back(-0.1e-3 * code);
    }
    kicked.names["kick_n0"] = join(rising);
    kicked.names["kick_p0"] = join(falling);
    kicked.trims[0][slicer_n0] = 10;
    kicked.trims[0][slicer_p0] = 20;
    LaneMargin k = margin_of(write_margin_case(folder, kicked));
    EyeResult want = expected_eye(p, 27, 2e-3, -2e-3);
    // 50 uV: the own echo is ten settling taus old at die L's strobes
    near(k.phase[0][0].margin, want.margin, 50e-6, "margin of die L phase 0 against the kicked lines");
    near(k.phase[0][0].eye, want.eye, 50e-6, "eye of die L phase 0 against the kicked lines");
    check(std::fabs(want.margin - expected_eye(p, 27).margin) > 1e-3, "the kick moves that margin");
    near(k.phase[0][1].margin, base.phase[0][1].margin, 1e-12, "die L phase 1 has no kick");
    near(k.phase[1][0].margin, base.phase[1][0].margin, 1e-12, "die R phase 0 kicked at its own trim 0");
    near(k.phase[1][0].offset, base.phase[1][0].offset, 1e-12, "die R phase 0 centre unmoved");

    // the tie level moves V0 and so each die's eye centre by exactly its difference
    for (int order = 0; order < 2; ++order) {
        MarginSetting tied;
        int moved = order ? 1 : 0;
        double shift = order ? -4e-3 : 7e-3;
        tied.tie_shift[moved] = shift;
        LaneMargin t = margin_of(write_margin_case(folder, tied));
        std::string which = order ? "die R" : "die L";
        for (int phase = 0; phase < 2; ++phase) {
            near(t.phase[moved][phase].offset - base.phase[moved][phase].offset, shift, 1e-9,
                 which + "'s tie level moves its phase " + std::to_string(phase) + " centre");
            near(t.phase[1 - moved][phase].offset, base.phase[1 - moved][phase].offset, 1e-12,
                 which + "'s tie level leaves the other die's phase " + std::to_string(phase));
        }
    }

    // the charge taken up under data moves every centre by data_shift once it has settled; the
    // release shift does not, because the lane's release level is measured after it
    for (double shift : {-3e-3, 2e-3}) {
        MarginSetting shifted;
        shifted.names["data_shift"] = show(shift);
        shifted.names["data_shift_tau"] = "4e-9";
        shifted.names["release_shift"] = "-5e-3";
        LaneMargin m = margin_of(write_margin_case(folder, shifted));
        for (int d = 0; d < 2; ++d)
            for (int phase = 0; phase < 2; ++phase)
                near(m.phase[d][phase].offset - base.phase[d][phase].offset, shift, 1e-6,
                     "data shift of " + show(shift) + " moves die " + std::to_string(d) + " phase " +
                         std::to_string(phase));
    }

    // strobes judged only where every crossing that reaches the node is known
    MarginSetting leading;
    leading.names["step_t0"] = "-0.45e-9";
    LaneMargin l = margin_of(write_margin_case(folder, leading));
    near(base.end, 290e-9, 1e-18, "without a lead the window ends at t_stop");
    near(l.end, 289.55e-9, 1e-18, "with a 450 ps lead it ends 450 ps before t_stop");
    check(base.phase[0][0].samples == l.phase[0][0].samples + 1 &&
              base.phase[1][0].samples == l.phase[1][0].samples + 1 &&
              base.phase[0][1].samples == l.phase[0][1].samples &&
              base.phase[1][1].samples == l.phase[1][1].samples,
          "only the phase-0 strobes at 289.575 and 289.6 ns fall in the last 450 ps");

    // the new stimulus names
    MarginCase c = write_margin_case(folder, 0, 0);
    std::string text = file_text(c.stimulus);
    std::ofstream(c.stimulus) << without_line(text, "release_level_l");
    fails_naming([&] { margin_of(c); }, {"missing", "release_level_l"}, "stimulus without release_level_l");
    std::ofstream(c.stimulus) << without_line(text, "release_level_r") << "release_level_r = 0.3v\n";
    fails_naming([&] { margin_of(c); }, {"release_level_r", "0.3v"}, "stimulus with a garbled release_level_r");
    std::ofstream(c.stimulus) << text;
}

// Budget runs of the lane comparison: class centres, the node mean over the window, and the lane
// replayed with ideal steps, a held mean or settled lines

std::map<std::string, double> margin_figures(const MarginCase& c, const std::vector<std::string>& options) {
    std::vector<std::string> args = {c.params, "--codes", c.codes, "--bits", c.stimulus};
    args.insert(args.end(), options.begin(), options.end());
    std::ostringstream out, err;
    check(run_margin(args, out, err) == 0, "margin runs with its budget options: " + err.str());
    return figures(out.str());
}

void test_lane_margin_budget(const std::string& folder) {
    Parameters p = synthetic({{"clamp_g", "0"}, {"fast_g", "0"}});
    double V0 = p.refl_level[compute_restore_code(p)];

    // each class centred on its own reference offset, RefL three codes up on one die in turn
    for (int order = 0; order < 2; ++order) {
        int moved = order ? 1 : 0;
        MarginSetting shifted;
        shifted.refl_shift[moved] = 3;
        LaneMargin m = margin_of(write_margin_case(folder, shifted));
        for (int d = 0; d < 2; ++d) {
            double refl = p.refl_level[d == moved ? 30 : 27];
            for (int phase = 0; phase < 2; ++phase) {
                std::string tag = std::string(d ? "die R" : "die L") + " phase " + std::to_string(phase) +
                                  (order ? ", die R moved" : ", die L moved");
                const ClassCentres& one = m.own_class[d][phase][1];
                const ClassCentres& zero = m.own_class[d][phase][0];
                near(one.centre, V0 + p.aV() + p.bV() / 2 - p.refh_level[27], 50e-6, "own-1 centre, " + tag);
                near(zero.centre, V0 + p.bV() / 2 - refl, 50e-6, "own-0 centre, " + tag);
                near(one.offset, one.centre, 50e-6, "own-1 mean offset of two levels, " + tag);
                near(zero.offset, zero.centre, 50e-6, "own-0 mean offset of two levels, " + tag);
            }
        }
    }

    // the node mean moves by the data shift still to come after t_compare. V0 steps once a UI from
    // t_release + UI/2, and the shift starts at the first step after either driver's first crossing.
    double first_crossing = std::min(crossings_of(prbs7(280, 0x7F), 20.3e-9).front(),
                                     crossings_of(prbs7(280, 0x35), 20.8e-9).front());
    double steps_before = std::ceil((first_crossing - 10.5e-9) / 1e-9 - 1e-6);
    double to_compare = std::floor((60e-9 - 10.5e-9) / 1e-9 + 1e-6) + 1 - steps_before;
    double to_end = std::floor((290e-9 - 10.5e-9) / 1e-9 + 1e-6) + 1 - steps_before;
    for (double shift : {-3e-3, 2e-3}) {
        MarginSetting shifted;
        shifted.names["data_shift"] = show(shift);
        shifted.names["data_shift_tau"] = "40e-9";
        MarginCase c = write_margin_case(folder, shifted);
        auto free = margin_figures(c, {});
        auto held = margin_figures(c, {"--mean", "held"});
        double change = shift * (std::exp(-to_compare / 40.0) - std::exp(-to_end / 40.0)) * 1e3;
        for (const char* side : {"l", "r"}) {
            std::string s = side;
            near(free["node_error_" + s + "_mv"] - free["node_error_start_" + s + "_mv"], change, 0.01,
                 "node mean change over the window, die " + s + ", data shift " + show(shift));
            near(held["node_error_" + s + "_mv"], held["node_error_start_" + s + "_mv"], 1e-9,
                 "held mean does not move, die " + s);
            near(held["node_error_start_" + s + "_mv"], free["node_error_start_" + s + "_mv"], 1e-9,
                 "held from the free run's level at t_compare, die " + s);
        }
        // the class's first far-0 strobe comes a few UI into the window, so about half the change
        double moved = (held["centre_own1_l0_mv"] - free["centre_own1_l0_mv"]) / -change;
        check(moved > 0.35 && moved < 0.75, "a held mean leaves the centre where the window starts: " +
                                                show(moved) + " of the change");
    }

    // ideal steps: each class eye is bV exactly, however slowly the measured steps settle
    MarginSetting slow;
    slow.names["settle_tau"] = "100e-12";
    MarginCase c = write_margin_case(folder, slow);
    auto measured = margin_figures(c, {"--mean", "held", "--lines", "settled"});
    auto ideal = margin_figures(c, {"--mean", "held", "--lines", "settled", "--steps", "ideal"});
    for (const char* tag : {"l0", "l1", "r0", "r1"})
        for (const char* own : {"own1", "own0"}) {
            std::string name = std::string("eye_") + own + "_" + tag + "_mv";
            near(ideal[name], p.bV() * 1e3, 1e-3, "ideal steps give bV in " + name);
            check(measured[name] < ideal[name] - 1.0, "steps 100 ps slow take over 1 mV from " + name +
                                                          ": " + show(measured[name]));
        }

    // RefL settling from the restore code in the window narrows only the own-0 class
    MarginSetting ladder;
    ladder.names["ladder_tau"] = "30e-9";
    c = write_margin_case(folder, ladder);
    auto moving = margin_figures(c, {"--mean", "held", "--steps", "ideal"});
    auto settled = margin_figures(c, {"--mean", "held", "--steps", "ideal", "--lines", "settled"});
    for (const char* tag : {"l0", "l1", "r0", "r1"}) {
        std::string t = tag;
        near(settled["eye_own0_" + t + "_mv"], p.bV() * 1e3, 1e-3, "settled RefL gives bV in class 0, " + t);
        check(moving["eye_own0_" + t + "_mv"] < settled["eye_own0_" + t + "_mv"] - 1.0,
              "RefL still settling narrows class 0, " + t);
        near(moving["eye_own1_" + t + "_mv"], settled["eye_own1_" + t + "_mv"], 1e-9, "RefH untouched, " + t);
    }

    // garbled options
    for (const std::vector<std::string>& bad : std::vector<std::vector<std::string>>{
             {"--steps", "smooth"}, {"--mean", "hold"}, {"--lines", "ideal"}, {"--mean"}}) {
        std::vector<std::string> args = {c.params, "--codes", c.codes, "--bits", c.stimulus};
        args.insert(args.end(), bad.begin(), bad.end());
        std::ostringstream out, err;
        check(run_margin(args, out, err) == 2 && err.str().find(bad.front()) != std::string::npos,
              "margin refuses " + bad.front() + (bad.size() > 1 ? " " + bad.back() : "") + ": " + err.str());
    }
}

// Link timing through the stand-in logic

struct StandInLane {
    std::vector<StandInLogic*> logic;
};

LinkOptions quiet_options(double skew) {
    LinkOptions o;
    o.lanes = 1;
    o.noise = 0.0;
    o.jitter = 0.0;
    o.skew = skew;
    o.presets = false;
    return o;
}

// errors of the best alignment of received against sent, over the last bits received
long best_alignment_errors(const std::vector<int>& received, const std::vector<int>& sent, long count) {
    long best = count;
    if (static_cast<long>(received.size()) < count)
        return best;
    long start = static_cast<long>(received.size()) - count;
    for (long offset = 0; offset + count <= static_cast<long>(sent.size()); ++offset) {
        long errors = 0;
        for (long k = 0; k < count && errors < best; ++k)
            errors += received[start + k] != sent[offset + k];
        best = std::min(best, errors);
    }
    return best;
}

void test_reset_skew() {
    Parameters p = synthetic();
    LogicFactory factory = [] { return std::make_unique<StandInLogic>(StandInLogic::Settings{}); };
    for (double skew : {0.0, 1e-6}) {
        Link link(p, quiet_options(skew), factory);
        link.run_until(0.0);
        double gap = link.die(0, die_r).release_time() - link.die(0, die_l).release_time();
        near(gap, skew, 8.6e-9, "die R released the skew after die L");
        check(link.die(0, die_l).release_time() >= 100e-9, "die L released after its clocks run");
    }
}

void test_register_port() {
    Parameters p = synthetic();
    std::vector<StandInLogic*> made;
    LogicFactory factory = [&] {
        auto logic = std::make_unique<StandInLogic>(StandInLogic::Settings{});
        made.push_back(logic.get());
        return logic;
    };
    Link link(p, quiet_options(0.0), factory);
    link.run_until(link.die(0, die_r).release_time() + 50e-9);
    link.die(0, die_r).write_register(0x03, 0x42);
    link.die(0, die_r).write_register(0x05, 0x11);
    link.run_words(4);
    const auto& writes = made[1]->writes;
    check(writes.size() == 2 && writes[0].address == 0x03 && writes[0].value == 0x42 &&
              writes[1].address == 0x05 && writes[1].value == 0x11,
          "two writes, each taken at exactly one clk_i edge, got " + std::to_string(writes.size()));
    check(made[0]->writes.empty(), "the other die sees no write");
    double before = link.now();
    check(link.die(0, die_r).read_register(0x21) == (0x21 ^ 0x5A), "registered read returns its address");
    check(link.now() > before && link.now() < before + 20e-9, "a read takes at most two word cycles");
}

void test_link_timing() {
    Parameters p = synthetic({{"clamp_g", "0"}, {"fast_g", "0"}});
    for (int bad = 0; bad < 2; ++bad) {
        std::vector<StandInLogic*> made;
        int codes_for[2] = {bad ? 6 : 10, 3};
        uint8_t seeds[2] = {0x7F, 0x35};
        int made_count = 0;
        LogicFactory factory = [&]() {
            StandInLogic::Settings s;
            int side = made_count++ % 2;
            s.refh_code = 27;
            s.refl_code = 27;
            s.restore_code = compute_restore_code(p);
            s.delay_code = codes_for[side];
            s.release_words = 20;
            s.prbs_words = 22;
            s.seed = seeds[side];
            auto logic = std::make_unique<StandInLogic>(s);
            made.push_back(logic.get());
            return logic;
        };
        Link link(p, quiet_options(0.0), factory);
        link.run_until(link.die(0, die_l).release_time() + 180e-9);
        check(!link.die(0, die_l).tied(), "tie released after 20 words");
        near(link.die(0, die_l).mean_level(), p.refl_level[compute_restore_code(p)], 1e-9,
             "V0 at the tie release is the restore level");
        link.run_until(3e-6);

        long errors_r = best_alignment_errors(made[1]->received, made[0]->sent, 1000);
        long errors_l = best_alignment_errors(made[0]->received, made[1]->sent, 1000);
        long own_l = best_alignment_errors(made[0]->received_own, made[0]->sent, 1000);
        if (!bad) {
            check(errors_r == 0, "die R receives die L's PRBS7 without error, got " + std::to_string(errors_r));
            check(errors_l == 0, "die L receives die R's PRBS7 without error, got " + std::to_string(errors_l));
            check(own_l == 0, "own bits handed over with their decisions, got " + std::to_string(own_l));
            check(link.die(0, die_l).statistics().bits == 0, "no statistics unless collecting");
        } else {
            check(errors_l > 100, "sampling on the own crossing gives errors, got " + std::to_string(errors_l));
            check(errors_r == 0, "the other die is unaffected, got " + std::to_string(errors_r));
        }
    }
}

LogicFactory fixed_codes(const Parameters& p, int delay_l, int delay_r) {
    auto count = std::make_shared<int>(0);
    return [=]() {
        StandInLogic::Settings s;
        int side = (*count)++ % 2;
        s.refh_code = 27;
        s.refl_code = 27;
        s.restore_code = compute_restore_code(p);
        s.delay_code = side ? delay_r : delay_l;
        s.release_words = 20;
        s.prbs_words = 22;
        s.seed = side ? 0x35 : 0x7F;
        return std::make_unique<StandInLogic>(s);
    };
}

// Crossings reach the node 200 ps early in train as in margin; a lead beyond the transmit
// pipeline must stop the run
void test_link_lead() {
    Parameters p = synthetic({{"clamp_g", "0"}, {"fast_g", "0"}, {"step_t0", "-200e-12"}});
    LinkOptions o = quiet_options(0.0);
    o.lanes = 3;
    Link link(p, o, fixed_codes(p, 10, 3));
    std::string message;
    try {
        link.run_until(2e-6);
    } catch (const std::exception& e) {
        message = e.what();
    }
    check(message.empty(), "three lanes run with a 200 ps lead: " + message);
    check(link.die(0, die_l).last_sample(0).time > 1.99e-6 && !link.die(0, die_l).tied(),
          "the led lanes decide untied to the end");

    Parameters early = synthetic({{"clamp_g", "0"}, {"fast_g", "0"}, {"settle_tau", "400e-12"},
                                  {"step_t0", "-4e-9"}});
    Link hasty(early, quiet_options(0.0), fixed_codes(early, 10, 3));
    fails_naming([&] { hasty.run_until(2e-6); }, {"needs every crossing up to", "known only up to"},
                 "a 4 ns lead beyond the transmit pipeline");
}

struct ApertureRun {
    long samples = 0, crossed = 0, right = 0, right_at_ev = 0, wrong_far = 0, wrong_delay = 0;
    long own_crossed = 0, own_wrong = 0;
    std::vector<int> decisions;
    std::vector<double> thresholds;
    long kick_wrong = 0;
    EyeResult eye[2], decision[2];
};

// Die L's ev falls 60 ps before each far crossing and die R's 60 ps before each own crossing.
ApertureRun aperture_run(const std::map<std::string, std::string>& changes, double kick_n0 = 0.0,
                         double kick_p0 = 0.0) {
    std::map<std::string, std::string> names = {{"clamp_g", "0"}, {"fast_g", "0"}, {"settle_tau", "5e-12"},
                                                {"delay_zero", "0.74e-9"}, {"delay_step", "100e-12"}};
    for (const auto& [name, value] : changes)
        names[name] = value;
    Parameters p = synthetic(names);
    Link link(p, quiet_options(0.0), fixed_codes(p, 0, 5));
    ApertureRun r;
    const double from = 1.5e-6;
    Die& l = link.die(0, die_l);
    Die& rd = link.die(0, die_r);
    l.on_sample = [&](const Sample& s) {
        if (s.time < from)
            return;
        ++r.samples;
        r.crossed += s.far != s.eye_far;
        r.right += s.decision == s.far;
        r.right_at_ev += s.decision == s.eye_far;
        r.wrong_far += s.far != rd.driver().level_at(s.decision_time) || s.eye_far != rd.driver().level_at(s.time);
        double aperture = s.own ? p.aperture_n : p.aperture_p;
        r.wrong_delay += std::fabs(s.decision_time - s.time - aperture) > 1e-15;
        r.decisions.push_back(s.decision);
        r.thresholds.push_back(s.threshold);
        double kick = s.phase ? 0.0 : s.own ? kick_n0 : kick_p0;
        if (s.decision_time == s.time)
            r.kick_wrong += std::fabs(s.eye_reference - s.reference - kick) > 1e-12;
    };
    rd.on_sample = [&](const Sample& s) {
        if (s.time < from)
            return;
        r.own_wrong += s.own != rd.driver().level_at(s.time);
        r.own_crossed += rd.driver().level_at(s.decision_time) != s.own;
    };
    link.run_until(from);
    l.collect(true);
    link.run_until(3e-6);
    for (int phase = 0; phase < 2; ++phase) {
        r.eye[phase] = l.statistics().eye[phase].result("eye");
        r.decision[phase] = l.statistics().decision[phase].result("decision");
    }
    return r;
}

void test_aperture_and_kick() {
    ApertureRun at_ev = aperture_run({});
    ApertureRun late = aperture_run({{"aperture_n", "100e-12"}, {"aperture_p", "80e-12"}});
    check(at_ev.samples > 1400 && at_ev.crossed == 0 && at_ev.right == at_ev.samples,
          "deciding at ev takes the far bit in force there, " + std::to_string(at_ev.right) + " of " +
              std::to_string(at_ev.samples));
    check(late.crossed > 500, "far crossings between ev and the aperture: " + std::to_string(late.crossed));
    check(late.right == late.samples, "deciding at the aperture takes the far bit after the crossing, " +
                                          std::to_string(late.right) + " of " + std::to_string(late.samples));
    check(late.right_at_ev == late.samples - late.crossed, "so it leaves the bit in force at ev");
    check(late.wrong_far == 0 && at_ev.wrong_far == 0, "far bits taken at the decision and at ev");
    check(late.wrong_delay == 0 && at_ev.wrong_delay == 0, "N decides aperture_n and P aperture_p after ev");
    check(late.own_crossed > 500 && late.own_wrong == 0,
          "rx_pick's own bit is the one in force at ev, though the own driver crosses before the decision");
    for (int phase = 0; phase < 2; ++phase) {
        std::string tag = " phase " + std::to_string(phase);
        near(late.eye[phase].margin, at_ev.eye[phase].margin, 1e-12, "eye margin stays at ev," + tag);
        near(late.eye[phase].offset, at_ev.eye[phase].offset, 1e-12, "eye centre stays at ev," + tag);
    }

    // deciding one settling tau after the far crossing: the decision margin loses e^-1 of bV
    Parameters p = synthetic();
    ApertureRun mid = aperture_run({{"aperture_n", "65e-12"}, {"aperture_p", "65e-12"}});
    for (int phase = 0; phase < 2; ++phase) {
        std::string tag = " phase " + std::to_string(phase);
        near(mid.decision[phase].margin, at_ev.decision[phase].margin - p.bV() * std::exp(-1.0), 0.5e-3,
             "decision margin taken at the aperture," + tag);
        near(mid.eye[phase].margin, at_ev.eye[phase].margin, 1e-12, "its eye margin taken at ev," + tag);
    }

    ApertureRun kicked = aperture_run({{"kick_n0", "20e-3"}, {"kick_p0", "-10e-3"}}, 20e-3, -10e-3);
    check(kicked.decisions == at_ev.decisions && kicked.thresholds == at_ev.thresholds,
          "the kick leaves every decision and threshold as it was");
    check(kicked.kick_wrong == 0, "the eye's reference is the line plus the picked slicer's kick");
    near(kicked.decision[0].margin, at_ev.decision[0].margin, 1e-12, "decision margin without the kick");
    near(kicked.eye[1].margin, at_ev.eye[1].margin, 1e-12, "phase 1 has no kick");
    check(std::fabs(kicked.eye[0].margin - at_ev.eye[0].margin) > 5e-3, "the kick enters the phase-0 margin");
}

// Lanes stopped after training: detached neighbours keep driving, a fed lane keeps its nodes
void test_detach() {
    Parameters p = synthetic({{"clamp_g", "0"}, {"fast_g", "0"}});
    std::vector<StandInLogic*> made;
    LogicFactory factory = [&]() {
        StandInLogic::Settings s;
        int side = static_cast<int>(made.size() % 2);
        s.refh_code = 27;
        s.refl_code = 27;
        s.restore_code = compute_restore_code(p);
        s.delay_code = side ? 3 : 10;
        s.release_words = 20;
        s.prbs_words = 22;
        s.seed = static_cast<uint8_t>(0x11 + 9 * made.size());
        auto logic = std::make_unique<StandInLogic>(s);
        made.push_back(logic.get());
        return logic;
    };
    LinkOptions o = quiet_options(0.0);
    o.lanes = 3;
    Link link(p, o, factory);
    check(link.neighbours(0).size() == 2, "three lanes make a ring");
    link.run_until(1.5e-6);
    link.detach(1);
    link.detach(2);
    double stopped = link.die(1, die_l).last_sample(0).time;
    std::size_t sent = made[2]->sent.size();
    link.run_until(3e-6);
    check(link.die(1, die_l).last_sample(0).time == stopped, "a detached lane decides no more");
    check(made[2]->sent.size() == sent, "a detached lane's logic stops");
    check(best_alignment_errors(made[1]->received, made[0]->sent, 1000) == 0,
          "lane 0 still error-free beside PRBS7 neighbours");

    link.die(0, die_r).collect(true);
    link.feed_prbs(0, true);
    link.run_until(4e-6);
    DieStatistics& st = link.die(0, die_r).statistics();
    check(st.bits > 950 && st.errors == 0, "a fed lane keeps deciding, got " + std::to_string(st.bits) +
                                                 " bits and " + std::to_string(st.errors) + " errors");
    check(link.die(0, die_r).statistics().eye[0].samples() > 450, "a fed lane keeps its eye");
}

// Node mean under PRBS7 both ways with a linear clamp: it settles where the clamp's current
// averages to zero over PRBS7's 64 ones and 63 zeros, (a+b)V / 254 below the data mean's centre
// Both dies of a lane on stand-in logic: codes 27, delay codes 10 (die L) and 3 (die R), the tie
// released after 20 words and PRBS7 from prbs_words
LogicFactory stand_in_pair(int restore_code, int prbs_words) {
    auto made = std::make_shared<int>(0);
    return [made, restore_code, prbs_words]() {
        StandInLogic::Settings s;
        int side = (*made)++ % 2;
        s.refh_code = 27;
        s.refl_code = 27;
        s.restore_code = restore_code;
        s.delay_code = side ? 3 : 10;
        s.release_words = 20;
        s.prbs_words = prbs_words;
        s.seed = side ? 0x35 : 0x7F;
        return std::make_unique<StandInLogic>(s);
    };
}

void test_data_shift() {
    Parameters p = synthetic({{"data_shift", "-2e-3"}, {"data_shift_tau", "10e-9"}});
    near(data_shift_step(p, 0.0, 0.0, 10e-9), -2e-3 * (1 - std::exp(-1.0)), 1e-12, "shift after one tau of data");
    near(data_shift_step(p, 0.0, 0.0, 20e-9), -2e-3 * (1 - std::exp(-2.0)), 1e-12, "shift after two taus of data");
    near(data_shift_step(p, -2e-3, 1e-6, 10e-9), -2e-3 * std::exp(-1.0), 1e-12, "shift returns when data stops");
    near(data_shift_step(p, -2e-3, 0.0, 1e-9), -2e-3, 1e-15, "settled shift stays while data runs");
    near(data_shift_step(p, 0.0, 7.9e-9, 10e-9), -2e-3 * (1 - std::exp(-1.0)), 1e-12, "a crossing 7.9 UI old still counts as data");
    near(data_shift_step(p, 0.0, 8.1e-9, 10e-9), 0.0, 1e-15, "a crossing 8.1 UI old does not");
    Parameters none = synthetic();
    near(none.data_shift, 0.0, 0.0, "synthetic sets have no data shift unless given");
    near(none.release_shift, 0.0, 0.0, "synthetic sets have no release shift unless given");
    fails_naming([&] { synthetic({{"data_shift_tau", "0"}}); }, {"data_shift_tau"}, "data shift tau of zero");
    fails_naming([&] { synthetic({{"data_shift", "2mV"}}); }, {"data_shift", "2mV"}, "garbled data shift");

    Driver d;
    d.schedule(1e-9, 1);
    d.schedule(3e-9, 0);
    d.schedule(5e-9, 1);
    near(last_crossing(d, 4e-9), 3e-9, 0.0, "last crossing before 4 ns");
    near(last_crossing(d, 3e-9), 3e-9, 0.0, "a crossing at t counts");
    near(last_crossing(d, 9e-9), 5e-9, 0.0, "last crossing after the final one");
    check(std::isinf(last_crossing(d, 0.5e-9)) && last_crossing(d, 0.5e-9) < 0, "no crossing yet");

    // in the link the node moves by the release shift at once and by the data shift under PRBS7
    // both runs tie at the unshifted restore code, which the shifts would otherwise move
    double level[2][2];
    const int restore = compute_restore_code(synthetic({{"clamp_g", "0"}, {"fast_g", "0"}}));
    for (int shifted = 0; shifted < 2; ++shifted) {
        Parameters q = synthetic({{"clamp_g", "0"}, {"fast_g", "0"}});
        if (shifted) {
            q.release_shift = 1.5e-3;
            q.data_shift = -4e-3;
            q.data_shift_tau = 5e-9;
        }
        Link link(q, quiet_options(0.0), stand_in_pair(restore, 40));
        Die& die = link.die(0, die_l);
        link.run_until(die.release_time() + 250e-9);
        level[shifted][0] = die.mean_level();
        link.run_until(die.release_time() + 320e-9 + 100e-9);
        level[shifted][1] = die.mean_level();
    }
    near(level[1][0] - level[0][0], 1.5e-3, 1e-9, "release shift moves the released node");
    near(level[1][1] - level[0][1], 1.5e-3 - 4e-3, 1e-5, "data shift settles under PRBS7");
}

void test_link_clamp() {
    const double tau = 0.5e-6;
    Parameters p = synthetic({{"clamp_g", show(400e-15 / tau)}, {"fast_g", "0"}});
    for (int sign = 0; sign < 2; ++sign) {
        Parameters q = p;
        if (sign)
            for (double& i : q.clamp_i)
                i = -i;
        Link link(q, quiet_options(0.0), stand_in_pair(compute_restore_code(p) - 10, 20));
        Die& d = link.die(0, die_l);
        link.run_until(d.release_time() + 160e-9 + 8e-9);
        double start = data_mean(q, d.mean_level(), 0) - q.vmid;
        link.run_until(d.release_time() + 160e-9 + 8 * tau);
        d.collect(true);
        link.run_for(1e-6);
        double settled = d.statistics().mean_sum / d.statistics().mean_count - q.vmid;
        double expected = -(q.aV() + q.bV()) / 254;
        if (!sign) {
            check(start > 0.008, "restore code 10 steps high (less the 16.5 mV of neighbours a lone lane lacks) starts the data mean high, got " + show(start));
            near(settled, expected, 0.5e-3, "node mean settles where PRBS7 puts it");
        } else {
            check(std::fabs(settled - expected) > 5e-3, "a clamp of swapped sign does not settle there");
        }
    }
}

// The node mean under PRBS7 with a table centred at +2 mV: it settles there with the table's tau,
// and while the drivers are held it follows the DC sweep instead
void test_link_clamp_data() {
    const double tau = 0.5e-6;
    Parameters p = synthetic(linear_table(0.002, 400e-15 / tau));
    for (int sign = 0; sign < 2; ++sign) {
        Parameters q = p;
        if (sign)
            for (double& i : q.clamp_data_i)
                i = -i;
        Link link(q, quiet_options(0.0), stand_in_pair(compute_restore_code(q) - 10, 20));
        Die& d = link.die(0, die_l);
        link.run_until(d.release_time() + 160e-9 + 8e-9);
        double start = data_mean(q, d.mean_level(), 0) - q.vmid;
        link.run_for(tau);
        double later = data_mean(q, d.mean_level(), 0) - q.vmid;
        link.run_until(d.release_time() + 160e-9 + 8 * tau);
        d.collect(true);
        link.run_for(1e-6);
        double settled = d.statistics().mean_sum / d.statistics().mean_count - q.vmid;
        if (!sign) {
            check(start > 0.008, "restore code 10 steps high starts the data mean high, got " + show(start));
            near((later - 0.002) / (start - 0.002), std::exp(-1.0), 0.02, "the mean's error falls by e in one table tau");
            near(settled, 0.002, 0.05e-3, "node mean settles at the table's zero");
        } else {
            check(std::fabs(settled - 0.002) > 5e-3, "a table of swapped sign does not settle there");
        }
    }

    // drivers held from the release for 200 words: the DC sweep (10 us) moves V0, not the table
    Parameters held = synthetic(linear_table(0.002, 400e-15 / 0.1e-6));
    Link link(held, quiet_options(0.0), stand_in_pair(compute_restore_code(held), 220));
    Die& d = link.die(0, die_l);
    link.run_until(d.release_time() + 200e-9);
    double first = d.mean_level();
    link.run_until(d.release_time() + 1.2e-6);
    double second = d.mean_level();
    near(second - held.vmid, (first - held.vmid) * std::exp(-1e-6 / 10e-6), 1e-4,
         "held drivers: V0 decays towards vmid with the DC sweep's 10 us");
    link.run_until(d.release_time() + 1.76e-6 + 2e-6);
    double error = data_mean(held, d.mean_level(), 0) - held.vmid;
    near(error, 0.002, 0.05e-3, "once data runs the table's 0.1 us takes the mean to its zero");
}

// The executable, for the messages a bench sees

int run_program(const std::string& command, const std::string& folder, std::string& output) {
    std::string file = folder + "/program_output.txt";
    int status = std::system((command + " > " + file + " 2>&1").c_str());
    std::ifstream in(file);
    std::stringstream all;
    all << in.rdbuf();
    output = all.str();
    return status;
}

void test_program(const std::string& program, const std::string& folder) {
    std::string output;
    auto names = characterised_names(synthetic());
    names.erase("ladder_tau");
    std::ofstream(folder + "/missing_params.txt") << as_text(names);
    int status = run_program(program + " train " + folder + "/missing_params.txt", folder, output);
    check(status != 0 && output.find("ladder_tau") != std::string::npos,
          "train exits non-zero naming ladder_tau: " + output);

    std::ofstream(folder + "/empty_params.txt") << "";
    status = run_program(program + " train " + folder + "/empty_params.txt", folder, output);
    check(status != 0 && output.find("empty") != std::string::npos, "train refuses an empty file: " + output);

    names = characterised_names(synthetic());
    names.erase("clamp_data_error");
    std::ofstream(folder + "/no_table_params.txt") << as_text(names);
    status = run_program(program + " train " + folder + "/no_table_params.txt", folder, output);
    check(status != 0 && output.find("clamp_data_error") != std::string::npos,
          "train exits non-zero naming a missing clamp_data_error: " + output);
    names = characterised_names(synthetic());
    names["clamp_data_error"] = "-0.049 0.017 -0.020 0.045";
    std::ofstream(folder + "/unsorted_table_params.txt") << as_text(names);
    status = run_program(program + " train " + folder + "/unsorted_table_params.txt", folder, output);
    check(status != 0 && output.find("rise strictly") != std::string::npos,
          "train exits non-zero on an unsorted table: " + output);

    status = run_program(program + " train " + folder + "/empty_params.txt --lanes x", folder, output);
    check(status != 0 && output.find("--lanes") != std::string::npos, "train refuses a garbled option: " + output);

    // one lane through training with the Verilated logic, both ways, then user words and PRBS7,
    // with a PRBS7 table centred at +2 mV (5 us) beside the DC sweep's 10 us about vmid
    auto entries = synthetic_entries();
    for (const auto& [name, value] : linear_table(0.002, 400e-15 / 5e-6))
        entries[name] = value;
    std::ofstream(folder + "/train_params.txt") << as_text(entries);
    status = run_program(program + " train " + folder + "/train_params.txt --lanes 1 --wander-us 20",
                         folder, output);
    auto t = figures(output);
    check(status == 0, "train of one lane exits 0: " + output);
    check(t["dies_trained"] == 2 && t["error_l"] == 0 && t["error_r"] == 0, "both dies trained");
    check(t["train_us"] > 25 && t["train_us"] < 50, "training time " + show(t["train_us"]) + " us");
    check(t["user_words"] > 4000 && t["user_word_errors"] == 0, "user words 0x00 arrive intact");
    check(t["bits_compared"] > 70000 && t["bit_errors"] == 0, "PRBS7 and user bits without error");
    check(t.count("ber_estimate") && t.count("node_wander_mv") && t.count("margin_mv") &&
              t.count("clamp_tau_us") && t["bits_per_cpu_s"] > 0,
          "train prints every figure");
    near(t["clamp_tau_us"], 400e-15 / 4e-8 * 1e6, 0.01 * 10, "train prints the clamp's tau");
    check(t.count("clamp_data_mean_error_mv") && t.count("clamp_data_tau_us"), "train prints the table's figures");
    near(t["clamp_data_mean_error_mv"], 2.0, 1e-6, "train prints the table's zero");
    near(t["clamp_data_tau_us"], 5.0, 1e-3, "train prints the table's tau");
    near(t["node_error_prbs_l_mv"], 2.0, 0.1, "die L's mean ends at the table's zero after PRBS7");
    near(t["node_error_prbs_r_mv"], 2.0, 0.1, "die R's mean ends at the table's zero after PRBS7");
    near(t["node_wander_mv"], 2.0, 0.1, "node wander at the table's zero");

    // Every die's decisions after training are the lane's compared bits less the long run's two
    // 20 us parts on both dies at 1 Gb/s, and the per-die lines add up to the sums.
    auto per_die = [](const std::string& text, long& wrong, long& decisions) {
        wrong = decisions = 0;
        std::istringstream lines(text);
        std::string line;
        int dies = 0;
        while (std::getline(lines, line)) {
            long w = 0, n = 0;
            std::size_t at = line.find(" wrong of ");
            if (line.rfind("# lane ", 0) != 0 || at == std::string::npos)
                continue;
            std::size_t start = line.rfind(", ", at);
            w = std::stol(line.substr(start + 2, at - start - 2));
            n = std::stol(line.substr(at + 10));
            wrong += w;
            decisions += n;
            ++dies;
        }
        return dies;
    };
    long wrong = 0, decisions = 0;
    check(t["decision_errors_16"] == 0 && t["decisions_16"] > 8000,
          "trained dies decide without error: " + show(t["decision_errors_16"]) + " of " +
              show(t["decisions_16"]));
    near(t["bits_compared"] - t["decisions_16"], 80000, 0.5, "decisions after training, long run apart");
    check(per_die(output, wrong, decisions) == 2 && wrong == 0 && decisions == t["decisions_16"],
          "the per-die lines add up to decisions_16");

    // with 20 mV of decision noise some decisions go wrong, a few of them and on both dies' lines
    status = run_program(program + " train " + folder + "/train_params.txt --lanes 1 --wander-us 20 --noise-mv 20",
                         folder, output);
    t = figures(output);
    check(status == 0 && t["dies_trained"] == 2, "train with 20 mV of noise exits 0 with both dies trained");
    near(t["bits_compared"] - t["decisions_16"], 80000, 0.5, "decisions after training with noise");
    check(t["decision_errors_16"] > 0 && t["decision_errors_16"] < t["decisions_16"] / 50 &&
              t["decision_errors_16"] <= t["bit_errors"],
          "a few wrong decisions with noise: " + show(t["decision_errors_16"]) + " of " +
              show(t["decisions_16"]));
    check(per_die(output, wrong, decisions) == 2 && wrong == t["decision_errors_16"] &&
              decisions == t["decisions_16"],
          "the per-die lines add up with noise");

    MarginCase c = write_margin_case(folder, 0, 0);
    status = run_program(program + " margin " + c.params + " --codes " + c.codes + " --bits " + c.stimulus, folder, output);
    auto f = figures(output);
    check(status == 0 && f.count("margin_mv") && f.count("eye_mv"), "margin through the program: " + output);
    status = run_program(program + " margin " + c.params + " --codes " + c.codes + " --bits " + c.stimulus +
                             " --steps ideal --mean held --lines settled", folder, output);
    f = figures(output);
    check(status == 0 && f.count("centre_own1_r1_mv") && f.count("offset_own0_l0_mv") &&
              f.count("node_error_start_r_mv"),
          "margin with every budget option through the program: " + output);
}

}  // namespace

int main(int argc, char** argv) {
    std::string program = argc > 1 ? argv[1] : "";
    std::string folder = argc > 2 ? argv[2] : "build/model/test";
    if (std::system(("mkdir -p " + folder).c_str()) != 0) {
        std::cout << "cannot make the scratch folder " << folder << "\n";
        return 1;
    }

    test_reader();
    test_synthetic_name_list();
    test_synthetic_expansion();
    test_node();
    test_step_lead();
    test_clamp();
    test_clamp_data_table();
    test_clamp_data_rule();
    test_ladder_and_slicers();
    test_eye();
    test_rate();
    test_lane_margin(folder);
    test_lane_margin_revision(folder);
    test_lane_margin_budget(folder);
    test_reset_skew();
    test_register_port();
    test_link_timing();
    test_link_lead();
    test_aperture_and_kick();
    test_detach();
    test_link_clamp();
    test_link_clamp_data();
    test_data_shift();
    if (program.empty())
        check(false, "no link_model program given, so its command line was not tested");
    else
        test_program(program, folder);

    std::cout << passed << " passed, " << failed << " failed\n";
    return failed == 0 ? 0 : 1;
}
