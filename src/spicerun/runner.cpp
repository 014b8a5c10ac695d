#include <spawn.h>
#include <sys/resource.h>
#include <sys/wait.h>
#include <unistd.h>

#include <algorithm>
#include <atomic>
#include <cerrno>
#include <cstdlib>
#include <cstring>
#include <fstream>
#include <sstream>
#include <thread>

#include "spicerun.hpp"

namespace velring::spicerun {

namespace fs = std::filesystem;

namespace {

std::string quoted(const std::string& text) {
    std::string result = "'";
    for (char c : text) {
        if (c == '\'')
            result += "'\\''";
        else
            result += c;
    }
    return result + "'";
}

void write_file(const fs::path& path, const std::string& text) {
    std::ofstream out(path);
    out << text;
    if (!out) throw RunError("cannot write " + path.string());
}

// runs that share a folder start while another may be reading its .spiceinit, so the file is
// written aside and renamed into place
void replace_file(const fs::path& path, const std::string& text) {
    static std::atomic<int> count{0};
    const fs::path aside = path.string() + "." + std::to_string(getpid()) + "." + std::to_string(count++);
    write_file(aside, text);
    std::error_code error;
    fs::rename(aside, path, error);
    if (error) throw RunError("cannot write " + path.string() + ": " + error.message());
}

double seconds(const rusage& usage) {
    return usage.ru_utime.tv_sec + usage.ru_stime.tv_sec + 1e-6 * (usage.ru_utime.tv_usec + usage.ru_stime.tv_usec);
}

// the shell's own usage holds that of the simulator it waited for
int shell(const std::string& command, double& cpu) {
    const char* arguments[] = {"sh", "-c", command.c_str(), nullptr};
    pid_t child = 0;
    const int error = posix_spawn(&child, "/bin/sh", nullptr, nullptr, const_cast<char* const*>(arguments), environ);
    if (error != 0) throw RunError("cannot start /bin/sh: " + std::string(std::strerror(error)));
    int status = 0;
    rusage usage{};
    while (wait4(child, &status, 0, &usage) < 0)
        if (errno != EINTR) throw RunError("lost the shell of '" + command + "'");
    cpu = seconds(usage);
    return status;
}

std::string required(const char* name) {
    const char* value = std::getenv(name);
    if (value == nullptr || *value == '\0') throw RunError(std::string(name) + " is not set");
    return value;
}

double number(const char* name) {
    const std::string text = required(name);
    std::size_t used = 0;
    double value = 0.0;
    try {
        value = std::stod(text, &used);
    } catch (const std::exception&) {
        used = 0;
    }
    if (used != text.size()) throw RunError(std::string(name) + " is not a number: " + text);
    return value;
}

}  // namespace

Environment from_environment() {
    Environment environment;
    environment.header = required("SIGNOFF_HEADER");
    environment.netlist = required("SIGNOFF_NETLIST");
    environment.folder = required("SIGNOFF_DIR");
    environment.corner = required("SIGNOFF_CORNER");
    environment.vdd = number("SIGNOFF_VDD");
    environment.temp = number("SIGNOFF_TEMP");
    environment.pdk_root = required("PDK_ROOT");
    environment.root = fs::current_path().string();

    const char* seed = std::getenv("SIGNOFF_SEED");
    if (seed != nullptr && *seed != '\0') environment.seed = static_cast<int>(number("SIGNOFF_SEED"));
    return environment;
}

std::string includes(const Environment& environment, const std::vector<std::string>& parents) {
    std::string text = ".include " + environment.header + "\n";
    text += ".include " + environment.netlist + "\n";
    for (const std::string& parent : parents)
        text += ".include " + environment.root + "/spice/" + parent + ".sp\n";
    text += ".include " + environment.pdk_root +
            "/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice\n";
    return text;
}

std::string fill_bench(const fs::path& path, const std::string& lines) {
    std::ifstream in(path);
    if (!in) throw RunError("no bench deck " + path.string());
    std::string title;
    if (!std::getline(in, title) || title.empty())
        throw RunError(path.string() + " has no title line");
    std::ostringstream rest;
    rest << in.rdbuf();
    return title + "\n" + lines + rest.str();
}

std::string fill_marks(const std::string& deck, const std::map<std::string, std::string>& marks) {
    std::string text = deck;
    for (const auto& [name, lines] : marks) {
        const std::string mark = "{{" + name + "}}";
        std::size_t at = text.find(mark);
        if (at == std::string::npos) throw RunError("the deck has no mark " + mark);
        for (; at != std::string::npos; at = text.find(mark, at + lines.size())) text.replace(at, mark.size(), lines);
    }
    const std::size_t left = text.find("{{");
    if (left != std::string::npos) {
        const std::size_t line_end = text.find('\n', left);
        throw RunError("the deck leaves a mark unfilled: " + text.substr(left, line_end - left));
    }
    return text;
}

std::string spiceinit_text(const std::string& pdk_root) {
    const std::string osdi = pdk_root + "/ihp-sg13g2/libs.tech/ngspice/osdi/";
    std::string text;
    for (const char* model : {"psp103", "psp103_nqs", "r3_cmc", "mosvar"})
        text += "osdi '" + osdi + model + ".osdi'\n";
    return text;
}

void check_log(const fs::path& log) {
    std::ifstream in(log);
    if (!in) throw RunError("no log " + log.string());
    std::string line;
    while (std::getline(in, line)) {
        if (line.find("Error") != std::string::npos || line.find("error:") != std::string::npos ||
            line.find("Timestep too small") != std::string::npos)
            throw RunError("ngspice reported '" + line + "' in " + log.string());
    }
}

double run_ngspice(const Simulator& simulator, const fs::path& run_folder, const std::string& stem,
                   const std::string& deck, const std::vector<std::string>& outputs) {
    // the log is redirected after the cd, so a relative folder would name a path inside itself
    const fs::path folder = fs::absolute(run_folder);
    fs::create_directories(folder);
    replace_file(folder / ".spiceinit", spiceinit_text(simulator.pdk_root));
    write_file(folder / (stem + ".sp"), deck);

    // stale results from an earlier run would otherwise pass for this one
    for (const std::string& output : outputs) fs::remove(folder / output);

    const std::string log = (folder / (stem + ".log")).string();
    const std::string command = "cd " + quoted(folder.string()) + " && " +
                                quoted(simulator.program) + " -b " + quoted(stem + ".sp") + " > " +
                                quoted(log) + " 2>&1";
    double cpu = 0.0;
    const int status = shell(command, cpu);
    if (status != 0)
        throw RunError("ngspice failed on " + (folder / (stem + ".sp")).string() + " (status " +
                       std::to_string(status) + "), see " + log);

    for (const std::string& output : outputs) {
        const fs::path path = folder / output;
        if (!fs::exists(path) || fs::file_size(path) == 0)
            throw RunError("ngspice wrote no " + path.string() + ", see " + log);
    }
    check_log(log);
    return cpu;
}

double child_cpu_seconds() {
    rusage usage{};
    getrusage(RUSAGE_CHILDREN, &usage);
    return seconds(usage);
}

void run_parallel(const std::vector<std::function<void()>>& tasks, int jobs) {
    if (jobs < 1) throw RunError("run_parallel needs at least one job");
    std::vector<std::exception_ptr> errors(tasks.size());
    std::atomic<std::size_t> next{0};
    const auto work = [&] {
        for (std::size_t k = next++; k < tasks.size(); k = next++) {
            try {
                tasks[k]();
            } catch (...) {
                errors[k] = std::current_exception();
            }
        }
    };
    std::vector<std::thread> threads;
    const std::size_t count = std::min(tasks.size(), static_cast<std::size_t>(jobs));
    for (std::size_t k = 1; k < count; ++k) threads.emplace_back(work);
    work();
    for (std::thread& thread : threads) thread.join();
    for (const std::exception_ptr& error : errors)
        if (error) std::rethrow_exception(error);
}

}  // namespace velring::spicerun
