kind = "models"
kit = "sky130"

[[spec]]
name = "timing_margin"
figure = "lane.margin_ps"
min = 50
unit = "ps"
about = "smallest distance between sampling instant and falling-edge crossing"

[[spec]]
name = "delay_supply"
figure = "delay_supply.sensitivity_ps_per_mv"
max = 0.5
unit = "ps/mV"
about = "sampling-delay supply sensitivity at the 1.25 ns setting"

[[spec]]
name = "latch_offset"
figure = "latch_offset.residual_ps"
max = 15
samples = 3
unit = "ps"
about = "residual timing offset of a timing latch after trim"

[[spec]]
name = "calibration_25mm"
figure = "model.cal_word_clocks_25mm"
max = 4096
unit = "word clocks"
about = "calibration time on the 25 mm trace"
