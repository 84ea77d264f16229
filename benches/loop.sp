* gumsettle loop gain by voltage and current injection

.include ../spice/gs_amp.spice
.include fixtures.spice
.include replicas.spice

* supply, references and inputs at rest
vdd VDD 0 {vdd}
xrefs VCMI VCMO bench_refs
vinp_s vinp_s 0 {vcmi}
rinp vinp_s INP {rsrc}
vinn_s vinn_s 0 {vcmi}
rinn vinn_s INN {rsrc}
xrun en rst bench_run

* bias reference
xibias VDD IBIAS bench_ibias

* amplifier, cut between DR and OUT
xdut VDD 0 IBIAS INP INN OUTP OUTN DRP DRN VCMI VCMO en en rst gs_amp
vdrp DRP mp DC 0 AC 0
voutp mp OUTP DC 0
iinjp 0 mp DC 0 AC 0
vdrn DRN mn DC 0 AC 0
voutn mn OUTN DC 0
iinjn 0 mn DC 0 AC 0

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

* differential, voltage injection
alter @vdrp[acmag] = 0.5
alter @vdrn[acmag] = 0.5
alter @vdrn[acphase] = 180
ac dec 20 10 10g
let vdr = v(drp) - v(drn)
let vm = v(mp) - v(mn)
let vgate = v(xdut.gp) - v(xdut.gn)
let vo1 = v(xdut.xcore.o1p) - v(xdut.xcore.o1n)
wrdata dm_v.dat vdr vm vgate vo1

* differential, current injection
alter @vdrp[acmag] = 0
alter @vdrn[acmag] = 0
alter @iinjp[acmag] = 0.5
alter @iinjn[acmag] = 0.5
alter @iinjn[acphase] = 180
ac dec 20 10 10g
let idr = i(vdrp) - i(vdrn)
let iout = i(voutp) - i(voutn)
wrdata dm_i.dat idr iout

* common mode, voltage injection
alter @iinjp[acmag] = 0
alter @iinjn[acmag] = 0
alter @vdrp[acmag] = 0.5
alter @vdrn[acmag] = 0.5
alter @vdrn[acphase] = 0
ac dec 20 10 10g
let vdr = v(drp) + v(drn)
let vm = v(mp) + v(mn)
wrdata cm_v.dat vdr vm

* common mode, current injection
alter @vdrp[acmag] = 0
alter @vdrn[acmag] = 0
alter @iinjp[acmag] = 0.5
alter @iinjn[acmag] = 0.5
alter @iinjn[acphase] = 0
ac dec 20 10 10g
let idr = i(vdrp) + i(vdrn)
let iout = i(voutp) + i(voutn)
wrdata cm_i.dat idr iout
.endc
.end
