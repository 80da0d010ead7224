// Measurements of the logic bench
#include "bench_measure.h"

#include <algorithm>
#include <cmath>
#include <cstdio>
#include <stdexcept>

namespace logicbench {

void ClassEye::add(int phase, int far, double x) {
    if (phase < 0 || phase > 1 || far < 0 || far > 1)
        throw std::invalid_argument("class eye: phase and far bit are 0 or 1");
    ++count_[phase][far];
    if (far)
        lowest_one_[phase] = std::min(lowest_one_[phase], x);
    else
        highest_zero_[phase] = std::max(highest_zero_[phase], x);
}

bool ClassEye::centre(double& level, std::string& why) const {
    for (int phase = 0; phase < 2; ++phase)
        for (int far = 0; far < 2; ++far)
            if (count_[phase][far] == 0) {
                why = "no sample of phase " + std::to_string(phase) + " with far bit " +
                      std::to_string(far);
                return false;
            }
    double low = std::max(highest_zero_[0], highest_zero_[1]);
    double high = std::min(lowest_one_[0], lowest_one_[1]);
    if (!(high > low)) {
        char text[96];
        std::snprintf(text, sizeof text, "eye closed (far 0 up to %.1f mV, far 1 down to %.1f mV)",
                      low * 1e3, high * 1e3);
        why = text;
        return false;
    }
    level = (low + high) / 2;
    return true;
}

int nearest_code(const std::array<double, 64>& levels, double level) {
    int best = 0;
    for (int n = 1; n < 64; ++n)
        if (std::fabs(levels[n] - level) < std::fabs(levels[best] - level))
            best = n;
    return best;
}

WordComparison compare_words(const std::vector<uint8_t>& sent, long first,
                             const std::vector<uint8_t>& received) {
    WordComparison c;
    for (std::size_t k = 0; k < received.size(); ++k) {
        long index = first + static_cast<long>(k);
        bool right = first >= 0 && index < static_cast<long>(sent.size()) &&
                     sent[static_cast<std::size_t>(index)] == received[k];
        ++c.compared;
        if (!right) {
            ++c.errors;
            if (c.first_error < 0)
                c.first_error = static_cast<long>(k);
        }
    }
    return c;
}

uint8_t stream_word(const std::vector<uint8_t>& bits, long position) {
    if (position < 0 || position + 8 > static_cast<long>(bits.size()))
        throw std::out_of_range("stream word beyond the decided bits");
    uint8_t word = 0;
    for (int j = 0; j < 8; ++j)
        word = static_cast<uint8_t>(word | (bits[static_cast<std::size_t>(position + j)] & 1) << j);
    return word;
}

StreamCheck check_word_stream(const std::vector<uint8_t>& bits, const std::vector<uint8_t>& received,
                              long search_from, long search_to, long learn) {
    StreamCheck check;
    const long period = 127;
    long words = static_cast<long>(received.size());
    long length = static_cast<long>(bits.size());
    if (learn < 2 * period || words < learn)
        return check;
    search_from = std::max(search_from, 0L);
    for (long position = search_from; position <= search_to; ++position) {
        if (position + 8 * learn > length)
            break;
        bool periodic = true;
        for (long k = period; k < learn && periodic; ++k) {
            uint8_t key = received[k] ^ stream_word(bits, position + 8 * k);
            uint8_t earlier = received[k - period] ^ stream_word(bits, position + 8 * (k - period));
            periodic = key == earlier;
        }
        if (!periodic)
            continue;
        if (check.located)
            return StreamCheck{};  // two positions fit, so the data cannot tell them apart
        check.located = true;
        check.position = position;
    }
    if (!check.located)
        return check;

    std::array<uint8_t, 127> key{};
    for (long k = 0; k < period; ++k)
        key[k] = received[k] ^ stream_word(bits, check.position + 8 * k);
    for (long k = 0; k < words; ++k) {
        long at = check.position + 8 * k;
        if (at + 8 > length)
            break;
        ++check.checked;
        if ((received[k] ^ key[k % period]) != stream_word(bits, at)) {
            ++check.misplaced;
            if (check.first_misplaced < 0)
                check.first_misplaced = k;
        }
    }
    return check;
}

std::vector<PrbsRun> prbs7_runs(const std::vector<uint8_t>& bits, long least) {
    std::vector<PrbsRun> runs;
    long length = static_cast<long>(bits.size());
    for (int tap : {1, 3, 4, 6}) {
        long start = -1;
        for (long n = 7; n <= length; ++n) {
            bool holds = false;
            if (n < length) {
                bool seed_zero = true;
                for (int k = 1; k <= 7; ++k)
                    seed_zero = seed_zero && bits[n - k] == 0;
                holds = !seed_zero && bits[n] == (bits[n - 7] ^ bits[n - tap]);
            }
            if (holds && start < 0)
                start = n - 7;
            if (!holds && start >= 0) {
                if (n - start >= least)
                    runs.push_back({start, n, tap});
                start = -1;
            }
        }
    }
    std::sort(runs.begin(), runs.end(),
              [](const PrbsRun& x, const PrbsRun& y) { return x.begin < y.begin; });
    return runs;
}

uint16_t pass_mask(const std::array<long, 16>& errors, const std::array<long, 16>& bits,
                   long least_bits) {
    uint16_t mask = 0;
    for (int code = 0; code < 16; ++code)
        if (bits[code] >= least_bits && errors[code] == 0)
            mask = static_cast<uint16_t>(mask | 1u << code);
    return mask;
}

int run_centre(uint16_t mask) {
    int best_start = -1, best_length = 0, start = 0, length = 0;
    for (int code = 0; code < 16; ++code) {
        if (mask >> code & 1) {
            if (length == 0)
                start = code;
            ++length;
            if (length > best_length) {
                best_length = length;
                best_start = start;
            }
        } else {
            length = 0;
        }
    }
    return best_length == 0 ? -1 : best_start + (best_length - 1) / 2;
}

uint16_t firm_differences(uint16_t expected, uint16_t found) {
    uint16_t firm = 0;
    for (int code = 0; code < 16; ++code) {
        int here = expected >> code & 1;
        bool edge = (code > 0 && (expected >> (code - 1) & 1) != here) ||
                    (code < 15 && (expected >> (code + 1) & 1) != here);
        if (!edge && (found >> code & 1) != here)
            firm = static_cast<uint16_t>(firm | 1u << code);
    }
    return firm;
}

int transitions_crossed(double from, double to, double phase, double ui) {
    double low = std::min(from, to), high = std::max(from, to);
    // transitions at phase + m ui in (low, high]
    return static_cast<int>(std::floor((high - phase) / ui) - std::floor((low - phase) / ui));
}

long first_wrong_after(const std::vector<long>& cycles, const std::vector<bool>& wrong, long change) {
    if (cycles.size() != wrong.size())
        throw std::invalid_argument("first_wrong_after: cycles and flags differ in length");
    for (std::size_t i = 0; i < cycles.size(); ++i)
        if (cycles[i] >= change && wrong[i])
            return cycles[i] - change;
    return -1;
}

}  // namespace logicbench
