#pragma once

#include "plant.hpp"

#include <ostream>
#include <string>

namespace velring::logicbench {

// runs every case whose name contains the filter, prints PASS or FAIL for each, and returns the
// number that failed
int run_cases(const PlantFactory& factory, const std::string& filter, std::ostream& out);

}  // namespace velring::logicbench
