* gumsettle input noise at the hold-phase operating point

.include ../spice/gs_amp.spice
.include fixtures.spice
.include replicas.spice

* supply, references and controls
vdd VDD 0 {vdd}
xrefs VCMI VCMO bench_refs
xrun en rst bench_run
xibias VDD IBIAS bench_ibias

* inputs, source resistance noiseless so the figure is the macro's own
vinp_s vinp_s 0 {vcmi} AC 1
rinp vinp_s INP {rsrc} noisy=0
vinn_s vinn_s 0 {vcmi}
rinn vinn_s INN {rsrc} noisy=0

* amplifier with DR joined to OUT
xdut VDD 0 IBIAS INP INN OUTP OUTN OUTP OUTN VCMI VCMO en en rst gs_amp

* hold-phase returns, noiseless
rretp xdut.gp VCMI 100meg noisy=0
rretn xdut.gn VCMI 100meg noisy=0

* SAR load
xsarp OUTP sarp VDD 0 bench_sar
xsarn OUTN sarn VDD 0 bench_sar

.control
set wr_singlescale
set wr_vecnames
option numdgt=7

* operating point
op

* bias the replicas like the p-side load and cascode
let vdd1 = v(xdut.xcore.vdd1)
let vgl = v(xdut.xcore.vcmfb)
let vx = v(xdut.xcore.xp)
let vgc = v(xdut.vbpc)
let vo1 = v(xdut.xcore.o1p)
let vsup = v(vdd)
alter vrl_s dc = vdd1
alter vrl_g dc = vgl
alter vrl_d dc = vx
alter vrl_b dc = vsup
alter vrc_s dc = vx
alter vrc_g dc = vgc
alter vrc_d dc = vo1
alter vrc_b dc = vsup
op
let load_vdsat = abs(@m.xrl.msky130_fd_pr__pfet_01v8_lvt[vdsat])
let cascode_vdsat = abs(@m.xrc.msky130_fd_pr__pfet_01v8_lvt[vdsat])
print v(xdut.gp) v(xdut.gn) v(outp) v(outn) v(xdut.xcore.o1p) v(xdut.xcore.o1n) v(xdut.xcore.tail) v(xdut.xcore.xp) v(xdut.xcore.xn) v(xdut.xcore.vdd1) load_vdsat cascode_vdsat > op.txt

* noise referred to INP, which is also the INP - INN reference at this gain
noise v(sarp, sarn) vinp_s dec 20 1k 100meg

* The spectrum is the plot before the integrated one, whatever number the op runs left it.
setplot previous
wrdata noise.dat inoise_spectrum onoise_spectrum
.endc
.end
