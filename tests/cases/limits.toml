[[spec]]
name = "power"
figure = "power.p_mw"
max = 0.5
unit = "mW"

[[spec]]
name = "sensitivity"
figure = "midcode.sensitivity_mhz_per_v"
min = 7.5
max = 12.5
unit = "MHz/V"

[[spec]]
name = "offset"
figure = "midcode.offset_khz"
unit = "kHz"

[[spec]]
name = "offset_signed"
figure = "midcode.offset_khz"
unit = "kHz"

[[spec]]
name = "sensitivity_samples"
figure = "midcode.sensitivity_mhz_per_v"
min = 7.5
max = 12.5
unit = "MHz/V"
samples = 3

[[spec]]
name = "offset_sigma"
figure = "vic_offset.offset_mv"
samples = 3
statistic = "sigma"
max = 3.0
unit = "mV"
