// Tests of the logic bench's measurements and of its case files
#include <cmath>
#include <fstream>
#include <iostream>
#include <sstream>
#include <string>
#include <vector>

#include "bench_case.h"
#include "bench_measure.h"

using namespace logicbench;

namespace {

int failures = 0;

void expect(bool condition, const std::string& what) {
    if (!condition) {
        ++failures;
        std::cout << "FAIL " << what << "\n";
    }
}

// PRBS7 with the newest bit fed back from taps 7 and tap, bit 0 first
std::vector<uint8_t> prbs7(int tap, int length, uint8_t state = 0x5A) {
    std::vector<uint8_t> bits;
    std::vector<uint8_t> history;
    for (int k = 0; k < 7; ++k)
        history.push_back((state >> k) & 1);
    for (int n = 0; n < length; ++n) {
        std::size_t size = history.size();
        uint8_t bit = history[size - 7] ^ history[size - tap];
        history.push_back(bit);
        bits.push_back(bit);
    }
    return bits;
}

void class_eye() {
    // far 0 at 10 and 12 mV, far 1 at 90 and 80 mV: the thresholds from 12 to 80 read right
    ClassEye eye;
    eye.add(0, 0, 0.010);
    eye.add(0, 1, 0.090);
    eye.add(1, 0, 0.012);
    eye.add(1, 1, 0.080);
    double level = 0.0;
    std::string why;
    expect(eye.centre(level, why) && std::fabs(level - 0.046) < 1e-12, "class eye centre of 12 and 80 mV");

    // the same with the phases swapped picks the same worst edges
    ClassEye swapped;
    swapped.add(1, 0, 0.010);
    swapped.add(1, 1, 0.090);
    swapped.add(0, 0, 0.012);
    swapped.add(0, 1, 0.080);
    expect(swapped.centre(level, why) && std::fabs(level - 0.046) < 1e-12, "class eye with phases swapped");

    // far bits the wrong way round close the eye
    ClassEye closed;
    closed.add(0, 0, 0.090);
    closed.add(0, 1, 0.010);
    closed.add(1, 0, 0.090);
    closed.add(1, 1, 0.010);
    expect(!closed.centre(level, why), "class eye with far bits swapped is closed");

    // a phase without far 1 samples gives no centre
    ClassEye missing;
    missing.add(0, 0, 0.010);
    missing.add(0, 1, 0.090);
    missing.add(1, 0, 0.012);
    expect(!missing.centre(level, why), "class eye with a class missing");

    bool thrown = false;
    try {
        missing.add(2, 0, 0.0);
    } catch (const std::invalid_argument&) {
        thrown = true;
    }
    expect(thrown, "class eye refuses phase 2");
}

void codes() {
    std::array<double, 64> up{}, down{};
    for (int n = 0; n < 64; ++n) {
        up[n] = 0.792 + 0.002667 * n;
        down[n] = 0.408 - 0.002667 * n;
    }
    expect(nearest_code(up, 0.792 + 0.002667 * 30.4) == 30, "nearest RefH code rounds down");
    expect(nearest_code(up, 0.792 + 0.002667 * 30.6) == 31, "nearest RefH code rounds up");
    expect(nearest_code(down, 0.408 - 0.002667 * 12.2) == 12, "nearest RefL code on a falling ladder");
    expect(nearest_code(up, 2.0) == 63 && nearest_code(up, 0.0) == 0, "nearest code clips at the ends");
}

void words() {
    std::vector<uint8_t> sent = {1, 2, 3, 4, 5, 6, 7, 8, 9};
    std::vector<uint8_t> received = {3, 4, 5, 6};
    WordComparison c = compare_words(sent, 2, received);
    expect(c.compared == 4 && c.errors == 0, "words received from the right place");
    c = compare_words(sent, 1, received);
    expect(c.errors == 4 && c.first_error == 0, "words received one word late all count wrong");
    received[2] = 0x55;
    c = compare_words(sent, 2, received);
    expect(c.errors == 1 && c.first_error == 2, "one garbled word");
    c = compare_words(sent, -1, received);
    expect(c.errors == 4, "no first word sent: every word wrong");
    c = compare_words(sent, 7, received);
    expect(c.errors == 4, "words beyond the sent list count wrong");
}

void word_stream() {
    // decided bits: random data XOR a PRBS7 key, read back as whole words from bit 37
    std::vector<uint8_t> key = prbs7(6, 8 * 600, 0x3C);
    std::vector<uint8_t> bits(37 + 8 * 600 + 40);
    uint64_t x = 12345;
    for (auto& b : bits) {
        x = x * 6364136223846793005ull + 1442695040888963407ull;
        b = static_cast<uint8_t>(x >> 63);
    }
    std::vector<uint8_t> received;
    for (int k = 0; k < 600; ++k) {
        uint8_t word = stream_word(bits, 37 + 8 * k);
        uint8_t scramble = stream_word(key, 8 * k);
        received.push_back(word ^ scramble);
    }
    StreamCheck s = check_word_stream(bits, received, 0, 100, 254);
    expect(s.located && s.position == 37 && s.misplaced == 0 && s.checked == 600,
           "received words located at bit 37");

    // one word lost after word 400: every later word sits eight bits late
    std::vector<uint8_t> lost = received;
    for (int k = 400; k < 599; ++k)
        lost[k] = stream_word(bits, 37 + 8 * (k + 1)) ^ stream_word(key, 8 * k);
    s = check_word_stream(bits, lost, 0, 100, 254);
    expect(s.located && s.first_misplaced == 400 && s.misplaced >= 190, "a lost word is found");

    // one word read twice
    std::vector<uint8_t> twice = received;
    for (int k = 301; k < 600; ++k)
        twice[k] = stream_word(bits, 37 + 8 * (k - 1)) ^ stream_word(key, 8 * k);
    s = check_word_stream(bits, twice, 0, 100, 254);
    expect(s.located && s.first_misplaced == 301, "a word read twice is found");

    // a search window that misses the position, or too few words to learn from
    expect(!check_word_stream(bits, received, 40, 100, 254).located, "no position outside the window");
    std::vector<uint8_t> few(received.begin(), received.begin() + 200);
    expect(!check_word_stream(bits, few, 0, 100, 254).located, "too few words to learn the key");
    expect(stream_word(bits, 0) == (bits[0] | bits[1] << 1 | bits[2] << 2 | bits[3] << 3 | bits[4] << 4 |
                                    bits[5] << 5 | bits[6] << 6 | bits[7] << 7),
           "stream word holds the oldest bit in bit 0");
    bool thrown = false;
    try {
        stream_word(bits, static_cast<long>(bits.size()) - 7);
    } catch (const std::out_of_range&) {
        thrown = true;
    }
    expect(thrown, "stream word beyond the end");
}

void prbs_runs() {
    for (int tap : {1, 3, 4, 6}) {
        std::vector<uint8_t> bits(50, 0);  // idle driver at 0
        std::vector<uint8_t> run = prbs7(tap, 500);
        bits.insert(bits.end(), run.begin(), run.end());
        for (uint8_t m : {1, 1, 1, 0, 1, 0, 0, 0})  // a marker word breaks it
            bits.push_back(m);
        std::vector<uint8_t> zeros(30, 0);
        bits.insert(bits.end(), zeros.begin(), zeros.end());
        std::vector<PrbsRun> r = prbs7_runs(bits, 100);
        expect(r.size() == 1 && r[0].tap == tap && r[0].begin == 50 && r[0].end >= 550 && r[0].end <= 558,
               "PRBS7 run with tap " + std::to_string(tap) + " from bit 50 to the marker");
    }
    std::vector<uint8_t> zeros(400, 0);
    expect(prbs7_runs(zeros, 20).empty(), "an idle line holds no PRBS7");
    std::vector<uint8_t> ones(400, 1);
    expect(prbs7_runs(ones, 20).empty(), "a line held at 1 holds no PRBS7");

    // runs come in the order they begin, whichever is longer
    std::vector<uint8_t> a = prbs7(6, 300), b = prbs7(3, 900);
    std::vector<uint8_t> ab = a;
    ab.insert(ab.end(), b.begin(), b.end());
    std::vector<PrbsRun> r = prbs7_runs(ab, 200);
    expect(r.size() == 2 && r[0].tap == 6 && r[0].begin == 0 && r[1].tap == 3 &&
               r[1].end == static_cast<long>(ab.size()),
           "short run, then long run");
    std::vector<uint8_t> ba = b;
    ba.insert(ba.end(), a.begin(), a.end());
    r = prbs7_runs(ba, 200);
    expect(r.size() == 2 && r[0].tap == 3 && r[0].begin == 0 && r[0].end >= 900 && r[0].end < 910 &&
               r[1].tap == 6,
           "long run, then short run");
    expect(prbs7_runs(ba, 400).size() == 1, "a run shorter than the least is left out");
}

void masks() {
    std::array<long, 16> errors{}, bits{};
    bits.fill(1000);
    for (int code : {2, 3})
        errors[code] = 40;
    expect(pass_mask(errors, bits, 500) == 0xFFF3, "pass mask of codes 2 and 3 failing");
    bits[9] = 10;
    expect(pass_mask(errors, bits, 500) == (0xFFF3 & ~(1u << 9)), "a code with too few bits fails");

    expect(run_centre(0xFFF3) == 9, "centre of codes 4 to 15 is 9");
    expect(run_centre(0x0003) == 0, "centre of codes 0 and 1 is 0");
    expect(run_centre(0x8001) == 0, "codes 15 and 0 are no run");
    expect(run_centre(0x00F0 | 0x0F00) == 7, "one run of 4 to 11 has its centre at 7");
    expect(run_centre(0x000E | 0x0E00) == 2, "of two equal runs the first wins");
    expect(run_centre(0) == -1, "no passing code");

    expect(firm_differences(0xFFF3, 0xFFF3) == 0, "equal masks");
    expect(firm_differences(0xFFF3, 0xFFF7) == 0, "a difference at a window edge is not firm");
    expect(firm_differences(0xFFF3, 0xFFF0) == 0x0001, "the narrow window missing is firm at code 0");
    expect(firm_differences(0xFFF3, 0x0003) == 0xFFE0, "the wide window missing is firm from code 5");
}

void transitions() {
    const double ui = 1e-9;
    expect(transitions_crossed(1.179e-9, 1.854e-9, 0.329e-9, ui) == 1, "code 0 to code 9 crosses one");
    expect(transitions_crossed(1.854e-9, 1.179e-9, 0.329e-9, ui) == 1, "and back");
    expect(transitions_crossed(1.179e-9, 1.254e-9, 0.329e-9, ui) == 0, "code 0 to 1 crosses none");
    expect(transitions_crossed(0.2e-9, 2.3e-9, 0.329e-9, ui) == 2, "two UIs and more cross two");
}

void decision_counts() {
    DecisionCount count;
    expect(count.decisions == 0 && count.wrong == 0, "no decision counted yet");
    const int decided[] = {1, 0, 0, 1, 1};
    const int far[] = {1, 1, 0, 0, 0};
    for (int i = 0; i < 5; ++i)
        count.add(decided[i], far[i]);
    expect(count.decisions == 5 && count.wrong == 3, "three of five decisions differ from the far bit");
    DecisionCount right;
    for (int i = 0; i < 5; ++i)
        right.add(far[i], far[i]);
    expect(right.decisions == 5 && right.wrong == 0, "decisions equal to the far bit are right");
}

void latency() {
    std::vector<long> cycles = {100, 101, 102, 103, 104, 105};
    std::vector<bool> wrong = {true, false, false, true, true, false};
    expect(first_wrong_after(cycles, wrong, 101) == 2, "first wrong word two cycles after the change");
    expect(first_wrong_after(cycles, wrong, 100) == 0, "a wrong word at the change itself");
    expect(first_wrong_after(cycles, wrong, 105) == -1, "no wrong word after the change");
    bool thrown = false;
    try {
        first_wrong_after(cycles, {true}, 100);
    } catch (const std::invalid_argument&) {
        thrown = true;
    }
    expect(thrown, "cycles and flags of different length");
}

const char* base_set =
    "synthetic = 1\ncorner = test\nvdd = 1.2\nui = 1e-9\na = 0.445\nb = 0.095\nsettle_tau = 30e-12\n"
    "xtalk_near = 0\nxtalk_far = 0\nclamp_g = 5.1e-8\nfast_g = 3.1e-6\nnode_cap = 400e-15\n"
    "vmid = 0.6\nladder_tau = 30e-9\noffset_zero_n0 = 0\noffset_zero_n1 = 0\noffset_zero_p0 = 0\n"
    "offset_zero_p1 = 0\ntrim_lsb_n0 = 1.4e-3\ntrim_lsb_n1 = 1.4e-3\ntrim_lsb_p0 = 1.5e-3\n"
    "trim_lsb_p1 = 1.5e-3\ndelay_zero = 0.85e-9\ndelay_step = 75e-12\nclock_path = 501e-12\n"
    "tx_latency = 329e-12\n";

bool case_fails(const std::string& text, const std::string& read_key = "") {
    try {
        std::istringstream in(text);
        CaseFile c(linkmodel::parse_parameter_file(in, "test.case"), "test");
        if (!read_key.empty())
            c.number(read_key);
        c.check_all_read();
        return false;
    } catch (const CaseError&) {
        return true;
    } catch (const linkmodel::ParameterError&) {
        return true;
    }
}

void case_files() {
    expect(!case_fails(std::string(base_set) + "user_us = 3\n", "user_us"), "a whole case file reads");
    expect(case_fails(std::string(base_set) + "user_us = 3\nexpect_centers = 1\n", "user_us"),
           "a misspelt key fails");
    expect(case_fails(std::string(base_set) + "user_us = 3x\n", "user_us"), "a garbled number fails");
    std::string no_delay = base_set;
    no_delay.erase(no_delay.find("delay_step"), no_delay.find('\n', no_delay.find("delay_step")) + 1 -
                                                    no_delay.find("delay_step"));
    expect(case_fails(no_delay), "a missing model parameter fails");
    std::string not_synthetic = base_set;
    not_synthetic.replace(not_synthetic.find("synthetic = 1"), 13, "synthetic = 0");
    expect(case_fails(not_synthetic), "a synthetic set marked synthetic = 0 fails");

    // the characterised case of the bench, as written by tools/crossing_case.sh
    std::ifstream file("tests/cases/fast_hot_crossing.case");
    std::stringstream whole;
    whole << file.rdbuf();
    std::string characterised = whole.str();
    expect(!characterised.empty(), "tests/cases/fast_hot_crossing.case reads");
    if (!characterised.empty()) {
        std::string keys = "listed_miss user_us expect_done expect_error expect_train_us_max expect_centres "
                           "expect_user_errors expect_decision_errors scenario lanes seeds "
                           "clock_path_ps skew_us";
        bool read = false;
        try {
            std::istringstream in(characterised);
            CaseFile c(linkmodel::parse_parameter_file(in, "test.case"), "test");
            std::istringstream names(keys);
            for (std::string key; names >> key;)
                c.text(key, "");
            c.check_all_read();
            read = !c.parameters().synthetic && c.parameters().corner == "ff_hot_low";
        } catch (const CaseError&) {
        } catch (const linkmodel::ParameterError&) {
        }
        expect(read, "a characterised case reads as characterised, corner ff_hot_low");
        expect(case_fails(characterised + "a = 0.445\n", "user_us"),
               "a synthetic key in a characterised case fails");
        std::string no_delay_ev = characterised;
        std::size_t at = no_delay_ev.find("\ndelay_ev");
        expect(at != std::string::npos, "the characterised case holds delay_ev");
        if (at != std::string::npos) {
            no_delay_ev.erase(at + 1, no_delay_ev.find('\n', at + 1) - at);
            expect(case_fails(no_delay_ev), "a characterised case without delay_ev fails");
        }
    }
    expect(case_fails("# nothing here\n"), "an empty case fails");
    bool thrown = false;
    try {
        CaseFile missing("/nonexistent/none.case");
    } catch (const CaseError&) {
        thrown = true;
    }
    expect(thrown, "a missing case file fails");
}

}  // namespace

int main() {
    class_eye();
    codes();
    words();
    word_stream();
    prbs_runs();
    masks();
    transitions();
    latency();
    decision_counts();
    case_files();
    std::cout << "bench_measure_test: " << failures << " failures\n";
    return failures == 0 ? 0 : 1;
}
