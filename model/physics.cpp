// Link equations
#include "physics.h"

#include <algorithm>
#include <cmath>
#include <cstdio>
#include <stdexcept>
#include <string>

namespace linkmodel {

namespace {

std::string seconds(double t) {
    char text[40];
    std::snprintf(text, sizeof text, "%.6g s", t);
    return text;
}

}  // namespace

void Driver::schedule(double time, int level) {
    level = level ? 1 : 0;
    if (level == last_level_)
        return;
    if (!transitions_.empty() && time < transitions_.back().time)
        throw std::logic_error("driver crossings out of time order");
    if (time <= horizon_ && horizon_ < std::numeric_limits<double>::infinity())
        throw std::logic_error("driver crossing at " + seconds(time) +
                               " scheduled inside its horizon at " + seconds(horizon_));
    transitions_.push_back({time, level});
    last_level_ = level;
}

void Driver::known_until(double t) {
    horizon_ = t;
}

int Driver::level_at(double t) const {
    int level = base_level_;
    for (const Transition& tr : transitions_) {
        if (tr.time > t)
            break;
        level = tr.level;
    }
    return level;
}

void Driver::forget_before(double t) {
    while (!transitions_.empty() && transitions_.front().time < t) {
        base_level_ = transitions_.front().level;
        transitions_.pop_front();
    }
}

double coupled_voltage(const Driver& driver, const StepResponse& rise, const StepResponse& fall,
                       double t) {
    double lead = std::max(rise.lead(), fall.lead());
    if (t + lead > driver.horizon())
        throw std::runtime_error("the node at " + seconds(t) + " needs every crossing up to " +
                                 seconds(t + lead) + " (step_t0 of " + seconds(-lead) +
                                 "), but a driver's crossings are known only up to " +
                                 seconds(driver.horizon()));
    int level = driver.level_at(t);
    double v = level ? rise.settled() : 0.0;
    for (const Driver::Transition& tr : driver.transitions()) {
        double tau = t - tr.time;
        const StepResponse& step = tr.level ? rise : fall;
        if (tau < 0.0) {
            // still ahead: only the part before its crossing, on top of the level in force
            if (tau < -lead)
                break;
            if (tau >= step.t0)
                v += step.at(tau);
        } else if (tau < step.end()) {
            v += step.at(tau) - step.settled();
        }
    }
    return v;
}

double own_echo(const Parameters& p, const Driver& own, double t) {
    return coupled_voltage(own, p.own_rise, p.own_fall, t);
}

double far_step(const Parameters& p, const Driver& far, double t) {
    return coupled_voltage(far, p.far_rise, p.far_fall, t);
}

double crosstalk(const Parameters& p, const Aggressors& aggressors, double t) {
    double v = 0.0;
    for (const Driver* d : aggressors.near_side)
        v += coupled_voltage(*d, p.xtalk_near_rise, p.xtalk_near_fall, t);
    for (const Driver* d : aggressors.far_side)
        v += coupled_voltage(*d, p.xtalk_far_rise, p.xtalk_far_fall, t);
    return v;
}

double node_voltage(const Parameters& p, double V0, const Driver& own, const Driver& far,
                    const Aggressors& aggressors, double t, double far_scale) {
    return V0 + own_echo(p, own, t) + far_scale * far_step(p, far, t) + crosstalk(p, aggressors, t);
}

double data_mean(const Parameters& p, double V0, std::size_t neighbours) {
    double xtalk = p.xtalk_near_rise.settled() + p.xtalk_far_rise.settled();
    return V0 + (p.aV() + p.bV()) / 2 + static_cast<double>(neighbours) * xtalk / 2;
}

namespace {

double interpolate(const std::vector<double>& x, const std::vector<double>& y, double at) {
    std::size_t i = static_cast<std::size_t>(std::upper_bound(x.begin(), x.end(), at) - x.begin());
    i = std::min(std::max<std::size_t>(i, 1), x.size() - 1);
    double f = (at - x[i - 1]) / (x[i] - x[i - 1]);
    return y[i - 1] + f * (y[i] - y[i - 1]);
}

}  // namespace

double clamp_current(const Parameters& p, double node_minus_vmid, bool fast_on) {
    double i = interpolate(p.clamp_dv, p.clamp_i, node_minus_vmid);
    if (fast_on)
        i += interpolate(p.clamp_dv, p.fast_i, node_minus_vmid);
    return i;
}

// Beyond the outermost measured points the leg saturates, so the current is held at its end value
// there instead of being extended along the end segment.
double data_clamp_current(const Parameters& p, double mean_error) {
    const std::vector<double>& e = p.clamp_data_error;
    const std::vector<double>& i = p.clamp_data_i;
    if (e.empty())
        throw std::logic_error("no PRBS7 clamp table in " + p.source);
    if (mean_error <= e.front())
        return i.front();
    if (mean_error >= e.back())
        return i.back();
    return interpolate(e, i, mean_error);
}

bool data_running(const Parameters& p, double since_crossing) {
    return since_crossing < data_running_ui * p.ui;
}

// The gate nodes' settling between the two rules is not measured, so the rule switches at once.
double drift_mean(const Parameters& p, double V0, double node, double mean, bool data, bool fast_on,
                  double dt) {
    double i = data && p.has_clamp_data() ? data_clamp_current(p, mean - p.vmid)
                                          : clamp_current(p, node - p.vmid, false);
    if (fast_on)
        i += interpolate(p.clamp_dv, p.fast_i, node - p.vmid);
    return V0 + i * dt / p.node_cap;
}

double last_crossing(const Driver& driver, double t) {
    double last = -std::numeric_limits<double>::infinity();
    for (const Driver::Transition& x : driver.transitions()) {
        if (x.time > t)
            break;
        last = x.time;
    }
    return last;
}

double data_shift_step(const Parameters& p, double shift, double since_crossing, double dt) {
    double target = data_running(p, since_crossing) ? p.data_shift : 0.0;
    return target + (shift - target) * std::exp(-dt / p.data_shift_tau);
}

double data_averaged_current(const Parameters& p, double mean_error, bool fast_on) {
    double a = p.aV(), b = p.bV();
    double levels[4] = {-(a + b) / 2, (a - b) / 2, (b - a) / 2, (a + b) / 2};
    double sum = 0.0;
    for (double level : levels)
        sum += clamp_current(p, mean_error + level, fast_on);
    return sum / 4;
}

ClampFigures clamp_large_signal(const Parameters& p, bool fast_on) {
    // restoring zeros only: the averaged current falls through zero as the mean rises
    const double span = 0.3, step = 0.5e-3;
    ClampFigures best;
    double previous = data_averaged_current(p, -span, fast_on);
    for (double e = -span + step; e <= span + step / 2; e += step) {
        double current = data_averaged_current(p, e, fast_on);
        if (previous > 0.0 && current <= 0.0) {
            double low = e - step, high = e;
            for (int k = 0; k < 60; ++k) {
                double mid = (low + high) / 2;
                (data_averaged_current(p, mid, fast_on) > 0.0 ? low : high) = mid;
            }
            double zero = (low + high) / 2;
            if (!best.found || std::fabs(zero) < std::fabs(best.mean_error)) {
                best.found = true;
                best.mean_error = zero;
            }
        }
        previous = current;
    }
    if (!best.found)
        return best;
    const double h = 1e-3;
    double slope = (data_averaged_current(p, best.mean_error + h, fast_on) -
                    data_averaged_current(p, best.mean_error - h, fast_on)) / (2 * h);
    if (!(slope < 0.0)) {
        best.found = false;
        return best;
    }
    best.tau = -p.node_cap / slope;
    return best;
}

ClampFigures clamp_data_figures(const Parameters& p) {
    const std::vector<double>& e = p.clamp_data_error;
    const std::vector<double>& i = p.clamp_data_i;
    ClampFigures figures;
    for (std::size_t k = 1; k < e.size(); ++k)
        if (i[k - 1] > 0.0 && i[k] <= 0.0) {
            double zero = e[k - 1] + (e[k] - e[k - 1]) * i[k - 1] / (i[k - 1] - i[k]);
            if (!figures.found || std::fabs(zero) < std::fabs(figures.mean_error)) {
                figures.found = true;
                figures.mean_error = zero;
            }
        }
    if (!figures.found)
        return figures;

    double n = static_cast<double>(e.size());
    double e_mean = 0.0, i_mean = 0.0;
    for (std::size_t k = 0; k < e.size(); ++k) {
        e_mean += e[k] / n;
        i_mean += i[k] / n;
    }
    double see = 0.0, sei = 0.0;
    for (std::size_t k = 0; k < e.size(); ++k) {
        see += (e[k] - e_mean) * (e[k] - e_mean);
        sei += (e[k] - e_mean) * (i[k] - i_mean);
    }
    double slope = sei / see;
    if (!(slope < 0.0)) {
        figures.found = false;
        return figures;
    }
    figures.tau = -p.node_cap / slope;
    return figures;
}

void ReferenceLine::change(double level, double t, double tau) {
    start_ = at(t);
    target_ = level;
    changed_ = t;
    tau_ = tau;
}

double ReferenceLine::at(double t) const {
    if (t <= changed_)
        return start_;
    return target_ + (start_ - target_) * std::exp(-(t - changed_) / tau_);
}

double slicer_offset(const Parameters& p, int slicer, int trim) {
    return p.offset[slicer][trim & (codes - 1)];
}

double slicer_kick(const Parameters& p, int slicer, int trim) {
    return p.kick[slicer][trim & (codes - 1)];
}

double slicer_aperture(const Parameters& p, int slicer) {
    return slicer == slicer_n0 || slicer == slicer_n1 ? p.aperture_n : p.aperture_p;
}

void ClassStats::add(double x) {
    ++count;
    lowest = std::min(lowest, x);
    highest = std::max(highest, x);
    sum += x;
}

void ClassStats::merge(const ClassStats& other) {
    count += other.count;
    lowest = std::min(lowest, other.lowest);
    highest = std::max(highest, other.highest);
    sum += other.sum;
}

void EyeStats::add(int own, int far, double x) {
    stats_[own ? 1 : 0][far ? 1 : 0].add(x);
}

long EyeStats::samples() const {
    return stats_[0][0].count + stats_[0][1].count + stats_[1][0].count + stats_[1][1].count;
}

EyeResult EyeStats::result(const std::string& what) const {
    for (int own = 1; own >= 0; --own)
        for (int far = 1; far >= 0; --far)
            if (stats_[own][far].count == 0)
                throw std::runtime_error(what + ": no sample with own bit " + std::to_string(own) +
                                         " and far bit " + std::to_string(far));
    ClassStats far1 = stats_[0][1], far0 = stats_[0][0];
    far1.merge(stats_[1][1]);
    far0.merge(stats_[1][0]);
    EyeResult r;
    r.eye = far1.lowest - far0.highest;
    r.margin = std::min(far1.lowest, -far0.highest);
    r.offset = 0.5 * (far1.sum / far1.count + far0.sum / far0.count);
    r.eye_own1 = stats_[1][1].lowest - stats_[1][0].highest;
    r.eye_own0 = stats_[0][1].lowest - stats_[0][0].highest;
    r.samples = samples();
    return r;
}

EyeResult worst_of(const std::vector<EyeResult>& results) {
    if (results.empty())
        throw std::runtime_error("no eye to take the worst of");
    EyeResult worst = results.front();
    worst.samples = 0;
    for (const EyeResult& r : results) {
        if (r.margin < worst.margin) {
            worst.margin = r.margin;
            worst.offset = r.offset;
        }
        worst.eye = std::min(worst.eye, r.eye);
        worst.eye_own1 = std::min(worst.eye_own1, r.eye_own1);
        worst.eye_own0 = std::min(worst.eye_own0, r.eye_own0);
        worst.samples += r.samples;
    }
    return worst;
}

constexpr double pi = 3.14159265358979323846;

double log10_q(double x) {
    if (x < 30.0)
        return std::log10(0.5 * std::erfc(x / std::sqrt(2.0)));
    // asymptotic series, where erfc underflows
    double x2 = x * x;
    double ln = -x2 / 2 - std::log(x) - 0.5 * std::log(2 * pi) + std::log1p(-1 / x2 + 3 / (x2 * x2));
    return ln / std::log(10.0);
}

void ErrorRate::add(double margin, double sigma) {
    double l = log10_q(margin / sigma);
    ++samples_;
    if (l > log10_peak_) {
        scaled_sum_ = scaled_sum_ * std::pow(10.0, log10_peak_ - l) + 1.0;
        log10_peak_ = l;
    } else {
        scaled_sum_ += std::pow(10.0, l - log10_peak_);
    }
}

void ErrorRate::merge(const ErrorRate& other) {
    if (other.samples_ == 0)
        return;
    if (samples_ == 0) {
        *this = other;
        return;
    }
    if (other.log10_peak_ > log10_peak_) {
        scaled_sum_ = scaled_sum_ * std::pow(10.0, log10_peak_ - other.log10_peak_) + other.scaled_sum_;
        log10_peak_ = other.log10_peak_;
    } else {
        scaled_sum_ += other.scaled_sum_ * std::pow(10.0, other.log10_peak_ - log10_peak_);
    }
    samples_ += other.samples_;
}

double ErrorRate::log10_rate() const {
    if (samples_ == 0)
        throw std::runtime_error("error rate of no sample");
    return log10_peak_ + std::log10(scaled_sum_) - std::log10(static_cast<double>(samples_));
}

}  // namespace linkmodel
