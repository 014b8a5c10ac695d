#include "spice.hpp"

#include <cstdio>
#include <cstdlib>
#include <fstream>

namespace velring::tables {


namespace {

const std::vector<Corner>& corners() {
    static const std::vector<Corner> table = {
        {"tt", "mos_tt", "res_typ", "cap_typ", "hbt_typ", "dio_tt", 27.0, 1.2},
        {"ss_hot", "mos_ss", "res_wcs", "cap_wcs", "hbt_wcs", "dio_ss", 125.0, 1.14},
        {"ff_cold", "mos_ff", "res_bcs", "cap_bcs", "hbt_bcs", "dio_ff", -40.0, 1.26},
    };
    return table;
}

}  // namespace

const Corner& find_corner(const std::string& name) {
    for (const Corner& corner : corners())
        if (corner.name == name) return corner;
    throw std::invalid_argument("unknown corner '" + name + "' (tt, ss_hot, ff_cold)");
}

std::string format_number(double value) {
    char text[32];
    std::snprintf(text, sizeof text, "%.6g", value);
    return text;
}

std::string pdk_root_from_environment() {
    const char* root = std::getenv("PDK_ROOT");
    if (root == nullptr || *root == '\0') throw RunError("PDK_ROOT is not set");
    return root;
}

std::string model_header(const Corner& corner, const std::string& pdk_root) {
    const std::string models = pdk_root + "/ihp-sg13g2/libs.tech/ngspice/models/";
    std::string text = "* " + corner.name + "\n";
    text += ".lib " + models + "cornerMOSlv.lib " + corner.mos + "\n";
    text += ".lib " + models + "cornerMOShv.lib " + corner.mos + "\n";
    text += ".lib " + models + "cornerRES.lib " + corner.res + "\n";
    text += ".lib " + models + "cornerCAP.lib " + corner.cap + "\n";
    text += ".lib " + models + "cornerHBT.lib " + corner.hbt + "\n";
    text += ".lib " + models + "cornerDIO.lib " + corner.dio + "\n";
    text += ".option seed=1\n";
    text += ".temp " + format_number(corner.temp) + "\n";
    text += ".param vdd=" + format_number(corner.vdd) + "\n";
    return text;
}

std::string mos_parameters(double width_um, double length_um) {
    const double junction = 0.34;
    const std::string area = format_number(width_um * junction) + "p";
    const std::string perimeter = format_number(2.0 * (width_um + junction)) + "u";
    return "w=" + format_number(width_um) + "u l=" + format_number(length_um) +
           "u ng=1 as=" + area + " ad=" + area + " ps=" + perimeter + " pd=" + perimeter;
}

}  // namespace velring::tables
