#pragma once

#include <stdexcept>
#include <string>
#include <vector>

namespace velring::tables {

struct RunError : std::runtime_error {
    using std::runtime_error::runtime_error;
};

struct Corner {
    std::string name;
    std::string mos;
    std::string res;
    std::string cap;
    std::string hbt;
    std::string dio;
    double temp;
    double vdd;
};

const Corner& find_corner(const std::string& name);

std::string format_number(double value);

std::string pdk_root_from_environment();
std::string model_header(const Corner& corner, const std::string& pdk_root);
// w=... l=... ng=1 with drain and source junctions for one finger
std::string mos_parameters(double width_um, double length_um);

}  // namespace velring::tables
