* gumsettle conversion: wake, reset, three input steps on the SAR load

.include ../spice/gumsettle.spice
.include fixtures.spice

* timing
* RST may fall before READY because rst_int = RST or not READY; the first step comes
* one and a half clocks after READY. Each level is held until the output has stopped moving,
* which the post script checks: 550 ns after the first step, where the common mode still returns
* from the wake, and 400 ns after each full step.
.param tpd=20n tready={tpd+195*tclk/10} tstep1={tpd+210*tclk/10} tfirst=550n tgap=400n
.param tstep2={tstep1+tfirst} tstep3={tstep2+tgap} tstop={tstep3+tgap}
.param vstep=0.125
.csparam tstop={tstop}

* supplies and references
vdd VDD 0 {vdd}
vcmi_s vcmi_s 0 {vcmi}
rcmi vcmi_s VCMI {rsrc}
vcmo_s vcmo_s 0 {vcmo}
rcmo vcmo_s VCMO {rsrc}
xibias VDD IBIAS bench_ibias

* clock, power-down and reset
vclk_s clk_s 0 pulse(0 {vdd} {tclk/2} {tedge} {tedge} {tclk/2-tedge} {tclk})
rclk clk_s CLK {rsrc}
vpd_s pd_s 0 pwl(0 {vdd} {tpd} {vdd} {tpd+tedge} 0)
rpd pd_s PD {rsrc}
vstby_s stby_s 0 0
rstby stby_s STBY {rsrc}
vrst_s rst_s 0 pwl(0 {vdd} {tready} {vdd} {tready+tedge} 0)
rrst rst_s RST {rsrc}

* input steps, INP - INN to -0.25 V, +0.25 V, -0.25 V
vinp_s inp_s 0 pwl(0 {vcmi} {tstep1} {vcmi} {tstep1+tedge} {vcmi-vstep} {tstep2} {vcmi-vstep} {tstep2+tedge} {vcmi+vstep} {tstep3} {vcmi+vstep} {tstep3+tedge} {vcmi-vstep})
vinn_s inn_s 0 pwl(0 {vcmi} {tstep1} {vcmi} {tstep1+tedge} {vcmi+vstep} {tstep2} {vcmi+vstep} {tstep2+tedge} {vcmi-vstep} {tstep3} {vcmi-vstep} {tstep3+tedge} {vcmi+vstep})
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

* transient from power-down
* The step may grow to 1 ns through the holds. Against 0.5 ns that moved the full step's settling
* by 0.2 ns at ss_cold (schematic core) and took 12 % fewer time points.
tran 0.05n $&tstop 0 1n
let vout = v(sarp) - v(sarn)
let vin = v(inp_s) - v(inn_s)
let vcm = (v(sarp) + v(sarn)) / 2
let vcmpin = (v(outp) + v(outn)) / 2
let idd = -i(vdd)
let ivcmo = i(vcmo_s)
wrdata conv.dat vout vin vcm vcmpin v(pd_s) v(ready) idd ivcmo v(xdut.xamp.vbn) v(xdut.xamp.vbs) v(xdut.amp_en)
.endc
.end
