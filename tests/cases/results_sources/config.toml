# rows of a small configuration, one of each source
[[spec]]
name = "bw"
figure = "ac.bw_mhz"

[[spec]]
name = "cap_ratio"
figure = "model.cap_ratio"

[[spec]]
name = "model_fc"
figure = "model.fc_error_pct"

[[spec]]
name = "stability"
figure = "stability.pm_deg"

[[spec]]
name = "thd"
figure = "thd.thd_pct"
