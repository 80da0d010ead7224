#include "measure.h"

#include <algorithm>
#include <cctype>
#include <cerrno>
#include <cmath>
#include <cstdio>
#include <cstdlib>
#include <fstream>
#include <iostream>
#include <map>
#include <set>
#include <sstream>

namespace measure {

namespace {

std::vector<std::string> split_words(const std::string& line) {
    std::vector<std::string> words;
    size_t position = 0;
    while (position < line.size()) {
        while (position < line.size() && std::isspace(static_cast<unsigned char>(line[position])))
            ++position;
        size_t start = position;
        while (position < line.size() && !std::isspace(static_cast<unsigned char>(line[position])))
            ++position;
        if (position > start)
            words.push_back(line.substr(start, position - start));
    }
    return words;
}

bool parse_double(const std::string& text, double& value) {
    if (text.empty())
        return false;
    const char* begin = text.c_str();
    char* end = nullptr;
    value = std::strtod(begin, &end);

    // Underflow to a denormal is a valid reading, so only non-finite values are refused
    return end == begin + text.size() && std::isfinite(value);
}

std::string describe_time(double t) {
    char text[32];
    std::snprintf(text, sizeof text, "%.6g s", t);
    return text;
}

}  // namespace

// Waveform file

const std::vector<double>& Waveform::column(const std::string& name) const {
    for (size_t i = 0; i < names.size(); ++i)
        if (names[i] == name)
            return columns[i];
    throw MeasureError("no column '" + name + "' in the waveform");
}

double Waveform::value_at(const std::vector<double>& column, double t) const {
    const std::vector<double>& times = time();
    if (t < times.front() || t > times.back())
        throw MeasureError("time " + describe_time(t) + " lies outside the waveform");

    auto upper = std::upper_bound(times.begin(), times.end(), t);
    if (upper == times.end())
        return column.back();
    size_t i = static_cast<size_t>(upper - times.begin());
    double fraction = (t - times[i - 1]) / (times[i] - times[i - 1]);
    return column[i - 1] + fraction * (column[i] - column[i - 1]);
}

Waveform parse_waveform(std::istream& in, const std::string& source) {
    std::vector<std::string> lines;
    std::string line;
    while (std::getline(in, line))
        lines.push_back(line);

    // ngspice ends the file with a newline only, so a blank line before the end is damage
    while (!lines.empty() && split_words(lines.back()).empty())
        lines.pop_back();
    if (lines.empty())
        throw MeasureError(source + ": empty file");

    Waveform wave;
    wave.names = split_words(lines.front());
    if (wave.names.empty() || wave.names.front() != "time")
        throw MeasureError(source + ": the first line must name the columns, starting with time");
    std::set<std::string> seen;
    for (const std::string& name : wave.names)
        if (!seen.insert(name).second)
            throw MeasureError(source + ": column '" + name + "' appears twice");
    wave.columns.assign(wave.names.size(), {});

    for (size_t row = 1; row < lines.size(); ++row) {
        std::string where = source + " line " + std::to_string(row + 1);
        std::vector<std::string> words = split_words(lines[row]);
        if (words.size() != wave.names.size())
            throw MeasureError(where + ": " + std::to_string(words.size()) + " values for " +
                               std::to_string(wave.names.size()) + " columns");
        for (size_t col = 0; col < words.size(); ++col) {
            double value;
            if (!parse_double(words[col], value))
                throw MeasureError(where + ": '" + words[col] + "' is not a number");
            wave.columns[col].push_back(value);
        }
        const std::vector<double>& times = wave.columns.front();
        if (times.size() > 1 && !(times.back() > times[times.size() - 2]))
            throw MeasureError(where + ": time does not increase");
    }

    if (wave.columns.front().size() < 2)
        throw MeasureError(source + ": fewer than two rows of data");
    return wave;
}

Waveform read_waveform(const std::string& path) {
    std::ifstream file(path);
    if (!file)
        throw MeasureError("cannot open waveform " + path);
    return parse_waveform(file, path);
}

std::vector<int> read_sent_bits(const std::string& path) {
    std::ifstream file(path);
    if (!file)
        throw MeasureError("cannot open sent bits " + path);

    std::vector<int> bits;
    char c;
    while (file.get(c)) {
        if (c == '0' || c == '1')
            bits.push_back(c - '0');
        else if (!std::isspace(static_cast<unsigned char>(c)))
            throw MeasureError(path + ": unexpected character '" + std::string(1, c) +
                               "' among the sent bits");
    }
    if (bits.empty())
        throw MeasureError(path + ": no sent bits");
    return bits;
}

// Threshold crossings

std::vector<double> crossings(const Waveform& wave, const std::string& name, Edge edge,
                              double threshold, double after, double before) {
    const std::vector<double>& times = wave.time();
    const std::vector<double>& values = wave.column(name);

    // A sample exactly at the threshold counts as low, so every edge is found once
    std::vector<double> found;
    for (size_t i = 1; i < times.size(); ++i) {
        bool was_high = values[i - 1] > threshold;
        bool is_high = values[i] > threshold;
        bool wanted = edge == Edge::rise ? (!was_high && is_high) : (was_high && !is_high);
        if (!wanted)
            continue;

        double fraction = (threshold - values[i - 1]) / (values[i] - values[i - 1]);
        double t = times[i - 1] + fraction * (times[i] - times[i - 1]);
        if (t > after && t < before)
            found.push_back(t);
    }
    return found;
}

// Bits

std::vector<int> received_bits(const Waveform& wave, const BitsSpec& spec) {
    if (spec.data.empty())
        throw MeasureError("no data columns given");
    std::vector<const std::vector<double>*> data;
    for (const std::string& name : spec.data)
        data.push_back(&wave.column(name));

    std::vector<double> edges = crossings(wave, spec.clock, spec.edge, spec.threshold, spec.after);
    if (edges.empty())
        throw MeasureError("no clock edge on '" + spec.clock + "' after " +
                           describe_time(spec.after));

    std::vector<int> bits;
    for (double t : edges)
        for (const std::vector<double>* column : data)
            bits.push_back(wave.value_at(*column, t) > spec.threshold ? 1 : 0);
    return bits;
}

Alignment align_bits(const std::vector<int>& received, const std::vector<int>& sent,
                     long max_offset) {
    if (max_offset < 0)
        throw MeasureError("negative maximum offset");

    // Offsets are ranked by error fraction, which is the error count wherever the
    // overlaps are equal. A raw count would favour a short overlap near the end
    // of the sent bits and could hide a poor link.
    bool found = false;
    Alignment best;
    long sent_size = static_cast<long>(sent.size());
    long received_size = static_cast<long>(received.size());
    for (long offset = 0; offset <= max_offset && offset < sent_size; ++offset) {
        long overlap = std::min(received_size, sent_size - offset);
        if (overlap < minimum_overlap)
            continue;

        long errors = 0;
        for (long i = 0; i < overlap; ++i)
            errors += received[i] != sent[i + offset];

        if (!found || errors * best.bits < best.errors * overlap) {
            found = true;
            best = {overlap, errors, offset};
        }
    }

    if (!found)
        throw MeasureError("overlap of received (" + std::to_string(received.size()) +
                           ") and sent (" + std::to_string(sent.size()) +
                           ") bits is shorter than " + std::to_string(minimum_overlap) +
                           " at every offset");
    return best;
}

Alignment measure_bits(const Waveform& wave, const BitsSpec& spec,
                       const std::vector<int>& sent) {
    return align_bits(received_bits(wave, spec), sent, spec.max_offset);
}

// Eye

namespace {

struct ClassStats {
    double lowest = std::numeric_limits<double>::infinity();
    double highest = -std::numeric_limits<double>::infinity();
    double sum = 0.0;
    long count = 0;

    void add(double x) {
        lowest = std::min(lowest, x);
        highest = std::max(highest, x);
        sum += x;
        ++count;
    }
    void merge(const ClassStats& other) {
        lowest = std::min(lowest, other.lowest);
        highest = std::max(highest, other.highest);
        sum += other.sum;
        count += other.count;
    }
};

void require_samples(const ClassStats& stats, const std::string& what) {
    if (stats.count == 0)
        throw MeasureError("no strobe sample with " + what + " in the window");
}

}  // namespace

EyeResult measure_eye(const Waveform& wave, const EyeSpec& spec) {
    const std::vector<double>& node = wave.column(spec.node);
    const std::vector<double>& refh = wave.column(spec.refh);
    const std::vector<double>& refl = wave.column(spec.refl);
    const std::vector<double>& own = wave.column(spec.own);
    const std::vector<double>& far = wave.column(spec.far);
    if (!(spec.before > spec.after))
        throw MeasureError("empty eye window");

    // stats[own][far] holds x = node - reference in volts
    ClassStats stats[2][2];
    std::vector<double> strobes =
        crossings(wave, spec.strobe, spec.edge, spec.threshold, spec.after, spec.before);
    for (double t : strobes) {
        int own_bit = wave.value_at(own, t) > spec.threshold ? 1 : 0;
        int far_bit = wave.value_at(far, t) > spec.threshold ? 1 : 0;
        double reference = own_bit ? wave.value_at(refh, t) : wave.value_at(refl, t);
        stats[own_bit][far_bit].add(wave.value_at(node, t) - reference);
    }

    ClassStats far1 = stats[0][1];
    far1.merge(stats[1][1]);
    ClassStats far0 = stats[0][0];
    far0.merge(stats[1][0]);
    require_samples(far1, "far bit 1");
    require_samples(far0, "far bit 0");
    require_samples(stats[1][1], "own bit 1 and far bit 1");
    require_samples(stats[1][0], "own bit 1 and far bit 0");
    require_samples(stats[0][1], "own bit 0 and far bit 1");
    require_samples(stats[0][0], "own bit 0 and far bit 0");

    EyeResult result;
    result.eye_mv = 1e3 * (far1.lowest - far0.highest);
    result.margin_mv = 1e3 * std::min(far1.lowest, -far0.highest);
    result.offset_mv = 1e3 * 0.5 * (far1.sum / far1.count + far0.sum / far0.count);
    result.samples = static_cast<long>(strobes.size());
    result.eye_own1_mv = 1e3 * (stats[1][1].lowest - stats[1][0].highest);
    result.eye_own0_mv = 1e3 * (stats[0][1].lowest - stats[0][0].highest);
    return result;
}

// Energy

EnergyResult measure_energy(const Waveform& wave, const EnergySpec& spec) {
    const std::vector<double>& times = wave.time();
    const std::vector<double>& current = wave.column(spec.current);
    if (!(spec.to > spec.from))
        throw MeasureError("empty energy window");
    if (spec.from < times.front() || spec.to > times.back())
        throw MeasureError("energy window " + describe_time(spec.from) + " to " +
                           describe_time(spec.to) + " lies outside the waveform");
    if (!(spec.rate > 0.0))
        throw MeasureError("bit rate must be positive");

    // Trapezoids over the samples inside the window, with both ends interpolated
    double previous_time = spec.from;
    double previous_current = wave.value_at(current, spec.from);
    double charge = 0.0;
    auto first = std::upper_bound(times.begin(), times.end(), spec.from);
    for (size_t i = static_cast<size_t>(first - times.begin());
         i < times.size() && times[i] < spec.to; ++i) {
        charge += 0.5 * (current[i] + previous_current) * (times[i] - previous_time);
        previous_time = times[i];
        previous_current = current[i];
    }
    charge += 0.5 * (wave.value_at(current, spec.to) + previous_current) * (spec.to - previous_time);

    double power = -spec.volts * charge / (spec.to - spec.from) + spec.extra_watts;
    if (!(power > 0.0))
        throw MeasureError("supply power is not positive (check the sign of the current)");

    EnergyResult result;
    result.power_mw = 1e3 * power;
    result.energy_pj = 1e12 * power / spec.rate;
    return result;
}

// Command line

namespace {

const char* usage =
    "usage:\n"
    "  measure bits WAVE --clock NAME --edge rise|fall --vth V --data N0,N1,... --after T\n"
    "               --sent FILE [--max-offset K]\n"
    "  measure eye WAVE --strobe NAME --edge rise|fall --vth V --node N --refh H --refl L\n"
    "              --own OWN --far FAR --after T [--before T2]\n"
    "  measure energy WAVE --current NAME --volts V --from T1 --to T2 --rate BITS_PER_S\n"
    "                 [--extra-watts W]\n";

struct UsageError : MeasureError {
    using MeasureError::MeasureError;
};

class Options {
public:
    Options(const std::vector<std::string>& args, const std::set<std::string>& required,
            const std::set<std::string>& optional) {
        for (size_t i = 1; i < args.size(); ++i) {
            const std::string& arg = args[i];
            if (arg.rfind("--", 0) != 0) {
                if (!wave_.empty())
                    throw UsageError("unexpected argument '" + arg + "'");
                wave_ = arg;
                continue;
            }
            std::string key = arg.substr(2);
            if (!required.count(key) && !optional.count(key))
                throw UsageError("unknown option " + arg);
            if (values_.count(key))
                throw UsageError("option " + arg + " given twice");
            if (i + 1 >= args.size())
                throw UsageError("option " + arg + " needs a value");
            values_[key] = args[++i];
        }
        if (wave_.empty())
            throw UsageError("no waveform file given");
        for (const std::string& key : required)
            if (!values_.count(key))
                throw UsageError("missing option --" + key);
    }

    const std::string& wave() const { return wave_; }
    bool has(const std::string& key) const { return values_.count(key) != 0; }
    const std::string& text(const std::string& key) const { return values_.at(key); }

    double number(const std::string& key) const {
        double value;
        if (!parse_double(text(key), value))
            throw UsageError("--" + key + " needs a number, not '" + text(key) + "'");
        return value;
    }

    long count(const std::string& key) const {
        const std::string& value = text(key);
        char* end = nullptr;
        errno = 0;
        long parsed = std::strtol(value.c_str(), &end, 10);
        if (value.empty() || *end != '\0' || errno == ERANGE || parsed < 0)
            throw UsageError("--" + key + " needs a count, not '" + value + "'");
        return parsed;
    }

    Edge edge() const {
        const std::string& value = text("edge");
        if (value == "rise")
            return Edge::rise;
        if (value == "fall")
            return Edge::fall;
        throw UsageError("--edge must be rise or fall, not '" + value + "'");
    }

    std::vector<std::string> list(const std::string& key) const {
        std::vector<std::string> items;
        std::string item;
        std::istringstream stream(text(key));
        while (std::getline(stream, item, ','))
            items.push_back(item);
        if (items.empty() || text(key).back() == ',' ||
            std::find(items.begin(), items.end(), "") != items.end())
            throw UsageError("--" + key + " has an empty name");
        return items;
    }

private:
    std::string wave_;
    std::map<std::string, std::string> values_;
};

void print(std::ostream& out, const std::string& name, double value) {
    char text[64];
    std::snprintf(text, sizeof text, "%.6g", value);
    out << name << " = " << text << '\n';
}

void print(std::ostream& out, const std::string& name, long value) {
    out << name << " = " << value << '\n';
}

void run_bits(const std::vector<std::string>& args, std::ostream& out) {
    Options options(args, {"clock", "edge", "vth", "data", "after", "sent"}, {"max-offset"});
    BitsSpec spec;
    spec.clock = options.text("clock");
    spec.edge = options.edge();
    spec.threshold = options.number("vth");
    spec.data = options.list("data");
    spec.after = options.number("after");
    if (options.has("max-offset"))
        spec.max_offset = options.count("max-offset");

    Waveform wave = read_waveform(options.wave());
    std::vector<int> sent = read_sent_bits(options.text("sent"));
    Alignment result = measure_bits(wave, spec, sent);
    print(out, "bits", result.bits);
    print(out, "errors", result.errors);
    print(out, "offset", result.offset);
}

void run_eye(const std::vector<std::string>& args, std::ostream& out) {
    Options options(args,
                    {"strobe", "edge", "vth", "node", "refh", "refl", "own", "far", "after"},
                    {"before"});
    EyeSpec spec;
    spec.strobe = options.text("strobe");
    spec.edge = options.edge();
    spec.threshold = options.number("vth");
    spec.node = options.text("node");
    spec.refh = options.text("refh");
    spec.refl = options.text("refl");
    spec.own = options.text("own");
    spec.far = options.text("far");
    spec.after = options.number("after");
    if (options.has("before"))
        spec.before = options.number("before");

    EyeResult result = measure_eye(read_waveform(options.wave()), spec);
    print(out, "eye_mv", result.eye_mv);
    print(out, "margin_mv", result.margin_mv);
    print(out, "offset_mv", result.offset_mv);
    print(out, "samples", result.samples);
    print(out, "eye_own1_mv", result.eye_own1_mv);
    print(out, "eye_own0_mv", result.eye_own0_mv);
}

void run_energy(const std::vector<std::string>& args, std::ostream& out) {
    Options options(args, {"current", "volts", "from", "to", "rate"}, {"extra-watts"});
    EnergySpec spec;
    spec.current = options.text("current");
    spec.volts = options.number("volts");
    spec.from = options.number("from");
    spec.to = options.number("to");
    spec.rate = options.number("rate");
    if (options.has("extra-watts"))
        spec.extra_watts = options.number("extra-watts");

    EnergyResult result = measure_energy(read_waveform(options.wave()), spec);
    print(out, "power_mw", result.power_mw);
    print(out, "energy_pj", result.energy_pj);
}

}  // namespace

int run(const std::vector<std::string>& args, std::ostream& out, std::ostream& err) {
    // Results go out only once the whole measurement has succeeded
    std::ostringstream results;
    try {
        if (args.empty())
            throw UsageError("no subcommand");
        const std::string& command = args.front();
        if (command == "bits")
            run_bits(args, results);
        else if (command == "eye")
            run_eye(args, results);
        else if (command == "energy")
            run_energy(args, results);
        else
            throw UsageError("unknown subcommand '" + command + "'");
    } catch (const UsageError& error) {
        err << "measure: " << error.what() << '\n' << usage;
        return 2;
    } catch (const std::exception& error) {
        err << "measure: " << error.what() << '\n';
        return 2;
    }
    out << results.str();
    return 0;
}

}  // namespace measure
