#!/usr/bin/env python3
import re
import sys


# Icarus's SDF reader takes the dots and brackets of OpenROAD's register names
# (\sequencer.code2[3]$_DFFE_PN0P_) for hierarchy and bit selects, so each escaped name becomes the
# same plain name in the netlist and the SDF.
def plain(name):
    return "e_" + re.sub(r"[^A-Za-z0-9_]", "_", name)


def main():
    if len(sys.argv) != 5:
        sys.exit("usage: plain_names.py NETLIST SDF OUT_NETLIST OUT_SDF")
    netlist, sdf = open(sys.argv[1]).read(), open(sys.argv[2]).read()

    names = {}

    def rename(original):
        new = names.setdefault(original, plain(original))
        return new

    # Verilog: an escaped identifier runs from the backslash to the next white space.
    new_netlist = re.sub(r"\\(\S+)(?=\s)", lambda match: rename(match.group(1)), netlist)
    # SDF: a name with backslash escapes, up to a divider, a parenthesis or white space.
    new_sdf = re.sub(r"(?:[^\s()/\\]|\\.)*\\.(?:[^\s()/\\]|\\.)*",
                     lambda match: rename(re.sub(r"\\(.)", r"\1", match.group(0))), sdf)

    # write_sdf leaves the header's typical value out even with -include_typ, and Icarus reads typical
    # values, so the header's single corner value is written there too
    def header_typical(match):
        low, high = match.group(2), match.group(3)
        if low != high:
            sys.exit(f"plain_names: the SDF header's {match.group(1)} spans {low} to {high}, not one corner")
        return f"({match.group(1)} {low}:{low}:{high})"

    new_sdf = re.sub(r"\((VOLTAGE|TEMPERATURE) ([0-9.+-]+)::([0-9.+-]+)\)", header_typical, new_sdf)

    # The netlist leaves out physical cells (antenna diodes among them), so an INTERCONNECT entry
    # that ends on one is dropped and counted
    cells = set(re.findall(r"^\s*sky130_\w+\s+(\S+)\s*\(", new_netlist, re.M))
    kept = []
    dropped = 0
    for line in new_sdf.splitlines(True):
        match = re.match(r"\s*\(INTERCONNECT\s+(\S+)\s+(\S+)", line)
        if match and any("/" in end and end.rsplit("/", 1)[0] not in cells for end in match.groups()):
            dropped += 1
            continue
        kept.append(line)
    new_sdf = "".join(kept)

    if len(set(names.values())) != len(names):
        sys.exit("plain_names: two escaped names map to one plain name")
    if "\\" in new_sdf:
        sys.exit("plain_names: an escaped name is left in the SDF")
    open(sys.argv[3], "w").write(new_netlist)
    open(sys.argv[4], "w").write(new_sdf)
    print(f"plain_names: {len(names)} escaped names made plain, {dropped} interconnects to cells "
          "outside the netlist dropped")


if __name__ == "__main__":
    main()
