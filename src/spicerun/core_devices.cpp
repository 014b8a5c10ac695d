#include "core_devices.hpp"

#include <algorithm>
#include <fstream>
#include <set>

#include "netlist.hpp"

namespace velring::spicerun {

namespace netlist = velring::netlist;

namespace {

using netlist::Instance;

enum class Kind { mos, resistor, capacitor };

// subcircuit instances of a body; the parasitic r and c elements of an extraction are passed over
std::vector<Instance> instances(const netlist::Netlist& cells, const netlist::Subcircuit& cell) {
    for (const netlist::Line& line : cell.body) {
        const char letter = line.text.front();
        if (letter != '.' && letter != 'r' && letter != 'c' && letter != 'x')
            throw NetlistError(cells.source + ":" + std::to_string(line.number) + ": element " +
                               netlist::split(line.text).front() + " in " + cell.name +
                               " is not a subcircuit instance");
    }
    return cell.instances;
}

bool ends_with(const std::string& text, const std::string& tail) {
    return text.size() >= tail.size() && text.compare(text.size() - tail.size(), tail.size(), tail) == 0;
}

bool is_mos(const std::string& model) {
    return model.rfind("sg13_", 0) == 0 && (ends_with(model, "_nmos") || ends_with(model, "_pmos"));
}

Kind kind_of(const Instance& device) {
    std::size_t terminals = 0;
    Kind kind = Kind::mos;
    if (is_mos(device.model)) {
        terminals = 4;
    } else if (device.model == "rhigh" || device.model == "rppd" || device.model == "rsil") {
        kind = Kind::resistor;
        terminals = 3;
    } else if (device.model == "cap_cmim") {
        kind = Kind::capacitor;
        terminals = 2;
    } else {
        throw NetlistError(device.where + ": " + device.name + " is a " + device.model +
                           ", which no rule of the extracted vco_core places");
    }
    if (device.nodes.size() != terminals)
        throw NetlistError(device.where + ": " + device.name + " has " + std::to_string(device.nodes.size()) +
                           " terminals, a " + device.model + " has " + std::to_string(terminals));
    return kind;
}

// a dummy's drain, gate and source, or both ends, sit on one net; its bulk or body may not
bool is_dummy(const Instance& device, Kind kind) {
    const auto& nets = device.nodes;
    if (kind == Kind::mos) return nets[0] == nets[1] && nets[1] == nets[2];
    return nets[0] == nets[1];
}

bool drain_or_source(const Instance& mos, const std::set<std::string>& nets) {
    return nets.count(mos.nodes[0]) != 0 || nets.count(mos.nodes[2]) != 0;
}

std::string stage_name(int stage) { return "x" + std::to_string(stage); }

std::string tail_net(int stage) { return stage_name(stage) + "_tail"; }

// the ring stage whose tail or outputs a MOS's drain or source is on, 0 for none
int stage_of(const Instance& mos) {
    int found = 0;
    for (int stage = 1; stage <= 3; ++stage) {
        const std::string index = std::to_string(stage);
        if (!drain_or_source(mos, {tail_net(stage), "o" + index + "p", "o" + index + "n"})) continue;
        if (found != 0)
            throw NetlistError(mos.where + ": " + mos.name + " joins ring stages " + stage_name(found) + " and " +
                               stage_name(stage));
        found = stage;
    }
    return found;
}

std::vector<Instance> tails(const std::vector<Instance>& stage, int index, const std::string& gate) {
    std::vector<Instance> result;
    for (const Instance& device : stage)
        if (is_mos(device.model) && device.nodes.size() == 4 && device.nodes[1] == gate &&
            drain_or_source(device, {tail_net(index)}))
            result.push_back(device);
    return result;
}

void require_tails(const std::vector<Instance>& stage, int index, const std::string& source) {
    for (const auto& [tail, gate] : {std::pair<std::string, std::string>{"band", "vbn"}, {"fine", "vbf"}})
        if (tails(stage, index, gate).empty())
            throw NetlistError(source + ": ring stage " + stage_name(index) + " of vco_core has no " + tail +
                               " tail, no MOS with its drain or source on " + tail_net(index) + " and its gate on " +
                               gate);
}

std::vector<CoreDevice> probes(const std::vector<Instance>& devices, const std::string& prefix) {
    std::vector<CoreDevice> result;
    for (const Instance& device : devices) result.push_back({prefix + device.name, device.model});
    return result;
}

// the flat core by the nets of each device. The order matters: the amplifier's input device on
// v_low is placed by its drain on vbp before the replica cells' rule on v_low.
void place_flat(CoreDevices& core, const std::vector<Instance>& devices, const std::string& source) {
    std::map<std::string, std::string> blocks;
    std::vector<std::vector<Instance>> stages(4);
    const std::set<std::string> amplifier = {"xamp_common", "xamp_mirror", "vbp"};
    const std::set<std::string> bias_lines = {"vbn", "vbf", "band_diode"};

    for (const Instance& device : devices) {
        const Kind kind = kind_of(device);
        std::string block;
        if (is_dummy(device, kind)) {
            block = "dummy";
        } else if (kind == Kind::mos) {
            if (const int stage = stage_of(device); stage != 0) {
                block = stage_name(stage);
                stages[stage].push_back(device);
            } else if (drain_or_source(device, amplifier)) {
                block = "xamp";
            } else if (drain_or_source(device, {"replica"})) {
                block = "xcell1";
            }
        } else if (device.model == "rhigh") {
            block = "xrf";
        } else if (device.model == "rppd" && std::set<std::string>{device.nodes[0], device.nodes[1]} ==
                                                 std::set<std::string>{"vbp", "zero"}) {
            block = "xrz";
        } else if (kind == Kind::capacitor &&
                   std::set<std::string>{device.nodes[0], device.nodes[1]} == std::set<std::string>{"zero", "vdd"}) {
            block = "xcc";
        }
        blocks[device.name] = block;
    }

    // the replica cells' own tails are on unnamed nets, so they are known by their gates
    for (const Instance& device : devices) {
        std::string& block = blocks[device.name];
        if (!block.empty() || !is_mos(device.model)) continue;
        const std::string& gate = device.nodes[1];
        if (gate == "v_low" || ((gate == "vbn" || gate == "vbf") && !drain_or_source(device, bias_lines)))
            block = "xcell1";
    }

    for (int stage = 1; stage <= 3; ++stage) require_tails(stages[stage], stage, source);
    core.band_tails = probes(tails(stages[1], 1, "vbn"), core.instance + ".");
    core.fine_tails = probes(tails(stages[1], 1, "vbf"), core.instance + ".");

    for (const Instance& device : devices) {
        const std::string& block = blocks[device.name];
        core.aliases[core.instance + "." + device.name] =
            core.instance + "." + (block.empty() ? "core" : block) + "." + device.name;
    }
}

// the ring stages of the schematic, each cell's nets named as the flat core names them
void place_hierarchy(CoreDevices& core, const std::vector<Instance>& devices,
                     const netlist::Netlist& cells) {
    const netlist::Subcircuit* cell = cells.find("vco_cell");
    if (cell == nullptr)
        throw NetlistError(cells.source + ": vco_core uses vco_cell, which the netlist does not define");
    const std::vector<Instance> inside = instances(cells, *cell);

    for (int index = 1; index <= 3; ++index) {
        const auto stage = std::find_if(devices.begin(), devices.end(), [&](const Instance& device) {
            return device.name == stage_name(index) && device.model == "vco_cell";
        });
        if (stage == devices.end()) throw NetlistError(cells.source + ": vco_core has no ring stage " + stage_name(index));
        if (stage->nodes.size() != cell->ports.size())
            throw NetlistError(stage->where + ": " + stage->name + " does not match the ports of vco_cell");

        std::vector<Instance> flattened;
        for (Instance device : inside) {
            if (!is_mos(device.model)) continue;
            for (std::string& net : device.nodes) {
                const auto& ports = cell->ports;
                const auto port = std::find(ports.begin(), ports.end(), net);
                net = port != ports.end() ? stage->nodes[static_cast<std::size_t>(port - ports.begin())]
                                          : stage->name + "_" + net;
            }
            flattened.push_back(device);
        }
        require_tails(flattened, index, cells.source);
        if (index == 1) {
            core.band_tails = probes(tails(flattened, 1, "vbn"), core.instance + "." + stage->name + ".");
            core.fine_tails = probes(tails(flattened, 1, "vbf"), core.instance + "." + stage->name + ".");
        }
    }
}

}  // namespace

std::string CoreDevices::schematic_path(const std::string& path) const {
    const std::string prefix = instance + ".";
    if (!flat || path.rfind(prefix, 0) != 0) return path;
    const std::size_t end = path.find('.', prefix.size());
    const std::string head = path.substr(0, end);
    const auto alias = aliases.find(head);
    if (alias != aliases.end()) return alias->second + (end == std::string::npos ? "" : path.substr(end));
    if (path[prefix.size()] == 'x') throw NetlistError("the extracted vco_core holds no device " + head);
    return path;
}

CoreDevices parse_core_devices(std::istream& in, const std::string& source, const std::string& instance) {
    netlist::Netlist cells;
    try {
        cells = netlist::parse_netlist(in, source);
    } catch (const netlist::NetlistError& error) {
        throw NetlistError(error.what());
    }
    const netlist::Subcircuit* core_cell = cells.find("vco_core");
    if (core_cell == nullptr) throw NetlistError(source + ": no vco_core subcircuit");
    const std::vector<Instance> devices = instances(cells, *core_cell);

    CoreDevices core;
    core.instance = instance;
    core.flat = std::none_of(devices.begin(), devices.end(),
                             [](const Instance& device) { return device.model == "vco_cell"; });
    if (core.flat)
        place_flat(core, devices, source);
    else
        place_hierarchy(core, devices, cells);
    return core;
}

CoreDevices read_core_devices(const std::string& path, const std::string& instance) {
    std::ifstream in(path);
    if (!in) throw NetlistError("cannot read the netlist " + path);
    return parse_core_devices(in, path, instance);
}

std::string mos_probe(const CoreDevice& device, const std::string& quantity) {
    return "@n." + device.path + ".n" + device.model + "[" + quantity + "]";
}

}  // namespace velring::spicerun
