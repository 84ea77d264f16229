* gumsettle start-up from zero charge

.include ../spice/gumsettle.spice
.include fixtures.spice

* timing
* PD follows VDD up the 1 us ramp and is released 200 ns after VDD is full. STBY follows VDD
* too and falls 100 ns before PD, so the wake starts from a power-down held with STBY high.
* Both steps are held 550 ns, until the output has stopped moving.
.param tramp=1u tpd={tramp+200n} tready={tpd+195*tclk/10} tstep1={tpd+210*tclk/10} tgap=550n
.param tstop={tstep1+2*tgap} vstep=0.125
.csparam tstop={tstop}

* supply ramp, references and bias reference from zero
vdd VDD 0 pwl(0 0 {tramp} {vdd})
vcmi_s vcmi_s 0 pwl(0 0 {tramp} {vcmi})
rcmi vcmi_s VCMI {rsrc}
vcmo_s vcmo_s 0 pwl(0 0 {tramp} {vcmo})
rcmo vcmo_s VCMO {rsrc}
xibias VDD IBIAS bench_ibias

* clock, power-down and reset
vclk_s clk_s 0 pulse(0 {vdd} {tclk/2} {tedge} {tedge} {tclk/2-tedge} {tclk})
rclk clk_s CLK {rsrc}
vpd_s pd_s 0 pwl(0 0 {tramp} {vdd} {tpd} {vdd} {tpd+tedge} 0)
rpd pd_s PD {rsrc}
vstby_s stby_s 0 pwl(0 0 {tramp} {vdd} {tpd-100n} {vdd} {tpd-100n+tedge} 0)
rstby stby_s STBY {rsrc}
vrst_s rst_s 0 pwl(0 0 {tramp} {vdd} {tready} {vdd} {tready+tedge} 0)
rrst rst_s RST {rsrc}

* input steps, INP - INN to -0.25 V, then +0.25 V
vinp_s inp_s 0 pwl(0 0 {tramp} {vcmi} {tstep1} {vcmi} {tstep1+tedge} {vcmi-vstep} {tstep1+tgap} {vcmi-vstep} {tstep1+tgap+tedge} {vcmi+vstep})
vinn_s inn_s 0 pwl(0 0 {tramp} {vcmi} {tstep1} {vcmi} {tstep1+tedge} {vcmi+vstep} {tstep1+tgap} {vcmi+vstep} {tstep1+tgap+tedge} {vcmi-vstep})
rinp inp_s INP {rsrc}
rinn inn_s INN {rsrc}

* macro and SAR load
xdut VDD 0 IBIAS INP INN OUTP OUTN VCMI VCMO CLK PD STBY RST READY gumsettle
xsarp OUTP sarp VDD 0 bench_sar
xsarn OUTN sarn VDD 0 bench_sar

.control
set wr_singlescale
set wr_vecnames
* Twelve digits keep the time scale strictly rising where a step falls below 1 ps.
option numdgt=12
save v(sarp) v(sarn) v(outp) v(outn) v(inp_s) v(inn_s) v(pd_s) v(ready) i(vdd) i(vcmo_s) v(xdut.xamp.vbn) v(xdut.xamp.vbs) v(xdut.amp_en)

* transient from zero charge
* The step may grow to 0.5 ns on the ramp. trtol=1 from the configuration still resolves the vbn
* kick at amp_en.
tran 0.05n $&tstop 0 0.5n uic
let vout = v(sarp) - v(sarn)
let vin = v(inp_s) - v(inn_s)
let vcm = (v(sarp) + v(sarn)) / 2
let vcmpin = (v(outp) + v(outn)) / 2
let idd = -i(vdd)
let ivcmo = i(vcmo_s)
wrdata startup.dat vout vin vcm vcmpin v(pd_s) v(ready) idd ivcmo v(xdut.xamp.vbn) v(xdut.xamp.vbs) v(xdut.amp_en)
.endc
.end
