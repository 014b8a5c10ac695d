#include <algorithm>
#include <charconv>
#include <cmath>
#include <fstream>
#include <sstream>

#include "spicerun.hpp"

namespace velring::spicerun {

namespace {

[[noreturn]] void fail(const std::string& message) {
    throw RunError(message);
}

std::vector<std::string> split(const std::string& line) {
    std::istringstream stream(line);
    std::vector<std::string> fields;
    std::string field;
    while (stream >> field) {
        fields.push_back(field);
    }
    return fields;
}

bool parse_number(const std::string& text, double& number) {
    const char* first = text.data();
    const char* last = first + text.size();
    if (last - first > 1 && first[0] == '+' && first[1] != '-' && first[1] != '+') {
        ++first;
    }
    const auto [end, status] = std::from_chars(first, last, number);
    return status == std::errc() && end == last && std::isfinite(number);
}

}  // namespace

const std::vector<double>& Table::column(const std::string& name) const {
    const auto found = std::find(names.begin(), names.end(), name);
    if (found == names.end()) {
        fail("no column named " + name);
    }
    return columns.at(static_cast<std::size_t>(found - names.begin()));
}

std::size_t Table::rows() const {
    return columns.empty() ? 0 : columns.front().size();
}

Table parse_wrdata(std::istream& in, const std::string& source, const std::string& scale) {
    Table table;
    std::string line;
    std::size_t line_number = 0;
    bool empty = true;
    while (std::getline(in, line)) {
        ++line_number;
        const auto fields = split(line);
        if (fields.empty()) {
            continue;
        }
        empty = false;
        const std::string where = source + ":" + std::to_string(line_number);

        // header
        if (table.names.empty()) {
            if (fields.front() != scale) {
                fail(where + ": missing header, expected names starting with " + scale);
            }
            auto sorted = fields;
            std::sort(sorted.begin(), sorted.end());
            const auto repeated = std::adjacent_find(sorted.begin(), sorted.end());
            if (repeated != sorted.end()) {
                fail(where + ": column " + *repeated + " appears twice");
            }
            table.names = fields;
            table.columns.resize(fields.size());
            continue;
        }

        // data row
        if (fields.size() != table.names.size()) {
            fail(where + ": " + std::to_string(fields.size()) + " fields, header has " +
                 std::to_string(table.names.size()));
        }
        for (std::size_t i = 0; i < fields.size(); ++i) {
            double number = 0.0;
            if (!parse_number(fields[i], number)) {
                fail(where + ": " + fields[i] + " is not a finite number");
            }
            table.columns[i].push_back(number);
        }
        const auto& axis = table.columns.front();
        const std::size_t last = axis.size() - 1;
        if (last > 0) {
            const bool rising = scale == "time" || axis[1] > axis[0];
            const double step = axis[last] - axis[last - 1];
            if (!(rising ? step > 0.0 : step < 0.0)) {
                fail(where + ": " + scale + " does not " + (rising ? "increase" : "decrease"));
            }
        }
    }

    if (empty) {
        fail(source + ": empty file");
    }
    if (table.rows() == 0) {
        fail(source + ": header without data");
    }
    return table;
}

Table read_wrdata(const std::string& path, const std::string& scale) {
    std::ifstream file(path);
    if (!file) {
        fail("cannot open " + path);
    }
    return parse_wrdata(file, path, scale);
}

}  // namespace velring::spicerun
