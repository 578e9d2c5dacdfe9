#include "cli.hpp"

#include <cmath>
#include <cstdlib>
#include <iomanip>
#include <map>
#include <sstream>

#include "edges.hpp"

namespace bridl {

namespace {

const char* const usage =
    "usage: phase_error FILE --ref NAME --fb NAME --threshold VOLTS --release SECONDS\n"
    "                   [--window EDGES] [--limit-ps PS]\n"
    "FILE is ngspice wrdata output written with wr_singlescale and wr_vecnames.\n"
    "Defaults: --window 50, --limit-ps 40.\n";

struct UsageError {
    std::string message;
};

double to_number(const std::string& option, const std::string& text)
{
    const char* begin = text.c_str();
    char* end = nullptr;
    double value = std::strtod(begin, &end);
    if (end == begin || *end != '\0' || !std::isfinite(value))
        throw UsageError{option + " needs a number, not '" + text + "'"};
    return value;
}

std::size_t to_count(const std::string& option, const std::string& text)
{
    bool digits = !text.empty() && text.size() <= 9;
    for (char c : text)
        digits = digits && c >= '0' && c <= '9';
    if (!digits || std::stoul(text) == 0)
        throw UsageError{option + " needs a whole number of edges from 1, not '" + text + "'"};
    return std::stoul(text);
}

PhaseSettings parse(const std::vector<std::string>& args, std::string& path)
{
    static const char* const known[] = {"--ref", "--fb", "--threshold", "--release", "--window", "--limit-ps"};
    std::map<std::string, std::string> options;

    for (std::size_t i = 0; i < args.size(); ++i) {
        const std::string& arg = args[i];
        if (arg.size() > 1 && arg[0] == '-') {
            bool is_known = false;
            for (const char* name : known)
                is_known = is_known || arg == name;
            if (!is_known)
                throw UsageError{"unknown option '" + arg + "'"};
            if (i + 1 == args.size())
                throw UsageError{arg + " needs a value"};
            if (!options.emplace(arg, args[++i]).second)
                throw UsageError{arg + " is given twice"};
        } else if (path.empty()) {
            path = arg;
        } else {
            throw UsageError{"more than one input file ('" + path + "', '" + arg + "')"};
        }
    }

    if (path.empty())
        throw UsageError{"no input file"};
    for (const char* name : {"--ref", "--fb", "--threshold", "--release"})
        if (options.count(name) == 0)
            throw UsageError{std::string(name) + " is required"};

    PhaseSettings settings;
    settings.ref = options["--ref"];
    settings.fb = options["--fb"];
    if (settings.ref.empty() || settings.fb.empty())
        throw UsageError{"--ref and --fb need a vector name"};
    settings.threshold = to_number("--threshold", options["--threshold"]);
    settings.release = to_number("--release", options["--release"]);
    if (options.count("--window"))
        settings.window = to_count("--window", options["--window"]);
    if (options.count("--limit-ps")) {
        settings.limit_ps = to_number("--limit-ps", options["--limit-ps"]);
        if (!(settings.limit_ps > 0.0))
            throw UsageError{"--limit-ps must be above zero"};
    }
    return settings;
}

}  // namespace

int run_phase_error(const std::vector<std::string>& args, std::ostream& out, std::ostream& err)
{
    for (const std::string& arg : args) {
        if (arg == "-h" || arg == "--help") {
            out << usage;
            return 0;
        }
    }

    std::string path;
    PhaseSettings settings;
    try {
        settings = parse(args, path);
    } catch (const UsageError& error) {
        err << "phase_error: " << error.message << "\n" << usage;
        return exit_bad_arguments;
    }

    std::ostringstream report;
    try {
        Waveform wave = load_wrdata(path, {settings.ref, settings.fb});
        if (find_vector(wave.header, settings.ref) == find_vector(wave.header, settings.fb))
            throw MeasureError("--ref and --fb name the same vector");

        PhaseResult result = measure_phase(wave, settings);
        report << std::fixed << std::setprecision(3);
        report << "initial_error_ps = " << result.initial_error_ps << "\n";
        report << "static_phase_error_ps = " << result.static_phase_error_ps << "\n";
        report << "worst_error_ps = " << result.worst_error_ps << "\n";
        report << "locked = " << (result.locked ? 1 : 0) << "\n";
        report << "cycles = " << result.cycles << "\n";
    } catch (const MeasureError& error) {
        err << "phase_error: " << error.what() << "\n";
        return exit_measure_failed;
    }

    out << report.str() << std::flush;
    return 0;
}

}  // namespace bridl
