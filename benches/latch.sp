* gumsettle common-mode release from the low state: outputs and summing nodes forced, then let go

.include ../spice/gs_amp.spice
.include fixtures.spice

* timing: the forcing opens at trel, and latch_post.py reads the output common mode 1 us later
.param trel=20n thold=1u tstop={trel+thold+10n}
.csparam tstop={tstop}

* supply, references, bias reference and the RUN controls
vdd VDD 0 {vdd}
xrefs VCMI VCMO bench_refs
xibias VDD IBIAS bench_ibias
xrun en rst bench_run

* inputs at rest
vinp_s inp_s 0 {vcmi}
rinp inp_s INP {rsrc}
vinn_s inn_s 0 {vcmi}
rinn inn_s INN {rsrc}

* amplifier in its amplifying phase, DR joined to OUT as in the macro
xdut VDD 0 IBIAS INP INN OUTP OUTN OUTP OUTN VCMI VCMO en en rst gs_amp

* SAR load
xsarp OUTP sarp VDD 0 bench_sar
xsarn OUTN sarn VDD 0 bench_sar

* forcing: outputs at 0.2 V and summing nodes at 0.69 V until trel
* The switches are bench elements; they open in one edge and leave no path behind.
.model force sw vt=0.5 vh=0.1 ron=0.1 roff=1e15
vforce force 0 pwl(0 1 {trel} 1 {trel+tedge} 0)
vlow low 0 0.2
vsum sum 0 0.69
sop OUTP low force 0 force
son OUTN low force 0 force
sgp xdut.gp sum force 0 force
sgn xdut.gn sum force 0 force

.control
set wr_singlescale
set wr_vecnames
* Twelve digits keep the time scale strictly rising where a step falls below 1 ps.
option numdgt=12
save v(outp) v(outn) v(xdut.gp) v(xdut.gn) v(force)
tran 0.1n $&tstop
let outcm = (v(outp) + v(outn)) / 2
let sumcm = (v(xdut.gp) + v(xdut.gn)) / 2
wrdata latch.dat outcm sumcm v(force)
.endc
.end
