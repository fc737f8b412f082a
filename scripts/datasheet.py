#!/usr/bin/env python3

import argparse
import csv
import json
import math
import re
import subprocess
import sys
import tomllib
from pathlib import Path

import bench_figures

ROOT = Path(__file__).resolve().parent.parent
BEGIN = ".. BEGIN GENERATED RESULTS"
END = ".. END GENERATED RESULTS"
CORNERS = ("tt", "ss", "ff")
CONFIGURATIONS = ("lira_rx", "tap_slice")

# Where a row's figure comes from, by bench. "transistors" becomes the slice's netlist below.
BENCH_VIEW = {
    "lane": "transistors",
    "model": "model",
    "delay": "transistors",
    "lane_delay": "transistors",
    "lane_range": "transistors",
    "delay_supply": "transistors",
    "carries": "transistors",
    "latch_offset": "transistors",
    "slice_delay": "transistors",
    "channel": "channel model",
    "logic": "logic bench on the model",
    "flow": "routed logic",
}
ROW_VIEW = {
    "model_agreement": "model against transistors",
    "params_current": "transistors",
    "logic_reset": "RTL in Icarus",
}

# Energy of each block in the lane, in the order of circuits/lira_rx.spice.
ENERGY_BLOCKS = (
    ("bias", "bias, with the reference current"),
    ("ctle", "ctle"),
    ("comparator", "ct_comparator"),
    ("tap1", "tap_slice 1"),
    ("tap2", "tap_slice 2"),
    ("tap3", "tap_slice 3"),
    ("decoder", "thermo_decoder"),
    ("deserialiser", "deserialiser"),
    ("divider", "word_divider"),
)


class DatasheetError(Exception):
    pass


# READERS
def number(text, where):
    try:
        value = float(text)
    except ValueError:
        raise DatasheetError(f"{where}: '{text}' is not a number") from None
    if not math.isfinite(value):
        raise DatasheetError(f"{where}: '{text}' is not a finite number")
    return value


def read_values(path):
    """Row figures of one configuration, keyed by (row, where)."""
    if not path.is_file():
        raise DatasheetError(f"{path} is missing")
    values = {}
    with path.open(newline="") as handle:
        reader = csv.reader(handle)
        header = next(reader, None)
        if header != ["row", "where", "value", "unit", "netlist"]:
            raise DatasheetError(f"{path}: unexpected header {header}")
        for line, fields in enumerate(reader, start=2):
            if len(fields) != 5:
                raise DatasheetError(f"{path}:{line}: {len(fields)} fields, 5 expected")
            row, where, value, unit, _ = fields
            key = (row, where)
            if key in values:
                raise DatasheetError(f"{path}:{line}: {row} at {where} given twice")
            values[key] = (number(value, f"{path}:{line}"), unit)
    if not values:
        raise DatasheetError(f"{path} holds no figure")
    return values


def read_figures(path):
    try:
        figures = bench_figures.read_figures(path)
    except bench_figures.FigureError as error:
        raise DatasheetError(str(error)) from None
    for name, value in figures.items():
        if not math.isfinite(value):
            raise DatasheetError(f"{path}: {name} is not a finite number")
    return figures


def read_report(path):
    if not path.is_file():
        raise DatasheetError(f"{path} is missing")
    try:
        report = json.loads(path.read_text())
    except json.JSONDecodeError as error:
        raise DatasheetError(f"{path}: {error}") from None
    for key in ("verdict", "release", "checks", "figures"):
        if key not in report:
            raise DatasheetError(f"{path} has no {key}")
    return report


def read_toml(path):
    if not path.is_file():
        raise DatasheetError(f"{path} is missing")
    with path.open("rb") as handle:
        return tomllib.load(handle)


def spec_rows(run, name):
    """The [[spec]] rows of a configuration and of the file it includes, in the order signoff lists them."""
    config = read_toml(run / "signoff" / f"{name}.toml")
    rows = []
    included = config.get("include")
    if included:
        rows += read_toml(run / included).get("spec", [])
    rows += config.get("spec", [])
    return rows, config


def commit_of(run):
    def git(*arguments):
        result = subprocess.run(["git", "-C", str(run), *arguments], capture_output=True, text=True)
        if result.returncode != 0:
            raise DatasheetError(f"{run} is not a git clone: {result.stderr.strip()}")
        return result.stdout.strip()

    if git("status", "--porcelain", "--untracked-files=no"):
        raise DatasheetError(f"{run} has changes that are not committed, so its run names no commit")
    return git("rev-parse", "--short=7", "HEAD")


class Run:
    def __init__(self, root):
        self.root = Path(root)
        self.commit = commit_of(self.root)
        self.signoff = self.root / "build" / "signoff"
        self.values = {name: read_values(self.signoff / name / "spec" / "values.csv") for name in CONFIGURATIONS}
        self.reports = {name: read_report(self.signoff / name / "report.json") for name in CONFIGURATIONS}
        self._logs = {}

    def figures(self, bench, corner, log="command.log", configuration="lira_rx"):
        key = (configuration, bench, corner, log)
        if key not in self._logs:
            self._logs[key] = read_figures(self.signoff / configuration / "spec" / bench / corner / log)
        return self._logs[key]

    def figure(self, bench, corner, name, log="command.log"):
        figures = self.figures(bench, corner, log)
        if name not in figures:
            raise DatasheetError(f"the {bench} bench at {corner} printed no {name}")
        return figures[name]


# FORMAT
def show(value, digits=4):
    if value == int(value) and abs(value) < 1e9:
        return str(int(value))
    return f"{value:.{digits}g}"


def grid_table(header, rows):
    table = [header] + rows
    widths = [max(len(str(row[column])) for row in table) for column in range(len(header))]
    rule = "+" + "+".join("-" * (width + 2) for width in widths) + "+"

    def line(row):
        return "| " + " | ".join(str(cell).ljust(width) for cell, width in zip(row, widths)) + " |"

    lines = [rule, line(header), rule.replace("-", "=")]
    for row in rows:
        lines += [line(row), rule]
    return lines


def limit_text(row):
    if "min" in row and "max" in row:
        return f"{show(row['min'])} to {show(row['max'])}"
    if "max" in row:
        return f"at most {show(row['max'])}"
    if "min" in row:
        return f"at least {show(row['min'])}"
    raise DatasheetError(f"row {row.get('name')} has no limit")


def worst(values, row):
    """The worst of a row's values for its bound: the largest under a max, the smallest under a min."""
    if not values:
        raise DatasheetError(f"row {row['name']} has no value")
    return max(values) if "max" in row else min(values)


def drawn_cells(config):
    library = config.get("library", {})
    drawn = set(library.get("cells", [])) if "layout" in library else set()
    drawn |= {cell["name"] for cell in config.get("cell", []) if "layout" in cell}
    return drawn


def row_view(row, config):
    bench = row["figure"].split(".")[0]
    view = ROW_VIEW.get(row["name"], BENCH_VIEW.get(bench))
    if view is None:
        raise DatasheetError(f"row {row['name']}: no view is known for bench {bench}")
    if "transistors" not in view:
        return view
    benches = {entry["name"]: entry for entry in config.get("bench", [])}
    held = benches.get(bench, {}).get("cell", config.get("library", {}).get("cells", []))
    held = [held] if isinstance(held, str) else held
    if not held:
        raise DatasheetError(f"row {row['name']}: bench {bench} holds no cell")
    drawn = [cell for cell in held if cell in drawn_cells(config)]
    if not drawn:
        return view.replace("transistors", "schematic")
    if len(held) == len(drawn):
        return view.replace("transistors", "extracted layout")
    return view.replace("transistors", "extracted " + ", ".join(cell.replace("tap_", "") for cell in drawn))


def status_of(report, row_name):
    items = {item["name"]: item["status"] for item in report["checks"].get("spec", {}).get("items", [])}
    if row_name not in items:
        raise DatasheetError(f"the report gives no status for row {row_name}")
    words = {"pass": "met", "fail": "missed"}
    if items[row_name] not in words:
        raise DatasheetError(f"row {row_name}: unknown status {items[row_name]}")
    return words[items[row_name]]


# SECTIONS
def specification_table(run, name):
    rows, config = spec_rows(run.root, name)
    values = run.values[name]
    report = run.reports[name]
    table = []
    for row in rows:
        found = {where: value for (row_name, where), value in values.items() if row_name == row["name"]}
        if not found:
            raise DatasheetError(f"{name}: row {row['name']} has no value in the run")
        unit = next(iter(found.values()))[1]
        cells_by_corner = []
        for corner in CORNERS:
            at = [value for where, (value, _) in found.items() if where == corner or where.startswith(corner + " ")]
            samples = sum(1 for where in found if where.startswith(corner + " sample"))
            if not at:
                cells_by_corner.append("")
            elif samples:
                cells_by_corner.append(f"{show(worst(at, row))} (worst of {samples})")
            else:
                cells_by_corner.append(show(at[0]))
        table.append([row.get("about", row["name"]), f"{limit_text(row)} {unit}", *cells_by_corner,
                      row_view(row, config), status_of(report, row["name"])])
    return grid_table(["Row", "Limit", "tt", "ss", "ff", "View", "Sign-off"], table)


def corner_table(run, bench, entries):
    """One line a figure, one column a corner: entries are (label, [names], unit), with the significant
    digits as a fourth item where four are too few."""
    table = []
    for label, names, unit, *digits in entries:
        cells = []
        for corner in CORNERS:
            cells.append(", ".join(show(run.figure(bench, corner, figure), *digits) for figure in names))
        table.append([label, *cells, unit])
    return grid_table(["Figure", "tt", "ss", "ff", "Unit"], table)


def lane_table(run):
    def latches(prefix):
        return [f"{prefix}{latch}" for latch in (1, 2, 3)]

    return corner_table(run, "lane", [
        ("Bits compared, bit errors", ["bits_compared", "bit_errors"], "bits"),
        ("Symbols sent, launch edges", ["symbols_sent", "launch_edges"], "symbols"),
        ("Codes, latches 1 to 3 (trained on the model)", latches("code_"), ""),
        ("Trims, latches 1 to 3 (trained on the model)", latches("trim_"), ""),
        ("Timing margin, latches 1 to 3", latches("margin_ps_latch"), "ps"),
        ("Model margin on the same symbols, latches 1 to 3", latches("model_margin_ps_latch"), "ps"),
        ("Model against transistors", ["margin_agreement_pct"], "%"),
        ("Capture setup, hold against launch", ["capture_setup_ps", "capture_hold_ps"], "ps"),
    ])


def energy_table(run):
    entries = [(label, [f"energy_pj_per_bit_{block}"], "pJ/bit") for block, label in ENERGY_BLOCKS]
    entries += [
        ("Sum of the blocks", ["energy_pj_per_bit_blocks"], "pJ/bit", 6),
        ("Lane figure (vdd source and reference current)", ["energy_pj_per_bit"], "pJ/bit", 6),
        ("vtt mean current, power delivered", ["vtt_current_ua", "vtt_power_uw"], "uA, uW"),
    ]
    return corner_table(run, "lane", entries)


def model_table(run):
    entries = []
    for trace in ("8mm", "25mm"):
        length = trace.replace("mm", " mm")
        entries += [
            (f"Calibration, {length}", [f"cal_word_clocks_{trace}"], "word clocks"),
            (f"Codes, {length}", [f"code_{latch}_{trace}" for latch in (1, 2, 3)], ""),
            (f"Trims, {length}", [f"trim_{latch}_{trace}" for latch in (1, 2, 3)], ""),
            (f"Edges E0 to E3, {length}", [f"edge_{edge}_{trace}" for edge in range(4)], "codes"),
            (f"Bit errors, bits, {length}", [f"bit_errors_{trace}", f"bits_{trace}"], "bits"),
            (f"Margin, latches 1 to 3, {length}", [f"margin_ps_latch{latch}_{trace}" for latch in (1, 2, 3)], "ps"),
        ]
    entries.append(("Stated jitter, noise, seed", ["jitter_ps_rms", "noise_mv_rms", "seed"], "ps rms, mV rms"))
    return corner_table(run, "model", entries)


def block_table(run):
    lines = corner_table(run, "model", [
        ("Step response, 25 mm, low and high level", ["step_25mm_low_mv", "step_25mm_high_mv"], "mV"),
        ("Comparator latency at 50 mV", ["comparator_latency_50mv_ps"], "ps"),
        ("Comparator supply term", ["comparator_supply_ps_per_mv"], "ps/mV"),
        ("Latch aperture at trim 0, span over trim", ["latch_aperture_trim0_ps", "latch_aperture_span_ps"], "ps"),
        ("Latch offset at trim 0, trim step", ["latch_offset_trim0_mv", "latch_trim_step_mv"], "mV"),
        ("Line spread over the symbol history, last code run", ["line_period_spread_ps", "line_period_last_code"],
         "ps, code"),
    ])
    lines += [""]
    lines += corner_table(run, "delay", [
        ("Sampling delay at code 0, code 127", ["min_ns", "max_ns"], "ns"),
        ("Largest step, at code", ["step_max_ps", "step_max_code"], "ps, code"),
        ("Line against the model's 2 ns table", ["table_offset_ps"], "ps"),
    ])
    lines += [""]
    lines += corner_table(run, "lane_delay", [
        ("Sampling delay at code 0 in the lane's own drive, 8 mm and 25 mm", ["code0_ns_8mm", "code0_ns_25mm"], "ns"),
        ("Comparator and line at code 0, 25 mm", ["comparator_ns_25mm", "line_ns_25mm"], "ns"),
    ])
    lines += [""]
    lines += corner_table(run, "lane_range", [
        ("Largest delay that a held code gives to every symbol at 2 ns, 8 mm and 25 mm",
         ["range_ns_8mm", "range_ns_25mm"], "ns"),
        ("Code that gives it, 8 mm and 25 mm", ["range_code_8mm", "range_code_25mm"], "code"),
    ])
    lines += [""]
    lines += corner_table(run, "delay_supply", [
        ("Supply sensitivity, worst of step and ripple", ["sensitivity_ps_per_mv"], "ps/mV"),
        ("Static supply term", ["static_ps_per_mv"], "ps/mV"),
        ("Sampling delay of the code used", ["nominal_sampling_ns"], "ns"),
    ])
    return lines


def slice_table(run):
    figures = run.reports["tap_slice"]["figures"]
    rows = []
    for key, label, unit in (("tap_slice.area_um2", "Area", "um2"),
                             ("tap_slice.wiring_fF", "Wiring capacitance, all nets", "fF")):
        if key not in figures:
            raise DatasheetError(f"the tap_slice report has no {key}")
        rows.append([label, show(figures[key], 5), unit])
    steps = run.values["tap_slice"]
    for corner in CORNERS:
        if ("slice_delay_step", corner) not in steps:
            raise DatasheetError(f"tap_slice: no slice_delay_step at {corner}")
        rows.append([f"Largest delay step, launch to dly, {corner}", show(steps[("slice_delay_step", corner)][0]),
                     "ps"])
    return grid_table(["Figure (extracted slice)", "Value", "Unit"], rows)


def logic_table(run):
    entries = [
        ("Synthesised cells, area", ["synth_cell_count", "synth_area_um2"], "um2"),
        ("Routed cells, cell area", ["cell_count", "cell_area_um2"], "um2"),
        ("Core area, die area", ["core_area_um2", "die_area_um2"], "um2"),
        ("Setup, hold slack, slow corner", ["setup_slack_slow_ns", "hold_slack_slow_ns"], "ns"),
        ("Setup, hold slack, fast corner", ["setup_slack_fast_ns", "hold_slack_fast_ns"], "ns"),
        ("Training case on the routed netlist", ["gate_train_calibration_word_clocks"], "word clocks"),
    ]
    rows = [[label, ", ".join(show(run.figure("flow", "tt", name), 6) for name in names), unit]
            for label, names, unit in entries]
    logic = [("Logic bench cases, failures", ["cases", "failures"]),
             ("Failures on the tt, ss, ff parameter sets", ["failures_tt", "failures_ss", "failures_ff"])]
    rows += [[label, ", ".join(show(run.figure("logic", "tt", name)) for name in names), "cases"]
             for label, names in logic]
    return grid_table(["Figure", "Value", "Unit"], rows)


def verdict_line(report, name):
    if report["verdict"] not in ("PASS", "OPEN", "FAIL", "PARTIAL", "ERROR"):
        raise DatasheetError(f"{name}: unknown verdict {report['verdict']}")
    open_items = []
    for check, body in report["checks"].items():
        if body.get("status") in ("fail", "open"):
            failed = [item["name"] for item in body.get("items", []) if item.get("status") == "fail"]
            open_items.append(f"{check} ({', '.join(failed)})" if failed else check)
    return report["verdict"], ", ".join(open_items) if open_items else "none"


def verdict_table(run, release):
    rows = []
    for name in CONFIGURATIONS:
        verdict, items = verdict_line(run.reports[name], name)
        rows.append([f"``signoff run signoff/{name}.toml``, CI run of {run.commit}", verdict, items])
    for name in CONFIGURATIONS:
        report = release.reports[name]
        if report["release"] is not True:
            raise DatasheetError(f"{release.root}: the {name} report is not from a release run")
        verdict, items = verdict_line(report, name)
        rows.append([f"``signoff run --release signoff/{name}.toml``, commit {release.commit}", verdict, items])
    return grid_table(["Run", "Verdict", "Failed or open"], rows)


def results(run, release):
    lines = [
        BEGIN,
        "",
        f"The tables down to the end of this section are generated by ``scripts/datasheet.py``",
        f"(``make datasheet``) from the CI run of commit {run.commit} on a clean clone: its",
        "``spec/values.csv`` and ``report.json`` for each configuration and the figures its benches printed.",
        f"The release verdicts come from ``signoff run --release`` on commit {release.commit}.",
        "They are not edited by hand.",
        "",
        "Sign-off verdicts",
        "~~~~~~~~~~~~~~~~~",
        "",
        *verdict_table(run, release),
        "",
        "Specification rows",
        "~~~~~~~~~~~~~~~~~~",
        "",
        *specification_table(run, "lira_rx"),
        "",
        *specification_table(run, "tap_slice"),
        "",
        "Transistor lane",
        "~~~~~~~~~~~~~~~",
        "",
        *lane_table(run),
        "",
        "Energy by block",
        "~~~~~~~~~~~~~~~",
        "",
        *energy_table(run),
        "",
        "Link model",
        "~~~~~~~~~~",
        "",
        *model_table(run),
        "",
        "Block figures",
        "~~~~~~~~~~~~~",
        "",
        *block_table(run),
        "",
        "Drawn slice",
        "~~~~~~~~~~~",
        "",
        *slice_table(run),
        "",
        "Logic",
        "~~~~~",
        "",
        *logic_table(run),
        "",
        END,
    ]
    return "\n".join(lines)


# KNOWN LIMITS
def pending_keys(path):
    if not path.is_file():
        raise DatasheetError(f"{path} is missing")
    keys = []
    for line in path.read_text().splitlines():
        if line.strip() and not line.startswith("#"):
            keys.append(line.split()[0])
    return keys


def listed_limits(text):
    return re.findall(r"^- ``([^`]+)``", text, flags=re.MULTILINE)


def check_limits(text, pending):
    keys = pending_keys(pending)
    listed = listed_limits(text)
    missing = [key for key in keys if key not in listed]
    extra = [key for key in listed if key not in keys]
    if missing or extra:
        raise DatasheetError(f"the known limits differ from {pending}: not listed {missing}, not pending {extra}")


def rewrite(datasheet, generated):
    if not datasheet.is_file():
        raise DatasheetError(f"{datasheet} is missing")
    text = datasheet.read_text()
    if text.count(BEGIN) != 1 or text.count(END) != 1 or text.index(BEGIN) > text.index(END):
        raise DatasheetError(f"{datasheet} needs one '{BEGIN}' line and one '{END}' line after it")
    head = text[:text.index(BEGIN)]
    tail = text[text.index(END) + len(END):]
    return head + generated + tail


def main(argv):
    parser = argparse.ArgumentParser(description="Writes the datasheet's results tables from a CI run.")
    parser.add_argument("--run", required=True, help="clean clone in which .ci/run ran")
    parser.add_argument("--release-run", required=True, help="clean clone in which signoff run --release ran")
    parser.add_argument("--datasheet", default=str(ROOT / "doc" / "datasheet.rst"))
    parser.add_argument("--pending", default=str(ROOT / "signoff" / "pending"))
    arguments = parser.parse_args(argv)
    try:
        datasheet = Path(arguments.datasheet)
        text = rewrite(datasheet, results(Run(arguments.run), Run(arguments.release_run)))
        check_limits(text, Path(arguments.pending))
        datasheet.write_text(text)
    except DatasheetError as error:
        print(f"datasheet: {error}", file=sys.stderr)
        return 1
    print(f"datasheet: wrote {datasheet}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
