#include <fstream>
#include <sstream>

#include "check.hpp"
#include "fingers.hpp"

using namespace velring::netlist;

namespace {

std::string cases;

std::string path(const std::string& name) {
    return cases + "/" + name;
}

std::vector<MergedDevice> merged(const std::string& name) {
    return merge_fingers(read_netlist(path(name)).subcircuit("pair"));
}

// the device as seen from drain `drain`, so a merge that kept the other orientation compares equal
MergedDevice from_drain(MergedDevice device, const std::string& drain) {
    if (device.drain != drain) {
        std::swap(device.drain, device.source);
        std::swap(device.ad, device.as);
        std::swap(device.pd, device.ps);
    }
    return device;
}

void check_device(const MergedDevice& device, const std::string& gate, const std::string& width, int copies,
                  double ad, double as, double pd, double ps) {
    const MergedDevice seen = from_drain(device, "d");
    CHECK(seen.drain == "d" && seen.source == "s" && seen.bulk == "vss");
    CHECK(seen.gate == gate);
    CHECK(seen.model == "sg13_lv_nmos");
    CHECK(seen.copies == copies);
    CHECK((seen.parameters == std::vector<Parameter>{{"w", width}, {"l", "0.13u"}, {"pre_layout", "0"}}));
    CHECK_NEAR(seen.ad, ad, 1e-6 * ad);
    CHECK_NEAR(seen.as, as, 1e-6 * as);
    CHECK_NEAR(seen.pd, pd, 1e-6 * pd);
    CHECK_NEAR(seen.ps, ps, 1e-6 * ps);
}

// x1 and x5 are drawn source first, so their ad goes to the merged device's as
void sums() {
    const std::vector<MergedDevice> devices = merged("fingers.spice");
    CHECK(devices.size() == 3);
    if (devices.size() != 3) return;
    check_device(devices[0], "g", "2u", 3, 121e-12, 212e-12, 343e-6, 434e-6);
    check_device(devices[1], "g2", "2u", 2, 65e-12, 56e-12, 87e-6, 78e-6);
    check_device(devices[2], "g", "4u", 1, 1e-12, 2e-12, 3e-6, 4e-6);
    CHECK((devices[0].lines == std::vector<std::size_t>{1, 2, 5}));
}

void any_order() {
    const std::vector<MergedDevice> devices = merged("fingers_reordered.spice");
    CHECK(devices.size() == 3);
    if (devices.size() != 3) return;
    CHECK(devices[0].drain == "s" && devices[0].gate == "g2");
    check_device(devices[0], "g2", "2u", 2, 65e-12, 56e-12, 87e-6, 78e-6);
    check_device(devices[1], "g", "2u", 3, 121e-12, 212e-12, 343e-6, 434e-6);
    check_device(devices[2], "g", "4u", 1, 1e-12, 2e-12, 3e-6, 4e-6);
}

void merged_text() {
    const MergedNetlist result = merged_netlist(read_netlist(path("fingers.spice"), Comments::keep));
    CHECK(result.fingers == 6);
    CHECK(result.devices == 3);

    std::ifstream in(path("fingers_merged.spice"));
    std::ostringstream expected;
    expected << in.rdbuf();
    CHECK(!expected.str().empty());
    CHECK(result.text == "* parallel fingers merged by merge_fingers from " + path("fingers.spice") + "\n" +
                             expected.str());

    // the merged netlist reads back to one device per group
    std::istringstream text(result.text);
    const Netlist again = parse_netlist(text, "merged");
    const Subcircuit& pair = again.subcircuit("pair");
    CHECK(pair.instances.size() == 4);
    CHECK(pair.instances[1].name == "xm0" && *pair.instances[1].parameter("m") == "3");

    // a merged device is no longer one finger, so merging twice fails
    CHECK_THROWS_AS(merge_fingers(pair), NetlistError);
}

void refused() {
    for (const char* name : {"fingers_ng.spice", "fingers_m.spice", "fingers_no_ad.spice", "fingers_bad_value.spice"})
        CHECK_THROWS_AS(merged(name), NetlistError);
    CHECK_THROWS_AS(merged_netlist(read_netlist(path("no_subcircuit.spice"), Comments::keep)), NetlistError);
    CHECK_THROWS_AS(merged_netlist(read_netlist(path("no_such_netlist.spice"), Comments::keep)), NetlistError);
}

}  // namespace

int main(int argc, char** argv) {
    if (argc != 2) {
        std::cerr << "usage: netlist_fingers_test <cases folder>\n";
        return 2;
    }
    cases = argv[1];

    return check::run("netlist_fingers", {
                                             {"sums", sums},
                                             {"any_order", any_order},
                                             {"merged_text", merged_text},
                                             {"refused", refused},
                                         });
}
