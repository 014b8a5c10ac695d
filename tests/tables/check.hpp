#pragma once

#include <cmath>
#include <functional>
#include <iostream>
#include <map>
#include <sstream>
#include <stdexcept>
#include <string>

struct CheckFailure : std::runtime_error {
    using std::runtime_error::runtime_error;
};

#define CHECK(condition)                                                                     \
    do {                                                                                     \
        if (!(condition))                                                                    \
            throw CheckFailure(std::string(__FILE__) + ":" + std::to_string(__LINE__) + ": " + \
                               #condition);                                                  \
    } while (false)

inline void check_close(double actual, double expected, double tolerance, const std::string& what) {
    if (!(std::fabs(actual - expected) <= tolerance)) {
        std::ostringstream message;
        message.precision(10);
        message << what << ": got " << actual << ", expected " << expected << " within "
                << tolerance;
        throw CheckFailure(message.str());
    }
}

template <class Error, class Body>
void check_throws(Body body, const std::string& what) {
    try {
        body();
    } catch (const Error& error) {
        std::cout << what << " threw as expected: " << error.what() << '\n';
        return;
    }
    throw CheckFailure(what + ": did not throw");
}

using Case = std::function<void(const std::string& cases)>;

// argv[1] names the case, argv[2] is the folder of input files
inline int run_case(int argc, char** argv, const std::map<std::string, Case>& cases) {
    if (argc < 2 || cases.count(argv[1]) == 0) {
        std::cerr << "usage: " << argv[0] << " CASE [INPUTS]\ncases:";
        for (const auto& entry : cases) std::cerr << ' ' << entry.first;
        std::cerr << '\n';
        return 2;
    }
    try {
        cases.at(argv[1])(argc > 2 ? argv[2] : ".");
    } catch (const std::exception& error) {
        std::cerr << argv[1] << " failed: " << error.what() << '\n';
        return 1;
    }
    std::cout << argv[1] << " passed\n";
    return 0;
}
