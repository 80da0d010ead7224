// Tests for tools/measure: known-answer waveforms and broken inputs
#include <sys/wait.h>

#include <algorithm>
#include <cmath>
#include <cstdio>
#include <cstdlib>
#include <filesystem>
#include <fstream>
#include <iostream>
#include <map>
#include <sstream>
#include <string>
#include <utility>
#include <vector>

#include "measure.h"

namespace fs = std::filesystem;

namespace {

int passed = 0;
int failed = 0;

void check(bool condition, const std::string& name) {
    if (condition) {
        ++passed;
    } else {
        ++failed;
        std::cout << "FAIL " << name << '\n';
    }
}

void check_near(double actual, double expected, double tolerance, const std::string& name) {
    bool good = std::fabs(actual - expected) <= tolerance;
    check(good, name);
    if (!good)
        std::cout << "     got " << actual << ", expected " << expected << '\n';
}

// Scratch folder

class ScratchFolder {
public:
    ScratchFolder() {
        std::string pattern = (fs::temp_directory_path() / "measure_test.XXXXXX").string();
        if (!mkdtemp(pattern.data())) {
            std::cerr << "cannot create a scratch folder\n";
            std::exit(1);
        }
        path_ = pattern;
    }
    ~ScratchFolder() {
        std::error_code ignored;
        fs::remove_all(path_, ignored);
    }

    std::string write(const std::string& name, const std::string& text) const {
        std::string file = (path_ / name).string();
        std::ofstream(file) << text;
        return file;
    }
    std::string path(const std::string& name) const { return (path_ / name).string(); }

private:
    fs::path path_;
};

// Piecewise-linear signals sampled on a shared, non-uniform grid

struct Signal {
    std::string name;
    std::vector<std::pair<double, double>> knots;

    double at(double t) const {
        if (t <= knots.front().first)
            return knots.front().second;
        for (size_t i = 1; i < knots.size(); ++i)
            if (t <= knots[i].first) {
                auto [t0, v0] = knots[i - 1];
                auto [t1, v1] = knots[i];
                return v0 + (v1 - v0) * (t - t0) / (t1 - t0);
            }
        return knots.back().second;
    }
};

const double ns = 1e-9;
const double ps = 1e-12;
const double high = 1.2;

// One level per slot, with a 100 ps ramp centred on each slot boundary
Signal slotted(const std::string& name, const std::vector<double>& levels, double slot) {
    Signal signal{name, {}};
    for (size_t j = 0; j < levels.size(); ++j) {
        double start = j * slot;
        signal.knots.push_back({j == 0 ? 0.0 : start + 50 * ps, levels[j]});
        signal.knots.push_back({start + slot - 50 * ps, levels[j]});
    }
    signal.knots.back().first = levels.size() * slot;
    return signal;
}

Signal digital(const std::string& name, const std::vector<int>& bits, double slot) {
    std::vector<double> levels;
    for (int bit : bits)
        levels.push_back(bit ? high : 0.0);
    return slotted(name, levels, slot);
}

// Fill steps are irregular and never land within 1 ps of a knot, so crossings
// fall between samples and the knots stay exact.
std::vector<double> grid(const std::vector<Signal>& signals, double end,
                         const std::vector<double>& fill_steps) {
    std::vector<double> knots;
    for (const Signal& signal : signals)
        for (const auto& knot : signal.knots)
            knots.push_back(knot.first);
    std::sort(knots.begin(), knots.end());
    knots.erase(std::unique(knots.begin(), knots.end(),
                            [](double a, double b) { return std::fabs(a - b) < 0.01 * ps; }),
                knots.end());

    std::vector<double> times = knots;
    size_t step = 0;
    for (double t = fill_steps[0]; t < end; t += fill_steps[++step % fill_steps.size()]) {
        auto next = std::lower_bound(knots.begin(), knots.end(), t);
        bool near_next = next != knots.end() && *next - t < 1 * ps;
        bool near_previous = next != knots.begin() && t - *(next - 1) < 1 * ps;
        if (!near_next && !near_previous)
            times.push_back(t);
    }
    std::sort(times.begin(), times.end());
    return times;
}

// Same layout as ngspice wrdata with wr_singlescale and wr_vecnames
std::string wrdata(const std::vector<Signal>& signals, const std::vector<double>& times) {
    std::string text;
    char field[64];
    std::snprintf(field, sizeof field, " %-16s", "time");
    text += field;
    for (const Signal& signal : signals) {
        std::snprintf(field, sizeof field, "%-16s", signal.name.c_str());
        text += field;
    }
    text += '\n';
    for (double t : times) {
        std::snprintf(field, sizeof field, " %.8e ", t);
        text += field;
        for (const Signal& signal : signals) {
            std::snprintf(field, sizeof field, " %.8e ", signal.at(t));
            text += field;
        }
        text += '\n';
    }
    return text;
}

// Running the command

struct Outcome {
    int status = 0;
    std::string out, err;
    std::map<std::string, double> figures;

    double operator[](const std::string& name) const {
        auto found = figures.find(name);
        return found == figures.end() ? NAN : found->second;
    }
};

Outcome run(const std::vector<std::string>& args) {
    std::ostringstream out, err;
    Outcome outcome;
    outcome.status = measure::run(args, out, err);
    outcome.out = out.str();
    outcome.err = err.str();

    std::istringstream lines(outcome.out);
    std::string name, equals;
    double value;
    while (lines >> name >> equals >> value)
        outcome.figures[name] = value;
    return outcome;
}

void check_fails(const std::vector<std::string>& args, const std::string& name) {
    Outcome outcome = run(args);
    check(outcome.status == 2 && outcome.out.empty() && !outcome.err.empty(), name);
}

std::vector<int> prbs7(size_t count) {
    std::vector<int> bits;
    unsigned state = 0x7f;
    for (size_t i = 0; i < count; ++i) {
        int bit = ((state >> 6) ^ (state >> 5)) & 1;
        state = ((state << 1) | bit) & 0x7f;
        bits.push_back(bit);
    }
    return bits;
}

std::string bit_text(const std::vector<int>& bits) {
    std::string text;
    for (size_t i = 0; i < bits.size(); ++i) {
        text += bits[i] ? '1' : '0';
        text += i % 64 == 63 ? '\n' : ' ';
    }
    return text;
}

// Bits

void test_bits(const ScratchFolder& folder) {
    const size_t periods = 30;
    const double period = 4 * ns;
    std::vector<int> sent = prbs7(400);

    // Rising edges carry sent bits from offset 7 with three errors, falling
    // edges carry them from offset 13 with five.
    std::vector<int> rise_stream(sent.begin() + 7, sent.begin() + 7 + 4 * periods);
    for (size_t i : {5, 40, 77})
        rise_stream[i] ^= 1;
    std::vector<int> fall_stream(sent.begin() + 13, sent.begin() + 13 + 4 * periods);
    for (size_t i : {0, 1, 50, 90, 119})
        fall_stream[i] ^= 1;

    // Data slot 2k is centred on rising clock edge k, slot 2k+1 on its falling edge
    std::vector<Signal> signals;
    Signal clock{"v(ck)", {{0.0, 0.0}}};
    Signal clock_bar{"v(ckb)", {{0.0, high}}};
    for (size_t k = 0; k < periods; ++k) {
        double rise = k * period + 1 * ns;
        double fall = rise + 2 * ns;
        clock.knots.insert(clock.knots.end(), {{rise - 40 * ps, 0.0}, {rise + 40 * ps, high},
                                               {fall - 40 * ps, high}, {fall + 40 * ps, 0.0}});
        clock_bar.knots.insert(clock_bar.knots.end(), {{rise - 40 * ps, high}, {rise + 40 * ps, 0.0},
                                                       {fall - 40 * ps, 0.0}, {fall + 40 * ps, high}});
    }
    clock.knots.push_back({periods * period, 0.0});
    clock_bar.knots.push_back({periods * period, high});
    signals.push_back(clock);
    signals.push_back(clock_bar);
    for (size_t column = 0; column < 4; ++column) {
        std::vector<int> slots;
        for (size_t k = 0; k < periods; ++k) {
            slots.push_back(rise_stream[4 * k + column]);
            slots.push_back(fall_stream[4 * k + column]);
        }
        signals.push_back(digital("v(d" + std::to_string(column) + ")", slots, 2 * ns));
    }

    std::vector<double> times = grid(signals, periods * period, {37 * ps, 113 * ps, 71 * ps, 9 * ps});
    std::string wave = folder.write("bits.txt", wrdata(signals, times));
    std::string sent_file = folder.write("sent.txt", bit_text(sent));

    auto bits = [&](const std::string& clock_name, const std::string& edge, const std::string& data,
                    const std::string& after, const std::string& sent_path) {
        return run({"bits", wave, "--clock", clock_name, "--edge", edge, "--vth", "0.6", "--data",
                    data, "--after", after, "--sent", sent_path});
    };
    const std::string in_order = "v(d0),v(d1),v(d2),v(d3)";

    Outcome rise = bits("v(ck)", "rise", in_order, "0", sent_file);
    check(rise.status == 0, "bits rise runs");
    check(rise["bits"] == 120, "bits rise count");
    check(rise["errors"] == 3, "bits rise planted errors");
    check(rise["offset"] == 7, "bits rise offset");

    Outcome fall = bits("v(ck)", "fall", in_order, "0", sent_file);
    check(fall["bits"] == 120, "bits fall count");
    check(fall["errors"] == 5, "bits fall planted errors");
    check(fall["offset"] == 13, "bits fall offset");

    Outcome inverted = bits("v(ckb)", "rise", in_order, "0", sent_file);
    check(inverted["errors"] == 5 && inverted["offset"] == 13, "bits inverted clock rise is fall");

    // Edges at 1, 5, 9 ns: an 8.9 ns start drops the first two and the error at bit 5
    Outcome late = bits("v(ck)", "rise", in_order, "8.9e-9", sent_file);
    check(late["bits"] == 112, "bits late start count");
    check(late["errors"] == 2, "bits late start errors");
    check(late["offset"] == 15, "bits late start offset");

    Outcome reversed = bits("v(ck)", "rise", "v(d3),v(d2),v(d1),v(d0)", "0", sent_file);
    check(reversed.status == 0 && reversed["errors"] > 20, "bits column order matters");

    Outcome narrow = run({"bits", wave, "--clock", "v(ck)", "--edge", "rise", "--vth", "0.6",
                          "--data", in_order, "--after", "0", "--sent", sent_file,
                          "--max-offset", "5"});
    check(narrow.status == 0 && narrow["offset"] <= 5 && narrow["errors"] > 20,
          "bits offset search bounded");

    // PRBS7 repeats every 127 bits, so offsets 7 and 134 tie
    Outcome tie = run({"bits", wave, "--clock", "v(ck)", "--edge", "rise", "--vth", "0.6",
                       "--data", in_order, "--after", "0", "--sent", sent_file,
                       "--max-offset", "200"});
    check(tie["offset"] == 7 && tie["errors"] == 3, "bits tie goes to the smallest offset");

    // Failures
    std::string short_sent = folder.write("short.txt", "0110 1001 11");
    check_fails({"bits", wave, "--clock", "v(ck)", "--edge", "rise", "--vth", "0.6", "--data",
                 in_order, "--after", "0", "--sent", short_sent},
                "bits fails on an overlap under 16");
    check_fails({"bits", wave, "--clock", "v(ck)", "--edge", "rise", "--vth", "0.6", "--data",
                 in_order, "--after", "1e-6", "--sent", sent_file},
                "bits fails with no edge in the window");
    check_fails({"bits", wave, "--clock", "v(ck)", "--edge", "rise", "--vth", "0.6", "--data",
                 "v(d0),v(d9)", "--after", "0", "--sent", sent_file},
                "bits fails on a missing data column");
    check_fails({"bits", wave, "--clock", "v(clk)", "--edge", "rise", "--vth", "0.6", "--data",
                 in_order, "--after", "0", "--sent", sent_file},
                "bits fails on a missing clock column");
    check_fails({"bits", wave, "--clock", "v(ck)", "--edge", "rise", "--vth", "0.6", "--data",
                 in_order, "--after", "0", "--sent", folder.path("absent.txt")},
                "bits fails on a missing sent file");
    std::string bad_sent = folder.write("bad_sent.txt", bit_text(sent) + "2");
    check_fails({"bits", wave, "--clock", "v(ck)", "--edge", "rise", "--vth", "0.6", "--data",
                 in_order, "--after", "0", "--sent", bad_sent},
                "bits fails on a garbled sent file");
    check_fails({"bits", wave, "--clock", "v(ck)", "--edge", "up", "--vth", "0.6", "--data",
                 in_order, "--after", "0", "--sent", sent_file},
                "bits fails on an unknown edge");
    check_fails({"bits", wave, "--clock", "v(ck)", "--edge", "rise", "--data", in_order,
                 "--after", "0", "--sent", sent_file},
                "bits fails without a threshold");
}

void test_alignment() {
    // A shorter overlap with fewer errors must not beat a lower error fraction
    std::vector<int> received = prbs7(30);
    std::vector<int> sent = received;
    for (size_t i : {1, 5, 9, 13, 17, 21})
        sent[i] ^= 1;
    sent.resize(40);

    // Offset 24 overlaps 16 bits: pad the sent tail to give it five mismatches
    int mismatches_at_24 = 0;
    for (size_t i = 0; i < 6; ++i)
        mismatches_at_24 += received[i] != sent[24 + i];
    for (size_t m = 0; m < 10; ++m) {
        bool flip = mismatches_at_24 < 5;
        sent[30 + m] = received[6 + m] ^ (flip ? 1 : 0);
        mismatches_at_24 += flip;
    }

    measure::Alignment best = measure::align_bits(received, sent, 30);
    check(mismatches_at_24 == 5, "alignment case has a tempting short overlap");
    check(best.offset == 0 && best.errors == 6 && best.bits == 30,
          "alignment ranks by error fraction");
}

// Eye

struct Sample {
    int own, far;
    double x_mv;
};

const double refh = 0.865;
const double refl = 0.335;

// Rising strobe k samples rise[k], falling strobe k samples fall[k]
std::string eye_wave(const std::vector<Sample>& rise, const std::vector<Sample>& fall) {
    const double slot = 1 * ns;
    std::vector<int> own, far, far_bar, far_high;
    std::vector<double> node_levels;
    Signal node{"v(node)", {}};
    Signal strobe{"v(ev0)", {{0.0, 0.0}}};
    for (size_t j = 0; j < 2 * rise.size(); ++j) {
        const Sample& sample = j % 2 ? fall[j / 2] : rise[j / 2];
        own.push_back(sample.own);
        far.push_back(sample.far);
        far_bar.push_back(!sample.far);
        far_high.push_back(1);

        // The node ramps by 100 mV across the slot, so a late or early strobe shows
        double centre = (j + 0.5) * slot;
        double value = (sample.own ? refh : refl) + 1e-3 * sample.x_mv;
        node.knots.push_back({centre - 400 * ps, value - 0.04});
        node.knots.push_back({centre + 400 * ps, value + 0.04});

        bool rising = j % 2 == 0;
        strobe.knots.push_back({centre - 40 * ps, rising ? 0.0 : high});
        strobe.knots.push_back({centre + 40 * ps, rising ? high : 0.0});
    }
    node.knots.insert(node.knots.begin(), {0.0, node.knots.front().second});
    node.knots.push_back({2 * rise.size() * slot, node.knots.back().second});

    std::vector<Signal> signals = {strobe,
                                   node,
                                   slotted("v(refh)", std::vector<double>(own.size(), refh), slot),
                                   slotted("v(refl)", std::vector<double>(own.size(), refl), slot),
                                   digital("v(own)", own, slot),
                                   digital("v(far)", far, slot),
                                   digital("v(farb)", far_bar, slot),
                                   digital("v(farh)", far_high, slot)};
    return wrdata(signals, grid(signals, 2 * rise.size() * slot, {31 * ps, 89 * ps, 17 * ps, 53 * ps}));
}

void test_eye(const ScratchFolder& folder) {
    // Worst far-1 sample (44 mV) and worst far-0 sample (-39 mV) first
    std::vector<Sample> early = {{0, 1, 44},  {0, 0, -39}, {1, 1, 52}, {1, 0, -58},
                                 {0, 1, 55},  {0, 0, -50}, {1, 1, 47}, {1, 0, -49},
                                 {0, 1, 58},  {0, 0, -62}, {1, 1, 60}, {1, 0, -61}};
    std::vector<Sample> late(early.begin() + 2, early.end());
    late.push_back(early[0]);
    late.push_back(early[1]);
    std::vector<Sample> fall = {{1, 1, 20}, {1, 0, -30}, {0, 1, 25}, {0, 0, -35},
                                {1, 1, 22}, {1, 0, -28}, {0, 1, 27}, {0, 0, -33},
                                {1, 1, 24}, {1, 0, -26}, {0, 1, 29}, {0, 0, -31}};

    // Mirror: x negated and far inverted, so the margin comes from the far-1 side
    auto mirror = [](std::vector<Sample> samples) {
        for (Sample& sample : samples) {
            sample.far = !sample.far;
            sample.x_mv = -sample.x_mv;
        }
        return samples;
    };

    auto eye = [&](const std::string& wave, const std::string& edge, const std::string& far,
                   const std::string& after, const std::string& before) {
        std::vector<std::string> args = {"eye", wave, "--strobe", "v(ev0)", "--edge", edge,
                                         "--vth", "0.6", "--node", "v(node)", "--refh", "v(refh)",
                                         "--refl", "v(refl)", "--own", "v(own)", "--far", far,
                                         "--after", after};
        if (!before.empty()) {
            args.push_back("--before");
            args.push_back(before);
        }
        return run(args);
    };
    const double tolerance = 0.01;

    std::vector<std::pair<std::string, std::vector<Sample>>> orders = {{"early", early},
                                                                       {"late", late}};
    for (const auto& [order, samples] : orders) {
        std::string wave = folder.write("eye_" + order + ".txt", eye_wave(samples, fall));
        std::string label = "eye worst " + order + " ";

        Outcome rise = eye(wave, "rise", "v(far)", "0", "");
        check(rise.status == 0, label + "runs");
        check_near(rise["eye_mv"], 83, tolerance, label + "eye");
        check_near(rise["margin_mv"], 39, tolerance, label + "margin");
        check_near(rise["offset_mv"], -0.25, tolerance, label + "offset");
        check(rise["samples"] == 12, label + "samples");
        check_near(rise["eye_own1_mv"], 96, tolerance, label + "own 1 eye");
        check_near(rise["eye_own0_mv"], 83, tolerance, label + "own 0 eye");

        Outcome falling = eye(wave, "fall", "v(far)", "0", "");
        check_near(falling["eye_mv"], 46, tolerance, label + "fall eye");
        check_near(falling["margin_mv"], 20, tolerance, label + "fall margin");
        check_near(falling["offset_mv"], -3, tolerance, label + "fall offset");
        check_near(falling["eye_own1_mv"], 46, tolerance, label + "fall own 1 eye");
        check_near(falling["eye_own0_mv"], 56, tolerance, label + "fall own 0 eye");

        Outcome swapped = eye(wave, "rise", "v(farb)", "0", "");
        check_near(swapped["eye_mv"], -122, tolerance, label + "inverted far eye");
        check_near(swapped["margin_mv"], -62, tolerance, label + "inverted far margin");
        check_near(swapped["eye_own1_mv"], -121, tolerance, label + "inverted far own 1 eye");
        check_near(swapped["eye_own0_mv"], -120, tolerance, label + "inverted far own 0 eye");

        std::string mirror_wave = folder.write("mirror_" + order + ".txt",
                                               eye_wave(mirror(samples), fall));
        Outcome mirrored = eye(mirror_wave, "rise", "v(far)", "0", "");
        check_near(mirrored["eye_mv"], 83, tolerance, label + "mirror eye");
        check_near(mirrored["margin_mv"], 39, tolerance, label + "mirror margin");
        check_near(mirrored["offset_mv"], 0.25, tolerance, label + "mirror offset");
        check_near(mirrored["eye_own1_mv"], 96, tolerance, label + "mirror own 1 eye");
        check_near(mirrored["eye_own0_mv"], 83, tolerance, label + "mirror own 0 eye");
    }

    // Rising strobes sit at 0.5, 2.5, ... 22.5 ns, so 20 ns drops the last two
    std::string late_wave = folder.path("eye_late.txt");
    Outcome window = eye(late_wave, "rise", "v(far)", "0", "20e-9");
    check(window["samples"] == 10, "eye window samples");
    check_near(window["eye_mv"], 96, tolerance, "eye window eye");
    check_near(window["margin_mv"], 47, tolerance, "eye window margin");
    check_near(window["eye_own0_mv"], 105, tolerance, "eye window own 0 eye");

    // Failures
    check_fails({"eye", late_wave, "--strobe", "v(ev0)", "--edge", "rise", "--vth", "0.6",
                 "--node", "v(node)", "--refh", "v(refh)", "--refl", "v(refl)", "--own", "v(own)",
                 "--far", "v(farh)", "--after", "0"},
                "eye fails with no far-0 sample");
    check_fails({"eye", late_wave, "--strobe", "v(ev0)", "--edge", "rise", "--vth", "0.6",
                 "--node", "v(node)", "--refh", "v(refh)", "--refl", "v(refl)", "--own", "v(own)",
                 "--far", "v(far)", "--after", "30e-9"},
                "eye fails on an empty window");
    check_fails({"eye", late_wave, "--strobe", "v(ev0)", "--edge", "rise", "--vth", "0.6",
                 "--node", "v(node)", "--refh", "v(refh)", "--refl", "v(refl)", "--own", "v(own)",
                 "--far", "v(far)", "--after", "10e-9", "--before", "5e-9"},
                "eye fails on a reversed window");
    check_fails({"eye", late_wave, "--strobe", "v(ev0)", "--edge", "rise", "--vth", "0.6",
                 "--node", "v(node)", "--refh", "v(refh)", "--refl", "v(ref)", "--own", "v(own)",
                 "--far", "v(far)", "--after", "0"},
                "eye fails on a missing column");
}

// Energy

void test_energy(const ScratchFolder& folder) {
    // Supply current (delivered, so negative): 1 mA, up to 3 mA, back to 1 mA at 10 ns
    Signal current{"i(vdd)", {{0.0, -1e-3}, {1 * ns, -1e-3}, {2 * ns, -3e-3}, {4 * ns, -3e-3},
                              {10 * ns, -1e-3}}};
    Signal reversed{"i(vrev)", {}};
    for (const auto& [t, value] : current.knots)
        reversed.knots.push_back({t, -value});
    std::vector<Signal> signals = {current, reversed};

    // Dense steps on the 3 mA plateau only, so a plain sample mean lands near 3 mA
    std::vector<double> times = {0.3 * ns, 0.77 * ns, 1.4 * ns, 1.9 * ns, 4.6 * ns,
                                 5.9 * ns, 7.3 * ns, 8.2 * ns, 9.45 * ns};
    for (const auto& knot : current.knots)
        times.push_back(knot.first);
    for (int k = 1; k < 200; ++k)
        times.push_back(2 * ns + k * 10 * ps + (k % 3) * ps);
    std::sort(times.begin(), times.end());
    std::string wave = folder.write("energy.txt", wrdata(signals, times));

    // Charge over 0.5 to 9 ns is 58/3 pC, so the mean current is 2.27451 mA
    const double power_mw = 1.2 * 58.0 / 3.0 / 8.5;
    auto energy = [&](const std::string& column, const std::string& from, const std::string& to,
                      const std::string& extra) {
        std::vector<std::string> args = {"energy", wave, "--current", column, "--volts", "1.2",
                                         "--from", from, "--to", to, "--rate", "2e9"};
        if (!extra.empty()) {
            args.push_back("--extra-watts");
            args.push_back(extra);
        }
        return run(args);
    };

    Outcome plain = energy("i(vdd)", "0.5e-9", "9e-9", "");
    check(plain.status == 0, "energy runs");
    check_near(plain["power_mw"], power_mw, 1e-5, "energy power");
    check_near(plain["energy_pj"], power_mw / 2.0, 1e-5, "energy per bit");

    Outcome extra = energy("i(vdd)", "0.5e-9", "9e-9", "0.5e-3");
    check_near(extra["power_mw"], power_mw + 0.5, 1e-5, "energy extra watts");
    check_near(extra["energy_pj"], (power_mw + 0.5) / 2.0, 1e-5, "energy extra per bit");

    Outcome opposite = energy("i(vrev)", "0.5e-9", "9e-9", "5e-3");
    check_near(opposite["power_mw"], 5 - power_mw, 1e-5, "energy reversed current sign");

    // Plateau only: 3 mA exactly
    Outcome plateau = energy("i(vdd)", "2e-9", "4e-9", "");
    check_near(plateau["power_mw"], 3.6, 1e-6, "energy plateau");

    // Failures
    check_fails({"energy", wave, "--current", "i(vrev)", "--volts", "1.2", "--from", "0.5e-9",
                 "--to", "9e-9", "--rate", "2e9"},
                "energy fails on negative power");
    check_fails({"energy", wave, "--current", "i(vdd)", "--volts", "1.2", "--from", "0.5e-9",
                 "--to", "11e-9", "--rate", "2e9"},
                "energy fails past the end");
    check_fails({"energy", wave, "--current", "i(vdd)", "--volts", "1.2", "--from", "-1e-9",
                 "--to", "9e-9", "--rate", "2e9"},
                "energy fails before the start");
    check_fails({"energy", wave, "--current", "i(vdd)", "--volts", "1.2", "--from", "5e-9",
                 "--to", "5e-9", "--rate", "2e9"},
                "energy fails on an empty window");
    check_fails({"energy", wave, "--current", "i(vdd)", "--volts", "1.2", "--from", "9e-9",
                 "--to", "0.5e-9", "--rate", "2e9"},
                "energy fails on a reversed window");
    check_fails({"energy", wave, "--current", "i(vss)", "--volts", "1.2", "--from", "0.5e-9",
                 "--to", "9e-9", "--rate", "2e9"},
                "energy fails on a missing column");
    check_fails({"energy", wave, "--current", "i(vdd)", "--volts", "1.2", "--from", "0.5e-9",
                 "--to", "9e-9", "--rate", "0"},
                "energy fails on a zero rate");
    check_fails({"energy", wave, "--current", "i(vdd)", "--volts", "1.2x", "--from", "0.5e-9",
                 "--to", "9e-9", "--rate", "2e9"},
                "energy fails on a garbled number");
}

// Broken waveform files

void test_broken_files(const ScratchFolder& folder) {
    const std::string header = " time            i(vdd)          \n";
    const std::string good =
        " 0.00000000e+00  -1.00000000e-03 \n"
        " 1.00000000e-09  -1.00000000e-03 \n"
        " 2.00000000e-09  -1.00000000e-03 \n";
    auto energy = [&](const std::string& wave) {
        return std::vector<std::string>{"energy", wave, "--current", "i(vdd)", "--volts", "1.2",
                                        "--from", "0", "--to", "2e-9", "--rate", "1e9"};
    };

    Outcome fine = run(energy(folder.write("good.txt", header + good + "\n")));
    check(fine.status == 0, "wave good file with a trailing blank line");
    check_near(fine["power_mw"], 1.2, 1e-9, "wave good file power");

    std::vector<std::pair<std::string, std::string>> broken = {
        {"empty", ""},
        {"header only", header},
        {"one row", header + " 0.00000000e+00  -1.00000000e-03 \n"},
        {"no header", good},
        {"garbled row", header + good + " 3.00000000e-09  -1.0000e-0x \n"},
        {"short row", header + good + " 3.00000000e-09 \n"},
        {"long row", header + good + " 3.00000000e-09  -1.0e-03  -1.0e-03 \n"},
        {"blank line inside", header + " 0.0  -1.0e-03 \n\n 1.0e-09  -1.0e-03 \n 2.0e-09  -1.0e-03 \n"},
        {"repeated time", header + good + " 2.00000000e-09  -1.00000000e-03 \n"},
        {"falling time", header + good + " 1.50000000e-09  -1.00000000e-03 \n"},
        {"not a number", header + good + " 3.00000000e-09  nan \n"},
        {"repeated name", " time  i(vdd)  i(vdd) \n 0 1 1 \n 1e-9 1 1 \n"},
    };
    for (const auto& [name, text] : broken)
        check_fails(energy(folder.write("broken.txt", text)), "wave fails on " + name);

    check_fails(energy(folder.path("absent.txt")), "wave fails on a missing file");
    check_fails({}, "command fails with no subcommand");
    check_fails({"jitter", folder.path("good.txt")}, "command fails on an unknown subcommand");
    check_fails({"energy", folder.path("good.txt"), "--current", "i(vdd)", "--volts", "1.2",
                 "--from", "0", "--to", "2e-9", "--rate", "1e9", "--gain", "2"},
                "command fails on an unknown option");
}

// The built program, for the exit status and output a bench sees

void test_program(const ScratchFolder& folder, const std::string& program) {
    std::string wave = folder.write(
        "program.txt",
        " time            i(vdd)          \n"
        " 0.00000000e+00  -2.00000000e-03 \n"
        " 1.00000000e-09  -2.00000000e-03 \n");
    auto shell = [&](const std::string& file, std::string& output) {
        std::string command = "'" + program + "' energy '" + file +
                              "' --current 'i(vdd)' --volts 1.2 --from 0 --to 1e-9 --rate 1e9 2>/dev/null";
        FILE* pipe = popen(command.c_str(), "r");
        if (!pipe)
            return -1;
        char buffer[256];
        output.clear();
        while (std::fgets(buffer, sizeof buffer, pipe))
            output += buffer;
        int status = pclose(pipe);
        return WIFEXITED(status) ? WEXITSTATUS(status) : -1;
    };

    std::string output;
    check(shell(wave, output) == 0 && output == "power_mw = 2.4\nenergy_pj = 2.4\n",
          "program prints figures");
    check(shell(folder.path("absent.txt"), output) == 2 && output.empty(),
          "program exits 2 on a missing file");
}

}  // namespace

int main(int argc, char** argv) {
    ScratchFolder folder;
    test_bits(folder);
    test_alignment();
    test_eye(folder);
    test_energy(folder);
    test_broken_files(folder);
    if (argc > 1)
        test_program(folder, argv[1]);
    else
        check(false, "program path given");

    std::cout << passed << " passed, " << failed << " failed\n";
    return failed ? 1 : 0;
}
