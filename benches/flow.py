#!/usr/bin/env python3
import os
import re
import shutil
import subprocess
import sys
import time
from pathlib import Path

from lane import BIN, ROOT, Step, child_cpu, figures

CORNERS = ("slow", "fast")
DESIGN = Path("sky130hd") / "lira_rx_logic" / "base"


def fail(message):
    print(f"flow: {message}", file=sys.stderr)
    sys.exit(1)


def section(report, title):
    """The text of one section of a stock-flow report, between its title and the next rule of '='."""
    text = require_text(report)
    match = re.search(r"^[^\n]*" + re.escape(title) + r"\n-+\n(.*?)(?=^=+$|\Z)", text, re.S | re.M)
    if not match:
        fail(f"{report} has no section '{title}'")
    return match.group(1)


def flow_threads():
    """The flow's threads: LIRA_FLOW_THREADS, else the machine's cores up to 4."""
    text = os.environ.get("LIRA_FLOW_THREADS")
    if text is None:
        return min(os.cpu_count() or 1, 4)
    if not re.fullmatch(r"[0-9]+", text.strip()) or not 1 <= int(text) <= 64:
        fail(f"LIRA_FLOW_THREADS must be a whole number from 1 to 64, not '{text}'")
    return int(text)


def require_text(path):
    if not path.is_file() or path.stat().st_size == 0:
        fail(f"the flow did not write {path}")
    return path.read_text(errors="replace")


def gate_test(script, title, names, netlist, sdf, corner):
    """Runs a gate-level test script on the routed netlist with one corner's SDF and reads its counts."""
    result = subprocess.run(["sh", str(ROOT / "tests" / "logic" / script), "--netlist", str(netlist),
                             "--sdf", str(sdf)], capture_output=True, text=True)
    sys.stderr.write(f"== gate-level {title}, {corner} delays\n{result.stdout}{result.stderr}")
    values = {}
    for name in names:
        match = re.search(r"^" + name + r" = (\d+)$", result.stdout, re.M)
        if result.returncode not in (0, 1) or not match:
            fail(f"the gate-level {title} at {corner} gave no {name} (exit {result.returncode})")
        values[name] = int(match.group(1))
    return values


def main():
    if not os.environ.get("SIGNOFF_DIR"):
        fail("not run by signoff: SIGNOFF_DIR unset")
    threads = flow_threads()
    work = Path(os.environ["SIGNOFF_DIR"]) / "flow"
    shutil.rmtree(work, ignore_errors=True)
    work.mkdir(parents=True)

    start = child_cpu()
    wall_start = time.monotonic()
    with Step("flow"):
        with open(work / "flow.log", "w") as log:
            code = subprocess.run(["sh", str(ROOT / "flow" / "run_flow.sh"), str(work), str(threads)], stdout=log,
                                  stderr=subprocess.STDOUT).returncode
        if code != 0:
            sys.stderr.write("".join((work / "flow.log").read_text(errors="replace").splitlines(True)[-40:]))
            fail(f"flow/run_flow.sh exited {code}, see {work / 'flow.log'}")
    flow_wall = time.monotonic() - wall_start
    flow_cpu = child_cpu() - start
    reports = work / "reports" / DESIGN
    logs = work / "logs" / DESIGN
    results = work / "results" / DESIGN

    text, _ = figures([BIN / "flow_figures", "--reports", reports, "--logs", logs], ROOT)
    print(f"flow_threads = {threads}")
    print(f"flow_wall_s = {flow_wall:.0f}")
    print(f"flow_cpu_s = {flow_cpu:.0f}")
    sys.stdout.write(text)

    # WORST PATHS BEFORE AND AFTER REPAIR
    # Before: the stock flow's report after the clock tree is built, before setup and hold repair,
    # with both corners loaded. After: each corner alone, on the routed and extracted design.
    before = reports / "4_cts_pre-repair-timing.rpt"
    for delay in ("max", "min"):
        sys.stderr.write(f"== before repair (clock tree built), worst path, report_checks -path_delay {delay}\n")
        sys.stderr.write(section(before, f"report_checks -path_delay {delay}"))
    sys.stderr.write("== after repair, routed and extracted\n" + require_text(reports / "6_corners_paths.rpt"))
    sys.stderr.write("== check_setup on the routed design\n" + (reports / "6_check_setup.rpt").read_text())

    # GATE LEVEL
    netlist = results / "6_final.v"
    require_text(netlist)
    for corner in CORNERS:
        sdf = results / f"6_final_{corner}.sdf"
        values = gate_test("run_reset_test.sh", "reset test", ("reset_unknown_outputs", "stopped_clock_mismatches"),
                           netlist, sdf, corner)
        print(f"gate_reset_unknown_outputs_{corner} = {values['reset_unknown_outputs']}")
        print(f"gate_stopped_clock_mismatches_{corner} = {values['stopped_clock_mismatches']}")

        # training against the lane stub, compared with the RTL run of the same stimulus
        values = gate_test("run_gate_train_test.sh", "training", ("gate_train_unknown_outputs", "gate_train_mismatches"),
                           netlist, sdf, corner)
        for name, count in values.items():
            print(f"{name}_{corner} = {count}")

    print(f"cpu_s = {child_cpu() - start:.0f}")
    print(f"wall_s = {time.monotonic() - wall_start:.0f}")
    print(f"flow: flow folder {work}", file=sys.stderr)


if __name__ == "__main__":
    main()
