#include <sstream>
#include <stdexcept>
#include <string>

#include "check.hpp"
#include "logic_log.hpp"

using namespace velring::loopbench;

namespace {

const std::string head =
    "time_ps phase state lock ref_lost band\n"
    "2 preroll RESET 0 0 32\n"
    "6553 preroll LOCKED 1 0 29\n";

LogicLog parse(const std::string& text) {
    std::istringstream in(text);
    return parse_logic_log(in, "case");
}

void parsed(const std::string& cases) {
    const LogicLog log = read_logic_log(cases + "/logic_track.txt");
    CHECK(log.preroll.size() == 4);
    CHECK(log.preroll[1].state == "SETTLE");
    check_close(log.preroll[1].time, 113e-12, 1e-18, "second pre-roll line");
    CHECK(log.preroll[2].band == 29 && log.preroll[1].band == 32);

    check_close(log.handover.time, 17184e-12, 1e-18, "handover");
    CHECK(log.handover.state == "LOCKED" && log.handover.lock && !log.handover.ref_lost && log.handover.band == 29);

    CHECK(log.run.size() == 7);
    const LogicStatus& hold = log.run[3];
    CHECK(hold.state == "HOLD" && !hold.lock && hold.ref_lost && hold.band == 29);
    check_close(hold.time, 1210185e-12, 1e-18, "HOLD");
    CHECK(log.run[5].state == "ACQUIRE" && log.run[5].band == 30);

    CHECK(log.strobes.size() == 6);
    CHECK(!log.strobes[1].up && log.strobes[1].dn && !log.strobes[1].early_up);
    CHECK(log.strobes[3].up && !log.strobes[3].dn && !log.strobes[3].early_up);
    CHECK(!log.strobes[4].up && !log.strobes[4].dn && log.strobes[4].early_up);
    CHECK(!log.strobes[5].bad());
    check_close(log.strobes[4].time, 101400e-12, 1e-18, "fifth strobe");

    // the pre-roll's window is not one of the run's
    CHECK(log.windows.size() == 2);
    CHECK(log.windows[0].count == 256 && log.windows[1].count == 257);
    check_close(log.windows[1].time, 1020185e-12, 1e-18, "second window");
}

void summary_track(const std::string& cases) {
    const LogicLog log = read_logic_log(cases + "/logic_track.txt");
    const LogicSummary summary = summarize_logic(log, 450e-9, 2000e-9);
    CHECK(summary.at_step.state == "LOCKED" && summary.at_step.lock);

    CHECK(summary.states.size() == 7);
    const char* names[] = {"LOCKED", "TRACK", "LOCKED", "TRACK", "HOLD", "ACQUIRE", "LOCKED"};
    for (std::size_t k = 0; k < summary.states.size(); ++k) CHECK(summary.states[k].state == names[k]);
    check_close(summary.states[5].time, 1530185e-12, 1e-18, "ACQUIRE entered");

    // the longer low span comes second
    CHECK(summary.lock_low.size() == 2);
    check_close(summary.lock_low[0].fell, 760185e-12, 1e-18, "first fall");
    check_close(summary.lock_low[0].rose, 900185e-12, 1e-18, "first rise");
    CHECK(summary.lock_low[0].back && summary.lock_low[1].back);
    check_close(summary.lock_low[1].rose - summary.lock_low[1].fell, 700e-9, 1e-15, "second span");
    check_close(summary.longest_low, 700e-9, 1e-15, "longest low");
    check_close(summary.low_time, 840e-9, 1e-15, "low time");

    CHECK(summary.band_changes.size() == 1);
    CHECK(summary.band_changes[0].band == 30);
    check_close(summary.band_changes[0].time, 1600185e-12, 1e-18, "band change");
    CHECK(summary.ref_lost_raised);

    // a bad run of one, then the longer run of two
    CHECK(summary.strobes == 6 && summary.bad_strobes == 3 && summary.longest_bad_run == 2);
    check_close(summary.first_bad, 41400e-12, 1e-18, "first bad strobe");
}

void summary_open(const std::string& cases) {
    const LogicLog log = read_logic_log(cases + "/logic_open.txt");
    const LogicSummary summary = summarize_logic(log, 450e-9, 2000e-9);

    // a change exactly at the step is in force at the step
    CHECK(summary.at_step.state == "TRACK" && !summary.at_step.lock);

    // the longer low span comes first, and the last one lasts to the end
    CHECK(summary.lock_low.size() == 2);
    CHECK(summary.lock_low[0].back && !summary.lock_low[1].back);
    check_close(summary.lock_low[0].rose - summary.lock_low[0].fell, 950.185e-9, 1e-15, "first span");
    check_close(summary.lock_low[1].rose, 2000e-9, 1e-15, "open span ends with the run");
    check_close(summary.longest_low, 950.185e-9, 1e-15, "longest low");
    check_close(summary.low_time, 950.185e-9 + 299.815e-9, 1e-15, "low time");
    CHECK(summary.band_changes.empty() && !summary.ref_lost_raised);

    // the longer bad run comes first, from the first strobe
    CHECK(summary.strobes == 5 && summary.bad_strobes == 4 && summary.longest_bad_run == 3);
    check_close(summary.first_bad, 21400e-12, 1e-18, "first bad strobe");

    // just before the change at the step
    CHECK(summarize_logic(log, 449.999e-9, 2000e-9).at_step.state == "LOCKED");
}

void summary_steady(const std::string& cases) {
    const LogicLog log = read_logic_log(cases + "/logic_steady.txt");
    CHECK(log.run.empty() && log.windows.size() == 1);
    const LogicSummary summary = summarize_logic(log, 450e-9, 2000e-9);
    CHECK(summary.at_step.state == "LOCKED" && summary.at_step.lock && summary.at_step.band == 29);
    CHECK(summary.states.size() == 1 && summary.lock_low.empty());
    CHECK(summary.low_time == 0.0 && summary.longest_low == 0.0);
    CHECK(summary.band_changes.empty() && !summary.ref_lost_raised);
    CHECK(summary.strobes == 0 && summary.bad_strobes == 0 && summary.longest_bad_run == 0);
}

void garbled(const std::string& cases) {
    check_throws<std::runtime_error>([&] { read_logic_log(cases + "/no_such_log.txt"); }, "missing log");
    check_throws<std::runtime_error>([&] { parse(""); }, "empty log");
    check_throws<std::runtime_error>([&] { parse("time phase state lock ref_lost band\n"); }, "wrong header");
    check_throws<std::runtime_error>([&] { parse(head); }, "no handover");
    const std::string handover = "17184 handover LOCKED 1 0 29\n";
    parse(head + handover);
    check_throws<std::runtime_error>([&] { parse(head + handover + "20000 fault a real input rose\n"); },
                                     "fault reported");
    check_throws<std::runtime_error>([&] { parse(head + handover + "20000 run LOCKD 1 0 29\n"); }, "unknown state");
    check_throws<std::runtime_error>([&] { parse(head + handover + "20000 run TRACK 0 0\n"); }, "five fields");
    check_throws<std::runtime_error>([&] { parse(head + handover + "20000 run TRACK 0 0 29 1\n"); }, "seven fields");
    check_throws<std::runtime_error>([&] { parse(head + handover + "20000 run TRACK 2 0 29\n"); }, "lock of 2");
    check_throws<std::runtime_error>([&] { parse(head + handover + "20000 run TRACK 0 0 64\n"); }, "band 64");
    check_throws<std::runtime_error>([&] { parse(head + handover + "20000 run TRACK 0 0 -1\n"); }, "band -1");
    check_throws<std::runtime_error>([&] { parse(head + handover + "2e4 run TRACK 0 0 29\n"); }, "time with an exponent");
    check_throws<std::runtime_error>([&] { parse(head + handover + "17000 run TRACK 0 0 29\n"); }, "time falls back");
    check_throws<std::runtime_error>([&] { parse(head + handover + "20000 run TRA"); }, "cut off");
    check_throws<std::runtime_error>([&] { parse(head + handover + "20000 window x\n"); }, "window count");
    check_throws<std::runtime_error>([&] { parse(head + handover + "20000 window 4096\n"); }, "window count too wide");
    check_throws<std::runtime_error>([&] { parse(head + handover + "20000 spare TRACK 0 0 29\n"); }, "unknown phase");
    check_throws<std::runtime_error>([&] { parse(head + "9000 strobe 0 0 0\n" + handover); }, "strobe before the handover");
    check_throws<std::runtime_error>([&] { parse(head + handover + "20000 strobe 0 0\n"); }, "strobe of four fields");
    check_throws<std::runtime_error>([&] { parse(head + handover + "20000 strobe 0 2 0\n"); }, "strobe dn of 2");
    check_throws<std::runtime_error>([&] { parse(head + handover + handover); }, "second handover");
    check_throws<std::runtime_error>([&] { parse(head + handover + "20000 preroll LOCKED 1 0 29\n"); },
                                     "pre-roll after the handover");
    check_throws<std::runtime_error>([&] { parse(head + "9000 run LOCKED 1 0 29\n" + handover); },
                                     "run before the handover");
    check_throws<std::runtime_error>([&] { parse("time_ps phase state lock ref_lost band\n" + handover); },
                                     "handover without a pre-roll");

    const LogicLog log = parse(head + handover + "3000000 run TRACK 0 0 29\n");
    check_throws<std::runtime_error>([&] { summarize_logic(log, 450e-9, 2000e-9); }, "status after the end");
    const LogicLog late = parse(head + handover + "3000000 strobe 0 0 0\n");
    check_throws<std::runtime_error>([&] { summarize_logic(late, 450e-9, 2000e-9); }, "strobe after the end");
    check_throws<std::runtime_error>([&] { summarize_logic(log, 10e-9, 4000e-9); }, "step before the handover");
    check_throws<std::runtime_error>([&] { summarize_logic(log, 450e-9, 400e-9); }, "end before the step");
}

// up at fb_early 650, 400 and 800 ps, up at the strobe 900, 1200 and 1200 ps, dn at the strobe
// 1050, 900 and 500 ps, each from the nearer edge
void margins(const std::string& cases) {
    const LogicLog log = read_logic_log(cases + "/logic_margins.txt");
    CHECK(log.earlies.size() == 3 && log.up_edges.size() == 6 && log.dn_edges.size() == 6);
    CHECK(log.up_edges[0].high && !log.up_edges[1].high);
    check_close(log.dn_edges[5].time, 60700e-12, 1e-18, "last dn edge");

    const StrobeMargins found = strobe_margins(log);
    check_close(found.early_up.value, 400e-12, 1e-15, "up at fb_early");
    check_close(found.early_up.strobe, 41200e-12, 1e-18, "strobe of the smallest early margin");
    check_close(found.strobe_up.value, 900e-12, 1e-15, "up at the strobe");
    check_close(found.strobe_up.strobe, 21200e-12, 1e-18, "strobe of the smallest up margin");
    check_close(found.strobe_dn.value, 500e-12, 1e-15, "dn at the strobe");
    check_close(found.strobe_dn.strobe, 61200e-12, 1e-18, "strobe of the smallest dn margin");
}

// a late reference holds dn 300 ps past the strobe and an early one raises up 200 ps before
// fb_early, so both margins are negative and the logic logged both strobes bad
void margins_bad(const std::string&) {
    const LogicLog late = parse(head +
                                "17184 handover LOCKED 1 0 29\n"
                                "19000 early\n"
                                "20000 dn 1\n"
                                "21100 up 1\n"
                                "21200 strobe 1 1 0\n"
                                "21500 up 0\n"
                                "21500 dn 0\n");
    const StrobeMargins after = strobe_margins(late);
    check_close(after.strobe_dn.value, -300e-12, 1e-15, "dn held past the strobe");
    check_close(after.strobe_up.value, -100e-12, 1e-15, "up raised before the strobe");
    check_close(after.early_up.value, 2100e-12, 1e-15, "up after fb_early");

    const LogicLog early = parse(head +
                                 "17184 handover LOCKED 1 0 29\n"
                                 "18800 up 1\n"
                                 "19000 early\n"
                                 "20000 dn 1\n"
                                 "20100 up 0\n"
                                 "20100 dn 0\n"
                                 "21200 strobe 0 0 1\n");
    const StrobeMargins before = strobe_margins(early);
    check_close(before.early_up.value, -200e-12, 1e-15, "up raised before fb_early");
    check_close(before.strobe_dn.value, 1100e-12, 1e-15, "dn fell before the strobe");
    check_close(before.strobe_up.value, 1100e-12, 1e-15, "up fell before the strobe");
}

void margins_garbled(const std::string& cases) {
    const std::string handover = "17184 handover LOCKED 1 0 29\n";
    const std::string early = "19000 early\n";
    const std::string up = "19650 up 1\n20300 up 0\n";
    const std::string dn = "19950 dn 1\n20150 dn 0\n";
    const std::string pulses = early + "19650 up 1\n19950 dn 1\n20150 dn 0\n20300 up 0\n";
    const std::string strobe = "21200 strobe 0 0 0\n";
    strobe_margins(parse(head + handover + pulses + strobe));

    check_throws<std::runtime_error>([&] { parse(head + handover + "19650 up 1\n19700 up 1\n"); }, "up rises twice");
    check_throws<std::runtime_error>([&] { parse(head + handover + "19650 dn 0\n"); }, "dn falls first");
    check_throws<std::runtime_error>([&] { parse(head + handover + "19650 up 2\n"); }, "up of 2");
    check_throws<std::runtime_error>([&] { parse(head + handover + "19650 up\n"); }, "up without a level");
    check_throws<std::runtime_error>([&] { parse(head + handover + "19000 early 1\n"); }, "early with a level");
    check_throws<std::runtime_error>([&] { parse(head + "9000 up 1\n" + handover); }, "up before the handover");
    check_throws<std::runtime_error>([&] { parse(head + "9000 early\n" + handover); }, "early before the handover");

    // a logged sample that its edges contradict
    check_throws<std::runtime_error>([&] { strobe_margins(parse(head + handover + pulses + "21200 strobe 0 1 0\n")); },
                                     "dn logged high");
    check_throws<std::runtime_error>([&] { strobe_margins(parse(head + handover + pulses + "21200 strobe 0 0 1\n")); },
                                     "up at fb_early logged high");
    check_throws<std::runtime_error>(
        [&] { strobe_margins(parse(head + handover + early + "19650 up 1\n19950 dn 1\n21200 strobe 0 1 0\n")); },
        "up logged low while high");

    // a missing trace
    check_throws<std::runtime_error>([&] { strobe_margins(parse(head + handover + pulses)); }, "no strobe");
    check_throws<std::runtime_error>([&] { strobe_margins(parse(head + handover + up + strobe)); }, "no early");
    check_throws<std::runtime_error>([&] { strobe_margins(parse(head + handover + early + up + strobe)); },
                                     "no dn edge");
    check_throws<std::runtime_error>([&] { strobe_margins(parse(head + handover + early + dn + strobe)); },
                                     "no up edge");
    check_throws<std::runtime_error>(
        [&] { strobe_margins(parse(head + handover + "19650 up 1\n19950 dn 1\n20150 dn 0\n20300 up 0\n" + strobe +
                                   "39000 early\n")); },
        "no strobe after an early");
    check_throws<std::runtime_error>([&] { strobe_margins(read_logic_log(cases + "/logic_steady.txt")); },
                                     "log without pulse lines");
}

// the log that tests/cosim/loop_wrapper_tb.sv makes the wrapper write, bad strobes at edges 31 to 40
void wrapper(const std::string& folder) {
    const LogicLog log = read_logic_log(folder + "/logic_states.txt");
    const char* preroll[] = {"RESET", "SETTLE", "ACQUIRE", "LOCKED"};
    CHECK(log.preroll.size() == 4);
    for (std::size_t k = 0; k < log.preroll.size(); ++k) CHECK(log.preroll[k].state == preroll[k]);
    CHECK(log.preroll.back().band == 29 && log.preroll.back().lock);

    check_close(log.handover.time, 17185e-12, 1e-18, "handover");
    CHECK(log.handover.state == "LOCKED" && log.handover.lock && log.handover.band == 29);

    // four bad strobes from edge 31 reach the sequencer on edge 38, the window's count is used on
    // edge 47, and 64 good strobes from edge 41 bring LOCKED back on edge 108
    const auto edge = [](int number) { return 20185e-12 + 20e-9 * (number - 1); };
    CHECK(log.windows.size() == 1 && log.windows[0].count == 256);
    check_close(log.windows[0].time, edge(47), 1e-15, "window used");

    const LogicSummary summary = summarize_logic(log, edge(31), edge(200) + 10e-9);
    CHECK(summary.at_step.state == "LOCKED");
    CHECK(summary.states.size() == 3);
    CHECK(summary.states[1].state == "TRACK" && summary.states[2].state == "LOCKED");
    CHECK(summary.lock_low.size() == 1 && summary.lock_low[0].back);
    check_close(summary.lock_low[0].fell, edge(38), 1e-15, "lock fell");
    check_close(summary.lock_low[0].rose, edge(108), 1e-15, "lock rose");
    CHECK(summary.band_changes.empty() && !summary.ref_lost_raised);
    CHECK(summary.strobes == 200 && summary.bad_strobes == 10 && summary.longest_bad_run == 10);
    check_close(summary.first_bad, edge(31) + 2.6e-9, 1e-15, "first bad strobe");

    // up rises 250 ps before fb_early at edge 31, and both pulses end 1.1 ns before each strobe
    const StrobeMargins found = strobe_margins(log);
    check_close(found.early_up.value, -250e-12, 1e-15, "up at fb_early");
    check_close(found.early_up.strobe, edge(31) + 2.6e-9, 1e-15, "strobe of the smallest early margin");
    check_close(found.strobe_up.value, 1100e-12, 1e-15, "up at the strobe");
    check_close(found.strobe_dn.value, 1100e-12, 1e-15, "dn at the strobe");
    check_close(found.strobe_dn.strobe, edge(1) + 1.4e-9, 1e-15, "first of the equal dn margins");
}

}  // namespace

int main(int argc, char** argv) {
    return run_case(argc, argv,
                    {{"parsed", parsed},
                     {"summary_track", summary_track},
                     {"summary_open", summary_open},
                     {"summary_steady", summary_steady},
                     {"garbled", garbled},
                     {"margins", margins},
                     {"margins_bad", margins_bad},
                     {"margins_garbled", margins_garbled},
                     {"wrapper", wrapper}});
}
