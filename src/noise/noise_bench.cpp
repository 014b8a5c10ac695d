#include <cstdio>
#include <ctime>
#include <exception>
#include <iostream>
#include <string>

#include "jitter.hpp"
#include "parameter_file.hpp"
#include "parameters.hpp"
#include "spicerun.hpp"

using namespace velring;

int main(int argc, char** argv) {
    const std::string option = argc > 1 ? argv[1] : "";
    if (!((argc == 2 && option == "--nominal") || (argc == 3 && option == "--parameters"))) {
        std::cerr << "usage: noise_bench --nominal | --parameters FILE\n";
        return 2;
    }
    std::setvbuf(stdout, nullptr, _IOLBF, 0);
    try {
        const auto environment = spicerun::from_environment();
        const model::Parameters parameters =
            option == "--nominal" ? model::nominal_parameters() : model::read_parameters(argv[2]);
        model::validate(parameters);
        const auto point = noise::operating_point(parameters, 16, 50e6);
        const auto estimate = noise::estimate_jitter(environment, parameters, point.band, point.vctrl);
        std::cout << noise::report(estimate);
        noise::write_csv(environment.folder / "phase_noise.csv", estimate);
        std::printf("cpu_seconds = %.1f\n",
                    static_cast<double>(std::clock()) / CLOCKS_PER_SEC + spicerun::child_cpu_seconds());
        return 0;
    } catch (const std::exception& error) {
        std::cerr << "noise_bench: " << error.what() << "\n";
        return 1;
    }
}
