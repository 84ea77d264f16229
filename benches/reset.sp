* gumsettle reset phase: an input move during the wake, a long reset, four two-clock resets

.include ../spice/gumsettle.spice
.include fixtures.spice

* timing
* RST falls before READY as in conv.sp, so rst_int falls at READY. The wake move comes two
* clocks before READY. The first three two-clock reset phases follow a move that puts the output
* near -0.5 V for tsettle. The fourth follows a hold of thold at +0.5 V, which leaves charge on any
* capacitor that couples o1 to a bias line. Each phase's own move comes with its RST rising edge.
* Every output is read tread after READY or after RST falls, with the input still.
* The long reset gives the reference output, with the A_r probe in its middle.
.param tpd=20n tready={tpd+195*tclk/10} twake={tready-2*tclk} tread=60n
.param tlong={tready+tread+4*tclk} tlonglen=120n treset={2*tclk} tsettle=60n tgap=20n
.param tprobe={tlong+40n} tprobelen=40n iprobe=10u
.param tpre1={tlong+tlonglen+tread+tgap} trst1={tpre1+tsettle}
.param tpre2={trst1+treset+tread+tgap} trst2={tpre2+tsettle}
.param tpre3={trst2+treset+tread+tgap} trst3={tpre3+tsettle}
.param tpre4={trst3+treset+tread+tgap} thold=1u trst4={tpre4+thold}
.param tstop={trst4+treset+tread+tclk}
.csparam tstop={tstop}

* supplies and references
vdd VDD 0 {vdd}
vcmi_s vcmi_s 0 {vcmi}
rcmi vcmi_s VCMI {rsrc}
vcmo_s vcmo_s 0 {vcmo}
rcmo vcmo_s VCMO {rsrc}
xibias VDD IBIAS bench_ibias

* clock and power-down
vclk_s clk_s 0 pulse(0 {vdd} {tclk/2} {tedge} {tedge} {tclk/2-tedge} {tclk})
rclk clk_s CLK {rsrc}
vpd_s pd_s 0 pwl(0 {vdd} {tpd} {vdd} {tpd+tedge} 0)
rpd pd_s PD {rsrc}
vstby_s stby_s 0 0
rstby stby_s STBY {rsrc}

* reset: released at READY, then the long reset and four two-clock reset phases
vrst_s rst_s 0 pwl(0 {vdd} {tready} {vdd} {tready+tedge} 0
+ {tlong} 0 {tlong+tedge} {vdd} {tlong+tlonglen} {vdd} {tlong+tlonglen+tedge} 0
+ {trst1} 0 {trst1+tedge} {vdd} {trst1+treset} {vdd} {trst1+treset+tedge} 0
+ {trst2} 0 {trst2+tedge} {vdd} {trst2+treset} {vdd} {trst2+treset+tedge} 0
+ {trst3} 0 {trst3+tedge} {vdd} {trst3+treset} {vdd} {trst3+treset+tedge} 0
+ {trst4} 0 {trst4+tedge} {vdd} {trst4+treset} {vdd} {trst4+treset+tedge} 0)
rrst rst_s RST {rsrc}

* input, INP - INN = 2 dvin about vcmi: -0.25 V, +0.25 V during the wake, then before and at each
* reset phase 0 and +0.25 V, 0 and +0.5 V, +0.25 V and -0.25 V, 0 and -0.5 V
.param d0=-0.125 dw=0.125 dp1=0 d1=0.125 dp2=0 d2=0.25 dp3=0.125 d3=-0.125 dp4=0 d4=-0.25
vinp_s inp_s 0 pwl(0 {vcmi+d0} {twake} {vcmi+d0} {twake+tedge} {vcmi+dw}
+ {tpre1} {vcmi+dw} {tpre1+tedge} {vcmi+dp1} {trst1} {vcmi+dp1} {trst1+tedge} {vcmi+d1}
+ {tpre2} {vcmi+d1} {tpre2+tedge} {vcmi+dp2} {trst2} {vcmi+dp2} {trst2+tedge} {vcmi+d2}
+ {tpre3} {vcmi+d2} {tpre3+tedge} {vcmi+dp3} {trst3} {vcmi+dp3} {trst3+tedge} {vcmi+d3}
+ {tpre4} {vcmi+d3} {tpre4+tedge} {vcmi+dp4} {trst4} {vcmi+dp4} {trst4+tedge} {vcmi+d4})
vinn_s inn_s 0 pwl(0 {vcmi-d0} {twake} {vcmi-d0} {twake+tedge} {vcmi-dw}
+ {tpre1} {vcmi-dw} {tpre1+tedge} {vcmi-dp1} {trst1} {vcmi-dp1} {trst1+tedge} {vcmi-d1}
+ {tpre2} {vcmi-d1} {tpre2+tedge} {vcmi-dp2} {trst2} {vcmi-dp2} {trst2+tedge} {vcmi-d2}
+ {tpre3} {vcmi-d2} {tpre3+tedge} {vcmi-dp3} {trst3} {vcmi-dp3} {trst3+tedge} {vcmi-d3}
+ {tpre4} {vcmi-d3} {tpre4+tedge} {vcmi-dp4} {trst4} {vcmi-dp4} {trst4+tedge} {vcmi-d4})
rinp inp_s INP {rsrc}
rinn inn_s INN {rsrc}

* A_r probe: a differential bench current into the summing nodes in the middle of the long reset
* The reset-state gain is the step of OUTP - OUTN over the step of the summing-node difference
* that it causes, both read once settled, so no lag or kick enters it.
vprobe probe 0 pwl(0 0 {tprobe} 0 {tprobe+tedge} 1 {tprobe+tprobelen} 1 {tprobe+tprobelen+tedge} 0)
gprobep 0 xdut.xamp.gp probe 0 {iprobe}
gproben xdut.xamp.gn 0 probe 0 {iprobe}

* macro and SAR load
xdut VDD 0 IBIAS INP INN OUTP OUTN VCMI VCMO CLK PD STBY RST READY gumsettle
xsarp OUTP sarp VDD 0 bench_sar
xsarn OUTN sarn VDD 0 bench_sar

.control
set wr_singlescale
set wr_vecnames
* Twelve digits keep the time scale strictly rising where a step falls below 1 ps.
option numdgt=12
save v(sarp) v(sarn) v(outp) v(outn) v(xdut.xamp.gp) v(xdut.xamp.gn) v(inp_s) v(inn_s) v(pd_s) v(rst_s) v(ready) v(xdut.rst_int) v(probe)

* transient from power-down
* The step is capped at 0.2 ns rather than at the print step. The errors at tt and ff_hot are a
* few uV of charge that the switches inject, and they rely on trtol=1 from the configuration.
tran 0.05n $&tstop 0 0.2n
let vout = v(sarp) - v(sarn)
let vo = v(outp) - v(outn)
let vsum = v(xdut.xamp.gp) - v(xdut.xamp.gn)
let vin = v(inp_s) - v(inn_s)
wrdata reset.dat vout vo vsum vin v(pd_s) v(rst_s) v(ready) v(xdut.rst_int) v(probe)
.endc
.end
