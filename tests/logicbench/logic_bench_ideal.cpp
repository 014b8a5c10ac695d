#include "cases.hpp"
#include "ideal_plant.hpp"

#include <exception>
#include <iostream>
#include <stdexcept>
#include <string>

// logic_bench_ideal [filter] [index/count]
int main(int argc, char** argv)
{
    using namespace velring::logicbench;
    const std::string filter = argc > 1 ? argv[1] : "";
    try {
        Shard shard;
        if (argc > 2) {
            const std::string text = argv[2];
            std::size_t slash = text.find('/');
            std::size_t used = 0;
            if (slash == std::string::npos) {
                throw std::invalid_argument("shard '" + text + "' is not index/count");
            }
            shard.index = std::stoi(text.substr(0, slash), &used);
            if (used != slash) {
                throw std::invalid_argument("shard '" + text + "' is not index/count");
            }
            shard.count = std::stoi(text.substr(slash + 1), &used);
            if (used != text.size() - slash - 1) {
                throw std::invalid_argument("shard '" + text + "' is not index/count");
            }
        }
        const int failures = run_cases(make_ideal_plant, filter, std::cout, shard);
        if (failures < 0) {
            std::cerr << "logic_bench_ideal: no case matches '" << filter << "'\n";
            return 1;
        }
        std::cout << "failures = " << failures << std::endl;
    } catch (const std::exception& error) {
        std::cerr << "logic_bench_ideal: " << error.what() << "\n";
        return 1;
    }
    return 0;
}
