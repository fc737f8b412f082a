include = "signoff/lira_rx.limits.toml"

[library]
cells = ["ctle", "tap_slice"]
schematic = "circuits/{cell}.spice"

[[cell]]
name = "tap_slice"
layout = "build/gds/tap_slice.gds"

[[bench]]
name = "lane"
command = "python3 benches/lane.py lane"
cell = ["ctle", "tap_slice"]

[[bench]]
name = "model"
command = "python3 benches/lane.py model"
cell = ["ctle", "tap_slice"]

[[bench]]
name = "delay_supply"
command = "python3 benches/folded_deck.py benches/delay_supply.sp"
cell = ["tap_slice"]

[[bench]]
name = "latch_offset"
deck = "benches/latch_offset.sp"
