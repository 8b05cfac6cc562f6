# datasheet test limits
kind = "models"
kit = "ihp-sg13g2"

[[corner]]
name = "typical"
process = "tt"
vdd = 1.2
temp = 27
res = "typ"
cap = "typ"
hbt = "typ"
params = {coil_q = 11}

[[corner]]
name = "slow"
process = "ss"
vdd = 1.14
temp = 125
res = "wcs"
cap = "wcs"
hbt = "wcs"
params = {coil_q = 10}

[[corner]]
name = "fast"
process = "ff"
vdd = 1.26
temp = -40
res = "bcs"
cap = "bcs"
hbt = "bcs"
params = {coil_q = 12}

[[spec]]
name = "range_low"
figure = "tuning.fmin_ghz"
max = 4.85
unit = "GHz"
about = "lowest frequency reached (transistors, extracted bank)"

[[spec]]
name = "range_high"
figure = "tuning.fmax_ghz"
min = 5.10
unit = "GHz"
about = "highest frequency reached (transistors, extracted bank)"

[[spec]]
name = "random_jitter"
figure = "model.rj_ps"
max = 1.5
unit = "ps rms"
about = "integrated jitter, estimated (model)"

[[spec]]
name = "power"
figure = "loop.power_mw"
max = 35
unit = "mW"
corners = ["typical"]
reason = "power is specified at the typical corner"
about = "supply power in lock (transistors)"

[[spec]]
name = "pump_mismatch"
figure = "pump.mismatch_pct"
max = 5
unit = "%"
samples = 2
corners = ["typical", "slow", "fast"]
about = "largest up-down mismatch (transistors)"

[[spec]]
name = "ref_spur"
figure = "spur.ref_spur_dbc"
max = -45
unit = "dBc"
stretch = true
about = "reference spur (transistors and model)"

[[spec]]
name = "logic_bench"
figure = "logic.failures"
min = 0
max = 0
corners = ["typical"]
reason = "the RTL bench has no analog corner"
about = "failed checks of the logic bench (Icarus)"

[[spec]]
name = "logic_cases"
figure = "logic.cases"
min = 6
corners = ["typical"]
reason = "the RTL bench has no analog corner"
about = "cases run by the logic bench"
