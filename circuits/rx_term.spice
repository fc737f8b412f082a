.subckt rx_term pad vtt vss

* TERMINATION
* four 200 ohm legs, heads included, 1 mA each at full swing
xrterm pad vtt vss sky130_fd_pr__res_high_po w=5.73 l=2.25 m=4

* VTT DECOUPLING
* 12.4 pF at tt, 11.0 pF at low C
xcvtt vtt vss sky130_fd_pr__cap_mim_m3_1 w=32 l=32 m=6
.ends rx_term
