#pragma once

#include <map>
#include <string>
#include <vector>

#include "core_devices.hpp"

namespace velring::noise {

// a wrdata file of an ngspice noise plot; names may repeat, since the kit's models report some
// components twice
struct NoiseTable {
    std::vector<std::string> names;
    std::vector<std::vector<double>> columns;

    const std::vector<double>& frequency() const { return columns.front(); }
    // first column of that name
    const std::vector<double>& column(const std::string& name) const;
};

NoiseTable read_noise_table(const std::string& path);

// squared output density, V^2/Hz, of every device: the columns onoise_<device> whose name no
// other column extends by a component suffix
std::map<std::string, std::vector<double>> device_densities(const NoiseTable& table);

// the same under the schematic's instance paths, so that the prefixes below group the renumbered
// devices of an extracted core by the block each came from
std::map<std::string, std::vector<double>> device_densities(const NoiseTable& table,
                                                            const spicerun::CoreDevices& core);

// devices summed by the first prefix of `groups` that their instance path starts with; the rest
// go to `other`
std::map<std::string, std::vector<double>> group_densities(
    const std::map<std::string, std::vector<double>>& devices,
    const std::vector<std::pair<std::string, std::string>>& groups, const std::string& other);

// how many devices each group of `groups` and `other` takes, by the same rule
std::map<std::string, int> group_counts(const std::map<std::string, std::vector<double>>& devices,
                                        const std::vector<std::pair<std::string, std::string>>& groups,
                                        const std::string& other);

// fails when a group takes no device
void require_devices(const std::map<std::string, int>& counts);

}  // namespace velring::noise
