# Included rows: a binding min, a mismatch row, a tt-only row and a stretch row
[[spec]]
name = "pd_gain"
figure = "pd.kpd_v_per_rad"
min = 0.2
unit = "V/rad"

[[spec]]
name = "pd_offset"
figure = "pd.offset_mv"
max = 2.5
unit = "mV"
statistic = "3sigma"
samples = 8
corners = ["tt"]

[[spec]]
name = "trim_step"
figure = "bank.step_max_af"
max = 350
unit = "aF"
corners = ["tt"]

[[spec]]
name = "bank_q"
figure = "bank.q_min"
min = 100
stretch = true
