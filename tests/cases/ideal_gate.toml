# Ideal clock gate for the glitch-bound search tests
kit_name = "IDEALGATE"
ports = ["VSS", "VDD", "CLK", "D", "Q"]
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
name = "Q"
direction = "output"
function = "CLK & IQ"

# D falling ahead of the edge must leave Q low over the clock-high phase
[[constraint]]
pin = "D"
related_pin = "CLK"
timing_type = "setup_rising"
output = "Q"
event = {rise_constraint = "clock_to_output", fall_constraint = "glitch"}
