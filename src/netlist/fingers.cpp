#include "fingers.hpp"

#include <algorithm>
#include <cstdio>
#include <map>
#include <set>
#include <tuple>

namespace velring::netlist {

namespace {

using Key = std::tuple<std::string, std::string, std::string, std::string, std::string, std::string, std::string>;

const std::set<std::string> summed_or_counted = {"ng", "m", "ad", "as", "pd", "ps"};

bool is_kit_mos(const Instance& instance) {
    return instance.model == "sg13_lv_nmos" || instance.model == "sg13_lv_pmos";
}

const std::string& required(const Instance& finger, const std::string& name) {
    const std::string* value = finger.parameter(name);
    if (value == nullptr) throw NetlistError(finger.where + ": no " + name + " on " + finger.name);
    return *value;
}

void require_one_finger(const Instance& finger) {
    for (const char* name : {"ng", "m"})
        if (const std::string* value = finger.parameter(name); value && spice_value(*value) != 1.0)
            throw NetlistError(finger.where + ": " + name + "=" + *value + " on " + finger.name +
                               ", where one finger was expected");
}

std::string format(const char* pattern, double value) {
    char text[64];
    std::snprintf(text, sizeof text, pattern, value);
    return text;
}

std::string device_line(const MergedDevice& device, std::size_t index) {
    std::string rest;
    for (const Parameter& parameter : device.parameters)
        rest += (rest.empty() ? "" : " ") + parameter.name + "=" + parameter.value;

    const double copies = device.copies;
    return "XM" + std::to_string(index) + " " + device.drain + " " + device.gate + " " + device.source + " " +
           device.bulk + " " + device.model + " " + rest + " m=" + std::to_string(device.copies) +
           format(" ad=%.6gp", device.ad / copies * 1e12) + format(" as=%.6gp", device.as / copies * 1e12) +
           format(" pd=%.6gu", device.pd / copies * 1e6) + format(" ps=%.6gu", device.ps / copies * 1e6);
}

}  // namespace

std::vector<MergedDevice> merge_fingers(const Subcircuit& circuit) {
    std::map<Key, std::size_t> known;
    std::vector<MergedDevice> devices;

    for (const Instance& finger : circuit.instances) {
        if (!is_kit_mos(finger)) continue;
        if (finger.nodes.size() != 4)
            throw NetlistError(finger.where + ": " + finger.name + " has " + std::to_string(finger.nodes.size()) +
                               " terminals, a " + finger.model + " has 4");
        for (const char* name : {"w", "l", "ad", "as", "pd", "ps"}) required(finger, name);
        require_one_finger(finger);

        const std::string& drain = finger.nodes[0];
        const std::string& source = finger.nodes[2];
        const Key key{finger.model, finger.nodes[1], finger.nodes[3], required(finger, "w"), required(finger, "l"),
                      std::min(drain, source), std::max(drain, source)};

        auto [entry, added] = known.emplace(key, devices.size());
        if (added) {
            MergedDevice device;
            device.drain = drain;
            device.gate = finger.nodes[1];
            device.source = source;
            device.bulk = finger.nodes[3];
            device.model = finger.model;
            for (const Parameter& parameter : finger.parameters)
                if (!summed_or_counted.count(parameter.name)) device.parameters.push_back(parameter);
            devices.push_back(device);
        }

        // a finger drawn the other way round brings its drain junction to the source side
        MergedDevice& device = devices[entry->second];
        const bool flipped = drain != device.drain;
        device.copies += 1;
        device.lines.push_back(finger.line);
        (flipped ? device.as : device.ad) += spice_value(required(finger, "ad"));
        (flipped ? device.ad : device.as) += spice_value(required(finger, "as"));
        (flipped ? device.ps : device.pd) += spice_value(required(finger, "pd"));
        (flipped ? device.pd : device.ps) += spice_value(required(finger, "ps"));
    }
    return devices;
}

MergedNetlist merged_netlist(const Netlist& netlist) {
    if (netlist.subcircuits.empty()) throw NetlistError(netlist.source + " holds no subcircuit");

    std::set<std::size_t> fingers;
    std::map<std::size_t, std::vector<std::string>> ahead_of_ends;
    MergedNetlist merged;
    for (const Subcircuit& circuit : netlist.subcircuits) {
        const std::vector<MergedDevice> devices = merge_fingers(circuit);
        std::vector<std::string>& lines = ahead_of_ends[circuit.last];
        for (std::size_t index = 0; index < devices.size(); ++index) {
            lines.push_back(device_line(devices[index], index));
            fingers.insert(devices[index].lines.begin(), devices[index].lines.end());
            merged.fingers += devices[index].copies;
        }
        merged.devices += static_cast<int>(devices.size());
    }

    merged.text = "* parallel fingers merged by merge_fingers from " + netlist.source + "\n";
    for (std::size_t index = 0; index < netlist.lines.size(); ++index) {
        if (fingers.count(index)) continue;
        if (const auto ends = ahead_of_ends.find(index); ends != ahead_of_ends.end())
            for (const std::string& line : ends->second) merged.text += line + "\n";
        merged.text += netlist.lines[index].written + "\n";
    }
    return merged;
}

}  // namespace velring::netlist
