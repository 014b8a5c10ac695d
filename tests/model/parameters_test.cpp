#include "../common/check.hpp"

#include "loop.hpp"
#include "parameters.hpp"

using namespace velring::model;

namespace {

void nominal_passes() {
    const Parameters parameters = nominal_parameters();
    validate(parameters);
    CHECK(parameters.bands.size() == 64);
    CHECK_NEAR(parameters.bands.front().frequency.front(), 330e6, 1.0);
    CHECK_NEAR(parameters.bands.back().frequency.back(), 1000e6, 1.0);
}

void empty_bands() {
    Parameters parameters = nominal_parameters();
    parameters.bands.clear();
    CHECK_THROWS_AS(validate(parameters), ParameterError);
    CHECK_THROWS_AS(Loop(parameters, Controls{}), ParameterError);
}

void control_voltage_not_rising() {
    Parameters parameters = nominal_parameters();
    std::swap(parameters.bands[5].vctrl[1], parameters.bands[5].vctrl[2]);
    CHECK_THROWS_AS(validate(parameters), ParameterError);

    parameters = nominal_parameters();
    parameters.bands[7].vctrl[3] = parameters.bands[7].vctrl[2];
    CHECK_THROWS_AS(validate(parameters), ParameterError);

    parameters = nominal_parameters();
    parameters.pump[0].vctrl = {0.85, 0.45, 0.65, 0.75, 0.55};
    CHECK_THROWS_AS(validate(parameters), ParameterError);
}

void negative_capacitance() {
    Parameters parameters = nominal_parameters();
    parameters.c2 = -1.36e-12;
    CHECK_THROWS_AS(validate(parameters), ParameterError);
    parameters = nominal_parameters();
    parameters.c1 = 0.0;
    CHECK_THROWS_AS(validate(parameters), ParameterError);
    parameters = nominal_parameters();
    parameters.resistance = std::nan("");
    CHECK_THROWS_AS(validate(parameters), ParameterError);
}

void garbled_columns() {
    Parameters parameters = nominal_parameters();
    parameters.bands[3].frequency.pop_back();
    CHECK_THROWS_AS(validate(parameters), ParameterError);

    parameters = nominal_parameters();
    parameters.bands[3].frequency[2] = -1.0;
    CHECK_THROWS_AS(validate(parameters), ParameterError);

    parameters = nominal_parameters();
    std::swap(parameters.bands[3], parameters.bands[4]);
    CHECK_THROWS_AS(validate(parameters), ParameterError);

    parameters = nominal_parameters();
    parameters.pump.clear();
    CHECK_THROWS_AS(validate(parameters), ParameterError);

    parameters = nominal_parameters();
    parameters.pump[1].down[0] = -5e-6;
    CHECK_THROWS_AS(validate(parameters), ParameterError);

    parameters = nominal_parameters();
    parameters.replica_lag = -1e-9;
    CHECK_THROWS_AS(validate(parameters), ParameterError);

    parameters = nominal_parameters();
    parameters.reset_width = std::nan("");
    CHECK_THROWS_AS(validate(parameters), ParameterError);
}

}  // namespace

int main() {
    return check::run("model_parameters", {{"nominal_passes", nominal_passes},
                                           {"empty_bands", empty_bands},
                                           {"control_voltage_not_rising", control_voltage_not_rising},
                                           {"negative_capacitance", negative_capacitance},
                                           {"garbled_columns", garbled_columns}});
}
