* gumsettle open-loop slew on the SAR load

.include ../spice/gs_amp.spice
.include ../benches/fixtures.spice

* drive
* The gates start balanced, where the output sits within the hold-point window of zero, and
* then step far past the pair's linear range, once each way.
.param vdrive=0.4 tdrive=20n tstop=50n
.csparam tstop={tstop}

* supply, references and controls
vdd VDD 0 {vdd}
xrefs VCMI VCMO bench_refs
xrun en rst bench_run
xibias VDD IBIAS bench_ibias

* gate drive
vdrive_s drive 0 pwl(0 0 {tdrive} 0 {tdrive+tedge} {vdrive})
egp_s gp_s 0 vol='{vcmi} + v(drive) / 2'
egn_s gn_s 0 vol='{vcmi} - v(drive) / 2'
rgp gp_s gp {rsrc}
rgn gn_s gn {rsrc}

* amplifier blocks with the loop open at the gates
* Cf still loads each output, returned to the driven gate of the other half.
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

.control
set wr_singlescale
set wr_vecnames
* Twelve digits keep the time scale strictly rising where a step falls below 1 ps.
option numdgt=12
save v(sarp) v(sarn) v(drive)

* rising slew
tran 0.02n $&tstop
let vout = v(sarp) - v(sarn)
wrdata slew_rise.dat vout v(drive)

* falling slew
alterparam vdrive=-0.4
reset
tran 0.02n $&tstop
let vout = v(sarp) - v(sarn)
wrdata slew_fall.dat vout v(drive)
.endc
.end
