# PGA specification: corners and every row of the specification table
kind = "analog"
kit = "ihp-sg13g2"

# corners run on every signoff run
[[corner]]
name = "tt"
process = "tt"
vdd = 3.3
temp = 27
res = "typ"
cap = "typ"

[[corner]]
name = "slow_hot"
process = "ss"
vdd = 3.0
temp = 125
res = "wcs"
cap = "wcs"

[[corner]]
name = "fast_cold"
process = "ff"
vdd = 3.6
temp = -40
res = "bcs"
cap = "bcs"

# slow switches against low-resistance poly, and the reverse: the extremes of the switch-to-segment ratio
[[corner]]
name = "slow_mos_low_res"
process = "ss"
vdd = 3.0
temp = 125
res = "bcs"
cap = "bcs"

[[corner]]
name = "fast_mos_high_res"
process = "ff"
vdd = 3.6
temp = -40
res = "wcs"
cap = "wcs"

# crossings: slow and cold, fast and hot at low supply
[[corner]]
name = "slow_cold"
process = "ss"
vdd = 3.0
temp = -40
res = "wcs"
cap = "wcs"

[[corner]]
name = "fast_hot_low"
process = "ff"
vdd = 3.0
temp = 125
res = "bcs"
cap = "bcs"

# binding rows
[[spec]]
name = "gain_step"
figure = "ac.step_db"
min = 5.5
max = 6.5
unit = "dB"
about = "gain step between adjacent codes, at every corner"

[[spec]]
name = "gain_step_mismatch"
figure = "ac.step_db"
min = 5.5
max = 6.5
unit = "dB"
about = "gain step between adjacent codes, in every one of 30 fixed-seed Monte Carlo samples"
samples = 30

[[spec]]
name = "bandwidth"
figure = "ac.bw_mhz"
min = 80
unit = "MHz"
about = "-3 dB bandwidth at every code, 150 fF on each output"

[[spec]]
name = "thd"
figure = "thd.thd_db"
max = -60
unit = "dB"
about = "THD at 10 MHz for 0.2 Vpp differential output at every code, coherent FFT"

[[spec]]
name = "supply_current"
figure = "op.idd_ua"
max = 400
unit = "uA"
about = "supply current, enabled, every code"

[[spec]]
name = "wake"
figure = "wake.settle_ns"
max = 1000
unit = "ns"
about = "enable to settled: gain within 0.2 dB and output common mode within 10 mV of final"

# stretch rows
[[spec]]
name = "bandwidth_stretch"
figure = "ac.bw_mhz"
min = 100
unit = "MHz"
stretch = true

[[spec]]
name = "thd_stretch"
figure = "thd.thd_db"
max = -72
unit = "dB"
stretch = true

[[spec]]
name = "noise_stretch"
figure = "noise.vn_nv"
max = 51
unit = "nV/rtHz"
stretch = true

[[spec]]
name = "powerdown_current"
figure = "op.ipd_na"
max = 100
unit = "nA"
about = "supply current with the power-down pin asserted"
stretch = true

[[spec]]
name = "area"
figure = "pga.area_um2"
max = 10000
unit = "um2"
stretch = true
