#include "netlist.hpp"

#include <algorithm>
#include <cctype>
#include <fstream>
#include <sstream>

namespace velring::tables {

namespace {

std::string lower(std::string text) {
    std::transform(text.begin(), text.end(), text.begin(),
                   [](unsigned char c) { return static_cast<char>(std::tolower(c)); });
    return text;
}

std::string strip_comment(const std::string& line) {
    std::size_t cut = line.size();
    for (const char* marker : {" $", "\t$", ";"}) cut = std::min(cut, line.find(marker));
    return line.substr(0, cut);
}

// joins continuation lines and drops comments, tightening "w = 1u" to "w=1u"
std::vector<std::string> logical_lines(std::istream& in) {
    std::vector<std::string> lines;
    std::string raw;
    while (std::getline(in, raw)) {
        const std::size_t start = raw.find_first_not_of(" \t\r");
        if (start == std::string::npos || raw[start] == '*') continue;

        std::string text = strip_comment(raw.substr(start));
        while (!text.empty() && std::isspace(static_cast<unsigned char>(text.back())))
            text.pop_back();
        if (text.empty()) continue;

        if (text[0] == '+') {
            if (lines.empty()) throw NetlistError("continuation line with nothing to continue");
            lines.back() += " " + text.substr(1);
        } else {
            lines.push_back(text);
        }
    }

    for (std::string& line : lines) {
        std::string tight;
        for (std::size_t i = 0; i < line.size(); ++i) {
            if (line[i] == '=') {
                while (!tight.empty() && tight.back() == ' ') tight.pop_back();
                tight += '=';
                while (i + 1 < line.size() && std::isspace(static_cast<unsigned char>(line[i + 1])))
                    ++i;
            } else {
                tight += line[i] == '\t' ? ' ' : line[i];
            }
        }
        line = lower(tight);
    }
    return lines;
}

std::vector<std::string> split(const std::string& line) {
    std::istringstream fields(line);
    std::vector<std::string> tokens;
    for (std::string token; fields >> token;) tokens.push_back(token);
    return tokens;
}

bool is_parameter(const std::string& token) { return token.find('=') != std::string::npos; }

Instance parse_instance(const std::vector<std::string>& tokens) {
    Instance instance;
    instance.name = tokens[0];

    std::size_t first_parameter = 1;
    while (first_parameter < tokens.size() && !is_parameter(tokens[first_parameter]))
        ++first_parameter;
    if (first_parameter < 3) throw NetlistError("instance " + instance.name + " has no nodes");

    instance.nodes.assign(tokens.begin() + 1, tokens.begin() + first_parameter - 1);
    instance.model = tokens[first_parameter - 1];
    instance.parameters.assign(tokens.begin() + first_parameter, tokens.end());
    return instance;
}

}  // namespace

Subcircuit read_subcircuit(const std::string& path, const std::string& name) {
    std::ifstream in(path);
    if (!in) throw NetlistError(path + ": cannot open");

    const std::string wanted = lower(name);
    Subcircuit circuit;
    bool inside = false;
    bool found = false;

    for (const std::string& line : logical_lines(in)) {
        const std::vector<std::string> tokens = split(line);
        if (tokens[0] == ".subckt") {
            if (inside) throw NetlistError(path + ": nested .subckt in " + wanted);
            if (tokens.size() >= 2 && tokens[1] == wanted) {
                if (found) throw NetlistError(path + ": " + wanted + " defined twice");
                inside = found = true;
                circuit.name = wanted;
                for (std::size_t i = 2; i < tokens.size() && !is_parameter(tokens[i]); ++i)
                    circuit.ports.push_back(tokens[i]);
            }
        } else if (tokens[0] == ".ends") {
            inside = false;
        } else if (inside && tokens[0][0] == 'x') {
            circuit.instances.push_back(parse_instance(tokens));
        }
    }

    if (!found) throw NetlistError(path + ": no .subckt " + wanted);
    if (inside) throw NetlistError(path + ": .subckt " + wanted + " has no .ends");
    return circuit;
}

std::vector<Instance> devices_on_gate(const Subcircuit& circuit, const std::string& model,
                                      const std::string& net) {
    std::vector<Instance> found;
    for (const Instance& instance : circuit.instances)
        if (instance.model == lower(model) && instance.nodes.size() == 4 &&
            instance.nodes[1] == lower(net))
            found.push_back(instance);
    return found;
}

}  // namespace velring::tables
