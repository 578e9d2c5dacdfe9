// bridl_model: figures, compare stimulus and band search on the loop model
#include <cmath>
#include <cstdio>
#include <cstdlib>
#include <fstream>
#include <iostream>
#include <map>
#include <set>
#include <string>
#include <vector>

#include "analysis.hpp"
#include "loop.hpp"
#include "params.hpp"

using namespace bridl;

namespace {

const char* const usage =
    "usage: bridl_model figures --params FILE [--noise-csv FILE]\n"
    "       bridl_model step --params FILE --band K --out FILE [--step-cycle N] [--cycles N]\n"
    "       bridl_model search --params FILE --ref-mhz F\n"
    "       bridl_model trace --params FILE --ref-mhz F --out FILE [--after-lock-ns N]\n";

struct UsageError {
    std::string message;
};

using Options = std::map<std::string, std::string>;

Options parse(int argc, char** argv, const std::set<std::string>& known, const std::set<std::string>& required)
{
    Options options;
    for (int i = 2; i < argc; ++i) {
        std::string arg = argv[i];
        if (known.count(arg) == 0)
            throw UsageError{"unknown option '" + arg + "'"};
        if (i + 1 == argc)
            throw UsageError{arg + " needs a value"};
        if (!options.emplace(arg, argv[++i]).second)
            throw UsageError{arg + " is given twice"};
    }
    for (const auto& name : required)
        if (options.count(name) == 0)
            throw UsageError{name + " is required"};
    return options;
}

double number(const Options& options, const std::string& name, double fallback, double low, double high)
{
    auto found = options.find(name);
    if (found == options.end())
        return fallback;
    const char* begin = found->second.c_str();
    char* end = nullptr;
    double value = std::strtod(begin, &end);
    if (end == begin || *end != '\0' || !std::isfinite(value) || value < low || value > high)
        throw UsageError{name + " needs a number from " + std::to_string(low) + " to " + std::to_string(high) +
                         ", not '" + found->second + "'"};
    return value;
}

long whole(const Options& options, const std::string& name, long fallback, long low, long high)
{
    double value = number(options, name, static_cast<double>(fallback), static_cast<double>(low),
                          static_cast<double>(high));
    if (value != std::floor(value))
        throw UsageError{name + " needs a whole number, not '" + options.at(name) + "'"};
    return static_cast<long>(value);
}

void figure(const std::string& name, double value)
{
    std::printf("%s = %.4f\n", name.c_str(), value);
}

void count(const std::string& name, long value)
{
    std::printf("%s = %ld\n", name.c_str(), value);
}

double dbc_per_hz(double psd_s2, double ref_hz)
{
    constexpr double pi = 3.14159265358979323846;
    double phase = 2 * pi * ref_hz;
    double single_sideband = phase * phase * psd_s2 / 2;
    return single_sideband > 0 ? 10 * std::log10(single_sideband) : -300.0;
}

void write_noise_csv(const std::string& path, const std::string& params_path, const Params& p, const Figures& figures)
{
    const JitterEstimate& jitter = figures.jitter;
    std::ofstream csv(path);
    if (!csv)
        throw ParamError("cannot write " + path);
    csv << "# Written by bridl_model figures --params " << params_path << "\n";
    char heading[160];
    std::snprintf(heading, sizeof heading,
                  "# Estimated phase noise of buffered P8 by source, corner %s, %.0f MHz, loop bandwidth %.2f MHz\n",
                  p.corner.c_str(), figures.noise_ref_hz * 1e-6, figures.noise_bandwidth_hz * 1e-6);
    csv << heading;
    csv << "freq_hz,total_dbc_hz";
    for (const JitterSource& source : jitter.sources)
        csv << "," << source.name << "_dbc_hz";
    csv << "\n";
    for (std::size_t i = 0; i < jitter.freq_hz.size(); ++i) {
        double total = 0;
        for (const auto& curve : jitter.shaped)
            total += curve[i];
        csv << jitter.freq_hz[i] << "," << dbc_per_hz(total, figures.noise_ref_hz);
        for (const auto& curve : jitter.shaped)
            csv << "," << dbc_per_hz(curve[i], figures.noise_ref_hz);
        csv << "\n";
    }
    if (!csv)
        throw ParamError("cannot write " + path);
}

// figures

int run_figures(const Options& options)
{
    Params p = read_params(options.at("--params"));
    Figures figures = take_figures(p);

    for (const ReferenceFigures& reference : figures.references) {
        std::string tag = "ref_" + std::to_string(std::lround(reference.ref_mhz)) + "mhz_";
        count(tag + "band", reference.start.band);
        figure(tag + "lock_time_us", reference.start.lock_time_us);
        figure(tag + "bandwidth_mhz", reference.bandwidth_mhz);
        if (!reference.start.locked)
            std::cerr << "bridl_model: no lock at " << reference.ref_mhz << " MHz"
                      << (reference.start.cal_fail ? " (cal_fail)" : "") << "\n";
    }
    figure("bandwidth_min_mhz", figures.bandwidth_min_mhz);
    figure("bandwidth_max_mhz", figures.bandwidth_max_mhz);
    figure("lock_time_us", figures.lock_time_us);

    const JitterEstimate& jitter = figures.jitter;
    std::printf("note: rj_rms_ps is an estimate, from the noise tables shaped by the loop at %.0f MHz\n",
                figures.noise_ref_hz * 1e-6);
    figure("rj_rms_ps", jitter.rms_ps);
    for (const JitterSource& source : jitter.sources)
        figure("rj_" + source.name + "_ps", source.rms_ps);

    if (options.count("--noise-csv"))
        write_noise_csv(options.at("--noise-csv"), options.at("--params"), p, figures);

    bool complete = std::isfinite(figures.bandwidth_min_mhz) && std::isfinite(figures.bandwidth_max_mhz) &&
                    std::isfinite(figures.lock_time_us) && std::isfinite(jitter.rms_ps);
    if (!complete)
        std::cerr << "bridl_model: some figures could not be taken\n";
    return complete ? 0 : 1;
}

// step

int run_step(const Options& options)
{
    Params p = read_params(options.at("--params"), NoiseTables::optional);
    int band = static_cast<int>(whole(options, "--band", 0, 0, band_count - 1));
    long step_cycle = whole(options, "--step-cycle", 20, 1, 100000);
    long cycles = whole(options, "--cycles", 200, step_cycle + 1, 1000000);
    const double period_ns = 4.0;
    const double stepped_ns = 4.2;

    Loop loop(p, period_ns);
    ColdStart start = cold_start(loop, band);
    if (!start.locked) {
        std::cerr << "bridl_model: no lock at 250 MHz in band " << band << (start.cal_fail ? " (cal_fail)" : "")
                  << "\n";
        return 1;
    }

    // settle in lock, then step the period lastingly
    long settle_until = loop.reference_edges() + 1500;
    loop.run_until([&](const Loop& l) { return l.reference_edges() >= settle_until; },
                   loop.now_ns() + 3000 * period_ns);
    double lock_vctrl = loop.vctrl();
    double lock_error = 0;
    int averaged = 0;
    for (auto pair = loop.pairs().rbegin(); pair != loop.pairs().rend() && averaged < 50; ++pair, ++averaged)
        lock_error += pair->error_ns;
    lock_error /= std::max(averaged, 1);

    long first_edge = loop.reference_edges() + 2;
    loop.change_period_after_edge(first_edge + step_cycle, stepped_ns);
    long last_edge = first_edge + cycles - 1;
    loop.run_until(
        [&](const Loop& l) { return !l.pairs().empty() && l.pairs().back().edge >= last_edge; },
        loop.now_ns() + (cycles + 10) * stepped_ns * 2);

    std::vector<Pair> record;
    for (const Pair& pair : loop.pairs())
        if (pair.edge >= first_edge && pair.edge <= last_edge)
            record.push_back(pair);
    if (static_cast<long>(record.size()) != cycles) {
        std::cerr << "bridl_model: the step record has " << record.size() << " cycles, not " << cycles << "\n";
        return 1;
    }

    std::ofstream out(options.at("--out"));
    if (!out)
        throw ParamError("cannot write " + options.at("--out"));
    out << "# Written by bridl_model step --params " << options.at("--params") << " --band " << band
        << " --step-cycle " << step_cycle << " --cycles " << cycles << "\n";
    out << "# error = buffered P8 rise minus the buffered P0 rise of the next reference edge, in ps\n";
    out << "# period 4.0 ns up to cycle " << step_cycle << ", 4.2 ns from the interval that cycle pairs across\n";
    out << "cycle time_ns error_ps\n";
    char line[96];
    double origin = record.front().p0_ns;
    for (std::size_t i = 0; i < record.size(); ++i) {
        std::snprintf(line, sizeof line, "%zu %.4f %.4f\n", i, record[i].p0_ns - origin, record[i].error_ns * 1e3);
        out << line;
    }
    if (!out)
        throw ParamError("cannot write " + options.at("--out"));

    // time for the error to fall within 1/e of its value at the step
    double step_error = record[static_cast<std::size_t>(step_cycle)].error_ns;
    double step_time = std::nan("");
    for (std::size_t i = static_cast<std::size_t>(step_cycle); i < record.size(); ++i) {
        if (std::fabs(record[i].error_ns - lock_error) <= std::fabs(step_error - lock_error) / std::exp(1.0)) {
            step_time = record[i].p0_ns - record[static_cast<std::size_t>(step_cycle)].p0_ns;
            break;
        }
    }

    count("band", band);
    figure("lock_vctrl_v", lock_vctrl);
    figure("lock_error_ps", lock_error * 1e3);
    figure("step_error_ps", step_error * 1e3);
    figure("step_time_ns", step_time);
    return std::isfinite(step_time) ? 0 : 1;
}

// search

int run_search(const Options& options)
{
    Params p = read_params(options.at("--params"), NoiseTables::optional);
    double ref_mhz = number(options, "--ref-mhz", 250, 50, 1000);
    Loop loop(p, 1e3 / ref_mhz);
    ColdStart start = cold_start(loop);
    count("band", start.band);
    count("cal_fail", start.cal_fail);
    count("locked", start.locked);
    figure("lock_time_us", start.lock_time_us);
    return 0;
}

// trace

int run_trace(const Options& options)
{
    Params p = read_params(options.at("--params"), NoiseTables::optional);
    double ref_mhz = number(options, "--ref-mhz", 250, 50, 1000);
    double after_lock_ns = number(options, "--after-lock-ns", 1000, 0, 100000);
    double period_ns = 1e3 / ref_mhz;
    const std::string& path = options.at("--out");

    std::ofstream out(path);
    if (!out)
        throw ParamError("cannot write " + path);
    out << "# Written by bridl_model trace --params " << options.at("--params") << " --ref-mhz " << ref_mhz
        << " --after-lock-ns " << after_lock_ns << "\n";
    out << "# cold start: rst_n released at " << reset_release_ns << " ns, enable raised at " << enable_ns
        << " ns, one row a reference period\n";
    out << "# line_delay_ns: buffered P0 to buffered P8 at the running period, nan while the line is not running\n";
    out << "# error_ps: the last P8 rise paired with the next buffered P0 in that period, nan when none was\n";
    out << "time_ns state coarse preset pump_en lock cal_fail vctrl_v line_delay_ns error_ps\n";

    // Rows are written by actions queued ahead of the run, so the cold start itself runs as in search.
    double limit_ns = enable_ns + cold_start_limit_us * 1e3 + after_lock_ns;
    double stop_ns = limit_ns;
    std::size_t pairs_seen = 0;
    Loop loop(p, period_ns);
    for (long row = 1; row * period_ns <= limit_ns; ++row) {
        loop.at(row * period_ns, [&](Loop& l) {
            if (l.now_ns() > stop_ns)
                return;
            const ControllerOutputs& pins = l.outputs();
            double delay = l.line_running() ? l.line_delay_now_ns() : std::nan("");
            double error = std::nan("");
            if (l.pairs().size() > pairs_seen) {
                error = l.pairs().back().error_ns * 1e3;
                pairs_seen = l.pairs().size();
            }
            char line[160];
            std::snprintf(line, sizeof line, "%.3f %u %u %u %d %d %d %.5f %.5f %.3f\n", l.now_ns(), l.state(),
                          pins.coarse, pins.preset, pins.pump_en, pins.lock, pins.cal_fail, l.vctrl(), delay, error);
            out << line;
        });
    }

    ColdStart result = cold_start(loop);
    stop_ns = result.locked ? loop.now_ns() + after_lock_ns : loop.now_ns();
    loop.run_until(stop_ns);
    if (!out)
        throw ParamError("cannot write " + path);

    count("band", result.band);
    count("cal_fail", result.cal_fail);
    count("locked", result.locked);
    figure("lock_time_us", result.lock_time_us);
    return 0;
}

}  // namespace

int main(int argc, char** argv)
{
    if (argc < 2) {
        std::cerr << usage;
        return 2;
    }
    std::string command = argv[1];
    try {
        if (command == "figures")
            return run_figures(parse(argc, argv, {"--params", "--noise-csv"}, {"--params"}));
        if (command == "step")
            return run_step(parse(argc, argv, {"--params", "--band", "--out", "--step-cycle", "--cycles"},
                                  {"--params", "--band", "--out"}));
        if (command == "search")
            return run_search(parse(argc, argv, {"--params", "--ref-mhz"}, {"--params", "--ref-mhz"}));
        if (command == "trace")
            return run_trace(parse(argc, argv, {"--params", "--ref-mhz", "--out", "--after-lock-ns"},
                                   {"--params", "--ref-mhz", "--out"}));
        std::cerr << "bridl_model: unknown command '" << command << "'\n" << usage;
        return 2;
    } catch (const UsageError& error) {
        std::cerr << "bridl_model: " << error.message << "\n" << usage;
        return 2;
    } catch (const ParamError& error) {
        std::cerr << "bridl_model: " << error.what() << "\n";
        return 1;
    }
}
