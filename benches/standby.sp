* gumsettle standby: a step, STBY raised and released in RUN, the first step after release

.include ../spice/gumsettle.spice
.include fixtures.spice

* timing
* STBY rises 100 ns after the first step and falls 1 ns after a rising CLK edge, the latest
* phase for the synchroniser. The input moves just after each STBY edge and must then be still
* from two clocks before READY. The measured step comes one and a half clocks after READY,
* which the standby release raises seven clock edges after STBY falls. Standby lasts about
* 1 us, because the cascode sources keep sinking through their cascodes for microseconds.
.param tpd=20n tready={tpd+195*tclk/10} tstep1={tpd+210*tclk/10}
.param tstby={tstep1+100n} trel={tstby+996n} treleased={trel+(69+15)*tclk/10}
* Both steps after the release are held 500 ns, until the output has stopped moving.
.param tgap=500n tfull={treleased+tgap} tstop={tfull+tgap}
.param vstep=0.125
.csparam tstop={tstop}
.csparam tstby={tstby}
.csparam trel={trel}

* supplies and references
vdd VDD 0 {vdd}
vcmi_s vcmi_s 0 {vcmi}
rcmi vcmi_s VCMI {rsrc}
vcmo_s vcmo_s 0 {vcmo}
rcmo vcmo_s VCMO {rsrc}
xibias VDD IBIAS bench_ibias

* clock, power-down, standby and reset
vclk_s clk_s 0 pulse(0 {vdd} {tclk/2} {tedge} {tedge} {tclk/2-tedge} {tclk})
rclk clk_s CLK {rsrc}
vpd_s pd_s 0 pwl(0 {vdd} {tpd} {vdd} {tpd+tedge} 0)
rpd pd_s PD {rsrc}
vstby_s stby_s 0 pwl(0 0 {tstby} 0 {tstby+tedge} {vdd} {trel} {vdd} {trel+tedge} 0)
rstby stby_s STBY {rsrc}
vrst_s rst_s 0 pwl(0 {vdd} {tready} {vdd} {tready+tedge} 0)
rrst rst_s RST {rsrc}

* input: first step, a move after each STBY edge, the released step and a full step
* INP - INN goes to -0.25 V, to 0 V in standby and back to -0.25 V at release. The released
* step takes it to 0 V, for +0.5 V out, and the full step to -0.5 V, for -0.5 V out.
vinp_s inp_s 0 pwl(0 {vcmi} {tstep1} {vcmi} {tstep1+tedge} {vcmi-vstep} {tstby+2n} {vcmi-vstep} {tstby+2n+tedge} {vcmi} {trel+2n} {vcmi} {trel+2n+tedge} {vcmi-vstep} {treleased} {vcmi-vstep} {treleased+tedge} {vcmi} {tfull} {vcmi} {tfull+tedge} {vcmi-2*vstep})
vinn_s inn_s 0 pwl(0 {vcmi} {tstep1} {vcmi} {tstep1+tedge} {vcmi+vstep} {tstby+2n} {vcmi+vstep} {tstby+2n+tedge} {vcmi} {trel+2n} {vcmi} {trel+2n+tedge} {vcmi+vstep} {treleased} {vcmi+vstep} {treleased+tedge} {vcmi} {tfull} {vcmi} {tfull+tedge} {vcmi+2*vstep})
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
save v(sarp) v(sarn) v(outp) v(outn) v(inp_s) v(inn_s) v(stby_s) v(ready) i(vdd) v(xdut.xamp.vbs) v(xdut.amp_en) v(xdut.xamp.xcore.o1p) v(xdut.xamp.xcore.o1n)

* transient from power-down through standby
* The step may grow to 1 ns, as in the conversion testbench.
tran 0.05n $&tstop 0 1n
let vout = v(sarp) - v(sarn)
let vin = v(inp_s) - v(inn_s)
let vcm = (v(sarp) + v(sarn)) / 2
let vcmpin = (v(outp) + v(outn)) / 2
let idd = -i(vdd)
wrdata standby.dat vout vin vcm vcmpin v(stby_s) v(ready) idd v(xdut.xamp.vbs) v(xdut.amp_en) v(xdut.xamp.xcore.o1p) v(xdut.xamp.xcore.o1n)
.endc
.end
