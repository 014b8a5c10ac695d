#pragma once

#include <stdexcept>
#include <string>
#include <vector>

namespace velring::tables {

struct NetlistError : std::runtime_error {
    using std::runtime_error::runtime_error;
};

struct Instance {
    std::string name;
    std::vector<std::string> nodes;
    std::string model;
    std::vector<std::string> parameters;
};

struct Subcircuit {
    std::string name;
    std::vector<std::string> ports;
    std::vector<Instance> instances;
};

// names are folded to lower case, as spice does
Subcircuit read_subcircuit(const std::string& path, const std::string& name);

// kit mos instances of the given model whose gate is on net
std::vector<Instance> devices_on_gate(const Subcircuit& circuit, const std::string& model,
                                      const std::string& net);

}  // namespace velring::tables
