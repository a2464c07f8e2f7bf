# Fixed sample of stored labels that CI measures again in ngspice, with no cache

[[point]]
cell = "DFFHQNx1"
corner = "tt_0p70v_25c"
group = "timing"
pin = "QN"
related_pin = "CLK"
timing_type = "rising_edge"
table = "cell_rise"
index_1 = 40.0
index_2 = 5.76

[[point]]
cell = "DFFHQNx1"
corner = "tt_0p70v_25c"
group = "timing"
pin = "QN"
related_pin = "CLK"
timing_type = "rising_edge"
table = "cell_fall"
index_1 = 320.0
index_2 = 46.08

[[point]]
cell = "DFFHQNx1"
corner = "tt_0p70v_25c"
group = "timing"
pin = "QN"
related_pin = "CLK"
timing_type = "rising_edge"
table = "rise_transition"
index_1 = 10.0
index_2 = 1.44

[[point]]
cell = "DFFHQNx1"
corner = "tt_0p70v_25c"
group = "constraint"
pin = "D"
related_pin = "CLK"
timing_type = "setup_rising"
table = "rise_constraint"

index_1 = 80.0
index_2 = 40.0

[[point]]
cell = "DFFHQNx1"
corner = "tt_0p70v_25c"
group = "constraint"
pin = "D"
related_pin = "CLK"
timing_type = "hold_rising"
table = "fall_constraint"

index_1 = 20.0
index_2 = 160.0

[[point]]
cell = "DFFHQx4"
corner = "tt_0p70v_25c"
group = "timing"
pin = "Q"
related_pin = "CLK"
timing_type = "rising_edge"
table = "cell_rise"
index_1 = 80.0
index_2 = 11.52

[[point]]
cell = "DFFHQx4"
corner = "tt_0p70v_25c"
group = "constraint"
pin = "D"
related_pin = "CLK"
timing_type = "hold_rising"
table = "rise_constraint"

index_1 = 40.0
index_2 = 160.0

[[point]]
cell = "DHLx1"
corner = "tt_0p70v_25c"
group = "timing"
pin = "Q"
related_pin = "D"
timing_type = "combinational"
table = "cell_fall"
index_1 = 20.0
index_2 = 2.88

[[point]]
cell = "DHLx1"
corner = "tt_0p70v_25c"
group = "constraint"
pin = "D"
related_pin = "CLK"
timing_type = "setup_falling"
table = "fall_constraint"

index_1 = 160.0
index_2 = 20.0

[[point]]
cell = "DHLx1"
corner = "tt_0p70v_25c"
group = "constraint"
pin = "D"
related_pin = "CLK"
timing_type = "hold_falling"
table = "rise_constraint"

index_1 = 10.0
index_2 = 80.0

[[point]]
cell = "ICGx2"
corner = "tt_0p70v_25c"
group = "timing"
pin = "GCLK"
related_pin = "CLK"
timing_type = "combinational"
table = "cell_rise"
index_1 = 10.0
index_2 = 23.04

[[point]]
cell = "ICGx2"
corner = "tt_0p70v_25c"
group = "constraint"
pin = "ENA"
related_pin = "CLK"
timing_type = "setup_rising"
when = "!SE"
table = "fall_constraint"

index_1 = 80.0
index_2 = 40.0

[[point]]
cell = "ICGx2"
corner = "tt_0p70v_25c"
group = "constraint"
pin = "SE"
related_pin = "CLK"
timing_type = "hold_rising"
when = "!ENA"
table = "fall_constraint"

index_1 = 20.0
index_2 = 10.0

[[point]]
cell = "DFFASRHQNx1"
corner = "tt_0p70v_25c"
group = "constraint"
pin = "D"
related_pin = "CLK"
timing_type = "setup_rising"
table = "fall_constraint"

index_1 = 40.0
index_2 = 20.0

[[point]]
cell = "DFFASRHQNx1"
corner = "tt_0p70v_25c"
group = "timing"
pin = "QN"
related_pin = "RESETN"
timing_type = "preset"
when = "(CLK * !D * SETN)"
table = "cell_rise"
index_1 = 40.0
index_2 = 5.76

[[point]]
cell = "DFFASRHQNx1"
corner = "tt_0p70v_25c"
group = "timing"
pin = "QN"
related_pin = "SETN"
timing_type = "clear"
when = "(!CLK * D * RESETN)"
table = "fall_transition"
index_1 = 160.0
index_2 = 23.04

[[point]]
cell = "DFFASRHQNx1"
corner = "tt_0p70v_25c"
group = "timing"
pin = "QN"
related_pin = "SETN"
timing_type = "preset"
when = "(CLK * D * !RESETN)"
table = "cell_rise"
index_1 = 10.0
index_2 = 2.88

[[point]]
cell = "SDFHx2"
corner = "tt_0p70v_25c"
group = "constraint"
pin = "D"
related_pin = "CLK"
timing_type = "setup_rising"
when = "(!SE * SI)"
table = "rise_constraint"

index_1 = 40.0
index_2 = 10.0

[[point]]
cell = "SDFHx2"
corner = "tt_0p70v_25c"
group = "constraint"
pin = "SE"
related_pin = "CLK"
timing_type = "hold_rising"
when = "(D * !SI)"
table = "fall_constraint"

index_1 = 20.0
index_2 = 80.0

[[point]]
cell = "SDFHx2"
corner = "tt_0p70v_25c"
group = "constraint"
pin = "SI"
related_pin = "CLK"
timing_type = "setup_rising"
when = "(!D * SE)"
table = "fall_constraint"

index_1 = 160.0
index_2 = 40.0

[[point]]
cell = "DHLx1"
corner = "tt_0p55v_125c_dvth40_direct"
group = "timing"
pin = "Q"
related_pin = "D"
timing_type = "combinational"
table = "cell_rise"
index_1 = 80.0
index_2 = 11.52

[[point]]
cell = "DFFHQx4"
corner = "tt_0p55v_125c_dvth40_direct"
group = "constraint"
pin = "D"
related_pin = "CLK"
timing_type = "hold_rising"
table = "fall_constraint"

index_1 = 40.0
index_2 = 80.0

[[point]]
cell = "DHLx1"
corner = "tt_0p50v_125c_dvth50_direct"
group = "constraint"
pin = "D"
related_pin = "CLK"
timing_type = "setup_falling"
table = "rise_constraint"

index_1 = 20.0
index_2 = 160.0

[[point]]
cell = "ICGx2"
corner = "tt_0p50v_125c_dvth50_direct"
group = "timing"
pin = "GCLK"
related_pin = "CLK"
timing_type = "combinational"
table = "cell_fall"
index_1 = 160.0
index_2 = 23.04

# Cold points (tt_0p50v_m40c_dvth50_direct), replayed by the cold replay's own route (qualtick/coldreplay.py):
# per cell of the cold library and table kind, the first entry in index order of the kind's first table,
# the first cell's first leakage state, and per cell the first entry held by the settled start. Written by
# python -m qualtick.coldreplay pick tt_0p50v_m40c_dvth50_direct DFFHQNx1 DHLx1;
# tests/test_coldreplay.py checks that the rule still picks them.

[[point]]
cell = "DFFHQNx1"
corner = "tt_0p50v_m40c_dvth50_direct"
group = "timing"
pin = "QN"
related_pin = "CLK"
timing_type = "rising_edge"
table = "cell_rise"
index_1 = 5.0
index_2 = 0.72

[[point]]
cell = "DFFHQNx1"
corner = "tt_0p50v_m40c_dvth50_direct"
group = "timing"
pin = "QN"
related_pin = "CLK"
timing_type = "rising_edge"
table = "rise_transition"
index_1 = 5.0
index_2 = 0.72

[[point]]
cell = "DFFHQNx1"
corner = "tt_0p50v_m40c_dvth50_direct"
group = "constraint"
pin = "D"
related_pin = "CLK"
timing_type = "setup_rising"
table = "rise_constraint"
index_1 = 5.0
index_2 = 5.0

[[point]]
cell = "DFFHQNx1"
corner = "tt_0p50v_m40c_dvth50_direct"
group = "constraint"
pin = "D"
related_pin = "CLK"
timing_type = "hold_rising"
table = "rise_constraint"
index_1 = 5.0
index_2 = 5.0

[[point]]
cell = "DFFHQNx1"
corner = "tt_0p50v_m40c_dvth50_direct"
group = "leakage"
pin = ""
related_pin = ""
timing_type = ""
table = "leakage_power"
when = "(CLK * D * QN)"
index_1 = 0.0
index_2 = 0.0

[[point]]
cell = "DHLx1"
corner = "tt_0p50v_m40c_dvth50_direct"
group = "timing"
pin = "Q"
related_pin = "CLK"
timing_type = "rising_edge"
table = "cell_rise"
index_1 = 5.0
index_2 = 0.72

[[point]]
cell = "DHLx1"
corner = "tt_0p50v_m40c_dvth50_direct"
group = "timing"
pin = "Q"
related_pin = "CLK"
timing_type = "rising_edge"
table = "rise_transition"
index_1 = 5.0
index_2 = 0.72

[[point]]
cell = "DHLx1"
corner = "tt_0p50v_m40c_dvth50_direct"
group = "constraint"
pin = "D"
related_pin = "CLK"
timing_type = "setup_falling"
table = "rise_constraint"
index_1 = 5.0
index_2 = 5.0

