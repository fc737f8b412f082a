#!/usr/bin/env python3
import os
import subprocess
import sys
from pathlib import Path

ROOT = Path.cwd()
BIN = ROOT / "build" / "bin"

SYMBOLS = 152
SETTLE_SYMBOLS = 8
T0_NS = 10.0
RIPPLE_VPP = 0.040
RIPPLE_HZ = 125e6
TARGETS_NS = "0.75,1.0,1.25"
BOOST = (1, 0)  # boost1 boost0, the cleanest crossings over the 25 mm trace at ss
TRACE = "trace_25mm"


def fail(message):
    print(f"lane: {message}", file=sys.stderr)
    sys.exit(1)


def environment():
    needed = ["SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR"]
    missing = [name for name in needed if not os.environ.get(name)]
    if missing:
        fail("not run by signoff: " + ", ".join(missing) + " unset")
    return Path(os.environ["SIGNOFF_DIR"])


def run(command, log, cwd):
    with open(log, "w") as out:
        result = subprocess.run(command, cwd=cwd, stdout=out, stderr=subprocess.STDOUT)
    if result.returncode != 0:
        fail(f"{' '.join(map(str, command))} exited {result.returncode}, see {log}")


def figures(command, cwd):
    result = subprocess.run(command, cwd=cwd, capture_output=True, text=True)
    sys.stderr.write(result.stderr)
    if result.returncode != 0:
        fail(f"{' '.join(map(str, command))} exited {result.returncode}")
    values = {}
    for line in result.stdout.splitlines():
        name, _, value = line.partition(" = ")
        if value:
            values[name.strip()] = float(value)
    return result.stdout, values


def ngspice(deck, folder):
    log = deck.with_suffix(".log")
    run(["ngspice", "-b", deck.name], log, folder)
    text = log.read_text(errors="replace")
    for marker in ("Error", "error:", "Timestep too small", "simulation(s) aborted"):
        if marker in text:
            fail(f"ngspice reported '{marker}' in {log}")


def header_lines(title):
    return [
        title,
        f".include {os.environ['SIGNOFF_HEADER']}",
        f".include {os.environ['SIGNOFF_NETLIST']}",
    ]


def bench_body(path):
    lines = path.read_text().splitlines()
    return [line for line in lines[1:] if line.strip().lower() != ".end"]


# DELAY CHARACTERISATION
def characterise(folder):
    deck = folder / "delay_char.sp"
    lines = header_lines("* lane delay characterisation") + bench_body(ROOT / "benches" / "delay.sp") + [".end"]
    deck.write_text("\n".join(lines) + "\n")
    ngspice(deck, folder)
    table = folder / "delay_table.txt"
    text, _ = figures([BIN / "delay_table", "delay_wave.txt", "--table-out", table.name], folder)
    sys.stdout.write("".join(f"char_{line}\n" for line in text.splitlines() if " = " in line))
    delays = {}
    for line in table.read_text().splitlines():
        code, delay = line.split()
        delays[int(code)] = float(delay)
    return delays


# The aperture is measured once, at the middle tap's code, and applied to all three latches.
def aperture(folder, delays):
    _, codes = figures([BIN / "choose_codes", "--table", "delay_table.txt", "--targets-ns", TARGETS_NS], folder)
    code = int(codes["code_2"])
    deck = folder / "aperture.sp"
    lines = header_lines("* lane latch aperture")
    lines += [f".param code_value={code}", f".param t_expected_ns={delays[code]:.6f}"]
    lines += bench_body(ROOT / "benches" / "aperture.sp") + [".end"]
    deck.write_text("\n".join(lines) + "\n")
    ngspice(deck, folder)
    _, values = figures([BIN / "aperture", "aperture_wave.txt"], folder)
    print(f"aperture_ps = {values['aperture_ps']:.3f}")
    print(f"aperture_out_of_order = {int(values['aperture_out_of_order'])}")
    return values["aperture_ps"]


def choose(folder, aperture_ps):
    _, codes = figures([BIN / "choose_codes", "--table", "delay_table.txt", "--targets-ns", TARGETS_NS,
                        "--aperture-ps", f"{aperture_ps:.3f}"], folder)
    return [int(codes[f"code_{latch}"]) for latch in (1, 2, 3)]


# LANE DECK
def bit_sources(prefix, value, width):
    lines = []
    for bit in range(width - 1, -1, -1):
        level = "vdd" if (value >> bit) & 1 else "0"
        lines.append(f"r{prefix}_{bit} {prefix}_{bit} {level} 1k")
    return lines


def lane_deck(folder, codes):
    run([BIN / "tx_pwl", "--pattern", "prbs7", "--symbols", str(SYMBOLS), "--t0-ns", str(T0_NS),
         "--out-source", "tx_source.spice", "--out-bits", "sent_bits.txt"], folder / "tx_pwl.log", folder)

    stop_ns = T0_NS + 2.0 * SYMBOLS + 4.0
    lines = header_lines("* lira-edge lane, PRBS7 through the 25 mm trace")
    lines += [
        f".include {ROOT / 'circuits' / 'lira_rx.spice'}",
        f".include {ROOT / 'channel' / (TRACE + '.spice')}",
        ".include tx_source.spice",
        "",
        "* SUPPLIES",
        f"vvdd vdd 0 dc {{vdd}} sin({{vdd}} {RIPPLE_VPP / 2} {RIPPLE_HZ} 0 0 0)",
        "vvtt vtt 0 {vtt}",
        "vvtt_tx vtt_tx 0 {vtt}",
        "vref_supply ref_supply 0 {vdd}",
        "iiref ref_supply iref 20u",
        "",
        "* TRANSMITTER AND TRACE",
        "rtx tx_open tx_out 50",
        f"xtrace tx_out pad {TRACE}",
        "",
        "* REGISTER SETTINGS",
    ]
    for latch, code in enumerate(codes, start=1):
        lines += bit_sources(f"code{latch}", code, 7)
        lines += bit_sources(f"trim{latch}", 0, 5)
        lines.append(f"rswap{latch} swap{latch} 0 1k")
    lines += ["rsel1 sel1 0 1k", "rsel0 sel0 0 1k"]
    lines.append(f"rboost1 boost1 {'vdd' if BOOST[0] else '0'} 1k")
    lines.append(f"rboost0 boost0 {'vdd' if BOOST[1] else '0'} 1k")

    ports = ["pad", "vtt", "iref", "boost1", "boost0"]
    ports += [f"code{latch}_{bit}" for latch in (1, 2, 3) for bit in range(6, -1, -1)]
    ports += [f"trim{latch}_{bit}" for latch in (1, 2, 3) for bit in range(4, -1, -1)]
    ports += ["swap1", "swap2", "swap3", "sel1", "sel0"]
    ports += [f"word{bit}" for bit in range(7, -1, -1)] + ["clk_word"]
    ports += ["outp", "outn", "launch", "dly1", "dly2", "dly3", "t1", "t2", "t3", "sym1", "sym0", "load", "vdd", "0"]
    lines += ["", "* RECEIVER", "xrx " + " ".join(ports) + " lira_rx"]

    # Logic loads on the word and clock outputs, as the logic's input pins would be.
    lines += [f"cload_word{bit} word{bit} 0 5f" for bit in range(8)] + ["cload_clk clk_word 0 5f"]

    probes = ["v(outp)", "v(outn)", "v(launch)", "v(dly1)", "v(dly2)", "v(dly3)", "v(sym1)", "v(sym0)",
              "v(load)", "v(clk_word)"] + [f"v(word{bit})" for bit in range(7, -1, -1)] + ["v(vdd)", "i(vvdd)"]
    # Only the probes are kept, and the step is capped at 10 ps. A 5 ps cap took 1.5 times as long
    # and moved the latch clock crossings by 2.3 ps at most over 40 ns at tt.
    lines += [
        "",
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


def main():
    folder = environment()
    (folder / ".spiceinit").write_text("set num_threads=1\n")

    delays = characterise(folder)
    aperture_ps = aperture(folder, delays)
    codes = choose(folder, aperture_ps)
    for latch, code in enumerate(codes, start=1):
        print(f"code_{latch} = {code}")

    deck = lane_deck(folder, codes)
    ngspice(deck, folder)

    text, _ = figures([BIN / "lane_measure", "--wave", "lane_wave.txt", "--bits", "sent_bits.txt",
                       "--t0-ns", str(T0_NS), "--settle-symbols", str(SETTLE_SYMBOLS),
                       "--aperture-ps", f"{aperture_ps:.3f}"], folder)
    sys.stdout.write(text)


if __name__ == "__main__":
    main()
