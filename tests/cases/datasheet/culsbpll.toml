# A few rows of signoff/culsbpll.toml, with known figures in run/spec for the datasheet's tests

[[bench]]
name = "loop"
command = "build/venv/bin/python model/run.py loop --ratios 12 8"
cell = ["pfd", "chargepump", "vco", "vpreset", "d2s", "divider", "outbuf"]

[[bench]]
name = "budget"
command = "build/venv/bin/python model/budget.py"
cell = ["vco"]

[[bench]]
name = "ring"
command = "build/venv/bin/python model/ring.py"
cell = ["vco", "d2s"]

[[bench]]
name = "divider"
command = "build/venv/bin/python model/divider.py"
cell = ["divider"]

[[bench]]
name = "model"
command = "build/venv/bin/python model/run.py model"
cell = ["pfd", "chargepump", "vco", "vpreset", "d2s", "divider", "outbuf"]

[[spec]]
name = "power"
figure = "loop.power_mw"
max = 8
unit = "mW"
corners = ["tt"]
about = "Supply power in lock, output buffer loaded"

[[spec]]
name = "power_corners"
figure = "loop.power_mw"
max = 8
unit = "mW"
stretch = true
about = "Supply power in lock at every corner"

[[spec]]
name = "jitter"
figure = "budget.rj_ps"
max = 15
unit = "ps"
about = "Integrated random jitter, 10 kHz to 25 MHz"

[[spec]]
name = "range_low_temperature"
figure = "ring.cover_low_mhz"
max = 400
unit = "MHz"
about = "Band 0 at vs_min at both ends of the temperature range"

[[spec]]
name = "divider_delay"
figure = "divider.delay_ps"
max = 500
unit = "ps"
about = "Divider delay | clock to fb"

[[spec]]
name = "cold_start"
figure = "model.cold_start_us"
max = 20
unit = "us"
