#pragma once

#include <istream>
#include <stdexcept>
#include <string>
#include <vector>

namespace velring::netlist {

struct NetlistError : std::runtime_error {
    using std::runtime_error::runtime_error;
};

struct Parameter {
    std::string name;
    std::string value;

    bool operator==(const Parameter& other) const { return name == other.name && value == other.value; }
};

// a logical line with its continuations joined. The text has its comment dropped, its names folded
// to lower case as ngspice folds them and "w = 1u" tightened to "w=1u". The written form is the
// line as it stands in the file.
struct Line {
    int number = 0;
    std::string text;
    std::string written;
};

// a subcircuit instance (x line)
struct Instance {
    std::string name;
    std::vector<std::string> nodes;
    std::string model;
    std::vector<Parameter> parameters;
    std::size_t line = 0;  // index into Netlist::lines
    std::string where;     // file:line

    const std::string* parameter(const std::string& name) const;
};

struct Subcircuit {
    std::string name;
    std::vector<std::string> ports;
    std::vector<Parameter> parameters;
    std::vector<Line> body;
    std::vector<Instance> instances;
    std::size_t first = 0;  // .subckt and .ends in Netlist::lines
    std::size_t last = 0;
};

struct Netlist {
    std::string source;
    std::vector<Line> lines;

    // every definition in file order. The sign-off tool writes a schematic cell again ahead of each
    // parent, so a repeat is allowed when it matches the first, and any other repeat fails.
    std::vector<Subcircuit> subcircuits;
    std::vector<Instance> instances;  // outside any subcircuit

    const Subcircuit* find(const std::string& name) const;
    const Subcircuit& subcircuit(const std::string& name) const;
    std::string where(std::size_t line) const;
};

// keep holds comment and blank lines as lines with an empty text, for a tool that writes the file again
enum class Comments { drop, keep };

std::vector<Line> logical_lines(std::istream& in, const std::string& source,
                                Comments comments = Comments::drop);
Netlist parse_lines(std::vector<Line> lines, const std::string& source);
Netlist parse_netlist(std::istream& in, const std::string& source);
Netlist read_netlist(const std::string& path, Comments comments = Comments::drop);
Subcircuit read_subcircuit(const std::string& path, const std::string& name);

std::vector<std::string> split(const std::string& text);

// kit mos instances of the model with their gate on net
std::vector<Instance> devices_on_gate(const Subcircuit& circuit, const std::string& model,
                                      const std::string& net);

// a number with an optional spice scale (2.28p, 12.38u, 0.01105)
double spice_value(const std::string& text);

}  // namespace velring::netlist
