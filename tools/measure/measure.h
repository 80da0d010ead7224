// Waveform measurements for the lane bench (bits, eye, energy)
#pragma once

#include <iosfwd>
#include <limits>
#include <stdexcept>
#include <string>
#include <vector>

namespace measure {

struct MeasureError : std::runtime_error {
    using std::runtime_error::runtime_error;
};

// Columns as written by ngspice wrdata with wr_singlescale and wr_vecnames
struct Waveform {
    std::vector<std::string> names;
    std::vector<std::vector<double>> columns;

    const std::vector<double>& time() const { return columns.front(); }
    const std::vector<double>& column(const std::string& name) const;
    double value_at(const std::vector<double>& column, double t) const;
};

Waveform read_waveform(const std::string& path);
Waveform parse_waveform(std::istream& in, const std::string& source);
std::vector<int> read_sent_bits(const std::string& path);

enum class Edge { rise, fall };

std::vector<double> crossings(const Waveform& wave, const std::string& name, Edge edge,
                              double threshold, double after,
                              double before = std::numeric_limits<double>::infinity());

// Bit stream against the bits sent
struct BitsSpec {
    std::string clock;
    Edge edge = Edge::rise;
    double threshold = 0.0;
    std::vector<std::string> data;
    double after = 0.0;
    long max_offset = 300;
};

struct Alignment {
    long bits = 0;
    long errors = 0;
    long offset = 0;
};

constexpr long minimum_overlap = 16;

std::vector<int> received_bits(const Waveform& wave, const BitsSpec& spec);
Alignment align_bits(const std::vector<int>& received, const std::vector<int>& sent,
                     long max_offset);
Alignment measure_bits(const Waveform& wave, const BitsSpec& spec,
                       const std::vector<int>& sent);

// Far-data eye at the floating node
struct EyeSpec {
    std::string strobe;
    Edge edge = Edge::rise;
    double threshold = 0.0;
    std::string node, refh, refl, own, far;
    double after = 0.0;
    double before = std::numeric_limits<double>::infinity();
};

struct EyeResult {
    double eye_mv = 0.0;
    double margin_mv = 0.0;
    double offset_mv = 0.0;
    long samples = 0;
    double eye_own1_mv = 0.0;
    double eye_own0_mv = 0.0;
};

EyeResult measure_eye(const Waveform& wave, const EyeSpec& spec);

// Supply energy per bit
struct EnergySpec {
    std::string current;
    double volts = 0.0;
    double from = 0.0;
    double to = 0.0;
    double rate = 0.0;
    double extra_watts = 0.0;
};

struct EnergyResult {
    double power_mw = 0.0;
    double energy_pj = 0.0;
};

EnergyResult measure_energy(const Waveform& wave, const EnergySpec& spec);

// Command line: args exclude the program name; returns the exit status
int run(const std::vector<std::string>& args, std::ostream& out, std::ostream& err);

}  // namespace measure
