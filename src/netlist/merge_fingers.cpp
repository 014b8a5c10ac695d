#include <fstream>
#include <iostream>

#include "fingers.hpp"

namespace netlist = velring::netlist;

int main(int argc, char** argv) {
    if (argc != 3) {
        std::cerr << "usage: merge_fingers SOURCE TARGET\n";
        return 2;
    }

    try {
        const netlist::MergedNetlist merged =
            netlist::merged_netlist(netlist::read_netlist(argv[1], netlist::Comments::keep));

        std::ofstream out(argv[2]);
        out << merged.text;
        out.close();
        if (!out) throw netlist::NetlistError(std::string("cannot write ") + argv[2]);
        std::cout << argv[2] << ": " << merged.fingers << " fingers into " << merged.devices << " devices\n";
    } catch (const std::exception& error) {
        std::cerr << "merge_fingers: " << error.what() << "\n";
        return 1;
    }
    return 0;
}
