# A drawn cell for the views report's tests
include = "tests/cases/views_limits.toml"

[[bench]]
name = "settle"
deck = "benches/settle.sp"

[[bench]]
name = "dnl"
command = "true"
cell = "array"

[[bench]]
name = "loop"
deck = "benches/loop.sp"

[[spec]]
name = "settle_error"
figure = "settle.error_lsb"
max = 0.1
unit = "LSB"
about = "plate against its reference at the firing edge"

[[spec]]
name = "settle_power"
figure = "settle.power_mw"
max = 0.9
unit = "mW"
corners = ["tt"]
about = "supply power while settling"

[[spec]]
name = "carry_dnl"
figure = "dnl.carry_lsb"
max = 1
unit = "LSB"
samples = 3
corners = ["tt", "ss_cold", "ff_hot"]
about = "largest DNL at the major carries"

[[spec]]
name = "gain"
figure = "dnl.gain"
min = 0.97
samples = 3
corners = ["tt", "ss_cold", "ff_hot"]
stretch = true
about = "gain of the array"

[[spec]]
name = "phase_margin"
figure = "loop.pm_deg"
min = 55
unit = "deg"
about = "phase margin of the loop"
