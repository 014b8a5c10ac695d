#pragma once

#include <map>
#include <string>
#include <vector>

namespace velring::tables {

// "--name value" pairs; a name outside `known` is an error
class Options {
public:
    Options(int argc, char** argv, const std::vector<std::string>& known);

    bool help() const { return help_; }
    bool has(const std::string& name) const;
    std::string text(const std::string& name, const std::string& fallback) const;
    double number(const std::string& name, double fallback) const;
    std::vector<std::string> words(const std::string& name, const std::string& fallback) const;
    std::vector<double> numbers(const std::string& name, const std::string& fallback) const;

private:
    std::map<std::string, std::string> values_;
    bool help_ = false;
};

double parse_number(const std::string& text);

}  // namespace velring::tables
