#include <map>

#include "check.hpp"
#include "core_devices.hpp"

using namespace velring::spicerun;

namespace {

std::string cases;

std::string path(const std::string& name) {
    return cases + "/" + name;
}

std::vector<std::string> paths(const std::vector<CoreDevice>& devices) {
    std::vector<std::string> result;
    for (const CoreDevice& device : devices) result.push_back(device.path);
    return result;
}

// the netlist must fail with a NetlistError that names `reason`
void fails_with(const std::string& name, const std::string& reason) {
    ++check::checks;
    try {
        read_core_devices(path(name));
        check::report(__FILE__, __LINE__, name + " did not fail");
    } catch (const NetlistError& error) {
        if (std::string(error.what()).find(reason) == std::string::npos)
            check::report(__FILE__, __LINE__, name + " failed for another reason: " + error.what());
    } catch (const std::exception& error) {
        check::report(__FILE__, __LINE__, name + " threw something other than NetlistError: " + error.what());
    }
}

void flat_groups() {
    const CoreDevices core = read_core_devices(path("core_flat.spice"));
    CHECK(core.flat);
    CHECK(core.instance == "xcore");

    const std::map<std::string, std::string> expected = {
        {"xcore.x1", "xcore.x1.x1"},         {"xcore.x12", "xcore.x1.x12"},     {"xcore.x5", "xcore.x1.x5"},
        {"xcore.x3", "xcore.x1.x3"},         {"xcore.x4", "xcore.x1.x4"},       {"xcore.x6", "xcore.x2.x6"},
        {"xcore.x7", "xcore.x2.x7"},         {"xcore.x8", "xcore.x2.x8"},       {"xcore.x9", "xcore.x3.x9"},
        {"xcore.x10", "xcore.x3.x10"},       {"xcore.x11", "xcore.x3.x11"},     {"xcore.x20", "xcore.xamp.x20"},
        {"xcore.x21", "xcore.xamp.x21"},     {"xcore.x22", "xcore.xamp.x22"},   {"xcore.x30", "xcore.xcell1.x30"},
        {"xcore.x31", "xcore.xcell1.x31"},   {"xcore.x32", "xcore.xcell1.x32"}, {"xcore.x33", "xcore.xcell1.x33"},
        {"xcore.x34", "xcore.xcell1.x34"},   {"xcore.x2", "xcore.core.x2"},     {"xcore.x40", "xcore.core.x40"},
        {"xcore.x41", "xcore.core.x41"},     {"xcore.x42", "xcore.core.x42"},   {"xcore.x43", "xcore.core.x43"},
        {"xcore.x50", "xcore.xrf.x50"},      {"xcore.x51", "xcore.xrf.x51"},    {"xcore.x52", "xcore.xrz.x52"},
        {"xcore.x53", "xcore.core.x53"},     {"xcore.x54", "xcore.xcc.x54"},    {"xcore.x60", "xcore.dummy.x60"},
        {"xcore.x61", "xcore.dummy.x61"},
    };
    CHECK(core.aliases.size() == expected.size());
    for (const auto& [flat, alias] : expected)
        if (core.aliases.count(flat) == 0 || core.aliases.at(flat) != alias)
            check::report(__FILE__, __LINE__, flat + " is not placed as " + alias);
}

void flat_tails() {
    const CoreDevices core = read_core_devices(path("core_flat.spice"));

    // the band tail's second finger has its source on x1_tail
    CHECK((paths(core.band_tails) == std::vector<std::string>{"xcore.x1", "xcore.x12"}));
    CHECK((paths(core.fine_tails) == std::vector<std::string>{"xcore.x5"}));
    CHECK(core.band_tails.front().model == "sg13_lv_nmos");
    CHECK(mos_probe(core.band_tails.back(), "ids") == "@n.xcore.x12.nsg13_lv_nmos[ids]");
    CHECK(mos_probe(core.fine_tails.front(), "vdss") == "@n.xcore.x5.nsg13_lv_nmos[vdss]");

    const CoreDevices other = read_core_devices(path("core_flat.spice"), "xvco");
    CHECK((paths(other.band_tails) == std::vector<std::string>{"xvco.x1", "xvco.x12"}));
    CHECK(other.aliases.at("xvco.x9") == "xvco.x3.x9");
}

void flat_paths() {
    const CoreDevices core = read_core_devices(path("core_flat.spice"));

    // x2 is a band path device, so its flat name must not read as the second ring stage
    CHECK(core.schematic_path("xcore.x2.nsg13_lv_pmos") == "xcore.core.x2.nsg13_lv_pmos");
    CHECK(core.schematic_path("xcore.x12.nsg13_lv_nmos") == "xcore.x1.x12.nsg13_lv_nmos");
    CHECK(core.schematic_path("xcore.x50.nr1_body") == "xcore.xrf.x50.nr1_body");
    CHECK(core.schematic_path("xcore.x22") == "xcore.xamp.x22");
    CHECK(core.schematic_path("xcore.rfloat0") == "xcore.rfloat0");
    CHECK(core.schematic_path("xswing.xm1.nsg13_lv_nmos") == "xswing.xm1.nsg13_lv_nmos");
    CHECK(core.schematic_path("xcore1.x2.nsg13_lv_pmos") == "xcore1.x2.nsg13_lv_pmos");
    CHECK_THROWS(core.schematic_path("xcore.x99.nsg13_lv_nmos"));
}

void hierarchy() {
    const CoreDevices core = read_core_devices(path("core_hierarchy.spice"));
    CHECK(!core.flat);
    CHECK(core.aliases.empty());
    CHECK((paths(core.band_tails) == std::vector<std::string>{"xcore.x1.xm9"}));
    CHECK((paths(core.fine_tails) == std::vector<std::string>{"xcore.x1.xm10"}));
    CHECK(mos_probe(core.band_tails.front(), "ids") == "@n.xcore.x1.xm9.nsg13_lv_nmos[ids]");
    CHECK(mos_probe(core.fine_tails.front(), "vds") == "@n.xcore.x1.xm10.nsg13_lv_nmos[vds]");
    CHECK(core.schematic_path("xcore.x2.xm1.nsg13_lv_nmos") == "xcore.x2.xm1.nsg13_lv_nmos");
    CHECK(core.schematic_path("xcore.x17.nsg13_lv_nmos") == "xcore.x17.nsg13_lv_nmos");

    // signoff writes a schematic cell again after its parent
    const CoreDevices repeated = read_core_devices(path("core_hierarchy_repeated.spice"));
    CHECK((paths(repeated.band_tails) == std::vector<std::string>{"xcore.x1.xm9"}));
    CHECK((paths(repeated.fine_tails) == std::vector<std::string>{"xcore.x1.xm10"}));
}

void missing_or_garbled() {
    fails_with("core_missing.spice", "no vco_core subcircuit");
    fails_with("core_no_fine_tail.spice", "ring stage x2 of vco_core has no fine tail");
    fails_with("core_two_stages.spice", "joins ring stages x1 and x2");
    fails_with("core_no_cell.spice", "does not define");
    fails_with("core_cell_differs.spice", "subcircuit vco_cell defined twice");
    fails_with("core_no_ends.spice", "has no .ends");
    fails_with("core_leading_plus.spice", "continuation");
    fails_with("core_three_terminals.spice", "has 3 terminals");
    fails_with("core_no_model.spice", "no nodes or no model");
    fails_with("core_unknown_model.spice", "dantenna");
    fails_with("no_such_netlist.spice", "cannot read");
}

void marks() {
    const std::string deck = "title\nsave {{probes}}\nlet a = {{sum}}\nlet b = {{sum}}\n";
    CHECK(fill_marks(deck, {{"probes", "x y"}, {"sum", "1 + 2"}}) ==
          "title\nsave x y\nlet a = 1 + 2\nlet b = 1 + 2\n");
    CHECK(fill_marks("line\n", {}) == "line\n");
    CHECK_THROWS(fill_marks(deck, {{"probes", "x"}}));
    CHECK_THROWS(fill_marks(deck, {{"probes", "x"}, {"sum", "1"}, {"other", "2"}}));
}

}  // namespace

int main(int argc, char** argv) {
    if (argc != 2) {
        std::cerr << "usage: spicerun_core_devices_test <cases folder>\n";
        return 2;
    }
    cases = argv[1];

    return check::run("spicerun_core_devices", {
                                                   {"flat_groups", flat_groups},
                                                   {"flat_tails", flat_tails},
                                                   {"flat_paths", flat_paths},
                                                   {"hierarchy", hierarchy},
                                                   {"missing_or_garbled", missing_or_garbled},
                                                   {"marks", marks},
                                               });
}
