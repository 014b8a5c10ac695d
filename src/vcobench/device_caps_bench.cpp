#include <cstdio>
#include <exception>
#include <fstream>

#include "device_caps.hpp"
#include "spicerun.hpp"

namespace fs = std::filesystem;
namespace netlist = velring::netlist;
namespace spicerun = velring::spicerun;
using namespace velring::devicecaps;

int main(int argc, char** argv) {
    std::setvbuf(stdout, nullptr, _IOLBF, 0);
    if (argc < 4) {
        std::fprintf(stderr, "usage: device_caps_bench MERGED SCHEMATIC CELL...\n");
        return 2;
    }

    try {
        const spicerun::Environment environment = spicerun::from_environment();
        const std::vector<std::string> names(argv + 3, argv + argc);
        const Netlists netlists = build_netlists(names, netlist::read_netlist(environment.netlist),
                                                 netlist::read_netlist(argv[1]), netlist::read_netlist(argv[2]));

        const spicerun::Simulator simulator{"ngspice", environment.pdk_root};
        std::map<std::string, Figures> results;
        for (const std::string& variant : variants) {
            const fs::path path = fs::absolute(environment.folder / (variant + ".spice"));
            std::ofstream out(path);
            out << netlists.texts.at(variant);
            out.close();
            if (!out) throw CapsError("cannot write " + path.string());

            spicerun::run_ngspice(simulator, environment.folder, variant,
                                  deck(environment.header, path.string(), netlists.cells, environment.vdd), {});
            results[variant] = read_log((environment.folder / (variant + ".log")).string(), netlists.cells);
        }

        std::fputs(report(environment.corner, netlists.cells, results).c_str(), stdout);
        return 0;
    } catch (const std::exception& error) {
        std::fprintf(stderr, "device_caps_bench: %s\n", error.what());
        return 1;
    }
}
