kind = "analog"
kit = "sky130"

[[spec]]
name = "slice_delay_step"
figure = "slice_delay.step_max_ps"
max = 20
unit = "ps"
about = "largest step of the drawn tap slice's delay"
