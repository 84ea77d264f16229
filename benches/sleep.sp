* gumsettle supply current in power-down with the clock running

.include ../spice/gumsettle.spice
.include fixtures.spice

.param tsettle=100n tstop=300n
.csparam tstop={tstop}
.csparam tsettle={tsettle}

* supply, references and bias reference
vdd VDD 0 {vdd}
xrefs VCMI VCMO bench_refs
xibias VDD IBIAS bench_ibias

* clock running, PD and RST held high
vclk_s clk_s 0 pulse(0 {vdd} {tclk/2} {tedge} {tedge} {tclk/2-tedge} {tclk})
rclk clk_s CLK {rsrc}
vpd_s pd_s 0 {vdd}
rpd pd_s PD {rsrc}
vrst_s rst_s 0 {vdd}
rrst rst_s RST {rsrc}

* inputs at rest
vinp_s inp_s 0 {vcmi}
rinp inp_s INP {rsrc}
vinn_s inn_s 0 {vcmi}
rinn inn_s INN {rsrc}

* macro and SAR load
xdut VDD 0 IBIAS INP INN OUTP OUTN VCMI VCMO CLK PD RST READY gumsettle
xsarp OUTP sarp VDD 0 bench_sar
xsarn OUTN sarn VDD 0 bench_sar

.control
option numdgt=7
save i(vdd)

* mean VDD current after the first clocks
tran 0.1n $&tstop
meas tran idd_mean avg i(vdd) from=$&tsettle to=$&tstop
if idd_mean > 0
  echo "sleep: VDD sources current, check the bench"
  quit 1
end
let ipd_ua = -1e6 * idd_mean
echo "ipd_ua = $&ipd_ua"
.endc
.end
