# the project's own map of seq_clock_gate, as in synth/seq.ys; the platform's
# CLKGATE_MAP_FILE only maps OPENROAD_CLKGATE instances
techmap -map [file normalize [file dirname [info script]]/../synth/clock_gate_map.v]
hierarchy -top $::env(DESIGN_NAME)
