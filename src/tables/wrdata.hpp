#pragma once

#include <istream>
#include <stdexcept>
#include <string>
#include <vector>

namespace velring::tables {

struct FormatError : std::runtime_error {
    using std::runtime_error::runtime_error;
};

// an ngspice wrdata file written with wr_singlescale and wr_vecnames
struct Table {
    std::vector<std::string> names;
    std::vector<std::vector<double>> columns;

    const std::vector<double>& column(const std::string& name) const;
    std::size_t rows() const;
};

Table parse_wrdata(std::istream& in, const std::string& source);
Table read_wrdata(const std::string& path);

}  // namespace velring::tables
