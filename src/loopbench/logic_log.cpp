#include "logic_log.hpp"

#include <algorithm>
#include <cmath>
#include <iterator>
#include <limits>
#include <fstream>
#include <set>
#include <sstream>
#include <stdexcept>

namespace velring::loopbench {

namespace {

std::string picoseconds(double time) {
    return std::to_string(std::llround(1e12 * time)) + " ps";
}

const std::string header = "time_ps phase state lock ref_lost band";
const std::set<std::string> state_names = {"RESET", "SETTLE", "SEARCH", "CHECK", "ACQUIRE",
                                           "LOCKED", "TRACK",  "HOLD",   "FAIL"};

// signed margin of a pulse sampled at `at`, infinite with no edge on either side
double sample_margin(const std::vector<PulseEdge>& edges, double at) {
    const auto after = std::upper_bound(edges.begin(), edges.end(), at,
                                        [](double time, const PulseEdge& edge) { return time < edge.time; });
    double nearest = std::numeric_limits<double>::infinity();
    if (after != edges.end()) nearest = after->time - at;
    if (after != edges.begin()) nearest = std::min(nearest, at - std::prev(after)->time);
    const bool high = after != edges.begin() && std::prev(after)->high;

    // the log is in whole ps, so equal margins compare equal
    if (std::isfinite(nearest)) nearest = 1e-12 * std::round(1e12 * nearest);
    return high ? -nearest : nearest;
}

// keeps the smaller margin, and checks it against the level that the logic logged
void take(Margin& smallest, double margin, double strobe, bool logged, const std::string& what) {
    if (!std::isfinite(margin))
        throw std::runtime_error("strobe_margins: no " + what + " edge around the strobe at " + picoseconds(strobe));
    if (margin != 0.0 && (margin < 0.0) != logged)
        throw std::runtime_error("strobe_margins: the strobe at " + picoseconds(strobe) + " logged " + what + " " +
                                 (logged ? "1" : "0") + " against its edges");
    if (margin < smallest.value) smallest = {margin, strobe};
}

[[noreturn]] void fail(const std::string& source, int line, const std::string& what) {
    throw std::runtime_error(source + " line " + std::to_string(line) + ": " + what);
}

long long whole(const std::string& text, const std::string& source, int line, const std::string& what) {
    if (text.empty() || text.find_first_not_of("0123456789") != std::string::npos)
        fail(source, line, what + " is not a whole number: '" + text + "'");
    try {
        return std::stoll(text);
    } catch (const std::exception&) {
        fail(source, line, what + " is out of range: '" + text + "'");
    }
}

bool flag(const std::string& text, const std::string& source, int line, const std::string& what) {
    if (text == "0") return false;
    if (text == "1") return true;
    fail(source, line, what + " is not 0 or 1: '" + text + "'");
}

}  // namespace

StrobeMargins strobe_margins(const LogicLog& log) {
    if (log.strobes.empty()) throw std::runtime_error("strobe_margins: no strobe after the handover");
    if (log.earlies.empty()) throw std::runtime_error("strobe_margins: no fb_early after the handover");
    if (log.up_edges.empty()) throw std::runtime_error("strobe_margins: no up edge after the handover");
    if (log.dn_edges.empty()) throw std::runtime_error("strobe_margins: no dn edge after the handover");

    const double none = std::numeric_limits<double>::infinity();
    StrobeMargins margins{{none, 0.0}, {none, 0.0}, {none, 0.0}};
    for (const StrobeSample& strobe : log.strobes) {
        take(margins.strobe_up, sample_margin(log.up_edges, strobe.time), strobe.time, strobe.up, "up");
        take(margins.strobe_dn, sample_margin(log.dn_edges, strobe.time), strobe.time, strobe.dn, "dn");

        // the first strobe after the handover can come before any real fb_early
        const auto early = std::upper_bound(log.earlies.begin(), log.earlies.end(), strobe.time);
        if (early == log.earlies.begin()) continue;
        take(margins.early_up, sample_margin(log.up_edges, *std::prev(early)), strobe.time, strobe.early_up,
             "up at fb_early");
    }
    if (!std::isfinite(margins.early_up.value))
        throw std::runtime_error("strobe_margins: no strobe after an fb_early");
    return margins;
}

LogicLog parse_logic_log(std::istream& in, const std::string& source) {
    std::string line;
    if (!std::getline(in, line)) throw std::runtime_error(source + " is empty");
    if (line != header) fail(source, 1, "header is not '" + header + "'");

    LogicLog log;
    bool handed_over = false;
    long long last_ps = 0;
    int number = 1;
    while (std::getline(in, line)) {
        ++number;
        std::istringstream fields(line);
        std::vector<std::string> words;
        for (std::string word; fields >> word;) words.push_back(word);
        if (words.size() < 2) fail(source, number, "fewer than two fields");

        const long long time_ps = whole(words[0], source, number, "time");
        if (time_ps < last_ps) fail(source, number, "time falls back");
        last_ps = time_ps;
        const double time = 1e-12 * static_cast<double>(time_ps);
        const std::string& kind = words[1];

        if (kind == "fault") {
            std::string text;
            for (std::size_t k = 2; k < words.size(); ++k) text += (k > 2 ? " " : "") + words[k];
            fail(source, number, "the wrapper reported a fault: " + text);
        }
        if (kind == "strobe") {
            if (words.size() != 5) fail(source, number, "a strobe line has 5 fields");
            if (!handed_over) fail(source, number, "strobe line before the handover");
            log.strobes.push_back({time, flag(words[2], source, number, "up"), flag(words[3], source, number, "dn"),
                                   flag(words[4], source, number, "early up")});
            continue;
        }
        if (kind == "early") {
            if (words.size() != 2) fail(source, number, "an early line has 2 fields");
            if (!handed_over) fail(source, number, "early line before the handover");
            log.earlies.push_back(time);
            continue;
        }
        if (kind == "up" || kind == "dn") {
            if (words.size() != 3) fail(source, number, "a pulse line has 3 fields");
            if (!handed_over) fail(source, number, "pulse line before the handover");
            std::vector<PulseEdge>& edges = kind == "up" ? log.up_edges : log.dn_edges;
            const bool high = flag(words[2], source, number, kind);
            const bool before = edges.empty() ? false : edges.back().high;
            if (high == before) fail(source, number, kind + " does not change");
            edges.push_back({time, high});
            continue;
        }
        if (kind == "window") {
            if (words.size() != 3) fail(source, number, "a window line has 3 fields");
            const long long count = whole(words[2], source, number, "count");
            if (count > 4095) fail(source, number, "count above 12 bits");
            if (handed_over) log.windows.push_back({time, static_cast<int>(count)});
            continue;
        }
        if (kind != "preroll" && kind != "handover" && kind != "run")
            fail(source, number, "unknown phase '" + kind + "'");
        if (words.size() != 6) fail(source, number, "a status line has 6 fields");

        LogicStatus status;
        status.time = time;
        status.state = words[2];
        if (state_names.count(status.state) == 0) fail(source, number, "unknown state '" + status.state + "'");
        status.lock = flag(words[3], source, number, "lock");
        status.ref_lost = flag(words[4], source, number, "ref_lost");
        const long long band = whole(words[5], source, number, "band");
        if (band > 63) fail(source, number, "band above 63");
        status.band = static_cast<int>(band);

        if (kind == "preroll") {
            if (handed_over) fail(source, number, "pre-roll line after the handover");
            log.preroll.push_back(status);
        } else if (kind == "handover") {
            if (handed_over) fail(source, number, "second handover");
            if (log.preroll.empty()) fail(source, number, "handover without a pre-roll");
            handed_over = true;
            log.handover = status;
        } else {
            if (!handed_over) fail(source, number, "run line before the handover");
            log.run.push_back(status);
        }
    }
    if (!handed_over) throw std::runtime_error(source + " has no handover");
    return log;
}

LogicLog read_logic_log(const std::filesystem::path& path) {
    std::ifstream in(path);
    if (!in) throw std::runtime_error("cannot read " + path.string());
    return parse_logic_log(in, path.string());
}

LogicSummary summarize_logic(const LogicLog& log, double step, double end) {
    if (!(step >= log.handover.time) || !(end >= step))
        throw std::runtime_error("summarize_logic: the step must lie between the handover and the end");

    std::vector<LogicStatus> sequence = {log.handover};
    for (const LogicStatus& status : log.run) {
        if (status.time > end + 1e-12)
            throw std::runtime_error("summarize_logic: a status after the end of the run");
        sequence.push_back(status);
    }

    LogicSummary summary;
    summary.at_step = sequence.front();
    for (std::size_t k = 0; k < sequence.size(); ++k) {
        const LogicStatus& status = sequence[k];
        if (status.time <= step) summary.at_step = status;
        if (k == 0) {
            summary.states.push_back(status);
            if (!status.lock) summary.lock_low.push_back({status.time, end, false});
            summary.ref_lost_raised = status.ref_lost;
            continue;
        }

        const LogicStatus& before = sequence[k - 1];
        if (status.state != before.state) summary.states.push_back(status);
        if (status.band != before.band) summary.band_changes.push_back(status);
        if (status.ref_lost) summary.ref_lost_raised = true;
        if (before.lock && !status.lock) summary.lock_low.push_back({status.time, end, false});
        if (!before.lock && status.lock) {
            summary.lock_low.back().rose = status.time;
            summary.lock_low.back().back = true;
        }
    }

    int run = 0;
    for (const StrobeSample& strobe : log.strobes) {
        if (strobe.time > end + 1e-12) throw std::runtime_error("summarize_logic: a strobe after the end of the run");
        ++summary.strobes;
        if (!strobe.bad()) {
            run = 0;
            continue;
        }
        if (summary.bad_strobes == 0) summary.first_bad = strobe.time;
        ++summary.bad_strobes;
        summary.longest_bad_run = std::max(summary.longest_bad_run, ++run);
    }

    for (const LockLow& low : summary.lock_low) {
        summary.low_time += low.rose - low.fell;
        summary.longest_low = std::max(summary.longest_low, low.rose - low.fell);
    }
    return summary;
}

}  // namespace velring::loopbench
