#pragma once

#include <istream>
#include <map>
#include <string>
#include <vector>

#include "spicerun.hpp"

namespace velring::spicerun {

struct NetlistError : RunError {
    using RunError::RunError;
};

// a kit MOS of the core as a bench instantiates it
struct CoreDevice {
    std::string path;    // xcore.x1.xm9, or xcore.x17 in an extracted core
    std::string model;   // sg13_lv_nmos
};

// the vco core of the netlist that signoff hands a bench, either the schematic's hierarchy or the
// flat extracted core whose devices are renumbered one finger each
struct CoreDevices {
    std::string instance;
    bool flat = false;

    // flat instance path to one under the schematic block that the device belongs to
    // (xcore.x17 to xcore.x1.x17); empty for the hierarchical core
    std::map<std::string, std::string> aliases;

    // every finger of the first stage's band tail (gate vbn) and fine tail (gate vbf)
    std::vector<CoreDevice> band_tails;
    std::vector<CoreDevice> fine_tails;

    // a device path of a run with its flat instance renamed by the aliases; a flat instance that
    // the netlist does not hold fails
    std::string schematic_path(const std::string& path) const;
};

// the vco_core subcircuit of a netlist, instantiated as `instance` in the bench decks
CoreDevices parse_core_devices(std::istream& in, const std::string& source,
                               const std::string& instance = "xcore");
CoreDevices read_core_devices(const std::string& path, const std::string& instance = "xcore");

// ngspice vector of one operating-point quantity of a kit MOS, @n.xcore.x1.xm9.nsg13_lv_nmos[ids]
std::string mos_probe(const CoreDevice& device, const std::string& quantity);

}  // namespace velring::spicerun
