// Case files of the logic bench: a synthetic parameter set with conditions and expectations
#pragma once

#include <set>
#include <stdexcept>
#include <string>
#include <vector>

#include "parameters.h"

namespace logicbench {

struct CaseError : std::runtime_error {
    using std::runtime_error::runtime_error;
};

// Every key a case reads is marked, and a key that nothing reads is an error, so a misspelt
// expectation can never drop its check.
class CaseFile {
public:
    explicit CaseFile(const std::string& path);
    CaseFile(const linkmodel::ParameterFile& file, const std::string& name);

    const std::string& name() const { return name_; }
    const linkmodel::Parameters& parameters() const { return parameters_; }

    bool has(const std::string& key) const;
    std::string token(const std::string& key);
    std::string token(const std::string& key, const std::string& otherwise);
    double number(const std::string& key);
    double number(const std::string& key, double otherwise);
    int integer(const std::string& key, int lowest, int highest);
    int integer(const std::string& key, int lowest, int highest, int otherwise);
    std::vector<double> numbers(const std::string& key, std::size_t length = 0);
    std::vector<int> integers(const std::string& key, int lowest, int highest,
                              std::size_t multiple = 1);
    // the words of a line joined by single spaces, for free text such as a reason
    std::string text(const std::string& key, const std::string& otherwise);

    // throws for a key that no part of the case has read
    void check_all_read() const;

private:
    void load();

    std::string name_;
    linkmodel::ParameterFile file_;
    linkmodel::Parameters parameters_;
    std::set<std::string> read_;
};

}  // namespace logicbench
