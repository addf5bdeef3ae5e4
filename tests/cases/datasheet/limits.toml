[[corner]]
name = "tt"
process = "tt"
vdd = 3.3
temp = 27

[[corner]]
name = "ss_cold"
process = "ss"
vdd = 3.0
temp = -40

[[corner]]
name = "ff_hot"
process = "ff"
vdd = 3.6
temp = 125

[[spec]]
name = "clamp_error"
figure = "tip.error_mv"
unit = "mV"
min = -15
max = 15
samples = 12
statistic = "3sigma"

[[spec]]
name = "droop"
figure = "droop.droop_mv"
unit = "mV"
max = 8
corners = ["ff_hot"]

[[spec]]
name = "dm_phase_margin"
figure = "loop.dm_pm_deg"
unit = "deg"
min = 55

[[spec]]
name = "bias_startup"
figure = "startup.ibias_ua"
unit = "uA"
min = 1
at = {ramp = ["1u", "1m"]}

[[spec]]
name = "sync_delay"
figure = "channel.sync_delay_ns"
unit = "ns"
max = 100
stretch = true

[[spec]]
name = "model_agreement"
figure = "model.agreement_mv"
unit = "mV"
max = 3
