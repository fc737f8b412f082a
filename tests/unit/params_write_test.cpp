#include <fstream>

#include "check.hpp"
#include "lira/params_file.hpp"
#include "tool_run.hpp"

using namespace lira;

static const std::string cases = "tests/cases/lane/params/";

static ParamHeader header() {
    ParamHeader h;
    h.corner = "ss";
    h.source = "from the schematic";
    h.vdd = 1.71;
    h.vtt = 0.855;
    h.boost = 2;
    return h;
}

static std::vector<ParamPart> parts(const std::vector<std::string> &names) {
    std::vector<ParamPart> out;
    for (const auto &name : names) out.push_back(parse_param_part(slurp(cases + name + ".txt"), name));
    return out;
}

static ParamPart supply() { return parse_param_part("line_supply_s_per_v 2e-10\n", "supply"); }

static std::vector<ParamPart> all() {
    auto out = parts({"step", "comparator", "line", "latch"});
    out.push_back(supply());
    return out;
}

TEST_CASE(assembles_every_part_once) {
    auto text = assemble_params(header(), all());
    CHECK(text.rfind("# written by benches/lane.py characterisation at corner ss, from the schematic\n", 0) == 0);
    CHECK(text.find("\ncorner ss\nvdd 1.71\nvtt 0.855\nboost 2\n") != std::string::npos);
    CHECK(text.find("\nline_supply_s_per_v 2e-10\n") != std::string::npos);
    CHECK(text.find("\ncomparator_supply_s_per_v -5e-11\n") != std::string::npos);
    CHECK(text.find("\ntable line code delay spread\n0 2.8e-10 1e-12\n64 1.25e-09 2e-12\n127 2.2e-09 3e-12\nend\n") !=
          std::string::npos);
    CHECK(text.find("\n-15 -0.02\n") != std::string::npos);

    // read back without the corner name: six tables and five values
    auto back = parse_param_part(text.replace(text.find("\ncorner ss\n") + 1, 10, ""), "assembled");
    CHECK(back.tables.size() == 6);
    CHECK(back.scalars.size() == 5);
}

TEST_CASE(missing_or_doubled_parts_fail) {
    CHECK_THROWS(assemble_params(header(), parts({"step", "comparator", "line", "latch"})));
    auto without_latch = parts({"step", "comparator", "line"});
    without_latch.push_back(supply());
    CHECK_THROWS(assemble_params(header(), without_latch));
    auto doubled = all();
    doubled.push_back(parse_param_part(slurp(cases + "comparator.txt"), "again"));
    CHECK_THROWS(assemble_params(header(), doubled));
    auto twice = all();
    twice.push_back(supply());
    CHECK_THROWS(assemble_params(header(), twice));
}

TEST_CASE(wrong_tables_fail) {
    for (const char *text : {"table line code delay\n0 1\nend\n", "table lines code delay spread\n0 1 2\nend\n",
                                   "table line code delay spread\n0 1 2\n", "table line code delay spread\nend\n",
                                   "table line code delay spread\n0 1\nend\n", "line_supply 1e-10\n",
                                   "line_supply_s_per_v\n"})
        CHECK_THROWS(assemble_params(header(), {parse_param_part(text, "case")}));

    auto short_line = parts({"step", "comparator", "line_short", "latch"});
    short_line.push_back(supply());
    CHECK_THROWS(assemble_params(header(), short_line));
}

TEST_CASE(step_grid_and_length) {
    auto step = parse_param_part(slurp(cases + "step.txt"), "step");
    auto rest = parts({"comparator", "line", "latch"});
    rest.push_back(supply());

    auto uneven = step;
    uneven.tables[0].rows[5][0] += 0.01e-9;
    auto with = rest;
    with.push_back(uneven);
    CHECK_THROWS(assemble_params(header(), with));

    auto cut = step;
    cut.tables[1].rows.resize(30);  // ends at 5.6 ns
    with = rest;
    with.push_back(cut);
    CHECK_THROWS(assemble_params(header(), with));

    with = rest;
    with.push_back(step);
    CHECK(!assemble_params(header(), with).empty());
}

TEST_CASE(trim_span_and_order) {
    auto latch = parse_param_part(slurp(cases + "latch.txt"), "latch");
    auto rest = parts({"step", "comparator", "line"});
    rest.push_back(supply());

    auto narrow = latch;
    narrow.tables[0].rows.pop_back();  // aperture to trim 0 only
    auto with = rest;
    with.push_back(narrow);
    CHECK_THROWS(assemble_params(header(), with));

    auto swapped = latch;
    std::swap(swapped.tables[1].rows[0], swapped.tables[1].rows[2]);
    with = rest;
    with.push_back(swapped);
    CHECK_THROWS(assemble_params(header(), with));
}

TEST_CASE(header_values_checked) {
    auto h = header();
    h.vtt = 1.8;
    CHECK_THROWS(assemble_params(h, all()));
    h = header();
    h.boost = 4;
    CHECK_THROWS(assemble_params(h, all()));
    h = header();
    h.corner = "";
    CHECK_THROWS(assemble_params(h, all()));
}

TEST_CASE(tool_writes_the_file) {
    std::string out = scratch("params_write.txt");
    std::remove(out.c_str());
    std::string common = " --corner tt --vdd 1.8 --vtt 0.9 --boost 2 --source 'from the schematic' --out " + out;
    auto run = run_tool("params_write", cases + "step.txt " + cases + "comparator.txt " + cases + "line.txt " + cases +
                                            "latch.txt --values line_supply_s_per_v=2e-10" + common);
    CHECK(run.status == 0);
    CHECK(run.figures.empty());
    auto text = slurp(out);
    CHECK(text.rfind("# written by benches/lane.py characterisation at corner tt, from the schematic\n", 0) == 0);
    CHECK(text.find("\nline_supply_s_per_v 2e-10\n") != std::string::npos);

    // garbled line table, missing value, missing file: no file
    for (const std::string &arguments :
         {cases + "step.txt " + cases + "comparator.txt " + cases + "line_garbled.txt " + cases +
              "latch.txt --values line_supply_s_per_v=2e-10",
          cases + "step.txt " + cases + "comparator.txt " + cases + "line.txt " + cases + "latch.txt",
          cases + "step.txt " + cases + "absent.txt " + cases + "line.txt " + cases +
              "latch.txt --values line_supply_s_per_v=2e-10"}) {
        std::remove(out.c_str());
        run = run_tool("params_write", arguments + common);
        CHECK(run.status != 0);
        CHECK(slurp(out).empty());
    }
}

TEST_MAIN("params_write")
