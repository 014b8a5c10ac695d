#include "noise_table.hpp"

#include <algorithm>
#include <charconv>
#include <cmath>
#include <fstream>
#include <set>
#include <sstream>

#include "phase_noise.hpp"

namespace velring::noise {

namespace {

std::vector<std::string> split(const std::string& line) {
    std::istringstream stream(line);
    std::vector<std::string> fields;
    std::string field;
    while (stream >> field) fields.push_back(field);
    return fields;
}

bool parse_number(const std::string& text, double& number) {
    const char* first = text.data();
    const char* last = first + text.size();
    if (last - first > 1 && first[0] == '+') ++first;
    const auto [end, status] = std::from_chars(first, last, number);
    return status == std::errc() && end == last && std::isfinite(number);
}

// instance path of a device column: onoise_n.xcore.x1.xm1.nsg13_lv_nmos gives xcore.x1.xm1
std::string instance_path(const std::string& device) {
    std::string path = device;
    const auto dot = path.find('.');
    if (dot != std::string::npos && dot <= 2) path = path.substr(dot + 1);
    return path;
}

const std::string& group_of(const std::string& path, const std::vector<std::pair<std::string, std::string>>& groups,
                            const std::string& other) {
    for (const auto& [name, prefix] : groups)
        if (path.rfind(prefix, 0) == 0) return name;
    return other;
}

}  // namespace

const std::vector<double>& NoiseTable::column(const std::string& name) const {
    const auto found = std::find(names.begin(), names.end(), name);
    if (found == names.end()) throw NoiseError("noise table: no column " + name);
    return columns.at(static_cast<std::size_t>(found - names.begin()));
}

NoiseTable read_noise_table(const std::string& path) {
    std::ifstream in(path);
    if (!in) throw NoiseError("noise table: cannot read " + path);
    NoiseTable table;
    std::string line;
    std::size_t number = 0;
    while (std::getline(in, line)) {
        ++number;
        const auto fields = split(line);
        if (fields.empty()) continue;
        const std::string where = path + ":" + std::to_string(number);
        if (table.names.empty()) {
            if (fields.front() != "frequency") throw NoiseError(where + ": expected a header starting with frequency");
            // the kit's resistor reports components with spaces in their names, so a word that
            // starts no vector continues the name before it
            const auto noise_vector = [](const std::string& name) {
                return name.rfind("onoise_", 0) == 0 || name.rfind("inoise_", 0) == 0;
            };
            for (const std::string& field : fields) {
                if (!table.names.empty() && noise_vector(table.names.back()) && !noise_vector(field) &&
                    field != "frequency")
                    table.names.back() += " " + field;
                else
                    table.names.push_back(field);
            }
            table.columns.resize(table.names.size());
            continue;
        }
        if (fields.size() != table.names.size())
            throw NoiseError(where + ": " + std::to_string(fields.size()) + " fields, header has " +
                             std::to_string(table.names.size()));
        for (std::size_t k = 0; k < fields.size(); ++k) {
            double value = 0.0;
            if (!parse_number(fields[k], value)) throw NoiseError(where + ": " + fields[k] + " is not a number");
            table.columns[k].push_back(value);
        }
        const auto& axis = table.columns.front();
        if (axis.size() > 1 && !(axis.back() > axis[axis.size() - 2]))
            throw NoiseError(where + ": frequency does not rise");
        if (axis.back() <= 0.0) throw NoiseError(where + ": frequency not positive");
    }
    if (table.names.empty() || table.columns.front().size() < 2) throw NoiseError(path + ": fewer than two rows");
    return table;
}

std::map<std::string, std::vector<double>> device_densities(const NoiseTable& table) {
    const std::string prefix = "onoise_";
    std::set<std::string> candidates;
    for (const std::string& name : table.names)
        if (name.rfind(prefix, 0) == 0 && name != "onoise_spectrum") candidates.insert(name);

    std::map<std::string, std::vector<double>> devices;
    for (const std::string& name : candidates) {
        // a component is a device's name with a suffix
        bool component = false;
        for (std::size_t cut = name.find('_', prefix.size()); cut != std::string::npos; cut = name.find('_', cut + 1)) {
            if (candidates.count(name.substr(0, cut)) != 0) {
                component = true;
                break;
            }
        }
        if (component) continue;
        std::vector<double> squared;
        for (double density : table.column(name)) squared.push_back(density * density);
        devices[instance_path(name.substr(prefix.size()))] = squared;
    }
    if (devices.empty()) throw NoiseError("noise table: no device columns");
    return devices;
}

std::map<std::string, std::vector<double>> device_densities(const NoiseTable& table,
                                                            const spicerun::CoreDevices& core) {
    std::map<std::string, std::vector<double>> devices;
    for (auto& [path, density] : device_densities(table)) {
        const std::string renamed = core.schematic_path(path);
        if (!devices.emplace(renamed, std::move(density)).second)
            throw NoiseError("noise table: two columns give the device " + renamed);
    }
    return devices;
}

std::map<std::string, std::vector<double>> group_densities(
    const std::map<std::string, std::vector<double>>& devices,
    const std::vector<std::pair<std::string, std::string>>& groups, const std::string& other) {
    std::map<std::string, std::vector<double>> sums;
    const std::size_t rows = devices.empty() ? 0 : devices.begin()->second.size();
    for (const auto& [group, prefix] : groups) sums[group].assign(rows, 0.0);
    sums[other].assign(rows, 0.0);
    for (const auto& [path, density] : devices) {
        auto& sum = sums[group_of(path, groups, other)];
        for (std::size_t k = 0; k < rows; ++k) sum[k] += density[k];
    }
    return sums;
}

std::map<std::string, int> group_counts(const std::map<std::string, std::vector<double>>& devices,
                                        const std::vector<std::pair<std::string, std::string>>& groups,
                                        const std::string& other) {
    std::map<std::string, int> counts;
    for (const auto& [group, prefix] : groups) counts[group] = 0;
    counts[other] = 0;
    for (const auto& [path, density] : devices) ++counts[group_of(path, groups, other)];
    return counts;
}

void require_devices(const std::map<std::string, int>& counts) {
    for (const auto& [group, count] : counts)
        if (count == 0) throw NoiseError("no device of the netlist falls in the group " + group);
}

}  // namespace velring::noise
