#include "start_state.hpp"

#include <algorithm>
#include <cctype>
#include <set>
#include <sstream>

namespace velring::loopbench {

namespace {

std::string lower(std::string text) {
    std::transform(text.begin(), text.end(), text.begin(),
                   [](unsigned char c) { return static_cast<char>(std::tolower(c)); });
    return text;
}

std::string trimmed(const std::string& text) {
    const auto first = text.find_first_not_of(" \t\r");
    if (first == std::string::npos) return "";
    return text.substr(first, text.find_last_not_of(" \t\r") - first + 1);
}

}  // namespace

std::vector<std::string> start_nodes(const std::string& deck) {
    std::vector<std::string> nodes;
    std::istringstream in(deck);
    std::string line;
    bool in_ic = false;
    while (std::getline(in, line)) {
        const std::string text = lower(trimmed(line));
        if (text.rfind(".ic", 0) == 0 && (text.size() == 3 || std::isspace(static_cast<unsigned char>(text[3]))))
            in_ic = true;
        else if (text.empty() || text[0] != '+')
            in_ic = false;
        if (!in_ic) continue;

        std::size_t at = 0;
        while ((at = text.find("v(", at)) != std::string::npos) {
            const std::size_t close = text.find(')', at);
            if (close == std::string::npos) throw StartStateError("unclosed v( on line: " + line);
            const std::string node = trimmed(text.substr(at + 2, close - at - 2));
            if (node.empty() || node.find(',') != std::string::npos)
                throw StartStateError("start state names no single node on line: " + line);
            nodes.push_back(node);
            at = close;
        }
    }
    return nodes;
}

void check_start_state(const std::string& deck, const std::string& log) {
    const std::vector<std::string> nodes = start_nodes(deck);
    if (nodes.empty()) throw StartStateError("the deck sets no start state");

    std::istringstream in(log);
    std::string line;
    std::set<std::string> solved;
    bool found_table = false;
    while (std::getline(in, line)) {
        if (line.find("IC on non-existent node") != std::string::npos)
            throw StartStateError("ngspice ignored a start node: " + trimmed(line));
        if (found_table || line.find("Initial Transient Solution") == std::string::npos) continue;

        // header, ruler, column names, ruler, then one node and its voltage a line
        found_table = true;
        int rulers = 0;
        while (rulers < 2 && std::getline(in, line))
            if (trimmed(line).rfind("----", 0) == 0) ++rulers;
        while (std::getline(in, line)) {
            std::istringstream fields(trimmed(line));
            std::string name, value, extra;
            if (!(fields >> name >> value) || (fields >> extra)) break;
            solved.insert(lower(name));
        }
    }
    if (!found_table) throw StartStateError("the log has no initial transient solution");
    for (const std::string& node : nodes)
        if (solved.count(node) == 0)
            throw StartStateError("start node " + node + " is not in the initial transient solution");
}

}  // namespace velring::loopbench
