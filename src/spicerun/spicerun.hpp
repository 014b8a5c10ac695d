#pragma once

#include <filesystem>
#include <functional>
#include <istream>
#include <map>
#include <optional>
#include <stdexcept>
#include <string>
#include <vector>

namespace velring::spicerun {

struct RunError : std::runtime_error {
    using std::runtime_error::runtime_error;
};

// what signoff hands a command bench for one corner or sample
struct Environment {
    std::string header;      // corner models, .temp and .param vdd
    std::string netlist;     // leaf cells
    std::string root;        // project root, for the blocks above the leaves and the bench decks
    std::string pdk_root;
    std::filesystem::path folder;
    std::string corner;
    double vdd = 1.2;
    double temp = 27.0;
    std::optional<int> seed; // set in a mismatch sample
    std::vector<std::string> fixtures; // blocks under spice/ that a bench adds around its cells
};

// reads SIGNOFF_HEADER, SIGNOFF_NETLIST, SIGNOFF_DIR, SIGNOFF_CORNER, SIGNOFF_VDD, SIGNOFF_TEMP,
// SIGNOFF_SEED and PDK_ROOT; the project root is the current folder
Environment from_environment();

// .include lines for the corner header, the leaf cells, the named parents under spice/ and the
// kit's standard cells
std::string includes(const Environment& environment, const std::vector<std::string>& parents);

// the bench deck at path with `lines` placed after its title line
std::string fill_bench(const std::filesystem::path& path, const std::string& lines);

// the deck with every {{name}} of `marks` replaced by its text; fails when the deck holds no mark
// of a name, or holds a mark that is left unfilled
std::string fill_marks(const std::string& deck, const std::map<std::string, std::string>& marks);

std::string spiceinit_text(const std::string& pdk_root);

struct Simulator {
    std::string program = "ngspice";
    std::string pdk_root;
};

// writes the deck and .spiceinit into folder, runs ngspice there, and fails unless every output
// appeared and the log is free of errors; returns the run's cpu seconds
double run_ngspice(const Simulator& simulator, const std::filesystem::path& folder,
                 const std::string& stem, const std::string& deck,
                 const std::vector<std::string>& outputs);

// throws on a line that reports an ngspice error or a time step that collapsed
void check_log(const std::filesystem::path& log);

// cpu time of every finished child process, for the benches' budget lines
double child_cpu_seconds();

// every task on at most `jobs` threads, each simulator run on one thread of its own; every task
// runs, and the first failure in task order is thrown after all have ended
void run_parallel(const std::vector<std::function<void()>>& tasks, int jobs);

// simulator runs at once where a bench runs independent ones side by side
constexpr int parallel_runs = 3;

// columns of an ngspice `wrdata` file written with wr_singlescale and wr_vecnames
struct Table {
    std::vector<std::string> names;
    std::vector<std::vector<double>> columns;

    const std::vector<double>& column(const std::string& name) const;
    std::size_t rows() const;
};

// the first column is the scale, time for a transient or v-sweep for a dc sweep; time must rise,
// while a sweep may run either way as long as it never turns back
Table parse_wrdata(std::istream& in, const std::string& source,
                   const std::string& scale = "time");
Table read_wrdata(const std::string& path, const std::string& scale = "time");

}  // namespace velring::spicerun
