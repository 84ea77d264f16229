* gumsettle input offset in a DC servo

.include ../spice/gs_core.spice
.include fixtures.spice

* supply, references and controls
vdd VDD 0 {vdd}
xrefs VCMI VCMO bench_refs
xrun en rst bench_run
xibias VDD IBIAS bench_ibias

* bias and core, DR joined to the CMFB sense
xbias VDD 0 IBIAS en vbn vbpc vbs vbo gs_bias
xcore VDD 0 gp gn drp drn drp drn VCMO vbn vbs vbpc en rst vbo gs_core

* servo holding DRP - DRN at zero, gates centred on VCMI
* The bench gain of 1e3 on top of the core's own keeps the residue far below the 1 mV check.
evos vos 0 drn drp 1e3
egp gp VCMI vos 0 0.5
egn gn VCMI vos 0 -0.5

.control
option numdgt=7
op
let vos_mv = 1e3 * (v(gp) - v(gn))
let dr_mv = 1e3 * (v(drp) - v(drn))
let cm_v = (v(drp) + v(drn)) / 2
print vos_mv dr_mv cm_v > servo.txt
.endc
.end
