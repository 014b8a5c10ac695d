#include "device_caps.hpp"

#include <cctype>
#include <cmath>
#include <cstdarg>
#include <cstdio>
#include <fstream>
#include <functional>
#include <regex>
#include <set>
#include <tuple>

namespace velring::devicecaps {

const std::vector<std::string> variants = {"fingers", "merged", "schematic", "ng_pre1", "ng_pre0", "wiring"};

namespace {

const std::map<std::string, std::string> titles = {
    {"fingers", "(a) Magic's fingers"},
    {"merged", "(b) merged"},
    {"schematic", "(c) schematic device"},
    {"ng_pre1", "ng fingers, pre_layout=1"},
    {"ng_pre0", "ng fingers, pre_layout=0"},
    {"wiring", "Magic's wiring alone"},
};

std::string format(const char* pattern, ...) {
    va_list arguments;
    va_list measure;
    va_start(arguments, pattern);
    va_copy(measure, arguments);
    const int size = std::vsnprintf(nullptr, 0, pattern, measure);
    va_end(measure);
    std::string text(size > 0 ? size : 0, '\0');
    std::vsnprintf(text.data(), text.size() + 1, pattern, arguments);
    va_end(arguments);
    return text;
}

std::string lower(std::string text) {
    for (char& c : text) c = static_cast<char>(std::tolower(static_cast<unsigned char>(c)));
    return text;
}

const netlist::Subcircuit& block(const netlist::Netlist& netlist, const std::string& name) {
    const netlist::Subcircuit* circuit = netlist.find(name);
    if (circuit == nullptr) throw CapsError("no subcircuit " + name + " in " + netlist.source);
    for (const netlist::Instance& instance : circuit->instances)
        if (is_device(instance)) return *circuit;
    throw CapsError(name + " in " + netlist.source + " holds no device");
}

// every line of the block, .subckt and .ends included, with each device line as read or as `device`
// writes it. An empty device line is left out.
std::string block_text(const netlist::Netlist& netlist, const netlist::Subcircuit& circuit,
                       const std::function<std::string(const netlist::Instance&)>& device = nullptr) {
    std::map<std::size_t, const netlist::Instance*> devices;
    for (const netlist::Instance& instance : circuit.instances)
        if (is_device(instance)) devices[instance.line] = &instance;

    std::string text;
    for (std::size_t index = circuit.first; index <= circuit.last; ++index) {
        const auto found = devices.find(index);
        const std::string line =
            found == devices.end() || !device ? netlist.lines[index].text : device(*found->second);
        if (!line.empty()) text += line + "\n";
    }
    return text;
}

double figure(const Figures& figures, const std::string& name, const std::string& variant) {
    const auto found = figures.find(name);
    if (found == figures.end()) throw CapsError("no " + name + " from the " + variant + " run");
    return found->second;
}

}  // namespace

bool is_device(const netlist::Instance& instance) {
    return instance.model == "sg13_lv_nmos" || instance.model == "sg13_lv_pmos";
}

std::string as_fingers(const netlist::Instance& device, const std::string& pre_layout) {
    const std::string* m = device.parameter("m");
    if (m == nullptr) throw CapsError("no m on the merged device " + device.name);
    const double copies = netlist::spice_value(*m);
    if (copies < 1.0 || copies != std::floor(copies))
        throw CapsError("m=" + *m + " on " + device.name + " is not a count of copies");

    std::map<std::string, std::string> set = {{"ng", std::to_string(static_cast<long>(copies))}, {"pre_layout", pre_layout}};
    for (const auto& [name, unit, scale] : {std::tuple{"w", "u", 1e6}, {"ad", "p", 1e12}, {"as", "p", 1e12},
                                            {"pd", "u", 1e6}, {"ps", "u", 1e6}}) {
        const std::string* value = device.parameter(name);
        if (value == nullptr) throw CapsError(std::string("no ") + name + " on the merged device " + device.name);
        set[name] = format("%.6g%s", netlist::spice_value(*value) * copies * scale, unit);
    }

    // the parameters in their own order, then ng and pre_layout where the device had none
    std::string line = device.name;
    for (const std::string& node : device.nodes) line += " " + node;
    line += " " + device.model;
    for (const netlist::Parameter& parameter : device.parameters) {
        if (parameter.name == "m") continue;
        const auto found = set.find(parameter.name);
        line += " " + parameter.name + "=" + (found == set.end() ? parameter.value : found->second);
    }
    for (const char* name : {"ng", "pre_layout"})
        if (device.parameter(name) == nullptr) line += std::string(" ") + name + "=" + set[name];
    return line;
}

Netlists build_netlists(const std::vector<std::string>& names, const netlist::Netlist& extracted,
                        const netlist::Netlist& merged, const netlist::Netlist& schematic) {
    Netlists result;
    std::map<std::string, std::string>& texts = result.texts;
    for (const std::string& name : names) {
        const netlist::Subcircuit& fingers = block(extracted, name);
        const netlist::Subcircuit& joined = block(merged, name);
        const netlist::Subcircuit& drawn = block(schematic, name);

        texts["fingers"] += block_text(extracted, fingers);
        texts["merged"] += block_text(merged, joined);
        texts["schematic"] += block_text(schematic, drawn);
        texts["ng_pre1"] += block_text(merged, joined, [](const auto& device) { return as_fingers(device, "1"); });
        texts["ng_pre0"] += block_text(merged, joined, [](const auto& device) { return as_fingers(device, "0"); });
        texts["wiring"] += block_text(extracted, fingers, [](const auto&) { return std::string(); });

        std::set<std::string> models;
        for (const netlist::Instance& instance : drawn.instances)
            if (is_device(instance)) models.insert(instance.model);
        if (models.size() != 1) {
            std::string found;
            for (const std::string& model : models) found += " " + model;
            throw CapsError(name + ": one kind of device expected, found" + (found.empty() ? " none" : found));
        }
        result.cells.push_back({name, *models.begin() == "sg13_lv_pmos"});
    }
    return result;
}

std::string deck(const std::string& header, const std::string& netlist, const std::vector<Cell>& cells,
                 double supply) {
    std::string text = format("gate and drain capacitance at %.2f V\n", bias);
    text += ".include " + header + "\n.include " + netlist + "\n";
    for (const Cell& cell : cells) {
        const char* name = cell.name.c_str();
        const double rail = cell.pmos ? supply : 0.0;
        text += format("vg_%s g_%s 0 dc %g ac 1\n", name, name, bias);
        text += format("vd_%s d_%s 0 dc %g ac 0\n", name, name, bias);
        text += format("vs_%s s_%s 0 dc %g\n", name, name, rail);
        text += format("vb_%s b_%s 0 dc %g\n", name, name, rail);
        text += format("x%s d_%s g_%s s_%s b_%s %s\n", name, name, name, name, name, name);
    }

    // a known capacitor read the same way
    text += format("vreference r 0 dc %g ac 1\ncreference r 0 %gf\n", bias, reference_ff);

    // gate driven first, then drain, every other node held
    const double omega = 2 * 3.14159265358979323846 * frequency;
    const std::string sweep = format("ac lin 1 %g %g\n", frequency, frequency);
    text += ".control\nset num_threads=1\n" + sweep;
    for (const Cell& cell : cells) {
        const char* name = cell.name.c_str();
        text += format("let cgg_%s = 1e15*imag(-i(vg_%s))/%.12g\n", name, name, omega);
        text += format("echo cgg_%s = $&cgg_%s\n", name, name);
        text += format("alter @vg_%s[acmag] = 0\nalter @vd_%s[acmag] = 1\n", name, name);
    }
    text += format("let reference_gate = 1e15*imag(-i(vreference))/%.12g\n", omega);
    text += "echo reference_gate = $&reference_gate\n" + sweep;
    for (const Cell& cell : cells) {
        const char* name = cell.name.c_str();
        text += format("let cdd_%s = 1e15*imag(-i(vd_%s))/%.12g\n", name, name, omega);
        text += format("echo cdd_%s = $&cdd_%s\n", name, name);
    }
    text += format("let reference_drain = 1e15*imag(-i(vreference))/%.12g\n", omega);
    return text + "echo reference_drain = $&reference_drain\n.endc\n.end\n";
}

Figures parse_log(std::istream& in, const std::string& source, const std::vector<Cell>& cells) {
    static const std::regex echoed(R"(\s*(\w+) = (\S+)\s*)");
    Figures figures;
    std::string line;
    while (std::getline(in, line)) {
        const std::string folded = lower(line);
        if (folded.find("error") != std::string::npos || folded.find("can't find") != std::string::npos)
            throw CapsError("ngspice reported '" + line + "' in " + source);

        std::smatch match;
        if (!std::regex_match(line, match, echoed)) continue;
        const std::string value = match[2];
        std::size_t used = 0;
        try {
            figures[match[1]] = std::stod(value, &used);
        } catch (const std::exception&) {
            used = 0;
        }
        if (used != value.size()) throw CapsError(source + ": cannot read '" + line + "'");
    }
    if (in.bad()) throw CapsError(source + ": read error");

    std::vector<std::string> wanted = {"reference_gate", "reference_drain"};
    for (const Cell& cell : cells) wanted.insert(wanted.end(), {"cgg_" + cell.name, "cdd_" + cell.name});
    for (const std::string& name : wanted) {
        const auto found = figures.find(name);
        if (found == figures.end() || !std::isfinite(found->second)) throw CapsError(source + ": no " + name);
        if (!(found->second > 0.0)) throw CapsError(source + ": " + name + " is " + format("%g", found->second));
    }
    for (const char* name : {"reference_gate", "reference_drain"})
        if (std::fabs(figures[name] / reference_ff - 1.0) > 1e-3)
            throw CapsError(source + format(": the %g fF reference reads %g fF", reference_ff, figures[name]));
    return figures;
}

Figures read_log(const std::string& path, const std::vector<Cell>& cells) {
    std::ifstream in(path);
    if (!in) throw CapsError("no log " + path);
    return parse_log(in, path, cells);
}

std::string report(const std::string& corner, const std::vector<Cell>& cells,
                   const std::map<std::string, Figures>& results) {
    std::string text = format("corner %s, gate and drain at %.2f V, %g MHz\n", corner.c_str(), bias, frequency / 1e6);
    text += "ratios against (a); the device columns take Magic's wiring out of the extracted rows\n";
    text += format("%-12s %-26s %9s %9s %7s %7s %11s %11s %7s %7s\n", "cell", "netlist", "Cgg fF", "Cdd fF", "Cgg/a",
                   "Cdd/a", "device Cgg", "device Cdd", "Cgg/a", "Cdd/a");

    for (const Cell& cell : cells) {
        std::map<std::string, double> gate, drain;
        for (const std::string& variant : variants) {
            const auto found = results.find(variant);
            if (found == results.end()) throw CapsError("no results from the " + variant + " run");
            gate[variant] = figure(found->second, "cgg_" + cell.name, variant);
            drain[variant] = figure(found->second, "cdd_" + cell.name, variant);
        }

        // the schematic device has no wiring of its own
        std::map<std::string, double> gate_alone, drain_alone;
        for (const std::string& variant : variants) {
            const bool wired = variant != "schematic";
            gate_alone[variant] = gate[variant] - (wired ? gate["wiring"] : 0.0);
            drain_alone[variant] = drain[variant] - (wired ? drain["wiring"] : 0.0);
        }

        for (const std::string& variant : variants) {
            text += format("%-12s %-26s %9.2f %9.2f", cell.name.c_str(), titles.at(variant).c_str(), gate[variant],
                           drain[variant]);
            if (variant != "wiring")
                text += format(" %7.3f %7.3f %11.2f %11.2f %7.3f %7.3f", gate[variant] / gate["fingers"],
                               drain[variant] / drain["fingers"], gate_alone[variant], drain_alone[variant],
                               gate_alone[variant] / gate_alone["fingers"],
                               drain_alone[variant] / drain_alone["fingers"]);
            text += "\n";
        }

        std::string short_name = cell.name;
        for (std::size_t at = short_name.find("device_"); at != std::string::npos; at = short_name.find("device_", at))
            short_name.erase(at, 7);
        for (const std::string& variant : variants) {
            text += format("%s_cgg_%s_ff = %.3f\n", short_name.c_str(), variant.c_str(), gate[variant]);
            text += format("%s_cdd_%s_ff = %.3f\n", short_name.c_str(), variant.c_str(), drain[variant]);
        }
        for (const char* variant : {"merged", "schematic"}) {
            text += format("%s_cgg_%s_ratio = %.4f\n", short_name.c_str(), variant, gate[variant] / gate["fingers"]);
            text += format("%s_cdd_%s_ratio = %.4f\n", short_name.c_str(), variant, drain[variant] / drain["fingers"]);
        }
    }
    return text;
}

}  // namespace velring::devicecaps
