# Corners and rows of a small configuration for the datasheet reader's tests

kind = "models"
kit = "ihp-sg13g2"

[[corner]]
name = "typical"
process = "tt"
vdd = 1.2
temp = 27

[[corner]]
name = "slow"
process = "ss"
vdd = 1.08
temp = -40
res = "wcs"
cap = "wcs"

[[corner]]
name = "fast"
process = "ff"
vdd = 1.32
temp = 85
res = "bcs"
cap = "bcs"

[[spec]]
name = "gain"
figure = "amp.gain_db"
min = 55
unit = "dB"
about = "Amplifier gain"

[[spec]]
name = "offset"
figure = "amp_offset.offset_mv"
min = -8
max = 8
unit = "mV"
samples = 4
about = "Amplifier offset | untrimmed"

[[spec]]
name = "comparator_offset"
figure = "comp_offset.offset_mv"
unit = "mV"
samples = 4
statistic = "sigma"
stretch = true
about = "Comparator offset sigma"

[[spec]]
name = "transfer"
figure = "dc.ones_error"
max = 0.02
at = {vin_fs = [-0.5, 0.5]}
corners = ["typical"]
reason = "the transfer is checked at typical alone"
about = "Ones-fraction error"

[[spec]]
name = "sndr"
figure = "model.sndr_db"
min = 54
unit = "dB"
about = "SNDR, model"

[[spec]]
name = "core_area"
figure = "core.area_um2"
unit = "um2"
stretch = true
about = "Area of the core"
