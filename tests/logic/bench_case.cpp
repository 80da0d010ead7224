// Case files of the logic bench
#include "bench_case.h"

#include <cmath>

namespace logicbench {

namespace {

std::string stem(const std::string& path) {
    std::size_t slash = path.find_last_of('/');
    std::string base = slash == std::string::npos ? path : path.substr(slash + 1);
    std::size_t dot = base.rfind('.');
    return dot == std::string::npos ? base : base.substr(0, dot);
}

}  // namespace

CaseFile::CaseFile(const std::string& path) : name_(stem(path)) {
    try {
        file_ = linkmodel::read_parameter_file(path);
    } catch (const linkmodel::ParameterError& e) {
        throw CaseError(e.what());
    }
    load();
}

CaseFile::CaseFile(const linkmodel::ParameterFile& file, const std::string& name)
    : name_(name), file_(file) {
    load();
}

void CaseFile::load() {
    try {
        parameters_ = linkmodel::load_parameters(file_);
    } catch (const linkmodel::ParameterError& e) {
        throw CaseError(e.what());
    }
}

bool CaseFile::has(const std::string& key) const {
    return file_.has(key);
}

std::string CaseFile::token(const std::string& key) {
    read_.insert(key);
    try {
        return file_.token(key);
    } catch (const linkmodel::ParameterError& e) {
        throw CaseError(e.what());
    }
}

std::string CaseFile::token(const std::string& key, const std::string& otherwise) {
    return has(key) ? token(key) : otherwise;
}

double CaseFile::number(const std::string& key) {
    read_.insert(key);
    try {
        return file_.scalar(key);
    } catch (const linkmodel::ParameterError& e) {
        throw CaseError(e.what());
    }
}

double CaseFile::number(const std::string& key, double otherwise) {
    return has(key) ? number(key) : otherwise;
}

int CaseFile::integer(const std::string& key, int lowest, int highest) {
    read_.insert(key);
    try {
        return file_.integer(key, lowest, highest);
    } catch (const linkmodel::ParameterError& e) {
        throw CaseError(e.what());
    }
}

int CaseFile::integer(const std::string& key, int lowest, int highest, int otherwise) {
    return has(key) ? integer(key, lowest, highest) : otherwise;
}

std::vector<double> CaseFile::numbers(const std::string& key, std::size_t length) {
    read_.insert(key);
    try {
        return file_.array(key, length, 1);
    } catch (const linkmodel::ParameterError& e) {
        throw CaseError(e.what());
    }
}

std::vector<int> CaseFile::integers(const std::string& key, int lowest, int highest,
                                    std::size_t multiple) {
    std::vector<double> values = numbers(key);
    if (values.size() % multiple != 0)
        throw CaseError(file_.source + ": '" + key + "' needs a multiple of " +
                        std::to_string(multiple) + " values");
    std::vector<int> out;
    for (double v : values) {
        if (v != std::floor(v) || v < lowest || v > highest)
            throw CaseError(file_.source + ": '" + key + "' takes integers from " +
                            std::to_string(lowest) + " to " + std::to_string(highest));
        out.push_back(static_cast<int>(v));
    }
    return out;
}

std::string CaseFile::text(const std::string& key, const std::string& otherwise) {
    if (!has(key))
        return otherwise;
    read_.insert(key);
    std::string joined;
    for (const std::string& word : file_.entry(key).words)
        joined += (joined.empty() ? "" : " ") + word;
    if (joined.empty())
        throw CaseError(file_.source + ": '" + key + "' is empty");
    return joined;
}

void CaseFile::check_all_read() const {
    for (const auto& entry : file_.entries) {
        const std::string& key = entry.first;
        const std::set<std::string>& model_names = parameters_.synthetic
                                                        ? linkmodel::synthetic_names()
                                                        : linkmodel::characterised_names();
        if (!model_names.count(key) && !read_.count(key))
            throw CaseError(file_.source + ": line " + std::to_string(entry.second.line) +
                            ": '" + key + "' is neither a model parameter nor a key of this case");
    }
}

}  // namespace logicbench
