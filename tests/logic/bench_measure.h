// Measurements of the logic bench, apart from the link so that each can be tested alone
#pragma once

#include <array>
#include <cstdint>
#include <limits>
#include <string>
#include <vector>

namespace logicbench {

// One own-bit class of a die, both phases: x is the node less the picked slicer's offset, so a
// reference code reads every sample right when its level lies between the highest x with far 0
// and the lowest x with far 1 of both phases.
class ClassEye {
public:
    void add(int phase, int far, double x);
    long samples(int phase, int far) const { return count_[phase][far]; }
    // false, with the reason, when a phase or far bit has no sample or the eye is closed
    bool centre(double& level, std::string& why) const;

private:
    std::array<std::array<long, 2>, 2> count_{};
    std::array<double, 2> highest_zero_{-std::numeric_limits<double>::infinity(),
                                        -std::numeric_limits<double>::infinity()};
    std::array<double, 2> lowest_one_{std::numeric_limits<double>::infinity(),
                                      std::numeric_limits<double>::infinity()};
};

int nearest_code(const std::array<double, 64>& levels, double level);

// Decisions against the far bit in force
struct DecisionCount {
    long decisions = 0;
    long wrong = 0;
    void add(int decision, int far) {
        ++decisions;
        wrong += decision != far;
    }
};

// Received words against the sent list, the first received word against sent[first]
struct WordComparison {
    long compared = 0;
    long errors = 0;
    long first_error = -1;  // index into received
};
WordComparison compare_words(const std::vector<uint8_t>& sent, long first,
                             const std::vector<uint8_t>& received);

// Eight bits of a decided stream from position, the oldest in bit 0
uint8_t stream_word(const std::vector<uint8_t>& bits, long position);

// Received user words located in the stream of decisions that entered the FIFO. A descrambler
// that runs in step with the far die adds a word sequence of period 127 to the raw windows, so
// the position is the one where received XOR window repeats every 127 words over the first
// learn words. Every later word must then sit exactly eight bits after the one before.
struct StreamCheck {
    bool located = false;
    long position = 0;   // of received word 0
    long checked = 0;
    long misplaced = 0;  // words that are not the next window of the stream
    long first_misplaced = -1;
};
StreamCheck check_word_stream(const std::vector<uint8_t>& bits, const std::vector<uint8_t>& received,
                              long search_from, long search_to, long learn);

// Stretches of a bit stream that follow one PRBS7 recurrence b[n] = b[n-7] ^ b[n-tap] for a tap
// of 1, 3, 4 or 6, with the seven bits before each bit never all 0, of at least least bits, in
// the order they begin
struct PrbsRun {
    long begin = 0;  // first bit of the seed
    long end = 0;    // first bit that breaks the recurrence, or the stream's length
    int tap = 0;
};
std::vector<PrbsRun> prbs7_runs(const std::vector<uint8_t>& bits, long least);

// Passing delay codes: a code passes when its decisions held no error
uint16_t pass_mask(const std::array<long, 16>& errors, const std::array<long, 16>& bits,
                   long least_bits);
// Middle of the longest run of set codes, no wrap from 15 to 0, lower middle of an even run,
// first of equal runs; -1 for an empty mask
int run_centre(uint16_t mask);
// Codes that differ between the two masks, leaving out codes next to an edge of the expected mask
uint16_t firm_differences(uint16_t expected, uint16_t found);

// Far transitions (phase within a UI) that a move of the sampling instant from one delay to
// another crosses
int transitions_crossed(double from, double to, double phase, double ui);

// Cycles from a change to the first word after it that a test calls wrong; -1 if none
long first_wrong_after(const std::vector<long>& cycles, const std::vector<bool>& wrong, long change);

}  // namespace logicbench
