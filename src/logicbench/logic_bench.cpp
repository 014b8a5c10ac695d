#include "cases.hpp"
#include "model_plant.hpp"

#include <exception>
#include <iostream>
#include <string>

int main(int argc, char** argv)
{
    using namespace velring::logicbench;
    const std::string filter = argc > 1 ? argv[1] : "";
    try {
        const int failures = run_cases(make_model_plant, filter, std::cout);
        if (failures < 0) {
            std::cerr << "logic_bench: no case matches '" << filter << "'\n";
            return 1;
        }
        std::cout << "failures = " << failures << std::endl;
    } catch (const std::exception& error) {
        std::cerr << "logic_bench: " << error.what() << "\n";
        return 1;
    }
    return 0;
}
