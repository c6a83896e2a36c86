# limits whose ss_cold corner sits at -30 C
# vdd is the peak of the 13.56 MHz input (V_IN,peak), and fin its frequency.
kind = "analog"
kit = "sky130"

[[corner]]
name = "tt"
process = "tt"
vdd = 2.0
temp = 27
params = {fin = 13.56e6}

[[corner]]
name = "ss_hot"
process = "ss"
vdd = 2.0
temp = 100
res = "high"
cap = "high"
params = {fin = 13.56e6}

[[corner]]
name = "ss_cold"
process = "ss"
vdd = 2.0
temp = -30
res = "high"
cap = "high"
params = {fin = 13.56e6}

[[corner]]
name = "ff_hot"
process = "ff"
vdd = 2.0
temp = 100
res = "low"
cap = "low"
params = {fin = 13.56e6}

[[corner]]
name = "ff_cold"
process = "ff"
vdd = 2.0
temp = -40
res = "low"
cap = "low"
params = {fin = 13.56e6}

[[spec]]
name = "vout_500"
figure = "load_500.vout_v"
min = 3.0
unit = "V"
about = "mean output in steady state, R_L = 500 ohm, C_IN = 100 nF, C_L = 1 uF"

[[spec]]
name = "pce_500"
figure = "load_500.pce_pct"
min = 65
unit = "%"
about = "load power over input power in steady state, R_L = 500 ohm"

[[spec]]
name = "reverse_n1"
figure = "load_500.n1_reverse_pct"
max = 5
unit = "%"
about = "reverse charge through N1 per cycle, as a share of its forward charge, R_L = 500 ohm"

[[spec]]
name = "reverse_p1"
figure = "load_500.p1_reverse_pct"
max = 5
unit = "%"
about = "reverse charge through P1 per cycle, as a share of its forward charge, R_L = 500 ohm"

[[spec]]
name = "reverse_n1_mc"
figure = "load_500.n1_reverse_pct"
max = 5
unit = "%"
samples = 40
about = "reverse_n1 over 40 fixed-seed mismatch samples"

[[spec]]
name = "reverse_p1_mc"
figure = "load_500.p1_reverse_pct"
max = 5
unit = "%"
samples = 40
about = "reverse_p1 over 40 fixed-seed mismatch samples"

[[spec]]
name = "startup"
figure = "startup.t90_us"
max = 100
unit = "us"
about = "from 0 V on every node until the output stays above 90% of its final value, C_IN = 100 nF, C_L = 10 nF, R_L = 500 ohm"

[[spec]]
name = "control_current"
figure = "load_500.control_ua"
max = 400
unit = "uA"
about = "mean current from the output into the comparators, calibration comparator and start-up circuit (pin VDDA), R_L = 500 ohm"

[[spec]]
name = "area"
figure = "avd.area_um2"
max = 80000
unit = "um2"
about = "the whole doubler, pads and off-chip capacitors excluded"

[[spec]]
name = "pce_160"
figure = "load_160.pce_pct"
min = 75
unit = "%"
stretch = true
about = "load power over input power in steady state, R_L = 160 ohm"

[[spec]]
name = "ripple_1u"
figure = "load_160.ripple_mv"
unit = "mV"
stretch = true
about = "peak-to-peak output ripple in steady state, C_L = 1 uF, R_L = 160 ohm"
