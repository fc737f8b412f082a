#pragma once

#include <sys/wait.h>

#include <cstdlib>
#include <filesystem>
#include <fstream>
#include <map>
#include <sstream>
#include <stdexcept>
#include <string>

struct ToolRun {
    int status = -1;
    std::string out;
    std::string err;
    std::map<std::string, double> figures;
};

inline std::string scratch(const std::string &name) {
    std::filesystem::create_directories("build/test/tmp");
    return "build/test/tmp/" + name;
}

inline std::string slurp(const std::string &path) {
    std::ifstream in(path);
    std::stringstream text;
    text << in.rdbuf();
    return text.str();
}

// Runs a tool from the repository root and collects its "name = number" lines.
inline ToolRun run_tool(const std::string &tool, const std::string &arguments) {
    std::string out = scratch(tool + ".out");
    std::string err = scratch(tool + ".err");
    std::string command = "build/bin/" + tool + " " + arguments + " >" + out + " 2>" + err;
    int raw = std::system(command.c_str());
    ToolRun run;
    run.status = WIFEXITED(raw) ? WEXITSTATUS(raw) : -1;
    run.out = slurp(out);
    run.err = slurp(err);

    std::istringstream lines(run.out);
    for (std::string line; std::getline(lines, line);) {
        auto equals = line.find(" = ");
        if (equals == std::string::npos) continue;
        std::string name = line.substr(0, equals);
        if (run.figures.count(name)) throw std::runtime_error("figure printed twice: " + name);
        run.figures[name] = std::stod(line.substr(equals + 3));
    }
    return run;
}

inline double figure(const ToolRun &run, const std::string &name) {
    auto found = run.figures.find(name);
    if (found == run.figures.end()) throw std::runtime_error("no figure " + name + " in output:\n" + run.out + run.err);
    return found->second;
}
