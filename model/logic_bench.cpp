#include <sys/wait.h>

#include <cstdio>
#include <cstdlib>
#include <regex>
#include <sstream>
#include <stdexcept>

#include "lira/options.hpp"
#include "model/cases.hpp"
#include "model/link.hpp"

namespace {

const char *usage =
    "usage: logic_bench [--params TT,SS,FF] [--reset-test SCRIPT] [--only NAME]\n"
    "\n"
    "Runs every case of the logic bench on each parameter set (default model/params/tt.txt,\n"
    "ss.txt and ff.txt), printing PASS SET/NAME or FAIL SET/NAME: reason, then the figures\n"
    "cases, failures, failures_CORNER for each set and reset_unknown_outputs (from SCRIPT, default\n"
    "tests/logic/run_reset_test.sh, which must print reset_unknown_outputs = N). --only runs the\n"
    "cases whose name contains NAME and skips the reset test. Exits 1 when the reset test\n"
    "cannot run or prints no count.\n";

// Runs the Icarus reset test and returns its count of unknown outputs.
long reset_unknown_outputs(const std::string &script) {
    std::string command = "sh " + script + " 2>&1";
    FILE *pipe = popen(command.c_str(), "r");
    if (!pipe) throw std::runtime_error("cannot run " + script);
    std::string output;
    char buffer[4096];
    while (std::fgets(buffer, sizeof buffer, pipe)) output += buffer;
    int status = pclose(pipe);
    std::fputs(output.c_str(), stderr);

    std::smatch match;
    static const std::regex line(R"((^|\n)reset_unknown_outputs = (\d+)(\n|$))");
    if (!WIFEXITED(status) || WEXITSTATUS(status) != 0) throw std::runtime_error(script + " failed to run");
    if (!std::regex_search(output, match, line)) throw std::runtime_error(script + " printed no reset_unknown_outputs");
    return std::stol(match[2]);
}

}  // namespace

int main(int argc, char **argv) {
    if (lira::print_help(argc, argv, usage)) return 0;
    try {
        lira::Options options(argc, argv, {"params", "reset-test", "only"});
        if (!options.positional().empty()) throw std::runtime_error("unexpected argument " + options.positional()[0]);
        std::string list = options.text("params", "model/params/tt.txt,model/params/ss.txt,model/params/ff.txt");
        std::vector<model::Params> sets;
        std::stringstream paths(list);
        for (std::string path; std::getline(paths, path, ',');) sets.push_back(model::read_params(path));
        const std::string only = options.text("only", "");

        for (std::size_t a = 0; a < sets.size(); ++a)
            for (std::size_t b = a + 1; b < sets.size(); ++b)
                if (sets[a].corner == sets[b].corner)
                    throw std::runtime_error("two parameter sets are both of corner " + sets[a].corner);
        long cases = 0, failures = 0;
        std::vector<std::pair<std::string, long>> failures_by_set;
        for (const auto &params : sets) {
            failures_by_set.push_back({params.corner, 0});
            for (std::size_t index = 0; index < model::logic_cases().size(); ++index) {
                const auto &logic_case = model::logic_cases()[index];
                if (!only.empty() && logic_case.name.find(only) == std::string::npos) continue;
                model::set_case_seed(model::default_seed + index);
                std::string name = params.corner + "/" + logic_case.name;
                std::string reason;
                try {
                    reason = logic_case.run(params);
                } catch (const std::exception &error) {
                    reason = std::string("could not run: ") + error.what();
                }
                ++cases;
                if (reason.empty()) {
                    std::printf("PASS %s\n", name.c_str());
                } else {
                    ++failures;
                    ++failures_by_set.back().second;
                    std::printf("FAIL %s: %s\n", name.c_str(), reason.c_str());
                }
                std::fflush(stdout);
            }
        }

        lira::print_figure("cases", cases);
        lira::print_figure("failures", failures);
        for (const auto &[corner, count] : failures_by_set) lira::print_figure("failures_" + corner, count);
        if (only.empty())
            lira::print_figure("reset_unknown_outputs",
                               reset_unknown_outputs(options.text("reset-test", "tests/logic/run_reset_test.sh")));
        return 0;
    } catch (const std::exception &error) {
        std::fprintf(stderr, "logic_bench: %s\n", error.what());
        return 1;
    }
}
