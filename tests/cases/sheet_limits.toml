# Datasheet test case: corners and rows with known figures
kind = "models"
kit = "sky130"

[[corner]]
name = "tt"
process = "tt"
vdd = 1.8
temp = 27

[[corner]]
name = "ss_cold"
process = "ss"
vdd = 1.62
temp = -40

[[corner]]
name = "ff_hot"
process = "ff"
vdd = 2.0
temp = 85

[[spec]]
name = "gain"
figure = "amp.gain_db"
min = 40
unit = "dB"
about = "open-loop gain"

[[spec]]
name = "noise"
figure = "amp.noise_pa"
min = 0.1
max = 0.7
unit = "pA/rtHz"
about = "input noise at each draw"
samples = 3

[[spec]]
name = "sndr"
figure = "model.sndr_db"
min = 66
unit = "dB"
about = "SNDR, worst corner and draw"
samples = 3

[[spec]]
name = "sndr_stretch"
figure = "model.sndr_db"
min = 72
unit = "dB"
about = "SNDR stretch goal"
samples = 3
stretch = true

[[spec]]
name = "missing"
figure = "amp.missing"
max = 1
unit = "V"
about = "a row whose bench did not run"

[[spec]]
name = "power"
figure = "channel.power_mw"
max = 0.9
unit = "mW"
about = "power with the clock running"
corners = ["tt"]
