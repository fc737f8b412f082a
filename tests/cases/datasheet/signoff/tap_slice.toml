include = "signoff/tap_slice.limits.toml"

[library]
cells = ["tap_slice"]
schematic = "circuits/{cell}.spice"
layout = "build/gds/{cell}.gds"

[[bench]]
name = "slice_delay"
command = "python3 benches/folded_deck.py benches/slice_delay.sp"
cell = ["tap_slice"]
