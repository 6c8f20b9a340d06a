include = "signoff/gaito.limits.toml"

[[bench]]
name = "osc"
deck = "benches/osc.sp"

[[spec]]
name = "vvar_noise"
figure = "bias_noise.vvar_nv_1mhz"
max = 2
unit = "nV/rtHz"
about = "varactor bias noise at 1 MHz"

[[spec]]
name = "enable_kick"
figure = "bias_kick.vbp_step_mv"
max = 1.5
unit = "mV"
about = "vbp step for an assumed 25 fC"

[[spec]]
name = "core_supply"
figure = "push.core_pct_per_v"
max = 10
unit = "%/V"
about = "core current change per volt of supply"

[[spec]]
name = "startup_band3"
figure = "osc.startup_ns"
max = 10
unit = "ns"
about = "start-up at band 3 and vtune 0.1 V"
at = {band = 3, vtune = 0.1, stop_ns = 22}

[[spec]]
name = "loop_gain"
figure = "loopgain.loop_gain"
min = 2
unit = ""
about = "small-signal loop gain"
