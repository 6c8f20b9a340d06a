include = "signoff/corners.toml"
kind = "models"

[[spec]]
name = "function_tt"
figure = "osc.freq_ghz"
min = 13.6
max = 14.4
unit = "GHz"
about = "carrier at the nominal setting"
corners = ["tt"]
reason = "the nominal setting is defined at typical"

[[spec]]
name = "startup"
figure = "osc.startup_ns"
max = 10
unit = "ns"
about = "from enable to 90% of the final amplitude"

[[spec]]
name = "duty_mismatch"
figure = "osc.duty_pct"
min = 48
max = 52
unit = "%"
about = "duty cycle under mismatch"
samples = 3
corners = ["tt"]
reason = "mismatch is sampled at typical"

[[spec]]
name = "coverage_low"
figure = "tune.f_low_ghz"
max = 13.6
unit = "GHz"
about = "lowest carrier over the bands"

[[spec]]
name = "pushing"
figure = "push.pushing_mhz_per_v"
max = 150
unit = "MHz/V"
about = "carrier change per volt of supply"

[[spec]]
name = "phase_noise"
figure = "pn.pn_dbc_hz"
max = -98
unit = "dBc/Hz"
about = "phase noise at 1 MHz"
corners = ["slow"]
reason = "the limit is stated at slow"

[[spec]]
name = "phase_noise_typical"
figure = "pn.pn_dbc_hz"
max = -104
unit = "dBc/Hz"
about = "phase noise at 1 MHz"
stretch = true
corners = ["tt"]
reason = "the goal is stated at typical"

[[spec]]
name = "model_agreement"
figure = "model.freq_error_pct"
max = 1.5
unit = "%"
about = "model against transient at mid-tune"
