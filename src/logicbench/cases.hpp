#pragma once

#include "plant.hpp"

#include <ostream>
#include <string>

namespace velring::logicbench {

// every count-th case from the index-th on, so that shards of the list can run side by side
struct Shard {
    int index = 0;
    int count = 1;
};

// runs every case of the shard whose name contains the filter, prints PASS or FAIL for each, and
// returns the number that failed, or -1 when no case ran
int run_cases(const PlantFactory& factory, const std::string& filter, std::ostream& out,
              const Shard& shard = Shard{});

}  // namespace velring::logicbench
