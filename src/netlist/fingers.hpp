#pragma once

#include <string>
#include <vector>

#include "netlist.hpp"

namespace velring::netlist {

// parallel fingers of one kit mos as copies of one finger; ad, as, pd and ps are for one copy
struct MergedDevice {
    std::string drain;
    std::string gate;
    std::string source;
    std::string bulk;
    std::string model;
    std::vector<Parameter> parameters;
    int copies = 0;
    double ad = 0.0;
    double as = 0.0;
    double pd = 0.0;
    double ps = 0.0;
    std::vector<std::size_t> lines;
};

std::vector<MergedDevice> merge_fingers(const Subcircuit& circuit);

struct MergedNetlist {
    std::string text;
    int fingers = 0;
    int devices = 0;
};

// the netlist as written, read with Comments::keep, with the fingers of each subcircuit replaced by
// the merged devices just ahead of its .ends
MergedNetlist merged_netlist(const Netlist& netlist);

}  // namespace velring::netlist
