// Parameter file reader and the expansion of the synthetic set
#include "parameters.h"

#include <algorithm>
#include <cctype>
#include <cerrno>
#include <cmath>
#include <cstdlib>
#include <fstream>
#include <sstream>

namespace linkmodel {

double StepResponse::at(double tau) const {
    if (tau <= t0)
        return values.front();
    double position = (tau - t0) / dt;
    std::size_t index = static_cast<std::size_t>(position);
    if (index + 1 >= values.size())
        return values.back();
    double fraction = position - static_cast<double>(index);
    return values[index] + fraction * (values[index + 1] - values[index]);
}

StepResponse StepResponse::negated() const {
    StepResponse out = *this;
    for (double& v : out.values)
        v = -v;
    return out;
}

namespace {

std::string where(const ParameterFile& file, const ParameterFile::Entry& entry) {
    return file.source + ": line " + std::to_string(entry.line) + ": ";
}

bool parse_number(const std::string& word, double& value) {
    const char* begin = word.c_str();
    char* end = nullptr;
    errno = 0;
    value = std::strtod(begin, &end);
    return end != begin && *end == '\0' && errno == 0 && std::isfinite(value);
}

std::vector<std::string> split(const std::string& text) {
    std::istringstream in(text);
    std::vector<std::string> words;
    std::string word;
    while (in >> word)
        words.push_back(word);
    return words;
}

bool valid_name(const std::string& name) {
    if (name.empty() || !(std::isalpha(static_cast<unsigned char>(name[0])) || name[0] == '_'))
        return false;
    for (char c : name)
        if (!(std::isalnum(static_cast<unsigned char>(c)) || c == '_'))
            return false;
    return true;
}

}  // namespace

const ParameterFile::Entry& ParameterFile::entry(const std::string& name) const {
    auto it = entries.find(name);
    if (it == entries.end())
        throw ParameterError(source + ": missing parameter '" + name + "'");
    return it->second;
}

std::string ParameterFile::token(const std::string& name) const {
    const Entry& e = entry(name);
    if (e.words.size() != 1)
        throw ParameterError(where(*this, e) + "'" + name + "' needs one word, has " +
                             std::to_string(e.words.size()));
    return e.words.front();
}

double ParameterFile::scalar(const std::string& name) const {
    const Entry& e = entry(name);
    if (e.words.size() != 1)
        throw ParameterError(where(*this, e) + "'" + name + "' needs one value, has " +
                             std::to_string(e.words.size()));
    double value = 0.0;
    if (!parse_number(e.words.front(), value))
        throw ParameterError(where(*this, e) + "garbled number '" + e.words.front() + "' in '" +
                             name + "'");
    return value;
}

int ParameterFile::integer(const std::string& name, int lowest, int highest) const {
    double value = scalar(name);
    const Entry& e = entry(name);
    if (value != std::floor(value) || value < lowest || value > highest)
        throw ParameterError(where(*this, e) + "'" + name + "' must be an integer from " +
                             std::to_string(lowest) + " to " + std::to_string(highest));
    return static_cast<int>(value);
}

std::vector<double> ParameterFile::array(const std::string& name, std::size_t length,
                                         std::size_t minimum) const {
    const Entry& e = entry(name);
    if (length != 0 && e.words.size() != length)
        throw ParameterError(where(*this, e) + "'" + name + "' has " +
                             std::to_string(e.words.size()) + " values, needs " +
                             std::to_string(length));
    if (length == 0 && e.words.size() < minimum)
        throw ParameterError(where(*this, e) + "'" + name + "' has " +
                             std::to_string(e.words.size()) + " values, needs at least " +
                             std::to_string(minimum));
    std::vector<double> values;
    values.reserve(e.words.size());
    for (std::size_t i = 0; i < e.words.size(); ++i) {
        double value = 0.0;
        if (!parse_number(e.words[i], value))
            throw ParameterError(where(*this, e) + "garbled number '" + e.words[i] +
                                 "' at index " + std::to_string(i) + " of '" + name + "'");
        values.push_back(value);
    }
    return values;
}

ParameterFile parse_parameter_file(std::istream& in, const std::string& source) {
    ParameterFile file;
    file.source = source;
    std::string text;
    int line = 0;
    while (std::getline(in, text)) {
        ++line;
        std::size_t hash = text.find('#');
        if (hash != std::string::npos)
            text.erase(hash);
        if (split(text).empty())
            continue;
        std::size_t equals = text.find('=');
        if (equals == std::string::npos)
            throw ParameterError(source + ": line " + std::to_string(line) +
                                 ": no '=' in '" + text + "'");
        std::vector<std::string> left = split(text.substr(0, equals));
        if (left.size() != 1 || !valid_name(left.front()))
            throw ParameterError(source + ": line " + std::to_string(line) +
                                 ": bad parameter name in '" + text + "'");
        const std::string& name = left.front();
        auto previous = file.entries.find(name);
        if (previous != file.entries.end())
            throw ParameterError(source + ": line " + std::to_string(line) + ": '" + name +
                                 "' given again (first on line " +
                                 std::to_string(previous->second.line) + ")");
        file.entries[name] = {split(text.substr(equals + 1)), line};
    }
    if (file.entries.empty())
        throw ParameterError(source + ": no parameters (empty file)");
    return file;
}

ParameterFile read_parameter_file(const std::string& path) {
    std::ifstream in(path);
    if (!in)
        throw ParameterError(path + ": cannot open");
    return parse_parameter_file(in, path);
}

namespace {

StepResponse response(const ParameterFile& file, const std::string& name, double dt, double t0) {
    StepResponse r;
    r.dt = dt;
    r.t0 = t0;
    r.values = file.array(name, 0, 2);
    if (!(r.end() > 0.0))
        throw ParameterError(where(file, file.entry(name)) + "'" + name +
                             "' ends before its crossing, so step_t0 or its length is wrong");
    return r;
}

template <std::size_t N>
std::array<double, N> fixed(const ParameterFile& file, const std::string& name) {
    std::vector<double> values = file.array(name, N);
    std::array<double, N> out{};
    for (std::size_t i = 0; i < N; ++i)
        out[i] = values[i];
    return out;
}

double positive(const ParameterFile& file, const std::string& name) {
    double value = file.scalar(name);
    if (!(value > 0.0))
        throw ParameterError(where(file, file.entry(name)) + "'" + name + "' must be positive");
    return value;
}

double not_negative(const ParameterFile& file, const std::string& name) {
    double value = file.scalar(name);
    if (value < 0.0)
        throw ParameterError(where(file, file.entry(name)) + "'" + name +
                             "' must not be negative");
    return value;
}

double not_positive(const ParameterFile& file, const std::string& name) {
    double value = file.scalar(name);
    if (value > 0.0)
        throw ParameterError(where(file, file.entry(name)) + "'" + name + "' must not be positive");
    return value;
}

// A decision taken half a UI or more away from its ev edge would belong to another bit.
double aperture(const ParameterFile& file, const std::string& name, double ui) {
    double value = file.scalar(name);
    if (!(std::fabs(value) < ui / 2))
        throw ParameterError(where(file, file.entry(name)) + "'" + name +
                             "' must lie within half a UI of the ev edge");
    return value;
}

const char* kick_names[4] = {"kick_n0", "kick_n1", "kick_p0", "kick_p1"};

// The PRBS7 decks' points, sorted by mean error. A table out of order would interpolate between
// the wrong neighbours, so it is refused rather than sorted here.
void load_clamp_data(const ParameterFile& file, Parameters& p) {
    p.clamp_data_error = file.array("clamp_data_error", 0, 2);
    p.clamp_data_i = file.array("clamp_data_i", p.clamp_data_error.size());
    for (std::size_t i = 1; i < p.clamp_data_error.size(); ++i)
        if (!(p.clamp_data_error[i] > p.clamp_data_error[i - 1]))
            throw ParameterError(where(file, file.entry("clamp_data_error")) +
                                 "'clamp_data_error' must rise strictly (points sorted by mean error)");
}

void load_characterised(const ParameterFile& file, Parameters& p) {
    p.vdd = positive(file, "vdd");
    p.ui = positive(file, "ui");
    p.step_dt = positive(file, "step_dt");
    p.step_t0 = not_positive(file, "step_t0");

    p.own_rise = response(file, "own_rise", p.step_dt, p.step_t0);
    p.own_fall = response(file, "own_fall", p.step_dt, p.step_t0);
    p.far_rise = response(file, "far_rise", p.step_dt, p.step_t0);
    p.far_fall = response(file, "far_fall", p.step_dt, p.step_t0);
    p.xtalk_near_rise = response(file, "xtalk_near_rise", p.step_dt, p.step_t0);
    p.xtalk_far_rise = response(file, "xtalk_far_rise", p.step_dt, p.step_t0);

    p.clamp_dv = file.array("clamp_dv", 0, 2);
    p.clamp_i = file.array("clamp_i", p.clamp_dv.size());
    p.fast_i = file.array("fast_i", p.clamp_dv.size());
    for (std::size_t i = 1; i < p.clamp_dv.size(); ++i)
        if (!(p.clamp_dv[i] > p.clamp_dv[i - 1]))
            throw ParameterError(where(file, file.entry("clamp_dv")) +
                                 "'clamp_dv' must rise strictly");
    p.node_cap = positive(file, "node_cap");
    load_clamp_data(file, p);
    p.release_shift = file.scalar("release_shift");
    p.data_shift = file.scalar("data_shift");
    p.data_shift_tau = positive(file, "data_shift_tau");

    p.vmid = positive(file, "vmid");
    p.refh_level = fixed<codes>(file, "refh_level");
    p.refl_level = fixed<codes>(file, "refl_level");
    p.ladder_tau = positive(file, "ladder_tau");

    const char* names[4] = {"offset_n0", "offset_n1", "offset_p0", "offset_p1"};
    for (int s = 0; s < 4; ++s) {
        p.offset[s] = fixed<codes>(file, names[s]);
        p.kick[s] = fixed<codes>(file, kick_names[s]);
    }
    p.aperture_n = aperture(file, "aperture_n", p.ui);
    p.aperture_p = aperture(file, "aperture_p", p.ui);

    p.delay_ev = fixed<delay_codes>(file, "delay_ev");
    p.ev_width = positive(file, "ev_width");
    p.clock_path = not_negative(file, "clock_path");
    p.tx_latency = file.scalar("tx_latency");
}

// starts at t0 and runs for length
StepResponse first_order(double settled, double tau, double dt, double t0, double length) {
    StepResponse r;
    r.dt = dt;
    r.t0 = t0;
    std::size_t count = static_cast<std::size_t>(std::ceil(length / dt)) + 1;
    r.values.resize(count);
    for (std::size_t i = 0; i < count; ++i) {
        double t = dt * static_cast<double>(i);
        r.values[i] = tau > 0.0 ? settled * (1.0 - std::exp(-t / tau)) : settled;
    }
    r.values.back() = settled;
    return r;
}

// Compact set for logic cases: exponential steps, linear clamp, linear ladder, trim and delay
void load_synthetic(const ParameterFile& file, Parameters& p) {
    p.vdd = positive(file, "vdd");
    p.ui = positive(file, "ui");
    double a = positive(file, "a");
    double b = positive(file, "b");
    double settle_tau = not_negative(file, "settle_tau");
    double xtalk_near = file.scalar("xtalk_near");
    double xtalk_far = file.scalar("xtalk_far");
    double clamp_g = file.scalar("clamp_g");
    double fast_g = file.scalar("fast_g");
    p.node_cap = positive(file, "node_cap");
    p.vmid = positive(file, "vmid");
    p.ladder_tau = positive(file, "ladder_tau");
    const char* kinds[4] = {"n0", "n1", "p0", "p1"};
    double offset_zero[4], trim_lsb[4];
    for (int s = 0; s < 4; ++s) {
        offset_zero[s] = file.scalar(std::string("offset_zero_") + kinds[s]);
        trim_lsb[s] = positive(file, std::string("trim_lsb_") + kinds[s]);
    }
    double delay_zero = not_negative(file, "delay_zero");
    double delay_step = file.scalar("delay_step");
    p.clock_path = not_negative(file, "clock_path");
    p.tx_latency = file.scalar("tx_latency");

    // optional, 0 unless given
    if (file.has("step_t0"))
        p.step_t0 = not_positive(file, "step_t0");
    if (file.has("aperture_n"))
        p.aperture_n = aperture(file, "aperture_n", p.ui);
    if (file.has("aperture_p"))
        p.aperture_p = aperture(file, "aperture_p", p.ui);
    if (file.has("release_shift"))
        p.release_shift = file.scalar("release_shift");
    if (file.has("data_shift"))
        p.data_shift = file.scalar("data_shift");
    if (file.has("data_shift_tau"))
        p.data_shift_tau = positive(file, "data_shift_tau");
    if (file.has("clamp_data_error") || file.has("clamp_data_i"))
        load_clamp_data(file, p);
    for (int s = 0; s < 4; ++s) {
        if (!file.has(kick_names[s]))
            continue;
        std::vector<double> values = file.array(kick_names[s], 0, 1);
        if (values.size() != 1 && values.size() != codes)
            throw ParameterError(where(file, file.entry(kick_names[s])) + "'" + kick_names[s] +
                                 "' has " + std::to_string(values.size()) +
                                 " values, needs 1 (every trim code) or 64");
        for (int code = 0; code < codes; ++code)
            p.kick[s][code] = values.size() == 1 ? values[0] : values[code];
    }

    // responses settle well inside the window that the node keeps per transition, and with a
    // step_t0 the whole step moves ahead of its crossing
    p.step_dt = 5e-12;
    double length = std::max(3e-9, 12.0 * settle_tau);
    p.own_rise = first_order(a * p.vdd, settle_tau, p.step_dt, p.step_t0, length);
    p.own_fall = p.own_rise.negated();
    p.far_rise = first_order(b * p.vdd, settle_tau, p.step_dt, p.step_t0, length);
    p.far_fall = p.far_rise.negated();
    p.xtalk_near_rise = first_order(xtalk_near, settle_tau, p.step_dt, p.step_t0, length);
    p.xtalk_far_rise = first_order(xtalk_far, settle_tau, p.step_dt, p.step_t0, length);
    if (!(p.own_rise.end() > 0.0))
        throw ParameterError(where(file, file.entry("step_t0")) +
                             "'step_t0' puts the whole synthetic step ahead of its crossing");

    for (int i = -60; i <= 60; ++i) {
        double dv = 0.01 * i;
        p.clamp_dv.push_back(dv);
        p.clamp_i.push_back(-clamp_g * dv);
        p.fast_i.push_back(-fast_g * dv);
    }

    for (int n = 0; n < codes; ++n) {
        double distance = p.vdd * (ladder_base + ladder_span * n / 63.0);
        p.refh_level[n] = p.vmid + distance;
        p.refl_level[n] = p.vmid - distance;
    }

    // trim code: bit 5 the sign (0 raises the threshold), bits 4..0 the magnitude
    for (int s = 0; s < 4; ++s)
        for (int code = 0; code < codes; ++code) {
            int magnitude = code & 31;
            double sign = (code & 32) ? -1.0 : 1.0;
            p.offset[s][code] = offset_zero[s] + sign * magnitude * trim_lsb[s];
        }

    for (int code = 0; code < delay_codes; ++code)
        p.delay_ev[code] = delay_zero + code * delay_step;
    p.ev_width = p.ui / 2;
}

}  // namespace

const std::set<std::string>& synthetic_names() {
    static const std::set<std::string> names = {
        "synthetic", "corner", "vdd", "ui", "a", "b", "settle_tau", "xtalk_near", "xtalk_far",
        "clamp_g", "fast_g", "node_cap", "vmid", "ladder_tau",
        "offset_zero_n0", "offset_zero_n1", "offset_zero_p0", "offset_zero_p1",
        "trim_lsb_n0", "trim_lsb_n1", "trim_lsb_p0", "trim_lsb_p1",
        "delay_zero", "delay_step", "clock_path", "tx_latency",
        "step_t0", "aperture_n", "aperture_p", "kick_n0", "kick_n1", "kick_p0", "kick_p1",
        "release_shift", "data_shift", "data_shift_tau", "clamp_data_error", "clamp_data_i"};
    return names;
}

const std::set<std::string>& characterised_names() {
    static const std::set<std::string> names = {
        "synthetic", "corner", "vdd", "ui", "step_dt", "step_t0",
        "own_rise", "own_fall", "far_rise", "far_fall", "xtalk_near_rise", "xtalk_far_rise",
        "clamp_dv", "clamp_i", "fast_i", "node_cap", "clamp_data_error", "clamp_data_i",
        "release_shift", "data_shift", "data_shift_tau", "vmid", "refh_level", "refl_level",
        "ladder_tau", "offset_n0", "offset_n1", "offset_p0", "offset_p1",
        "kick_n0", "kick_n1", "kick_p0", "kick_p1", "aperture_n", "aperture_p",
        "delay_ev", "ev_width", "clock_path", "tx_latency"};
    return names;
}

int compute_restore_code(const Parameters& p, int neighbours) {
    // Under data each neighbour electrode sits half a step up on both dies, so the node's mean
    // carries half its settled crosstalk as well as half the own and far steps. The node also
    // leaves the tie by the release shift and loses the data shift once data runs, so the tie
    // sits that much higher to put the mean on vmid.
    double crosstalk = 0.5 * neighbours * (p.xtalk_near_rise.settled() + p.xtalk_far_rise.settled());
    double target = p.vmid - (p.aV() + p.bV()) / 2 - crosstalk - p.release_shift - p.data_shift;
    int best = 0;
    for (int n = 1; n < codes; ++n)
        if (std::fabs(p.refl_level[n] - target) < std::fabs(p.refl_level[best] - target))
            best = n;
    return best;
}

Parameters load_parameters(const ParameterFile& file) {
    Parameters p;
    p.source = file.source;
    p.corner = file.token("corner");
    p.synthetic = file.has("synthetic") && file.integer("synthetic", 0, 1) == 1;
    if (p.synthetic)
        load_synthetic(file, p);
    else
        load_characterised(file, p);
    p.xtalk_near_fall = p.xtalk_near_rise.negated();
    p.xtalk_far_fall = p.xtalk_far_rise.negated();
    return p;
}

Parameters read_parameters(const std::string& path) {
    return load_parameters(read_parameter_file(path));
}

}  // namespace linkmodel
