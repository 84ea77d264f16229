* gumsettle closed-loop steps on the SAR load

.include ../spice/gs_amp.spice
.include ../benches/fixtures.spice

* timing
* The amplifier starts in RUN with reset on, so the steps follow one reset release.
* Each level is held until the output has stopped moving, which the model bench checks.
.param trst=20n tstep1=40n tgap=500n vstep=0.125
.param tstep2={tstep1+tgap} tstep3={tstep2+tgap} tstop={tstep3+tgap}
.csparam tstop={tstop}

* supply, references and controls
vdd VDD 0 {vdd}
xrefs VCMI VCMO bench_refs
xibias VDD IBIAS bench_ibias
ven_s ven_s 0 {vdd}
ren ven_s en {rsrc}
vrst_s rst_s 0 pwl(0 {vdd} {trst} {vdd} {trst+tedge} 0)
rrst rst_s rst {rsrc}

* input steps, INP - INN to -0.25 V, +0.25 V, -0.25 V
vinp_s inp_s 0 pwl(0 {vcmi} {tstep1} {vcmi} {tstep1+tedge} {vcmi-vstep} {tstep2} {vcmi-vstep} {tstep2+tedge} {vcmi+vstep} {tstep3} {vcmi+vstep} {tstep3+tedge} {vcmi-vstep})
vinn_s inn_s 0 pwl(0 {vcmi} {tstep1} {vcmi} {tstep1+tedge} {vcmi+vstep} {tstep2} {vcmi+vstep} {tstep2+tedge} {vcmi-vstep} {tstep3} {vcmi-vstep} {tstep3+tedge} {vcmi+vstep})
rinp inp_s INP {rsrc}
rinn inn_s INN {rsrc}

* amplifier with DR joined to OUT
xdut VDD 0 IBIAS INP INN OUTP OUTN OUTP OUTN VCMI VCMO en en rst gs_amp

* SAR load
xsarp OUTP sarp VDD 0 bench_sar
xsarn OUTN sarn VDD 0 bench_sar

.control
set wr_singlescale
set wr_vecnames
* Twelve digits keep the time scale strictly rising where a step falls below 1 ps.
option numdgt=12
save v(sarp) v(sarn) v(inp_s) v(inn_s)
tran 0.05n $&tstop
let vout = v(sarp) - v(sarn)
let vin = v(inp_s) - v(inn_s)
let vcm = (v(sarp) + v(sarn)) / 2
wrdata step.dat vout vin vcm
.endc
.end
