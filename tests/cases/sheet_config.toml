# Datasheet test case: the configuration, with the reported rows
include = "tests/cases/sheet_limits.toml"

[[spec]]
name = "offset_error"
figure = "channel.offset_lsb"
unit = "LSB"
about = "offset error"
stretch = true

[[spec]]
name = "gain_error"
figure = "channel.gain_error_pct"
unit = "%"
about = "gain error"
stretch = true

[[spec]]
name = "converter_offset"
figure = "model.offset_lsb"
unit = "LSB"
about = "converter offset"
samples = 2
stretch = true

[[spec]]
name = "converter_offset_sigma"
figure = "model.offset_lsb"
unit = "LSB"
about = "converter offset sigma"
samples = 2
statistic = "sigma"
stretch = true

[[spec]]
name = "dead_zone"
figure = "model.dead_zone_ua"
unit = "uA"
about = "dead zone"
samples = 2
stretch = true

[[spec]]
name = "logic_power"
figure = "flow.power_mw"
unit = "mW"
about = "power of the routed logic"
corners = ["tt"]
stretch = true
