# Op-amp rows for the comparison tests: one min row, one max row, one with both limits

kind = "analog"
kit = "sky130"

[[corner]]
name = "tt"
process = "tt"
vdd = 1.8
temp = 27

[[corner]]
name = "slow_hot"
process = "ss"
vdd = 1.62
temp = 85
res = "high"
cap = "high"

[[spec]]
name = "opamp_gain"
figure = "opamp_ac.dc_gain_db"
cell = "opamp"
min = 60
unit = "dB"
samples = 3
corners = ["tt", "slow_hot"]
reason = "every corner draws its own mismatch samples"

[[spec]]
name = "opamp_offset"
figure = "opamp_dc.offset_mv"
cell = "opamp"
max = 2
unit = "mV"
samples = 3
corners = ["tt", "slow_hot"]
reason = "every corner draws its own mismatch samples"

[[spec]]
name = "opamp_cm_error"
figure = "opamp_dc.cm_error_mv"
cell = "opamp"
min = -5
max = 5
unit = "mV"
samples = 3
corners = ["tt", "slow_hot"]
reason = "every corner draws its own mismatch samples"

# Neither of these enters the table
[[spec]]
name = "opamp_noise"
figure = "opamp_noise.noise_uv"
cell = "opamp"
max = 50
unit = "uV"
stretch = true

[[spec]]
name = "column_gain"
figure = "column_tran.gain"
cell = "column"
min = 1.9
samples = 3
corners = ["tt", "slow_hot"]
reason = "every corner draws its own mismatch samples"
