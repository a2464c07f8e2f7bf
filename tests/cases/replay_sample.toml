# Fixed sample of stored labels that CI measures again in ngspice, with no cache

[[point]]
cell = "DFFHQNx1"
corner = "tt_0p70v_25c"
group = "timing"
timing_type = "rising_edge"
table = "cell_rise"
index_1 = 40.0
index_2 = 5.76

[[point]]
cell = "DFFHQNx1"
corner = "tt_0p70v_25c"
group = "timing"
timing_type = "rising_edge"
table = "cell_fall"
index_1 = 320.0
index_2 = 46.08

[[point]]
cell = "DFFHQNx1"
corner = "tt_0p70v_25c"
group = "timing"
timing_type = "rising_edge"
table = "rise_transition"
index_1 = 10.0
index_2 = 1.44

[[point]]
cell = "DFFHQNx1"
corner = "tt_0p70v_25c"
group = "constraint"
pin = "D"
timing_type = "setup_rising"
table = "rise_constraint"
index_1 = 80.0
index_2 = 40.0

[[point]]
cell = "DFFHQNx1"
corner = "tt_0p70v_25c"
group = "constraint"
pin = "D"
timing_type = "hold_rising"
table = "fall_constraint"
index_1 = 20.0
index_2 = 160.0
