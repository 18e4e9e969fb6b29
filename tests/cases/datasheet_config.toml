# A small sign-off configuration for the datasheet tests: three corners, a row of each kind
kind = "models"
kit = "ihp-sg13g2"

[library]
cells = ["bias", "ckbuf", "div2", "latch", "sel2", "drv", "dac"]

[[corner]]
name = "tt"
process = "tt"
vdd = 1.2
temp = 27

[[corner]]
name = "ss_hot"
process = "ss"
vdd = 1.14
temp = 100
res = "wcs"
cap = "wcs"
hbt = "wcs"

[[corner]]
name = "ff_cold"
process = "ff"
vdd = 1.26
temp = 0
res = "bcs"
cap = "bcs"
hbt = "bcs"

[[spec]]
name = "eye_typical"
figure = "prbs.eye_mv"
min = 250
unit = "mV"
corners = ["tt"]
about = "Differential eye height at 10 Gb/s, typical corner, transistors"

[[spec]]
name = "eye"
figure = "prbs.eye_mv"
min = 250
unit = "mV"
about = "Differential eye height at 10 Gb/s, every corner, transistors"

[[spec]]
name = "rise"
figure = "prbs.rise_ps"
max = 40
unit = "ps"
about = "20 to 80% rise time, every corner, transistors"

[[spec]]
name = "power"
figure = "prbs.power_mw"
max = 50
unit = "mW"
corners = ["tt"]
about = "Power at typical, 1.2 V and 10 Gb/s, transistors"

[[spec]]
name = "offset_trimmed"
figure = "trim.offset_lsb"
max = 1
unit = "LSB"
samples = 3
corners = ["tt", "ss_hot", "ff_cold"]
about = "Output offset after trim at the trim condition, transistors"

[[spec]]
name = "trim_range"
figure = "trim.range_mv"
min = 20
unit = "mV"
samples = 3
corners = ["tt", "ss_hot", "ff_cold"]
about = "Trim range from mid-scale, transistors"

[[spec]]
name = "eye_model_long"
figure = "model.eye_long_mv"
min = 250
unit = "mV"
about = "Differential eye height at 10 Gb/s over PRBS15, every corner, model"

[[spec]]
name = "eye_model_typical"
figure = "model.eye_mv"
unit = "mV"
corners = ["tt"]
stretch = true
about = "Differential eye height at 10 Gb/s over the PRBS7 record, typical corner, model"

[[spec]]
name = "eye_model_corners"
figure = "model.eye_mv"
unit = "mV"
stretch = true
about = "Differential eye height at 10 Gb/s over the PRBS7 record at every corner, model"

[[spec]]
name = "eye_12g5"
figure = "model.eye_12g5_mv"
min = 150
unit = "mV"
stretch = true
about = "Differential eye height at 12.5 Gb/s, every corner, model"
