#include "lira/options.hpp"

#include <algorithm>
#include <cerrno>
#include <cmath>
#include <cstdio>
#include <cstdlib>
#include <fstream>
#include <sstream>
#include <stdexcept>

namespace lira {

Options::Options(int argc, char **argv, const std::vector<std::string> &known) {
    for (int i = 1; i < argc; ++i) {
        std::string word = argv[i];
        if (word.rfind("--", 0) != 0) {
            positional_.push_back(word);
            continue;
        }
        std::string name = word.substr(2);
        if (std::find(known.begin(), known.end(), name) == known.end())
            throw std::runtime_error("unknown option " + word);
        if (i + 1 >= argc) throw std::runtime_error("option " + word + " needs a value");
        if (values_.count(name)) throw std::runtime_error("option " + word + " given twice");
        values_[name] = argv[++i];
    }
}

std::string Options::text(const std::string &name) const {
    auto found = values_.find(name);
    if (found == values_.end()) throw std::runtime_error("missing option --" + name);
    return found->second;
}

std::string Options::text(const std::string &name, const std::string &fallback) const {
    return has(name) ? text(name) : fallback;
}

double Options::number(const std::string &name) const { return parse_number(text(name), "--" + name); }

double Options::number(const std::string &name, double fallback) const {
    return has(name) ? number(name) : fallback;
}

long Options::integer(const std::string &name) const { return parse_integer(text(name), "--" + name); }

long Options::integer(const std::string &name, long fallback) const {
    return has(name) ? integer(name) : fallback;
}

std::vector<double> Options::numbers(const std::string &name) const {
    return parse_list(text(name), "--" + name);
}

double parse_number(const std::string &text, const std::string &what) {
    char *end = nullptr;
    errno = 0;
    double value = std::strtod(text.c_str(), &end);
    if (text.empty() || end == text.c_str() || *end != '\0' || errno == ERANGE || !std::isfinite(value))
        throw std::runtime_error(what + ": '" + text + "' is not a number");
    return value;
}

long parse_integer(const std::string &text, const std::string &what) {
    char *end = nullptr;
    errno = 0;
    long value = std::strtol(text.c_str(), &end, 10);
    if (text.empty() || end == text.c_str() || *end != '\0' || errno == ERANGE)
        throw std::runtime_error(what + ": '" + text + "' is not an integer");
    return value;
}

std::vector<double> parse_list(const std::string &text, const std::string &what) {
    std::vector<double> out;
    std::size_t start = 0;
    while (true) {
        std::size_t comma = text.find(',', start);
        out.push_back(parse_number(text.substr(start, comma - start), what));
        if (comma == std::string::npos) break;
        start = comma + 1;
    }
    return out;
}

void print_figure(const std::string &name, double value) {
    if (!std::isfinite(value)) throw std::runtime_error("figure " + name + " is not finite");
    std::printf("%s = %.6g\n", name.c_str(), value);
}

void print_figure(const std::string &name, long value) { std::printf("%s = %ld\n", name.c_str(), value); }

bool print_help(int argc, char **argv, const char *usage) {
    for (int i = 1; i < argc; ++i)
        if (std::string(argv[i]) == "--help") {
            std::fputs(usage, stdout);
            return true;
        }
    return false;
}

std::vector<std::string> split_words(const std::string &line) {
    std::istringstream in(line);
    std::vector<std::string> words;
    for (std::string word; in >> word;) words.push_back(word);
    return words;
}

std::string read_file(const std::string &path) {
    std::ifstream in(path);
    if (!in) throw std::runtime_error("cannot read " + path);
    std::stringstream text;
    text << in.rdbuf();
    return text.str();
}

}  // namespace lira
