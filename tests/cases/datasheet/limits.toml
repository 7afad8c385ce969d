# A small limits file for the datasheet's tests: three rows over two corners.
kind = "models"
kit = "ihp-sg13g2"

[[corner]]
name = "tt"
process = "tt"
vdd = 3.3
temp = 27
params = {dvdd = 1.2, spd = 0, fclk = 100e6}

[[corner]]
name = "ss_hot"
process = "ss"
vdd = 3.0
temp = 85
params = {dvdd = 1.08, spd = 0, fclk = 100e6}

[[spec]]
name = "cutoff"
about = "-3 dB frequency within 0.136 fs +-10%"
figure = "resp.f3db_rel"
min = 0.1224
max = 0.1496
unit = "x fs"

[[spec]]
name = "settle"
about = "settles to 0.1% within its phase"
figure = "settle.err_pct"
max = 0.1
unit = "%"

[[spec]]
name = "slack"
about = "worst setup slack"
figure = "flow.setup_ns"
min = 0
unit = "ns"

[[spec]]
name = "model_agree"
about = "model magnitude at fs/10 minus the transistors'"
figure = "model.fs10_err_db"
min = -0.3
max = 0.3
unit = "dB"
