#include "../common/check.hpp"

#include "worst.hpp"

using namespace velring::model;

namespace {

struct Entry {
    int band;
    double value;
};

double value(const Entry& entry) {
    return entry.value;
}

void smallest_both_orders() {
    const std::vector<Entry> rising = {{3, 51.0}, {9, 57.0}};
    const std::vector<Entry> falling = {{9, 57.0}, {3, 51.0}};
    CHECK(smallest(rising, value, "margin").band == 3);
    CHECK(smallest(falling, value, "margin").band == 3);
    const std::vector<Entry> middle = {{1, 55.0}, {2, -4.0}, {5, 60.0}};
    CHECK(smallest(middle, value, "margin").band == 2);
}

void largest_both_orders() {
    const std::vector<Entry> rising = {{3, 1.2}, {9, 2.03}};
    const std::vector<Entry> falling = {{9, 2.03}, {3, 1.2}};
    CHECK(largest(rising, value, "flag").band == 9);
    CHECK(largest(falling, value, "flag").band == 9);
}

void empty_or_not_a_number() {
    CHECK_THROWS_AS(smallest(std::vector<Entry>{}, value, "margin"), std::runtime_error);
    CHECK_THROWS_AS(largest(std::vector<Entry>{}, value, "flag"), std::runtime_error);
    const std::vector<Entry> garbled = {{1, 50.0}, {2, std::nan("")}};
    CHECK_THROWS_AS(smallest(garbled, value, "margin"), std::runtime_error);
    CHECK_THROWS_AS(largest(garbled, value, "flag"), std::runtime_error);
}

}  // namespace

int main() {
    return check::run("model_worst", {{"smallest_both_orders", smallest_both_orders},
                                      {"largest_both_orders", largest_both_orders},
                                      {"empty_or_not_a_number", empty_or_not_a_number}});
}
