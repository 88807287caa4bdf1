# ==============================================================================
# limits.toml -- corners and locked rows for the datasheet tests
# ==============================================================================
kind = "models"
kit  = "sky130"

[[corner]]
name    = "tt"
process = "tt"

[[corner]]
name    = "ss_hot"
process = "ss"

[[spec]]
name   = "amp_gain"
figure = "amp.gain_db"
min    = 60
unit   = "dB"

[[spec]]
name   = "amp_delay"
figure = "amp.delay_ns"
max    = 50
unit   = "ns"

[[spec]]
name    = "amp_power"
figure  = "amp.power_mw"
max     = 2.5
unit    = "mW"
corners = ["tt"]
reason  = "typical only"

[[spec]]
name    = "logic_failures"
figure  = "logic.failures"
max     = 0
corners = ["tt"]
