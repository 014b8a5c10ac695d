#pragma once

#include <stdexcept>
#include <string>
#include <vector>

namespace velring::loopbench {

struct StartStateError : std::runtime_error {
    using std::runtime_error::runtime_error;
};

// node names of every v(...) on the deck's .ic lines, in lower case
std::vector<std::string> start_nodes(const std::string& deck);

// throws unless the log's initial transient solution lists every start node and ngspice
// ignored none of them
void check_start_state(const std::string& deck, const std::string& log);

}  // namespace velring::loopbench
