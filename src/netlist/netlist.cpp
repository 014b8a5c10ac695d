#include "netlist.hpp"

#include <algorithm>
#include <cctype>
#include <cmath>
#include <fstream>
#include <optional>
#include <sstream>

namespace velring::netlist {

namespace {

std::string lower(std::string text) {
    std::transform(text.begin(), text.end(), text.begin(),
                   [](unsigned char c) { return static_cast<char>(std::tolower(c)); });
    return text;
}

std::string trimmed(const std::string& text) {
    const std::size_t first = text.find_first_not_of(" \t\r\n");
    if (first == std::string::npos) return "";
    return text.substr(first, text.find_last_not_of(" \t\r\n") - first + 1);
}

// ngspice ends a line at a ; anywhere and at a $ after white space
std::string without_comment(const std::string& text) {
    for (std::size_t k = 0; k < text.size(); ++k) {
        if (text[k] == ';') return text.substr(0, k);
        if (text[k] == '$' && k > 0 && std::isspace(static_cast<unsigned char>(text[k - 1])))
            return text.substr(0, k);
    }
    return text;
}

std::string tightened(const std::string& text) {
    std::string tight;
    for (std::size_t k = 0; k < text.size(); ++k) {
        if (text[k] == '=') {
            while (!tight.empty() && tight.back() == ' ') tight.pop_back();
            tight += '=';
            while (k + 1 < text.size() && std::isspace(static_cast<unsigned char>(text[k + 1]))) ++k;
        } else if (!std::isspace(static_cast<unsigned char>(text[k]))) {
            tight += text[k];
        } else if (!tight.empty() && tight.back() != ' ' && tight.back() != '=') {
            tight += ' ';
        }
    }
    return tight;
}

std::string place(const std::string& source, int number) {
    return source + ":" + std::to_string(number);
}

Parameter parameter_of(const std::string& field, const std::string& where, const std::string& text) {
    const std::size_t equals = field.find('=');
    if (equals == std::string::npos || equals == 0 || equals + 1 == field.size())
        throw NetlistError(where + ": cannot read the parameter " + field + " in: " + text);
    return {field.substr(0, equals), field.substr(equals + 1)};
}

Instance parse_instance(const std::vector<std::string>& fields, const std::string& where,
                        const std::string& text) {
    std::size_t end = 1;
    while (end < fields.size() && fields[end].find('=') == std::string::npos) ++end;

    Instance instance;
    instance.name = fields.front();
    instance.where = where;
    for (std::size_t k = end; k < fields.size(); ++k)
        instance.parameters.push_back(parameter_of(fields[k], where, text));

    if (end > 1 && fields[end - 1] == "params:") --end;
    if (end < 3)
        throw NetlistError(where + ": instance " + instance.name + " has too few fields, no nodes or no model");
    instance.nodes.assign(fields.begin() + 1, fields.begin() + static_cast<long>(end) - 1);
    instance.model = fields[end - 1];
    return instance;
}

bool same_contents(const Subcircuit& first, const Subcircuit& second) {
    if (first.ports != second.ports || first.parameters != second.parameters ||
        first.body.size() != second.body.size())
        return false;
    for (std::size_t k = 0; k < first.body.size(); ++k)
        if (split(first.body[k].text) != split(second.body[k].text)) return false;
    return true;
}

}  // namespace

const std::string* Instance::parameter(const std::string& wanted) const {
    for (const Parameter& item : parameters)
        if (item.name == wanted) return &item.value;
    return nullptr;
}

const Subcircuit* Netlist::find(const std::string& name) const {
    const std::string wanted = lower(name);
    for (const Subcircuit& circuit : subcircuits)
        if (circuit.name == wanted) return &circuit;
    return nullptr;
}

const Subcircuit& Netlist::subcircuit(const std::string& name) const {
    const Subcircuit* circuit = find(name);
    if (circuit == nullptr) throw NetlistError(source + ": no .subckt " + lower(name));
    return *circuit;
}

std::string Netlist::where(std::size_t line) const {
    return place(source, lines.at(line).number);
}

std::vector<std::string> split(const std::string& text) {
    std::istringstream stream(text);
    std::vector<std::string> fields;
    for (std::string field; stream >> field;) fields.push_back(field);
    return fields;
}

std::vector<Line> logical_lines(std::istream& in, const std::string& source, Comments comments) {
    std::vector<Line> lines;
    std::optional<std::size_t> last;
    std::string raw;
    for (int number = 1; std::getline(in, raw); ++number) {
        const std::size_t first = raw.find_first_not_of(" \t\r");
        const std::string text =
            first == std::string::npos || raw[first] == '*' ? "" : trimmed(without_comment(lower(raw.substr(first))));

        if (text.empty()) {
            if (comments == Comments::keep) lines.push_back({number, "", raw});
            continue;
        }

        if (text.front() == '+') {
            if (!last) throw NetlistError(place(source, number) + ": continuation line before any line");
            Line& line = lines[*last];
            line.text += " " + trimmed(text.substr(1));
            line.written += " " + trimmed(raw.substr(first + 1));
            continue;
        }

        last = lines.size();
        lines.push_back({number, text, raw});
    }
    if (in.bad()) throw NetlistError(source + ": read error");

    for (Line& line : lines) line.text = trimmed(tightened(line.text));
    return lines;
}

Netlist parse_lines(std::vector<Line> lines, const std::string& source) {
    Netlist netlist;
    netlist.source = source;
    netlist.lines = std::move(lines);

    std::optional<Subcircuit> open;
    bool control = false;
    for (std::size_t index = 0; index < netlist.lines.size(); ++index) {
        const Line& line = netlist.lines[index];
        if (line.text.empty()) continue;
        const std::vector<std::string> fields = split(line.text);
        const std::string where = place(source, line.number);
        const std::string& head = fields.front();

        // commands of a control block are not elements
        if (head == ".control" || head == ".endc") control = head == ".control";
        if (control || head == ".endc") continue;

        if (head == ".subckt") {
            if (open) throw NetlistError(where + ": .subckt inside " + open->name + ", which has no .ends");
            if (fields.size() < 2) throw NetlistError(where + ": .subckt with no name");
            open = Subcircuit{};
            open->name = fields[1];
            open->first = index;
            std::size_t k = 2;
            for (; k < fields.size() && fields[k] != "params:" && fields[k].find('=') == std::string::npos; ++k)
                open->ports.push_back(fields[k]);
            if (k < fields.size() && fields[k] == "params:") ++k;
            for (; k < fields.size(); ++k) open->parameters.push_back(parameter_of(fields[k], where, line.text));
            continue;
        }

        if (head == ".ends") {
            if (!open) throw NetlistError(where + ": .ends with no .subckt open");
            if (fields.size() > 1 && fields[1] != open->name)
                throw NetlistError(where + ": .ends " + fields[1] + " closes " + open->name);
            open->last = index;
            if (const Subcircuit* known = netlist.find(open->name); known && !same_contents(*known, *open))
                throw NetlistError(place(source, netlist.lines[open->first].number) + ": subcircuit " + open->name +
                                   " defined twice, the second time with other contents");
            netlist.subcircuits.push_back(std::move(*open));
            open.reset();
            continue;
        }

        if (open) open->body.push_back(line);
        if (head.front() == 'x') {
            Instance instance = parse_instance(fields, where, line.text);
            instance.line = index;
            (open ? open->instances : netlist.instances).push_back(std::move(instance));
        } else if (head.front() != '.' && fields.size() < 4) {
            throw NetlistError(where + ": element " + head + " has too few fields: " + line.text);
        }
    }

    if (open)
        throw NetlistError(place(source, netlist.lines[open->first].number) + ": .subckt " + open->name +
                           " has no .ends");
    return netlist;
}

Netlist parse_netlist(std::istream& in, const std::string& source) {
    return parse_lines(logical_lines(in, source), source);
}

Netlist read_netlist(const std::string& path, Comments comments) {
    std::ifstream in(path);
    if (!in) throw NetlistError("cannot read the netlist " + path);
    return parse_lines(logical_lines(in, path, comments), path);
}

Subcircuit read_subcircuit(const std::string& path, const std::string& name) {
    return read_netlist(path).subcircuit(name);
}

std::vector<Instance> devices_on_gate(const Subcircuit& circuit, const std::string& model,
                                      const std::string& net) {
    std::vector<Instance> found;
    for (const Instance& instance : circuit.instances)
        if (instance.model == lower(model) && instance.nodes.size() == 4 && instance.nodes[1] == lower(net))
            found.push_back(instance);
    return found;
}

double spice_value(const std::string& text) {
    static const std::vector<std::pair<std::string, double>> scales = {
        {"", 1.0},    {"t", 1e12},  {"g", 1e9},   {"meg", 1e6}, {"k", 1e3},   {"m", 1e-3},
        {"u", 1e-6},  {"n", 1e-9},  {"p", 1e-12}, {"f", 1e-15}, {"a", 1e-18},
    };

    const std::string folded = lower(text);
    const bool starts_as_number =
        !folded.empty() && (std::isdigit(static_cast<unsigned char>(folded[0])) || std::string("+-.").find(folded[0]) != std::string::npos);
    if (starts_as_number && folded.find('x') == std::string::npos) {
        std::size_t used = 0;
        double number = 0.0;
        try {
            number = std::stod(folded, &used);
        } catch (const std::exception&) {
            used = 0;
        }
        if (used > 0 && std::isfinite(number))
            for (const auto& [suffix, scale] : scales)
                if (folded.compare(used, std::string::npos, suffix) == 0) return number * scale;
    }
    throw NetlistError("cannot read the value " + text);
}

}  // namespace velring::netlist
