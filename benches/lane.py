#!/usr/bin/env python3
import os
import resource
import subprocess
import sys
from pathlib import Path

ROOT = Path.cwd()
BIN = ROOT / "build" / "bin"
BENCHES = ROOT / "benches"

T0_NS = 10.0
SETTLE_SYMBOLS = 8
RIPPLE_VPP = 0.040
RIPPLE_HZ = 125e6
RIPPLE_PHASE_DEG = 0.0  # the vdd source is a plain sine from time zero
BOOST = (1, 0)  # boost1 boost0, the cleanest crossings over the 25 mm trace at ss
TRACE = "trace_25mm"
LANE_SYMBOLS = 160
# The transistor lane runs as two decks at once, each measuring its half of one PRBS7 sequence after
# its own settling symbols and starting a whole number of ripple periods (4 symbols) into it, so every
# symbol sees the ripple phase that one long run would give it. The bits, errors and margins are
# taken over the joined halves. Two decks halve the lane's wall time, which sets CI's, for one more
# setup and 16 ns more settling than one deck.
LANE_SEGMENTS = 2
# Block decks run at most three at a time, which bounds the load and the memory (up to 1.4 GB a deck)
# that one bench adds to the sign-off's own parallel jobs. CI sets LIRA_DECKS_AT_ONCE=1 and gives
# the sign-off one job a core, because more processes than cores raised the block decks' CPU time
# by half.
DECKS_AT_ONCE = os.environ.get("LIRA_DECKS_AT_ONCE", "3")
LANE_TRAINING_BITS = 20000  # enough for the checker to lock; the model bench runs the million

# The boost register moves during PRBS7 at these times (ns), to these codes.
BOOST_STEP_SYMBOLS = 80
BOOST_STEP_CODES = [(40.0, 3), (70.0, 0), (100.0, 1), (130.0, 2)]
BOOST_STEP_LATCH_CODES = (20, 45, 70)
REGISTER_EDGE_PS = 100
REGISTER_OHMS = "1k"
# The line supply search starts at the code that read nearest 1.25 ns at each corner, so it brackets
# 1.25 ns in two runs there. Any start finds the same code, and an unlisted corner starts at tt's.
LINE_SUPPLY_FIRST_CODE = {"tt": 86, "ss": 71, "ff": 106}


def fail(message):
    print(f"lane: {message}", file=sys.stderr)
    sys.exit(1)


if not DECKS_AT_ONCE.isdigit() or not 1 <= int(DECKS_AT_ONCE) <= 8:
    fail(f"LIRA_DECKS_AT_ONCE must be a whole number from 1 to 8, not '{DECKS_AT_ONCE}'")
DECKS_AT_ONCE = int(DECKS_AT_ONCE)


def note(message):
    print(f"lane: {message}", file=sys.stderr)


def child_cpu():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


class Step:
    """Notes the CPU time of the simulations and tools that a step ran, on stderr."""

    def __init__(self, name):
        self.name = name

    def __enter__(self):
        self.start = child_cpu()

    def __exit__(self, kind, value, traceback):
        if kind is None:
            note(f"{self.name}: {child_cpu() - self.start:.0f} s CPU")


def environment():
    needed = ["SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_CORNER", "SIGNOFF_VDD"]
    missing = [name for name in needed if not os.environ.get(name)]
    if missing:
        fail("not run by signoff: " + ", ".join(missing) + " unset")
    return Path(os.environ["SIGNOFF_DIR"])


def require(path, what):
    if not Path(path).exists():
        fail(f"{what} is missing ({path}), so this characterisation cannot run")
    return Path(path)


def run(command, log, cwd):
    with open(log, "w") as out:
        result = subprocess.run([str(part) for part in command], cwd=cwd, stdout=out, stderr=subprocess.STDOUT)
    if result.returncode != 0:
        fail(f"{' '.join(map(str, command))} exited {result.returncode}, see {log}")


def figures(command, cwd):
    result = subprocess.run([str(part) for part in command], cwd=cwd, capture_output=True, text=True)
    sys.stderr.write(result.stderr)
    if result.returncode != 0:
        sys.stdout.write(result.stdout)
        fail(f"{' '.join(map(str, command))} exited {result.returncode}")
    values = {}
    for line in result.stdout.splitlines():
        name, _, value = line.partition(" = ")
        if value:
            try:
                values[name.strip()] = float(value)
            except ValueError:
                fail(f"{command[0]} printed '{line}', which is not a figure")
    return result.stdout, values


# skywaterpdk, ngspice's own mode for this kit, halved the lane deck's setup (67 to 36 s) and left
# every sample of its waves bit for bit the same. norefvalue keeps the time points out of the logs.
def one_thread(folder):
    (folder / ".spiceinit").write_text("set num_threads=1\nset skywaterpdk\nset norefvalue\n")


def check_ngspice_log(log):
    text = log.read_text(errors="replace")
    for marker in ("Error", "error:", "Timestep too small", "simulation(s) aborted"):
        if marker in text:
            fail(f"ngspice reported '{marker}' in {log}")


def ngspice_all(decks, at_once=DECKS_AT_ONCE):
    """Runs the decks, at_once at a time, one ngspice thread each, each in its own deck's folder."""
    waiting = list(decks)
    running = []
    finished = []
    failed = []
    while waiting or running:
        while waiting and len(running) < at_once:
            deck = waiting.pop(0)
            log = deck.with_suffix(".log")
            out = open(log, "w")
            running.append((deck, log, out, subprocess.Popen(["ngspice", "-b", deck.name], cwd=deck.parent,
                                                             stdout=out, stderr=subprocess.STDOUT)))
        pid, status = os.wait()
        for entry in running:
            deck, log, out, process = entry
            if process.pid == pid:
                process.returncode = os.waitstatus_to_exitcode(status)
                if process.returncode != 0:
                    failed.append(f"ngspice -b {deck.name} exited {process.returncode}, see {log}")
                out.close()
                running.remove(entry)
                finished.append(log)
                break
    if failed:
        fail("; ".join(failed))
    for log in finished:
        check_ngspice_log(log)


# Magic extracts every finger of the drawn slice as a device of its own. Fingers that stand exactly
# in parallel are folded into one device with m, which gives the same crossings (0.01 ps on the line
# at tt) for about half the setup and a quarter less load time. The line's 127 load units then join
# into one unit a code bit and node (13 in all), each plate's parasitics moved onto the joined plate:
# over 60 ns of the lane every crossing stayed within 0.04 ps at tt, ss and ff, for 27 % less CPU
# time and a quarter less memory. A mismatch run is never folded.
def folded_netlist():
    folder = Path(os.environ["SIGNOFF_DIR"]).resolve()
    folded = folder / "cells_folded.spice"
    if not folded.exists():
        tool = require(BIN / "fold_netlist", "the fold_netlist tool")
        _, counts = figures([tool, os.environ["SIGNOFF_NETLIST"], "--header", os.environ["SIGNOFF_HEADER"],
                             "--out", folded], folder)
        note(f"netlist folded from {counts['devices_in']:.0f} to {counts['devices_out']:.0f} transistors, "
             f"{counts['units_in']:.0f} load units joined into {counts['units_out']:.0f}")
    return folded


def header_lines(title):
    return [
        title,
        f".include {os.environ['SIGNOFF_HEADER']}",
        f".include {folded_netlist()}",
    ]


def bench_body(path):
    lines = path.read_text().splitlines()
    return [line.replace("$ROOT", str(ROOT)) for line in lines[1:] if line.strip().lower() != ".end"]


def write_deck(folder, name, title, body, params=None):
    lines = header_lines(title)
    lines += [f".param {key}={value}" for key, value in (params or {}).items()]
    lines += body + [".end"]
    deck = folder / name
    deck.write_text("\n".join(lines) + "\n")
    return deck


# A deck of lane_delay or lane_range for one trace. The source deck is written for the 25 mm trace
# and writes STEM_wave.txt; each copy swaps the trace's subcircuit and the wave's name.
def trace_deck(folder, stem, trace, title, needed=()):
    source = require(BENCHES / f"{stem}.sp", f"the {stem} deck")
    wave = f"{stem}_{trace}.txt"
    body = []
    for line in bench_body(source):
        line = line.replace(f"{stem}_wave.txt", wave)
        body.append(line.replace("trace_25mm", f"trace_{trace}"))
    if not any(wave in line for line in body):
        fail(f"{stem}.sp writes no {stem}_wave.txt")
    if not any(f"xtrace tx_out pad trace_{trace}" in line for line in body):
        fail(f"{stem}.sp has no 25 mm trace to swap")
    for line in needed:
        if line not in body:
            fail(f"{stem}.sp has no line '{line}'")
    return write_deck(folder, f"{stem}_{trace}.sp", f"* {title}, {trace} trace", body), wave


# CHARACTERISATION
# Every block deck is written first and all run at once, and then each tool reads its deck's waves.
def step_deck(folder):
    deck_source = require(BENCHES / "frontend_step.sp", "the front-end step deck")
    run([BIN / "tx_pwl", "--pattern", "step", "--t0-ns", "0.25", "--out-source", "tx_step.spice"],
        folder / "tx_step.log", folder)
    return write_deck(folder, "frontend_step.sp", "* lane characterisation, front-end step",
                      bench_body(deck_source), {"boost1_level": BOOST[0], "boost0_level": BOOST[1]})


def step_tables(folder):
    text, _ = figures([BIN / "step_table", "--wave-8mm", "frontend_step_8mm.txt", "--wave-25mm",
                       "frontend_step_25mm.txt", "--out", "step_tables.txt"], folder)
    sys.stdout.write("".join(f"{line}\n" for line in text.splitlines() if " = " in line))
    return "step_tables.txt"


def block_deck(folder, name, deck_name):
    deck_source = require(BENCHES / deck_name, f"the {name} characterisation deck")
    return write_deck(folder, deck_name, f"* lira-edge {name}", bench_body(deck_source))


def block_table(folder, name, tool, arguments, scalars=(), out_option="--out"):
    """Runs a block's tool on its deck's waves. Returns the table file the tool wrote and the values
    it printed as figures that params.txt needs."""
    tool_path = require(BIN / tool, f"the {name} tool")
    out = f"{name}_table.txt"
    text, values = figures([tool_path, *arguments, out_option, out], folder)
    for line in text.splitlines():
        if " = " in line:
            print(line if line.startswith(name) else f"{name}_{line}")
    missing = [key for key in scalars if key not in values]
    if missing:
        fail(f"{tool} printed no {', '.join(missing)}")
    return require(folder / out, f"the {name} table").name, {key: values[key] for key in scalars}


def line_supply_deck(folder):
    deck_source = require(BENCHES / "line_supply.sp", "the line supply pair deck")
    first_code = LINE_SUPPLY_FIRST_CODE.get(os.environ["SIGNOFF_CORNER"], LINE_SUPPLY_FIRST_CODE["tt"])
    return write_deck(folder, "line_supply.sp", "* lira-edge line supply pair", bench_body(deck_source),
                      {"first_code": first_code})


def netlist_source():
    text = Path(os.environ["SIGNOFF_NETLIST"]).read_text(errors="replace").lower()
    return "from the schematic with extracted layout" if "extract" in text else "from the schematic"


def characterise(folder):
    if not os.environ.get("SIGNOFF_VTT"):
        fail("the corner gives no vtt (SIGNOFF_VTT unset)")
    with Step(f"block decks, {DECKS_AT_ONCE} at a time"):
        ngspice_all([
            step_deck(folder),
            block_deck(folder, "comparator", "comparator_char.sp"),
            block_deck(folder, "line", "delay_2ns.sp"),
            line_supply_deck(folder),
            block_deck(folder, "latch", "latch_char.sp"),
        ])

    parts = [step_tables(folder)]
    parts.append(block_table(folder, "comparator", "comparator_table",
                             ["comparator_char.txt", "--up", "comparator_char_up.txt", "--down",
                              "comparator_char_down.txt"])[0])
    table, values = block_table(folder, "line", "delay_spread",
                                ["delay_period_wave.txt", "--supply-low", "line_supply_low.txt",
                                 "--supply-high", "line_supply_high.txt"],
                                scalars=["line_supply_s_per_v"], out_option="--table-out")
    parts.append(table)
    parts.append(block_table(folder, "latch", "latch_table", [])[0])

    # params_write checks that every table and value is there once, in range, before the model reads it.
    command = [BIN / "params_write", *parts, "--corner", os.environ["SIGNOFF_CORNER"],
               "--vdd", os.environ["SIGNOFF_VDD"], "--vtt", os.environ["SIGNOFF_VTT"],
               "--boost", str(2 * BOOST[0] + BOOST[1]), "--source", netlist_source(), "--out", "params.txt"]
    if values:
        command += ["--values", ",".join(f"{key}={value:.6e}" for key, value in values.items())]
    run(command, folder / "params_write.log", folder)
    return folder / "params.txt"


# TRAINING ON THE MODEL
def link_model():
    return require(BIN / "link_model", "the link model (make model)")


# The lane needs the 25 mm codes, so there a failed calibration stops the bench. The model bench
# only reports it, as a calibration figure that is missing.
def train(folder, bits=None, codes_out=True):
    command = [link_model(), "--params", "params.txt"]
    if codes_out:
        command += ["--codes-out", "codes.txt"]
    if bits is not None:
        command += ["--bits", str(bits)]
    return figures(command, folder)


def read_codes(folder):
    values = {}
    for line in require(folder / "codes.txt", "the trained codes").read_text().splitlines():
        name, _, value = line.partition(" = ")
        if value:
            values[name.strip()] = int(value)
    try:
        codes = [values[f"code_{latch}"] for latch in (1, 2, 3)]
        trims = [values[f"trim_{latch}"] for latch in (1, 2, 3)]
    except KeyError as missing:
        fail(f"codes.txt lacks {missing}")
    if any(not 0 <= code <= 127 for code in codes) or any(not -15 <= trim <= 15 for trim in trims):
        fail(f"codes.txt holds codes {codes} and trims {trims}, out of range")
    return codes, trims


def aperture_at(params, trim):
    rows = []
    inside = False
    for line in params.read_text().splitlines():
        words = line.split("#")[0].split()
        if words[:2] == ["table", "aperture"]:
            inside = True
            continue
        if inside:
            if words == ["end"]:
                break
            if words:
                rows.append((float(words[0]), float(words[1])))
    if len(rows) < 2:
        fail("params.txt has no aperture table")
    rows.sort()
    for (t_low, a_low), (t_high, a_high) in zip(rows, rows[1:]):
        if t_low <= trim <= t_high:
            return a_low + (a_high - a_low) * (trim - t_low) / (t_high - t_low)
    fail(f"trim {trim} lies outside the aperture table")


# BLOCK SUPPLY SENSING
# Every block of lira_rx that has a vdd terminal, by instance, and the name of its energy figure.
# lane_measure reads i(vsense_<name>) for each.
SENSED_BLOCKS = {"xbias": "bias", "xctle": "ctle", "xcomp": "comparator", "xtap1": "tap1", "xtap2": "tap2",
                 "xtap3": "tap3", "xdecoder": "decoder", "xdeserialiser": "deserialiser", "xdivider": "divider"}


def logical_lines(text):
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line.rstrip())
    return lines


def sensed_receiver():
    """Writes lira_rx_sensed into the run folder: lira_rx with each block's vdd terminal on a port of
    its own, vdd_<name>, which the deck feeds from vdd through a 0 V source."""
    source = require(ROOT / "circuits" / "lira_rx.spice", "the receiver netlist")
    lines = logical_lines(source.read_text())
    starts = [i for i, line in enumerate(lines) if line.lower().split()[:2] == [".subckt", "lira_rx"]]
    if len(starts) != 1:
        fail(f"{source} holds {len(starts)} definitions of lira_rx, not one")
    start = starts[0]
    ends = [i for i, line in enumerate(lines) if i > start and line.lower().startswith(".ends")]
    if not ends:
        fail(f"{source}: lira_rx has no .ends")
    end = ends[0]
    ports = lines[start].split()[2:]
    if ports.count("vdd") != 1:
        fail(f"{source}: lira_rx must have exactly one vdd port")

    # Each element on vdd must be one of the expected block instances, and each of those must be
    # there, so the block sum covers every block of the receiver.
    body = []
    found = []
    for line in lines[start + 1:end]:
        words = line.split()
        if not words or words[0].startswith("*") or words[0].startswith("."):
            body.append(line)
            continue
        name = words[0].lower()
        if "vdd" not in words[1:]:
            body.append(line)
            continue
        if name not in SENSED_BLOCKS:
            fail(f"{source}: {words[0]} connects to vdd and is not a sensed block, so the block sum would "
                 "miss it; add it to SENSED_BLOCKS in benches/lane.py")
        if name in found:
            fail(f"{source}: {words[0]} is defined twice")
        found.append(name)
        node = f"vdd_{SENSED_BLOCKS[name]}"
        body.append(" ".join(node if word == "vdd" else word for word in words))
    missing = [name for name in SENSED_BLOCKS if name not in found]
    if missing:
        fail(f"{source} no longer has the block instances {', '.join(missing)} on vdd, so their supply "
             "cannot be sensed")

    sense_ports = [f"vdd_{block}" for block in SENSED_BLOCKS.values()]
    text = [f"* lira_rx from {source}, each block's vdd on a port of its own",
            " ".join([".subckt", "lira_rx_sensed", *ports, *sense_ports]), *body, ".ends lira_rx_sensed"]
    sensed = Path(os.environ["SIGNOFF_DIR"]).resolve() / "lira_rx_sensed.spice"
    sensed.write_text("\n".join(text) + "\n")
    return sensed


# LANE DECK
def bit_sources(prefix, value, width):
    lines = []
    for bit in range(width - 1, -1, -1):
        level = "vdd" if (value >> bit) & 1 else "0"
        lines.append(f"r{prefix}_{bit} {prefix}_{bit} {level} {REGISTER_OHMS}")
    return lines


def trim_bits(trim):
    return (16 if trim < 0 else 0) | abs(trim)


def boost_sources(steps):
    # A register output: edges of 100 ps behind 1 kohm, like every other control bit of the lane.
    lines = []
    for bit, name in ((1, "boost1"), (0, "boost0")):
        level = (2 * BOOST[0] + BOOST[1]) >> bit & 1
        if not steps:
            lines.append(f"r{name} {name} {'vdd' if level else '0'} {REGISTER_OHMS}")
            continue
        points = [f"0 {{vdd*{level}}}"]
        for at_ns, code in steps:
            new = code >> bit & 1
            if new != level:
                points.append(f"{at_ns}n {{vdd*{level}}}")
                points.append(f"{at_ns + REGISTER_EDGE_PS / 1000}n {{vdd*{new}}}")
                level = new
        lines.append(f"v{name}_drive {name}_drive 0 pwl({' '.join(points)})")
        lines.append(f"r{name} {name}_drive {name} {REGISTER_OHMS}")
    return lines


def lane_deck(folder, receiver, codes, trims, symbols, boost_steps=(), first_symbol=0):
    run([BIN / "tx_pwl", "--pattern", "prbs7", "--symbols", str(symbols), "--first-symbol", str(first_symbol),
         "--t0-ns", str(T0_NS), "--out-source", "tx_source.spice", "--out-bits", "sent_bits.txt"],
        folder / "tx_pwl.log", folder)

    stop_ns = T0_NS + 2.0 * symbols + 4.0
    lines = header_lines("* lira-edge lane, PRBS7 through the 25 mm trace")
    lines += [
        f".include {receiver}",
        f".include {ROOT / 'channel' / (TRACE + '.spice')}",
        ".include tx_source.spice",
        "",
        "* SUPPLIES",
        f"vvdd vdd 0 dc {{vdd}} sin({{vdd}} {RIPPLE_VPP / 2} {RIPPLE_HZ} 0 0 {RIPPLE_PHASE_DEG})",
        "vvtt vtt 0 {vtt}",
        "vvtt_tx vtt_tx 0 {vtt}",
        "vref_supply ref_supply 0 {vdd}",
        "iiref ref_supply iref 20u",
        "",
        "* BLOCK SUPPLY SENSES",
        *[f"vsense_{block} vdd vdd_{block} 0" for block in SENSED_BLOCKS.values()],
        "",
        "* TRANSMITTER AND TRACE",
        "rtx tx_open tx_out 50",
        f"xtrace tx_out pad {TRACE}",
        "",
        "* REGISTER SETTINGS",
    ]
    for latch, (code, trim) in enumerate(zip(codes, trims), start=1):
        lines += bit_sources(f"code{latch}", code, 7)
        lines += bit_sources(f"trim{latch}", trim_bits(trim), 5)
        lines.append(f"rswap{latch} swap{latch} 0 {REGISTER_OHMS}")
    lines += [f"rsel1 sel1 0 {REGISTER_OHMS}", f"rsel0 sel0 0 {REGISTER_OHMS}"]
    lines += boost_sources(list(boost_steps))

    ports = ["pad", "vtt", "iref", "boost1", "boost0"]
    ports += [f"code{latch}_{bit}" for latch in (1, 2, 3) for bit in range(6, -1, -1)]
    ports += [f"trim{latch}_{bit}" for latch in (1, 2, 3) for bit in range(4, -1, -1)]
    ports += ["swap1", "swap2", "swap3", "sel1", "sel0"]
    ports += [f"word{bit}" for bit in range(7, -1, -1)] + ["clk_word"]
    ports += ["outp", "outn", "launch", "dly1", "dly2", "dly3", "t1", "t2", "t3", "sym1", "sym0", "load", "vdd", "0"]
    ports += [f"vdd_{block}" for block in SENSED_BLOCKS.values()]
    lines += ["", "* RECEIVER", "xrx " + " ".join(ports) + " lira_rx_sensed"]

    # The receiver has no reset, so the operating point may leave a slice's launch catcher in any of
    # its states. A slice that starts mid-run fires once at power-up and leaves its open load plates
    # charged otherwise, which moved the margins by up to 6 ps over a segment. Every slice therefore
    # starts idle, armed and with both nodes reset, as it is between symbols. The solver's gmin
    # stepping ignores .nodeset, so these are initial conditions of the operating point.
    idle = {"armed": "{vdd}", "armed_b": "0", "go": "0", "go_b": "{vdd}", "node1": "0", "node2": "{vdd}"}
    for latch in (1, 2, 3):
        lines.append(".ic " + " ".join(f"v(xrx.xtap{latch}.{net})={level}" for net, level in idle.items()))

    # Logic loads on the word and clock outputs, as the logic's input pins would be.
    lines += [f"cload_word{bit} word{bit} 0 5f" for bit in range(8)] + ["cload_clk clk_word 0 5f"]

    probes = ["v(outp)", "v(outn)", "v(launch)", "v(dly1)", "v(dly2)", "v(dly3)", "v(sym1)", "v(sym0)",
              "v(load)", "v(clk_word)"] + [f"v(word{bit})" for bit in range(7, -1, -1)] + ["v(vdd)", "i(vvdd)"]
    # vvtt returns the termination's current and holds the CTLE's reference gate.
    probes += [f"i(vsense_{block})" for block in SENSED_BLOCKS.values()] + ["v(vtt)", "i(vvtt)"]
    if boost_steps:
        probes += ["v(boost1)", "v(boost0)"]
    # Only the probes are kept, and the step is capped at 10 ps. A 5 ps cap took 1.5 times as long
    # and moved the latch clock crossings by 2.3 ps at most over 40 ns at tt.
    # KLU solves this deck 1.5 times as fast as the default solver, with crossings within 0.3 ps. Under
    # KLU the first direct Newton step of the operating point overflowed a resistor body at ss, so
    # the operating point goes straight to gmin stepping.
    lines += [
        "",
        ".options klu noopiter",
        ".save " + " ".join(probes),
        f".tran 5p {stop_ns:.1f}n 0 10p",
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
        "option numdgt=9",
        "run",
        "wrdata lane_wave.txt " + " ".join(probes),
        ".endc",
        ".end",
    ]
    deck = folder / "lane.sp"
    deck.write_text("\n".join(lines) + "\n")
    return deck


def lane_segments(folder, codes, trims):
    measured = LANE_SYMBOLS - SETTLE_SYMBOLS
    per_segment = measured // LANE_SEGMENTS
    if per_segment * LANE_SEGMENTS != measured or per_segment % 4 or SETTLE_SYMBOLS % 4:
        fail("each lane segment must measure the same whole number of ripple periods")
    run([BIN / "tx_pwl", "--pattern", "prbs7", "--symbols", str(LANE_SYMBOLS), "--t0-ns", str(T0_NS),
         "--out-source", "tx_whole.spice", "--out-bits", "sent_bits.txt"], folder / "tx_pwl.log", folder)
    whole = (folder / "sent_bits.txt").read_text().split()

    receiver = sensed_receiver()
    decks = []
    for segment in range(LANE_SEGMENTS):
        first = segment * per_segment
        place = folder / f"segment{segment + 1}"
        place.mkdir(exist_ok=True)
        one_thread(place)
        decks.append(lane_deck(place, receiver, codes, trims, SETTLE_SYMBOLS + per_segment, first_symbol=first))
        sent = (place / "sent_bits.txt").read_text().split()
        if sent != whole[2 * first:2 * (first + SETTLE_SYMBOLS + per_segment)]:
            fail(f"segment {segment + 1} does not send its part of the sequence")
    # The segments always run at once, whatever LIRA_DECKS_AT_ONCE allows the block decks.
    ngspice_all(decks, LANE_SEGMENTS)
    return [deck.parent.name for deck in decks]


def measure(folder, apertures_ps, segments=None):
    if segments:
        waves = ",".join(f"{name}/lane_wave.txt" for name in segments)
        bits = ",".join(f"{name}/sent_bits.txt" for name in segments)
    else:
        waves, bits = "lane_wave.txt", "sent_bits.txt"
    return figures([BIN / "lane_measure", "--wave", waves, "--bits", bits,
                    "--t0-ns", str(T0_NS), "--settle-symbols", str(SETTLE_SYMBOLS),
                    "--aperture-ps", ",".join(f"{a:.3f}" for a in apertures_ps)], folder)


def replay(folder, codes, trims):
    return figures([link_model(), "--params", "params.txt", "--replay", "sent_bits.txt", "--replay-format", "bits",
                    "--trace", "25mm", "--codes", ",".join(map(str, codes)), "--trims", ",".join(map(str, trims)),
                    "--t0-ns", str(T0_NS), "--ripple-phase-deg", str(RIPPLE_PHASE_DEG),
                    "--settle", str(SETTLE_SYMBOLS)], folder)


# COMMITTED PARAMETER SETS
# The lane bench trains on the committed set of its corner, which the model bench checks against its
# own characterisation in the same sign-off, so the blocks are characterised once a corner.
def committed_params(corner):
    return ROOT / "model" / "params" / f"{corner}.txt"


def compare_params(folder):
    committed = require(committed_params(os.environ["SIGNOFF_CORNER"]),
                        f"the committed parameter set of corner {os.environ['SIGNOFF_CORNER']}")
    tool = require(BIN / "params_compare", "the params_compare tool (make model)")
    _, values = figures([tool, "params.txt", committed], folder)
    if "params_changed" not in values:
        fail("params_compare printed no params_changed")
    print(f"params_changed = {values['params_changed']:.0f}")


def use_committed_params(folder):
    corner = os.environ["SIGNOFF_CORNER"]
    source = require(committed_params(corner), f"the committed parameter set of corner {corner}")
    text = source.read_text()
    if ["corner", corner] not in [line.split() for line in text.splitlines()]:
        fail(f"{source} is not the set of corner {corner}")
    params = folder / "params.txt"
    params.write_text(text)
    note(f"training on the committed parameter set {source.relative_to(ROOT)}")
    return params


# MODES
def model_bench(folder):
    characterise(folder)
    compare_params(folder)
    with Step("training and a million bits a trace"):
        text, _ = train(folder, codes_out=False)
    sys.stdout.write(text)


def lane_bench(folder):
    params = use_committed_params(folder)
    with Step("training"):
        _, trained = train(folder, LANE_TRAINING_BITS)
    for name in ("cal_word_clocks_25mm", "e0_extrapolated_25mm"):
        if name in trained:
            print(f"model_{name} = {trained[name]:g}")
    codes, trims = read_codes(folder)
    for latch in (1, 2, 3):
        print(f"code_{latch} = {codes[latch - 1]}")
        print(f"trim_{latch} = {trims[latch - 1]}")

    with Step(f"transistor lane, {LANE_SEGMENTS} segment{'s' if LANE_SEGMENTS > 1 else ''} at once"):
        segments = lane_segments(folder, codes, trims)
        apertures_ps = [aperture_at(params, trim) * 1e12 for trim in trims]
        text, lane = measure(folder, apertures_ps, segments)
    for latch, aperture in enumerate(apertures_ps, start=1):
        print(f"aperture_ps_latch{latch} = {aperture:.3f}")
    sys.stdout.write(text)

    with Step("model replay"):
        _, model = replay(folder, codes, trims)
    if "margin_ps" not in lane or "margin_ps" not in model:
        fail("the lane or the model replay printed no margin_ps")
    for latch in (1, 2, 3):
        name = f"margin_ps_latch{latch}"
        print(f"model_{name} = {model[name]:.3f}")
    print(f"model_margin_ps = {model['margin_ps']:.3f}")
    # A negative transistor margin (a sample on the wrong side) still gives a figure, and a large one.
    if lane["margin_ps"] == 0:
        note("the transistor margin is exactly zero, so no agreement can be computed")
        return
    agreement = 100.0 * abs(model["margin_ps"] - lane["margin_ps"]) / abs(lane["margin_ps"])
    print(f"margin_agreement_pct = {agreement:.3f}")


def boost_step_bench(folder):
    note(f"boost register stepped through {BOOST_STEP_CODES} (ns, code); latch codes fixed at "
         f"{BOOST_STEP_LATCH_CODES}, trims 0, so only launch edges are judged")
    with Step("transistor lane, boost stepped"):
        deck = lane_deck(folder, sensed_receiver(), BOOST_STEP_LATCH_CODES, (0, 0, 0), BOOST_STEP_SYMBOLS,
                         BOOST_STEP_CODES)
        ngspice_all([deck])
        text, values = measure(folder, [0.0, 0.0, 0.0])
    sys.stdout.write(text)
    if values.get("launch_edges") != values.get("symbols_sent"):
        fail(f"{values.get('launch_edges')} launch edges for {values.get('symbols_sent')} symbols sent")


def main():
    modes = {"model": model_bench, "lane": lane_bench, "boost-step": boost_step_bench}
    if len(sys.argv) != 2 or sys.argv[1] not in modes:
        fail("usage: lane.py " + "|".join(modes))
    folder = environment()
    one_thread(folder)
    modes[sys.argv[1]](folder)


if __name__ == "__main__":
    main()
