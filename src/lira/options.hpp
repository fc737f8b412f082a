#pragma once

#include <map>
#include <string>
#include <vector>

namespace lira {

// Positional arguments and --name value pairs.
class Options {
public:
    Options(int argc, char **argv, const std::vector<std::string> &known);

    bool has(const std::string &name) const { return values_.count(name) != 0; }
    std::string text(const std::string &name) const;
    std::string text(const std::string &name, const std::string &fallback) const;
    double number(const std::string &name) const;
    double number(const std::string &name, double fallback) const;
    long integer(const std::string &name) const;
    long integer(const std::string &name, long fallback) const;
    std::vector<double> numbers(const std::string &name) const;
    const std::vector<std::string> &positional() const { return positional_; }

private:
    std::map<std::string, std::string> values_;
    std::vector<std::string> positional_;
};

double parse_number(const std::string &text, const std::string &what);
long parse_integer(const std::string &text, const std::string &what);
std::vector<double> parse_list(const std::string &text, const std::string &what);

// The whole text of a file; throws if it cannot be opened.
std::string read_file(const std::string &path);

// The fields of a line, split on white space.
std::vector<std::string> split_words(const std::string &line);

// Prints usage and returns true when --help is among the arguments.
bool print_help(int argc, char **argv, const char *usage);

// The sign-off tool reads every "name = value" line on stdout.
void print_figure(const std::string &name, double value);
void print_figure(const std::string &name, long value);

}  // namespace lira
