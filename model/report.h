// name = value lines and command-line options
#pragma once

#include <cmath>
#include <cstdio>
#include <map>
#include <ostream>
#include <stdexcept>
#include <string>
#include <vector>

namespace linkmodel {

struct UsageError : std::runtime_error {
    using std::runtime_error::runtime_error;
};

inline void print_figure(std::ostream& out, const std::string& name, double value, int digits = 4) {
    char text[64];
    std::snprintf(text, sizeof text, "%.*g", digits, value);
    out << name << " = " << text << "\n";
}

inline void print_integer(std::ostream& out, const std::string& name, long value) {
    out << name << " = " << value << "\n";
}

// --name value pairs after the positional arguments
struct Options {
    std::vector<std::string> positional;
    std::map<std::string, std::string> named;

    static Options parse(const std::vector<std::string>& args, const std::vector<std::string>& known) {
        Options o;
        for (std::size_t i = 0; i < args.size(); ++i) {
            const std::string& a = args[i];
            if (a.rfind("--", 0) != 0) {
                o.positional.push_back(a);
                continue;
            }
            std::string name = a.substr(2);
            bool listed = false;
            for (const std::string& k : known)
                listed = listed || k == name;
            if (!listed)
                throw UsageError("unknown option " + a);
            if (i + 1 >= args.size())
                throw UsageError("option " + a + " needs a value");
            if (o.named.count(name))
                throw UsageError("option " + a + " given twice");
            o.named[name] = args[++i];
        }
        return o;
    }

    bool has(const std::string& name) const { return named.count(name) != 0; }

    std::string text(const std::string& name) const {
        auto it = named.find(name);
        if (it == named.end())
            throw UsageError("missing option --" + name);
        return it->second;
    }

    double number(const std::string& name, double fallback) const {
        if (!has(name))
            return fallback;
        const std::string& word = named.at(name);
        std::size_t used = 0;
        double value = 0.0;
        try {
            value = std::stod(word, &used);
        } catch (const std::exception&) {
            used = 0;
        }
        if (used != word.size() || !std::isfinite(value))
            throw UsageError("garbled number '" + word + "' for --" + name);
        return value;
    }
};

}  // namespace linkmodel
