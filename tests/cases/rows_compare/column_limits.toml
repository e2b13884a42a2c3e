# Column rows for the comparison tests: a min row, a sigma row, a row with both limits and a max row held at one supply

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
name = "column_psrr"
figure = "column_psrr.psrr_db"
cell = "column"
min = 40
unit = "dB"
samples = 3
corners = ["tt", "slow_hot"]
reason = "the same fixed-seed mismatch samples run at every corner"

[[spec]]
name = "column_offset"
figure = "column_tran.offset_mv"
cell = "column"
max = 3
unit = "mV"
statistic = "sigma"
samples = 3
corners = ["tt", "slow_hot"]
reason = "the same fixed-seed mismatch samples run at every corner"

[[spec]]
name = "sc_gain_error"
figure = "column_tran.gain_error_pct"
cell = "column"
min = -1
max = 1
unit = "%"
samples = 3
corners = ["tt", "slow_hot"]
reason = "the same fixed-seed mismatch samples run at every corner"

[[spec]]
name = "column_current"
figure = "column_supply.idd_ua"
cell = "column"
max = 60
unit = "uA"
at = {vdd = 1.8}
samples = 3
corners = ["tt", "slow_hot"]
reason = "the same fixed-seed mismatch samples run at every corner"

# None of these enters the column table
[[spec]]
name = "opamp_dc_gain"
figure = "opamp_ac.dc_gain_db"
cell = "opamp"
min = 60
unit = "dB"
samples = 3
corners = ["tt", "slow_hot"]
reason = "the same fixed-seed mismatch samples run at every corner"

[[spec]]
name = "read_noise"
figure = "column_noise.read_noise_uv"
cell = "column"
max = 200
unit = "uV"
stretch = true
