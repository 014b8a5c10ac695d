#pragma once

#include <cmath>
#include <stdexcept>
#include <string>
#include <vector>

namespace velring::model {

// the entry with the smallest or largest key, the first of equals; an empty list is an error
template <class Item, class Key>
const Item& smallest(const std::vector<Item>& items, Key key, const std::string& what) {
    if (items.empty()) {
        throw std::runtime_error(what + ": nothing to pick from");
    }
    const Item* best = &items.front();
    for (const auto& item : items) {
        if (std::isnan(key(item))) {
            throw std::runtime_error(what + ": a value is not a number");
        }
        if (key(item) < key(*best)) {
            best = &item;
        }
    }
    return *best;
}

template <class Item, class Key>
const Item& largest(const std::vector<Item>& items, Key key, const std::string& what) {
    if (items.empty()) {
        throw std::runtime_error(what + ": nothing to pick from");
    }
    const Item* best = &items.front();
    for (const auto& item : items) {
        if (std::isnan(key(item))) {
            throw std::runtime_error(what + ": a value is not a number");
        }
        if (key(item) > key(*best)) {
            best = &item;
        }
    }
    return *best;
}

}  // namespace velring::model
