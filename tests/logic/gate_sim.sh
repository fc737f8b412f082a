# Sourced by the gate-level test scripts, which set tool (the name in their messages), here and work.

gate_models=${PDK_ROOT:-}/sky130A/libs.ref/sky130_fd_sc_hd/verilog

gate_require_simulator() {
    if ! command -v iverilog >/dev/null 2>&1 || ! command -v vvp >/dev/null 2>&1; then
        echo "$tool: iverilog or vvp not found" >&2
        return 2
    fi
}

# NETLIST PREPARATION
# gate_prepare NETLIST [SDF] sets gate_netlist, gate_flags and gate_plusargs.
gate_prepare() {
    gate_netlist=$1
    gate_plusargs=""
    for file in "$gate_netlist" "$gate_models/primitives.v" "$gate_models/sky130_fd_sc_hd.v"; do
        if [ ! -s "$file" ]; then
            echo "$tool: $file is missing" >&2
            return 2
        fi
    done
    gate_flags="-gspecify"
    if [ -n "${2:-}" ]; then
        if [ ! -s "$2" ]; then
            echo "$tool: SDF $2 is missing" >&2
            return 2
        fi
        # Icarus's SDF reader needs plain names (tests/logic/plain_names.py says why) and
        # -ginterconnect for the wire delays.
        if ! python3 "$here/plain_names.py" "$gate_netlist" "$2" "$work/netlist.v" "$work/delays.sdf"; then
            echo "$tool: cannot make the names plain" >&2
            return 2
        fi
        gate_netlist=$work/netlist.v
        gate_plusargs="+sdf=$work/delays.sdf"
        gate_flags="-gspecify -ginterconnect"
    fi
}

# TIMING-CHECK PROBE
# Icarus 13 reads the timing checks of the cell models and does not run them: a one-flop probe
# with a clock pulse narrower than the flop's width check shows whether its notifier moves.
gate_probe() {
    if ! iverilog -g2012 -gspecify -o "$work/probe.vvp" "$here/notifier_probe.sv" \
            -l "$gate_models/primitives.v" -l "$gate_models/sky130_fd_sc_hd.v" >"$work/probe.log" 2>&1; then
        cat "$work/probe.log" >&2
        echo "$tool: the timing-check probe does not compile" >&2
        return 2
    fi
    probe=$(vvp -n "$work/probe.vvp" | grep '^timing checks:')
    if [ -z "$probe" ]; then
        echo "$tool: the timing-check probe printed no result" >&2
        return 2
    fi
    echo "$probe"
}

# SDF ANNOTATION
# gate_check_sdf LOG fails when the simulation's log holds an SDF error.
gate_check_sdf() {
    if grep -q 'SDF ERROR' "$1"; then
        grep 'SDF ERROR' "$1" | head -n 20 >&2
        echo "$tool: the SDF was not annotated in full" >&2
        return 2
    fi
}
