# A corner whose name and iref disagree
include = "signoff/gumsettle.toml"

[[corner]]
name = "ss_cold_ibias10"
process = "ss"
vdd = 1.62
temp = -20
res = "high"
cap = "high"
params = { vcmi = 0.9, vcmo = 0.8, iref = 10e-6, rsrc = 200, tedge = 200e-12, tclk = 10e-9, csar = 2e-12 }

[[corner]]
name = "tt_ibias30"
process = "tt"
vdd = 1.8
temp = 27
params = { vcmi = 0.9, vcmo = 0.8, iref = 3e-6, rsrc = 200, tedge = 200e-12, tclk = 10e-9, csar = 2e-12 }

[[corner]]
name = "tt_ibias5"
process = "tt"
vdd = 1.8
temp = 27
params = { vcmi = 0.9, vcmo = 0.8, iref = 5e-6, rsrc = 200, tedge = 200e-12, tclk = 10e-9, csar = 2e-12 }
