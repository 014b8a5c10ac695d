#pragma once

#include <cmath>
#include <exception>
#include <functional>
#include <iostream>
#include <sstream>
#include <string>
#include <utility>
#include <vector>

namespace check {

inline int failures = 0;
inline int checks = 0;

inline void report(const char* file, int line, const std::string& message) {
    ++failures;
    std::cerr << file << ":" << line << ": " << message << "\n";
}

using Case = std::pair<std::string, std::function<void()>>;

inline int run(const std::string& suite, const std::vector<Case>& cases) {
    for (const auto& [name, body] : cases) {
        const int before = failures;
        try {
            body();
        } catch (const std::exception& error) {
            ++failures;
            std::cerr << name << ": unexpected exception: " << error.what() << "\n";
        }
        if (failures != before) {
            std::cerr << "FAIL " << suite << "." << name << "\n";
        }
    }
    std::cout << suite << ": " << cases.size() << " cases, " << checks << " checks, " << failures
              << " failures\n";
    return failures == 0 && checks > 0 ? 0 : 1;
}

}  // namespace check

#define CHECK(condition)                                                        \
    do {                                                                        \
        ++check::checks;                                                        \
        if (!(condition)) {                                                     \
            check::report(__FILE__, __LINE__, "CHECK(" #condition ") failed");  \
        }                                                                       \
    } while (0)

#define CHECK_NEAR(actual, expected, tolerance)                                          \
    do {                                                                                 \
        ++check::checks;                                                                 \
        const double actual_value = (actual);                                            \
        const double expected_value = (expected);                                        \
        if (!(std::abs(actual_value - expected_value) <= (tolerance))) {                 \
            std::ostringstream message;                                                  \
            message.precision(12);                                                       \
            message << #actual << " = " << actual_value << ", expected " << expected_value \
                    << " within " << (tolerance);                                        \
            check::report(__FILE__, __LINE__, message.str());                            \
        }                                                                                \
    } while (0)

#define CHECK_THROWS_AS(expression, type)                                                 \
    do {                                                                                  \
        ++check::checks;                                                                  \
        try {                                                                             \
            (void)(expression);                                                           \
            check::report(__FILE__, __LINE__, #expression " did not throw");              \
        } catch (const type&) {                                                           \
        } catch (const std::exception& error) {                                           \
            check::report(__FILE__, __LINE__,                                             \
                          #expression " threw the wrong exception: " + std::string(error.what())); \
        }                                                                                 \
    } while (0)
