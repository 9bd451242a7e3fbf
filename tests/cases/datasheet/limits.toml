# Small limits for the datasheet tests: three corners, min and max rows, mismatch, stretch and a row not run.

[[corner]]
name = "tt"
process = "tt"
vdd = 1.2
temp = 27

[[corner]]
name = "ss_cold"
process = "ss"
vdd = 1.08
temp = -40
res = "wcs"
cap = "wcs"
hbt = "wcs"

[[corner]]
name = "ff_hot"
process = "ff"
vdd = 1.32
temp = 85
res = "bcs"
cap = "bcs"
hbt = "bcs"

[[spec]]
name = "gain_typ"
figure = "ac.gain_db"
min = 12
unit = "dB"
about = "Voltage gain, least over 3.1 to 6 GHz, typical"
corners = ["tt"]

[[spec]]
name = "gain"
figure = "ac.gain_db"
min = 11
unit = "dB"
about = "Voltage gain, least over 3.1 to 6 GHz"

[[spec]]
name = "s11"
figure = "ac.s11_db"
max = -7
unit = "dB"
about = "Input reflection S11, greatest over 3.1 to 6 GHz"

[[spec]]
name = "nf"
figure = "noise.nf_db"
max = 4.5
unit = "dB"
about = "Noise figure, greatest over 3.1 to 6 GHz"

[[spec]]
name = "mu"
figure = "sparam.mu_min"
min = 1.0
about = "Stability factor mu, least over 0.1 to 20 GHz"

[[spec]]
name = "wake"
figure = "wake.t_ready_ns"
max = 60
unit = "ns"
about = "Time from enable until the gain stays within 1 dB of its final value"

[[spec]]
name = "gain_mismatch"
figure = "ac.gain_db"
min = 11
unit = "dB"
about = "Voltage gain, least over 3.1 to 6 GHz, 3 mismatch samples at typical"
samples = 3

[[spec]]
name = "s11_mismatch"
figure = "ac.s11_db"
max = -7
unit = "dB"
about = "Input reflection S11, greatest over 3.1 to 6 GHz, 3 mismatch samples at typical"
samples = 3

[[spec]]
name = "model_gain"
figure = "model.gain_error_db"
max = 1
unit = "dB"
about = "Verilog-A model against the extracted transistors, gain at 5 GHz"

[[spec]]
name = "nf_typ"
figure = "noise.nf_db"
max = 3.5
unit = "dB"
about = "Noise figure, greatest over 3.1 to 6 GHz, typical (stretch)"
corners = ["tt"]
stretch = true
