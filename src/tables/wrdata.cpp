#include "wrdata.hpp"

#include <cmath>
#include <cstdlib>
#include <fstream>
#include <sstream>

namespace velring::tables {

namespace {

bool parse_number(const std::string& token, double& value) {
    const char* begin = token.c_str();
    char* end = nullptr;
    value = std::strtod(begin, &end);
    return end != begin && *end == '\0';
}

std::vector<std::string> split(const std::string& line) {
    std::istringstream fields(line);
    std::vector<std::string> tokens;
    for (std::string token; fields >> token;) tokens.push_back(token);
    return tokens;
}

}  // namespace

const std::vector<double>& Table::column(const std::string& name) const {
    for (std::size_t i = 0; i < names.size(); ++i)
        if (names[i] == name) return columns[i];
    throw FormatError("no column '" + name + "'");
}

std::size_t Table::rows() const { return columns.empty() ? 0 : columns.front().size(); }

Table parse_wrdata(std::istream& in, const std::string& source) {
    Table table;
    std::string line;
    std::size_t number = 0;

    while (table.names.empty() && std::getline(in, line)) {
        ++number;
        table.names = split(line);
    }
    if (table.names.empty()) throw FormatError(source + ": empty file");

    double value = 0.0;
    for (std::size_t i = 0; i < table.names.size(); ++i) {
        if (parse_number(table.names[i], value))
            throw FormatError(source + ": first line holds numbers, not vector names");
        for (std::size_t j = 0; j < i; ++j)
            if (table.names[j] == table.names[i])
                throw FormatError(source + ": duplicate column '" + table.names[i] + "'");
    }
    table.columns.resize(table.names.size());

    while (std::getline(in, line)) {
        ++number;
        const std::vector<std::string> tokens = split(line);
        if (tokens.empty()) continue;

        const std::string where = source + ":" + std::to_string(number);
        if (tokens.size() != table.names.size())
            throw FormatError(where + ": " + std::to_string(tokens.size()) + " fields, expected " +
                              std::to_string(table.names.size()));
        for (std::size_t i = 0; i < tokens.size(); ++i) {
            if (!parse_number(tokens[i], value) || !std::isfinite(value))
                throw FormatError(where + ": bad number '" + tokens[i] + "'");
            table.columns[i].push_back(value);
        }
    }
    if (table.rows() == 0) throw FormatError(source + ": no data rows");
    return table;
}

Table read_wrdata(const std::string& path) {
    std::ifstream in(path);
    if (!in) throw FormatError(path + ": cannot open");
    return parse_wrdata(in, path);
}

}  // namespace velring::tables
