// The two programs as a bench runs them: figures on stdout, errors with exit codes
#include <cmath>
#include <cstdlib>
#include <sstream>
#include <string>
#include <vector>
#include <sys/wait.h>

#include "check.hpp"

namespace {

struct Run {
    int code;
    std::string out;
    std::string err;
};

Run run(const std::string& command)
{
    const std::string out = "cli_test.out";
    const std::string err = "cli_test.err";
    int status = std::system((command + " > " + out + " 2> " + err).c_str());
    int code = WIFEXITED(status) ? WEXITSTATUS(status) : -1;
    return {code, check::read_text(out), check::read_text(err)};
}

bool has(const std::string& text, const std::string& part)
{
    return text.find(part) != std::string::npos;
}

double figure(const std::string& text, const std::string& name)
{
    auto at = text.find(name + " = ");
    return at == std::string::npos ? std::nan("") : std::atof(text.c_str() + at + name.size() + 3);
}

}  // namespace

int main(int argc, char** argv)
{
    if (argc != 3) {
        std::cout << "usage: cli_test BRIDL_MODEL BRIDL_LOGIC\n";
        return 1;
    }
    const std::string model = argv[1];
    const std::string logic = argv[2];
    const std::string linear = std::string(MODEL_CASES) + "/linear.params";

    check::run("search", [&] {
        Run result = run(model + " search --params " + linear + " --ref-mhz 250");
        check::expect(result.code == 0, "search exits 0");
        check::expect(has(result.out, "band = 5\n"), "band 5 on the linear tables: " + result.out);
        check::expect(has(result.out, "locked = 1\n") && has(result.out, "cal_fail = 0\n"), "locked without cal_fail");
    });

    check::run("step", [&] {
        Run result = run(model + " step --params " + linear + " --band 5 --out cli_step.txt --step-cycle 10 --cycles 40");
        check::expect(result.code == 0, "step exits 0: " + result.err);
        check::near(figure(result.out, "lock_vctrl_v"), 0.775, 0.002, "lock Vctrl printed");
        check::near(figure(result.out, "step_error_ps"), -200, 1, "P8 200 ps early at the step");
        // a first-order loop of g = 1/12 falls to 1/e in 1/ln(12/11) = 11.5 cycles of 4.2 ns
        check::near(figure(result.out, "step_time_ns"), 12 * 4.2, 4.3, "1/e time of the linear loop");
        std::string text = check::read_text("cli_step.txt");
        check::expect(text.rfind("# Written by bridl_model step", 0) == 0, "record names its generator");
        check::expect(has(text, "\n10 ") && has(text, "\n39 ") && !has(text, "\n40 "), "forty cycles recorded");
    });

    check::run("no noise tables", [&] {
        std::string quiet;
        std::istringstream lines(check::read_text(linear));
        for (std::string line; std::getline(lines, line);)
            if (line.rfind("noise_", 0) != 0)
                quiet += line + "\n";
        std::ofstream("cli_quiet.params") << quiet;
        Run search = run(model + " search --params cli_quiet.params --ref-mhz 250");
        check::expect(search.code == 0 && has(search.out, "band = 5\n"), "search runs without them: " + search.err);
        Run step = run(model + " step --params cli_quiet.params --band 5 --out cli_quiet_step.txt --cycles 40");
        check::expect(step.code == 0 && has(step.out, "step_error_ps = "), "step runs without them: " + step.err);
        Run figures = run(model + " figures --params cli_quiet.params");
        check::expect(figures.code == 1 && has(figures.err, "noise_freq_hz") && figures.out.empty(),
                      "figures needs them: " + figures.err);
    });

    check::run("trace", [&] {
        Run search = run(model + " search --params " + linear + " --ref-mhz 250");
        Run trace = run(model + " trace --params " + linear + " --ref-mhz 250 --out cli_trace.txt --after-lock-ns 200");
        check::expect(trace.code == 0, "trace exits 0: " + trace.err);
        check::expect(trace.out == search.out, "same band and lock time as search: " + trace.out);

        std::string text = check::read_text("cli_trace.txt");
        check::expect(text.rfind("# Written by bridl_model trace", 0) == 0, "trace names its generator");
        std::istringstream lines(text);
        std::vector<std::vector<double>> rows;
        bool header = false;
        for (std::string line; std::getline(lines, line);) {
            if (line.rfind("time_ns state coarse preset pump_en lock cal_fail vctrl_v line_delay_ns error_ps", 0) == 0) {
                header = true;
                continue;
            }
            if (line.empty() || line[0] == '#')
                continue;
            std::istringstream fields(line);
            std::vector<double> row;
            for (std::string field; fields >> field;)
                row.push_back(std::strtod(field.c_str(), nullptr));
            rows.push_back(row);
        }
        check::expect(header, "column header present");
        check::expect(rows.size() > 100 && rows.front().size() == 10 && rows.back().size() == 10, "ten columns a row");
        if (rows.size() < 2 || rows.back().size() != 10)
            return;
        check::near(rows[1][0] - rows[0][0], 4.0, 1e-9, "one row a 250 MHz period");

        // the search runs before lock, and the trace ends 200 ns after lock in band 5
        double lock_ns = 200 + figure(search.out, "lock_time_us") * 1e3;
        double first_search = std::nan("");
        double first_lock = std::nan("");
        for (const auto& row : rows) {
            if (row[1] == 2 && std::isnan(first_search))
                first_search = row[0];
            if (row[5] == 1 && std::isnan(first_lock))
                first_lock = row[0];
        }
        check::expect(first_search < first_lock, "search state before lock");
        check::near(first_lock, lock_ns, 4.0, "lock column rises at the lock time");
        check::near(rows.back()[0], lock_ns + 200, 4.0, "trace ends 200 ns after lock");
        check::expect(rows.back()[2] == 5 && rows.back()[4] == 1, "band 5 with the pump on at the end");
        check::near(rows.back()[7], 0.775, 0.002, "Vctrl where band 5 gives 4 ns");
        check::near(rows.back()[8], 4.0, 0.002, "line delay one period at the end");
        check::near(rows.back()[9], 0, 0.5, "no error at the end");
        check::expect(std::isnan(rows.front()[8]), "no line delay before enable");
        double release_error = std::nan("");
        for (const auto& row : rows)
            if (row[4] == 1 && !std::isnan(row[9])) {
                release_error = row[9];
                break;
            }
        check::expect(release_error < -50, "P8 early at the first pairing after the release: " + std::to_string(release_error));

        check::expect(run(model + " trace --params " + linear + " --ref-mhz 250").code == 2, "trace without --out exits 2");
        Run unwritable = run(model + " trace --params " + linear + " --ref-mhz 250 --out no_such_dir/trace.txt");
        check::expect(unwritable.code == 1 && has(unwritable.err, "no_such_dir/trace.txt"), "unwritable trace exits 1");
        Run missing = run(model + " trace --params no_such.params --ref-mhz 250 --out cli_trace_missing.txt");
        check::expect(missing.code == 1 && has(missing.err, "no_such.params"), "missing parameter file exits 1");
    });

    check::run("failures", [&] {
        Run missing = run(model + " figures --params no_such.params");
        check::expect(missing.code == 1, "missing parameter file exits 1");
        check::expect(has(missing.err, "no_such.params") && missing.out.empty(), "names the file, prints no figure");

        std::string garbled = check::replace_line(check::read_text(linear), "preset_mid_v", "preset_mid_v = 0,85");
        std::ofstream("cli_garbled.params") << garbled;
        Run bad = run(model + " search --params cli_garbled.params --ref-mhz 250");
        check::expect(bad.code == 1 && has(bad.err, "cli_garbled.params:") && has(bad.err, "preset_mid_v"),
                      "garbled file gives file, line and key: " + bad.err);

        check::expect(run(model + " search --params " + linear).code == 2, "missing option exits 2");
        check::expect(run(model + " search --params " + linear + " --ref-mhz fast").code == 2, "bad number exits 2");
        check::expect(run(model + " sweep --params " + linear).code == 2, "unknown command exits 2");
        check::expect(run(model + " step --params " + linear + " --band 16 --out x.txt").code == 2, "band 16 exits 2");

        Run logic_missing = run(logic + " --params-dir no_such_dir --start-bands no_such.txt");
        check::expect(logic_missing.code == 1, "logic bench without its inputs exits 1");
        check::expect(figure(logic_missing.out, "failures") > 0, "and counts the cases that could not run");
    });

    return check::finish();
}
