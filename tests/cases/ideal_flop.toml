# Ideal flop for the search tests
kit_name = "IDEALFLOP"
ports = ["VSS", "VDD", "CLK", "D", "QN"]
storage = "ff"

[ff]
state = ["IQ", "IQN"]
clocked_on = "CLK"
next_state = "D"

[[pin]]
name = "CLK"
direction = "input"
clock = true

[[pin]]
name = "D"
direction = "input"

[[pin]]
name = "QN"
direction = "output"
function = "IQN"

[[constraint]]
pin = "D"
related_pin = "CLK"
timing_type = "setup_rising"
output = "QN"
event = "clock_to_output"
