# A small crossings configuration for tests/test_results.py (not a signoff configuration).
kind = "models"
kit = "ihp-sg13g2"

[[corner]]
name = "ss_cold_3v0"
process = "ss"
vdd = 3.0
temp = -20
params = {dvdd = 1.08, spd = 0, fclk = 100e6}

[[corner]]
name = "sf_hot_3v0"
process = "sf"
vdd = 3.0
temp = 85
params = {dvdd = 1.08, spd = 0, fclk = 100e6}

[[spec]]
name = "shift_a"
figure = "buf.shift_a_mv"
min = -20
max = 20
unit = "mV"

[[spec]]
name = "ckout_margin"
figure = "clkgen.ckout_margin_ns"
min = 0.2
unit = "ns"

[[spec]]
name = "vgs_rating"
figure = "vmax.vgs_max_v"
max = 3.3
unit = "V"
corners = ["ss_cold_3v0"]
reason = "one corner is enough for the test"

[[spec]]
name = "loop_peaking"
figure = "loop.peak_db"
max = 1.0
unit = "dB"
corners = ["ss_cold_3v0"]
reason = "one corner is enough for the test"
