#include "parameter_file.hpp"

#include <cmath>
#include <fstream>
#include <iomanip>
#include <map>
#include <sstream>
#include <vector>

namespace velring::model {

namespace {

struct Scalar {
    const char* name;
    double Parameters::*field;
};

const Scalar scalars[] = {
    {"vdd", &Parameters::vdd},
    {"temp", &Parameters::temp},
    {"replica_lag", &Parameters::replica_lag},
    {"leakage", &Parameters::leakage},
    {"reset_width", &Parameters::reset_width},
    {"resistance", &Parameters::resistance},
    {"c1", &Parameters::c1},
    {"c2", &Parameters::c2},
    {"v_mid", &Parameters::v_mid},
    {"park_time_constant", &Parameters::park_time_constant},
    {"strobe_delay", &Parameters::strobe_delay},
    {"early_lead", &Parameters::early_lead},
};

double number(const std::string& text, const std::string& where) {
    std::size_t used = 0;
    double value = 0.0;
    try {
        value = std::stod(text, &used);
    } catch (const std::exception&) {
        used = 0;
    }
    if (used != text.size() || !std::isfinite(value)) {
        throw ParameterError(where + ": '" + text + "' is not a number");
    }
    return value;
}

int code(const std::string& text, const std::string& where) {
    const double value = number(text, where);
    if (value != std::floor(value)) {
        throw ParameterError(where + ": '" + text + "' is not a whole number");
    }
    return static_cast<int>(value);
}

}  // namespace

void write_parameters(std::ostream& out, const Parameters& parameters) {
    out << std::setprecision(10);
    out << "corner " << (parameters.corner.empty() ? "unnamed" : parameters.corner) << "\n";
    for (const auto& scalar : scalars) {
        out << scalar.name << " " << parameters.*scalar.field << "\n";
    }
    for (const auto& band : parameters.bands) {
        out << "band " << band.band;
        for (std::size_t k = 0; k < band.vctrl.size(); ++k) {
            out << " " << band.vctrl[k] << " " << band.frequency[k];
        }
        out << "\n";
    }
    for (const auto& pump : parameters.pump) {
        out << "pump " << pump.m_code;
        for (std::size_t k = 0; k < pump.vctrl.size(); ++k) {
            out << " " << pump.vctrl[k] << " " << pump.up[k] << " " << pump.down[k];
        }
        out << "\n";
    }
}

void write_parameters(const std::string& path, const Parameters& parameters) {
    std::ofstream out(path);
    write_parameters(out, parameters);
    if (!out) {
        throw ParameterError(path + ": cannot write");
    }
}

Parameters read_parameters(std::istream& in, const std::string& source) {
    Parameters parameters;
    std::map<std::string, bool> seen;
    std::string line;
    int number_of_line = 0;
    while (std::getline(in, line)) {
        ++number_of_line;
        const std::string where = source + ":" + std::to_string(number_of_line);
        if (const auto hash = line.find('#'); hash != std::string::npos) {
            line.erase(hash);
        }
        std::istringstream fields(line);
        std::vector<std::string> words;
        for (std::string word; fields >> word;) {
            words.push_back(word);
        }
        if (words.empty()) {
            continue;
        }
        const std::string& name = words.front();

        if (name == "band") {
            if (words.size() < 6 || words.size() % 2 != 0) {
                throw ParameterError(where + ": a band needs its code and two or more voltage and frequency pairs");
            }
            BandCurve band;
            band.band = code(words[1], where);
            for (std::size_t k = 2; k < words.size(); k += 2) {
                band.vctrl.push_back(number(words[k], where));
                band.frequency.push_back(number(words[k + 1], where));
            }
            parameters.bands.push_back(band);
            continue;
        }
        if (name == "pump") {
            if (words.size() < 8 || (words.size() - 2) % 3 != 0) {
                throw ParameterError(where + ": a pump curve needs its code and two or more voltage, up and down triples");
            }
            PumpCurve pump;
            pump.m_code = code(words[1], where);
            for (std::size_t k = 2; k < words.size(); k += 3) {
                pump.vctrl.push_back(number(words[k], where));
                pump.up.push_back(number(words[k + 1], where));
                pump.down.push_back(number(words[k + 2], where));
            }
            parameters.pump.push_back(pump);
            continue;
        }
        if (words.size() != 2) {
            throw ParameterError(where + ": '" + name + "' needs exactly one value");
        }
        if (seen[name]) {
            throw ParameterError(where + ": '" + name + "' is given twice");
        }
        seen[name] = true;
        if (name == "corner") {
            parameters.corner = words[1];
            continue;
        }
        bool known = false;
        for (const auto& scalar : scalars) {
            if (name == scalar.name) {
                parameters.*scalar.field = number(words[1], where);
                known = true;
            }
        }
        if (!known) {
            throw ParameterError(where + ": unknown entry '" + name + "'");
        }
    }
    if (in.bad()) {
        throw ParameterError(source + ": read failed");
    }

    // every scalar must be given, so that a truncated file cannot pass on defaults
    for (const auto& scalar : scalars) {
        if (!seen[scalar.name]) {
            throw ParameterError(source + ": '" + scalar.name + "' is missing");
        }
    }
    validate(parameters);
    return parameters;
}

Parameters read_parameters(const std::string& path) {
    std::ifstream in(path);
    if (!in) {
        throw ParameterError(path + ": cannot open");
    }
    return read_parameters(in, path);
}

}  // namespace velring::model
