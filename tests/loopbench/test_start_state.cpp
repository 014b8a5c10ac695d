#include <fstream>
#include <sstream>
#include <stdexcept>

#include "check.hpp"
#include "start_state.hpp"

using namespace velring::loopbench;

namespace {

std::string read(const std::string& path) {
    std::ifstream in(path);
    if (!in) throw CheckFailure("no case file " + path);
    std::ostringstream text;
    text << in.rdbuf();
    return text.str();
}

void nodes(const std::string& cases) {
    const auto found = start_nodes(read(cases + "/loop_deck.sp"));
    CHECK(found.size() == 36);
    CHECK(found.front() == "xtop.o1p");
    CHECK(found[2] == "vctrl");
    CHECK(found.back() == "xtop.xpfd.reset");

    const auto continued = start_nodes("t\n.IC V(A)=1\n+ v( b )=0 v(x1.c)=1\nr1 a b 1\n+ v(d)=1\n");
    CHECK(continued.size() == 3);
    CHECK(continued[0] == "a" && continued[1] == "b" && continued[2] == "x1.c");
}

void found(const std::string& cases) {
    check_start_state(read(cases + "/loop_deck.sp"), read(cases + "/placement.log"));
}

void missing(const std::string& cases) {
    const std::string deck = read(cases + "/loop_deck.sp");
    check_throws<StartStateError>([&] { check_start_state(deck, read(cases + "/missing.log")); },
                                  "node absent from the solution");
    check_throws<StartStateError>([&] { check_start_state(deck, read(cases + "/ignored.log")); },
                                  "node ignored by ngspice");
    check_throws<StartStateError>(
        [&] { check_start_state(deck + ".ic v(xtop.nowhere)=0\n", read(cases + "/placement.log")); },
        "node added to the deck");
}

void garbled(const std::string& cases) {
    const std::string deck = read(cases + "/loop_deck.sp");
    check_throws<StartStateError>([&] { check_start_state(deck, read(cases + "/no_table.log")); },
                                  "no table");
    check_throws<StartStateError>([&] { check_start_state(deck, read(cases + "/empty.log")); },
                                  "empty log");
    check_throws<StartStateError>([&] { check_start_state("t\nr1 a 0 1\n", read(cases + "/placement.log")); },
                                  "no start state");
    check_throws<StartStateError>([&] { start_nodes("t\n.ic v(a=1\n"); }, "unclosed");
    check_throws<StartStateError>([&] { start_nodes("t\n.ic v(a,b)=1\n"); }, "differential");
}

}  // namespace

int main(int argc, char** argv) {
    return run_case(argc, argv,
                    {{"nodes", nodes}, {"found", found}, {"missing", missing}, {"garbled", garbled}});
}
