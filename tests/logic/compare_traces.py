#!/usr/bin/env python3
import re
import sys

HEADER = "gate_train_trace 1"
WORD_PORTS = (("code1", 7), ("code2", 7), ("code3", 7), ("trim1", 5), ("trim2", 5), ("trim3", 5),
              ("swap", 3), ("sel", 2))
HOST_PORTS = (("host_rdata", 16), ("boost", 2))
SHOWN = 10


class TraceError(Exception):
    pass


def bits(width):
    return rf"([01xz]{{{width}}})"


WORD_LINE = re.compile(r"w (\d+) " + " ".join(bits(width) for _, width in WORD_PORTS))
HOST_LINE = re.compile(r"h (\d+) ([0-9a-f]) ([01]) " + " ".join(bits(width) for _, width in HOST_PORTS))
END_LINE = re.compile(r"end (\d+) (\d+) ([01]{16}) (\d+)")


def read_trace(path):
    """Samples of one run: controls a word clock, host_rdata and boost a host clock, and the end line."""
    try:
        lines = open(path).read().splitlines()
    except OSError as error:
        raise TraceError(f"cannot read {path}: {error.strerror}")
    if not lines or lines[0] != HEADER:
        raise TraceError(f"{path} does not begin with '{HEADER}'")

    word, host, end = [], [], None
    for number, line in enumerate(lines[1:], 2):
        if end is not None:
            raise TraceError(f"{path}:{number}: a line after the end line")
        if line == "unfinished":
            raise TraceError(f"{path}: the calibration never finished")
        match = WORD_LINE.fullmatch(line) or HOST_LINE.fullmatch(line)
        if match and line[0] == "w":
            samples, values = word, match.groups()[1:]
        elif match:
            samples, values = host, match.groups()[3:]
        elif END_LINE.fullmatch(line):
            end = END_LINE.fullmatch(line).groups()
            continue
        else:
            raise TraceError(f"{path}:{number}: garbled line '{line[:80]}'")
        if int(match.group(1)) != len(samples):
            raise TraceError(f"{path}:{number}: sample {match.group(1)} out of order, expected {len(samples)}")
        samples.append(values)

    if end is None:
        raise TraceError(f"{path} is short: no end line after {len(word)} word and {len(host)} host samples")
    if (int(end[0]), int(end[1])) != (len(word), len(host)):
        raise TraceError(f"{path}: the end line counts {end[0]} word and {end[1]} host samples, "
                         f"the trace holds {len(word)} and {len(host)}")
    return {"word": word, "host": host, "status": end[2], "cal_clocks": int(end[3])}


def compare(reference, device):
    """Mismatched port samples, unknown output bits of the device, and the lines that show the first ones."""
    mismatches, samples, shown = 0, 0, []
    unknown = set()
    for kind, ports in (("word", WORD_PORTS), ("host", HOST_PORTS)):
        expected, found = reference[kind], device[kind]
        for index in range(max(len(expected), len(found))):
            for port_index, (port, width) in enumerate(ports):
                want = expected[index][port_index] if index < len(expected) else None
                got = found[index][port_index] if index < len(found) else None
                if got is not None:
                    for bit, value in enumerate(reversed(got)):
                        if value in "xz":
                            unknown.add((port, bit))
                samples += 1
                if want != got:
                    mismatches += 1
                    if len(shown) < SHOWN:
                        shown.append(f"mismatch: {kind} clock {index}: {port} {got or 'missing'}, "
                                     f"RTL {want or 'missing'}")
    return mismatches, samples, unknown, shown


def main():
    if len(sys.argv) != 3:
        sys.exit("usage: compare_traces.py REFERENCE_TRACE DEVICE_TRACE")
    try:
        reference = read_trace(sys.argv[1])
        device = read_trace(sys.argv[2])
    except TraceError as error:
        print(f"compare_traces: {error}", file=sys.stderr)
        sys.exit(2)

    # The reference must itself have trained and be known everywhere after the reset.
    _, _, reference_unknown, _ = compare(reference, reference)
    if reference_unknown:
        print(f"compare_traces: the reference trace holds {len(reference_unknown)} unknown output bits",
              file=sys.stderr)
        sys.exit(2)
    if reference["status"][-3:] != "010" or reference["cal_clocks"] == 0:
        print(f"compare_traces: the reference did not finish with done (status {reference['status']})",
              file=sys.stderr)
        sys.exit(2)

    mismatches, samples, unknown, shown = compare(reference, device)
    for port, bit in sorted(unknown)[:SHOWN]:
        print(f"unknown: {port}[{bit}]")
    for line in shown:
        print(line)
    print(f"compared: {len(reference['word'])} word clocks of controls, {len(reference['host'])} host clocks "
          f"of host_rdata and boost, {samples} port samples")
    print(f"gate_train_calibration_word_clocks = {reference['cal_clocks']}")
    print(f"gate_train_unknown_outputs = {len(unknown)}")
    print(f"gate_train_mismatches = {mismatches}")
    sys.exit(1 if mismatches or unknown else 0)


if __name__ == "__main__":
    main()
