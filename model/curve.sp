* gumsettle first-stage current against the gate difference

.include ../spice/gs_amp.spice
.include ../benches/fixtures.spice

* sweep
* The gates are pulled apart about VCMI well past the pair's linear range. Both stage-1
* outputs and the load gate are held at their balanced levels, so each hold source carries
* the difference between its load and its half of the pair, the current that Cc would take.
.param vsweep=0.5 vstep=5m
.csparam vsweep={vsweep}
.csparam vstep={vstep}

* supply, references and controls
vdd VDD 0 {vdd}
xrefs VCMI VCMO bench_refs
xrun en rst bench_run
xibias VDD IBIAS bench_ibias

* gate drive
vdiff drive 0 0
egp_s gp_s 0 vol='{vcmi} + v(drive) / 2'
egn_s gn_s 0 vol='{vcmi} - v(drive) / 2'
rgp gp_s gp {rsrc}
rgn gn_s gn {rsrc}

* amplifier blocks with the loop open at the gates
vinp_s vinp_s 0 {vcmi}
rinp vinp_s INP {rsrc}
vinn_s vinn_s 0 {vcmi}
rinn vinn_s INN {rsrc}
xbias VDD 0 IBIAS en vbn vbpc vbs vbo gs_bias
xcore VDD 0 gp gn OUTP OUTN OUTP OUTN VCMO vbn vbs vbpc en rst vbo gs_core
xcap VDD 0 INP INN gp gn OUTP OUTN VCMI rst gs_capnet

* SAR load
xsarp OUTP sarp VDD 0 bench_sar
xsarn OUTN sarn VDD 0 bench_sar

* holds
* Each starts behind 1e15 Ohm, open in effect, and closes once the balanced point is known.
vholdp holdp 0 0
rholdp holdp xcore.o1p 1e15
vholdn holdn 0 0
rholdn holdn xcore.o1n 1e15
vholdc holdc 0 0
rholdc holdc xcore.vcmfb 1e15

.control
set wr_singlescale
set wr_vecnames
option numdgt=7
* A 1 TOhm shunt on every node lets each point converge without gmin stepping at ss_cold,
* which took the sweep from 20 s to over 100 s, and moves the current by 0.2 ppm. ff_hot
* still steps gmin at every point, which the 5 mV step keeps to about 30 s.
option rshunt=1e12

* balanced point
op
let o1p = v(xcore.o1p)
let o1n = v(xcore.o1n)
let load = v(xcore.vcmfb)
print o1p o1n load v(outp) v(outn) v(gp) v(gn) > balance.txt

* close the holds there
alter vholdp dc = o1p
alter vholdn dc = o1n
alter vholdc dc = load
alter @rholdp[resistance] = 1m
alter @rholdn[resistance] = 1m
alter @rholdc[resistance] = 1m

* sweep the gate difference
dc vdiff -$&vsweep $&vsweep $&vstep
let ipair = i(vholdn) - i(vholdp)
let vgate = v(gp) - v(gn)
wrdata curve.dat ipair vgate
.endc
.end
