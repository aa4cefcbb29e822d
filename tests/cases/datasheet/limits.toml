[[spec]]
name = "static_phase_error"
figure = "loop.spe_ps"
max = 3
unit = "ps"
about = "static phase error at 3.2 GHz (schematic)"

[[spec]]
name = "band_high"
figure = "bands.fref_high_ghz"
min = 3.2
unit = "GHz"
about = "highest reference of the bands (schematic)"

[[spec]]
name = "ripple_jitter"
figure = "loop.pp_jitter_ps"
max = 3
unit = "ps"
stretch = true
about = "peak-to-peak jitter with ripple (schematic)"
