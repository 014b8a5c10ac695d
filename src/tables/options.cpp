#include "options.hpp"

#include <algorithm>
#include <cmath>
#include <cstdlib>
#include <sstream>
#include <stdexcept>

namespace velring::tables {

Options::Options(int argc, char** argv, const std::vector<std::string>& known) {
    for (int i = 1; i < argc; ++i) {
        const std::string argument = argv[i];
        if (argument == "-h" || argument == "--help") {
            help_ = true;
            continue;
        }
        if (argument.rfind("--", 0) != 0)
            throw std::invalid_argument("unexpected argument '" + argument + "'");

        const std::string name = argument.substr(2);
        if (std::find(known.begin(), known.end(), name) == known.end())
            throw std::invalid_argument("unknown option '" + argument + "'");
        if (i + 1 >= argc) throw std::invalid_argument("option '" + argument + "' needs a value");
        values_[name] = argv[++i];
    }
}

bool Options::has(const std::string& name) const { return values_.count(name) != 0; }

std::string Options::text(const std::string& name, const std::string& fallback) const {
    const auto found = values_.find(name);
    return found == values_.end() ? fallback : found->second;
}

double Options::number(const std::string& name, double fallback) const {
    return has(name) ? parse_number(text(name, "")) : fallback;
}

std::vector<std::string> Options::words(const std::string& name,
                                        const std::string& fallback) const {
    std::istringstream list(text(name, fallback));
    std::vector<std::string> result;
    for (std::string word; std::getline(list, word, ',');)
        if (!word.empty()) result.push_back(word);
    if (result.empty()) throw std::invalid_argument("option '--" + name + "' is an empty list");
    return result;
}

std::vector<double> Options::numbers(const std::string& name, const std::string& fallback) const {
    std::vector<double> result;
    for (const std::string& word : words(name, fallback)) result.push_back(parse_number(word));
    return result;
}

double parse_number(const std::string& text) {
    const char* begin = text.c_str();
    char* end = nullptr;
    const double value = std::strtod(begin, &end);
    if (end == begin || *end != '\0' || !std::isfinite(value))
        throw std::invalid_argument("not a number: '" + text + "'");
    return value;
}

}  // namespace velring::tables
