#pragma once

#include "plant.hpp"

#include <stdexcept>
#include <vector>

namespace velring::logicbench {

// the band whose frequency at v_mid lies nearest N x 50 MHz, then its neighbour on the other
// side when the two distances differ by less than two counts of the 256-cycle window (a count
// is N x 50 MHz / 256); throws std::invalid_argument on a table that is not usable
std::vector<int> expected_bands(const OscillatorSetup& setup, int n_code);

// the first reference rising edge at or after `from`, on the grid of one period
double first_edge_from(double from, double period);

}  // namespace velring::logicbench
