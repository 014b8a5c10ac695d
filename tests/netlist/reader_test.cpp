#include <sstream>

#include "check.hpp"
#include "netlist.hpp"

using namespace velring::netlist;

namespace {

std::string cases;

std::string path(const std::string& name) {
    return cases + "/" + name;
}

std::vector<Parameter> parameters(std::initializer_list<std::pair<const char*, const char*>> items) {
    std::vector<Parameter> result;
    for (const auto& [name, value] : items) result.push_back({name, value});
    return result;
}

// reading the case must fail with a NetlistError that names `reason`
void fails_with(const std::string& name, const std::string& reason) {
    ++check::checks;
    try {
        read_netlist(path(name));
        check::report(__FILE__, __LINE__, name + " did not fail");
    } catch (const NetlistError& error) {
        if (std::string(error.what()).find(reason) == std::string::npos)
            check::report(__FILE__, __LINE__, name + " failed for another reason: " + error.what());
    } catch (const std::exception& error) {
        check::report(__FILE__, __LINE__, name + " threw something other than NetlistError: " + error.what());
    }
}

void continued_lines() {
    const Netlist netlist = read_netlist(path("continued.spice"));
    CHECK(netlist.lines.size() == 13);
    CHECK(netlist.lines[1].text == "xm1 tail bias vss vss sg13_lv_nmos w=12u l=2u ng=1");
    CHECK(netlist.lines[1].number == 4);
    CHECK(netlist.lines[1].written == "XM1 tail Bias VSS VSS sg13_lv_nmos W = 12u l=2u ng=1 $ tail");
    CHECK(netlist.lines[2].text == "xm2 out in tail vss sg13_lv_nmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p");
    CHECK(netlist.subcircuits.size() == 2);

    const Subcircuit& stage = netlist.subcircuit("STAGE");
    CHECK((stage.ports == std::vector<std::string>{"in", "out", "bias", "vdd", "vss"}));
    CHECK(stage.parameters == parameters({{"gain", "2"}}));
    CHECK(stage.body.size() == 3);
    CHECK(stage.instances.size() == 2);
    CHECK(stage.first == 0 && stage.last == 4);

    const Instance& tail = stage.instances[0];
    CHECK(tail.name == "xm1");
    CHECK((tail.nodes == std::vector<std::string>{"tail", "bias", "vss", "vss"}));
    CHECK(tail.model == "sg13_lv_nmos");
    CHECK(tail.parameters == parameters({{"w", "12u"}, {"l", "2u"}, {"ng", "1"}}));
    CHECK(tail.where == path("continued.spice") + ":4");
    CHECK(tail.parameter("l") != nullptr && *tail.parameter("l") == "2u");
    CHECK(tail.parameter("ad") == nullptr);

    const Instance& input = stage.instances[1];
    CHECK((input.nodes == std::vector<std::string>{"out", "in", "tail", "vss"}));
    CHECK(input.parameters ==
          parameters({{"w", "4u"}, {"l", "0.13u"}, {"ng", "1"}, {"as", "1.36p"}, {"ad", "1.36p"}}));
    CHECK(input.line == 2);
}

void instances_of_cells() {
    const Netlist netlist = read_netlist(path("continued.spice"));
    const Subcircuit& top = netlist.subcircuit("top");
    CHECK((top.ports == std::vector<std::string>{"a", "b", "vdd", "vss"}));
    CHECK(top.instances.size() == 2);
    CHECK((top.instances[0].nodes == std::vector<std::string>{"a", "b", "bias", "vdd", "vss"}));
    CHECK(top.instances[0].model == "stage");
    CHECK(top.instances[0].parameters == parameters({{"gain", "3"}}));
    CHECK((top.instances[1].nodes == std::vector<std::string>{"b", "a", "bias", "vdd", "vss"}));
    CHECK(top.instances[1].model == "stage");
    CHECK(top.instances[1].parameters.empty());

    CHECK(netlist.instances.size() == 1);
    CHECK(netlist.instances[0].name == "xtop");
    CHECK((netlist.instances[0].nodes == std::vector<std::string>{"in", "out", "vdd", "0"}));
    CHECK(netlist.instances[0].model == "top");
    CHECK(netlist.find("middle") == nullptr);
    CHECK_THROWS_AS(netlist.subcircuit("middle"), NetlistError);

    const std::vector<Instance> tails = devices_on_gate(netlist.subcircuit("stage"), "SG13_LV_NMOS", "Bias");
    CHECK(tails.size() == 1 && tails[0].name == "xm1");
    CHECK(devices_on_gate(netlist.subcircuit("stage"), "sg13_lv_pmos", "bias").empty());
}

void comments_kept() {
    const Netlist netlist = read_netlist(path("continued.spice"), Comments::keep);
    CHECK(netlist.lines.size() == 18);
    CHECK(netlist.lines[0].text.empty());
    CHECK(netlist.lines[0].written == "* two cells with continuations, comments and upper case names");
    CHECK(netlist.subcircuit("stage").instances.size() == 2);
    CHECK(netlist.subcircuit("stage").instances[1].where == path("continued.spice") + ":6");
}

void repeated_cell() {
    const Netlist netlist = read_netlist(path("repeated.spice"));
    CHECK(netlist.subcircuits.size() == 3);
    CHECK(netlist.find("cell") == &netlist.subcircuits[0]);
    fails_with("defined_twice.spice", "subcircuit cell defined twice");
    fails_with("defined_twice.spice", "defined_twice.spice:4");
}

void garbled() {
    fails_with("unterminated.spice", ".subckt cell has no .ends");
    fails_with("stray_ends.spice", "stray_ends.spice:2: .ends with no .subckt open");
    fails_with("ends_other_name.spice", ".ends top closes cell");
    fails_with("nested.spice", ".subckt inside top");
    fails_with("short_instance.spice", "instance xm1 has too few fields");
    fails_with("short_element.spice", "element r1 has too few fields");
    fails_with("loose_field.spice", "cannot read the parameter pre_layout");
    fails_with("leading_plus.spice", "leading_plus.spice:2: continuation line before any line");
    fails_with("no_such_netlist.spice", "cannot read the netlist");

    std::istringstream empty_name(".subckt\n.ends\n");
    CHECK_THROWS_AS(parse_netlist(empty_name, "text"), NetlistError);
    std::istringstream empty_value(".subckt cell a b\nx1 a b cell w=\n.ends\n");
    CHECK_THROWS_AS(parse_netlist(empty_value, "text"), NetlistError);
}

void values() {
    CHECK_NEAR(spice_value("2.28p"), 2.28e-12, 1e-24);
    CHECK_NEAR(spice_value("12.38U"), 12.38e-6, 1e-18);
    CHECK_NEAR(spice_value("0.01105"), 0.01105, 1e-15);
    CHECK_NEAR(spice_value("2.48884n"), 2.48884e-9, 1e-21);
    CHECK_NEAR(spice_value("1.5e-3u"), 1.5e-9, 1e-21);
    CHECK_NEAR(spice_value("3meg"), 3e6, 1e-6);
    CHECK_NEAR(spice_value("3m"), 3e-3, 1e-15);
    CHECK_NEAR(spice_value("-4k"), -4e3, 1e-9);
    for (const char* text : {"", "p", "1q", "1e", "1 u", "1uf", "inf", "-inf", "nan", "0x10", "1p2"})
        CHECK_THROWS_AS(spice_value(text), NetlistError);
}

}  // namespace

int main(int argc, char** argv) {
    if (argc != 2) {
        std::cerr << "usage: netlist_reader_test <cases folder>\n";
        return 2;
    }
    cases = argv[1];

    return check::run("netlist_reader", {
                                            {"continued_lines", continued_lines},
                                            {"instances_of_cells", instances_of_cells},
                                            {"comments_kept", comments_kept},
                                            {"repeated_cell", repeated_cell},
                                            {"garbled", garbled},
                                            {"values", values},
                                        });
}
