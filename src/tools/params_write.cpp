#include <cstdio>
#include <fstream>
#include <sstream>
#include <stdexcept>

#include "lira/options.hpp"
#include "lira/params_file.hpp"

int main(int argc, char **argv) {
    try {
        lira::Options options(argc, argv, {"corner", "source", "vdd", "vtt", "boost", "values", "out"});
        if (options.positional().empty()) throw std::runtime_error("usage: params_write PART... --corner C --vdd V "
                                                                    "--vtt V --boost B --source TEXT --out FILE");
        lira::ParamHeader header;
        header.corner = options.text("corner");
        header.source = options.text("source");
        header.vdd = options.number("vdd");
        header.vtt = options.number("vtt");
        header.boost = static_cast<int>(options.integer("boost"));

        std::vector<lira::ParamPart> parts;
        for (const auto &path : options.positional()) {
            std::ifstream in(path);
            if (!in) throw std::runtime_error("cannot open " + path);
            std::stringstream text;
            text << in.rdbuf();
            parts.push_back(lira::parse_param_part(text.str(), path));
        }

        // Values that a tool printed as figures rather than wrote, given as name=value,name=value.
        if (options.has("values")) {
            std::string list = options.text("values");
            std::string text;
            for (char c : list) text += c == ',' ? '\n' : c == '=' ? ' ' : c;
            parts.push_back(lira::parse_param_part(text, "--values"));
        }

        std::string file = lira::assemble_params(header, parts);
        std::string path = options.text("out");
        std::ofstream out(path);
        if (!out) throw std::runtime_error("cannot write " + path);
        out << file;
        if (!out) throw std::runtime_error("write failed on " + path);
        return 0;
    } catch (const std::exception &error) {
        std::fprintf(stderr, "params_write: %s\n", error.what());
        return 1;
    }
}
