#pragma once

#include <istream>
#include <map>
#include <stdexcept>
#include <string>
#include <vector>

#include "netlist.hpp"

namespace velring::devicecaps {

struct CapsError : std::runtime_error {
    using std::runtime_error::runtime_error;
};

// gate and drain at the bias, source and bulk on their rail
constexpr double bias = 0.6;
constexpr double frequency = 1e6;
constexpr double reference_ff = 100.0;

// in the order of the table
extern const std::vector<std::string> variants;

struct Cell {
    std::string name;
    bool pmos = false;
};

// the text of each variant, and each cell's kind of device as the schematic draws it
struct Netlists {
    std::map<std::string, std::string> texts;
    std::vector<Cell> cells;
};

bool is_device(const netlist::Instance& instance);

// a merged device of m copies as one device of ng fingers, with w, ad, as, pd and ps scaled by m
std::string as_fingers(const netlist::Instance& device, const std::string& pre_layout);

Netlists build_netlists(const std::vector<std::string>& names, const netlist::Netlist& extracted,
                        const netlist::Netlist& merged, const netlist::Netlist& schematic);

std::string deck(const std::string& header, const std::string& netlist, const std::vector<Cell>& cells,
                 double supply);

// the echoed figures of one run, every one of them finite and positive, with the reference read
// back within 0.1%
using Figures = std::map<std::string, double>;
Figures parse_log(std::istream& in, const std::string& source, const std::vector<Cell>& cells);
Figures read_log(const std::string& path, const std::vector<Cell>& cells);

// the table and the figure lines, from the figures of every variant
std::string report(const std::string& corner, const std::vector<Cell>& cells,
                   const std::map<std::string, Figures>& results);

}  // namespace velring::devicecaps
