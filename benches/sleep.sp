* gumsettle supply current in power-down with the clock running

.include ../spice/gumsettle.spice
.include fixtures.spice

* STBY is low for the first window and high for the second, which starts 100 ns after STBY
* rises.
.param tsettle=100n twindow=200n tstby={tsettle+twindow} tstop={tstby+tsettle+twindow}
.csparam tstop={tstop}
.csparam tsettle={tsettle}
.csparam twindow={twindow}
.csparam tstby={tstby}

* supply, references and bias reference
vdd VDD 0 {vdd}
xrefs VCMI VCMO bench_refs
xibias VDD IBIAS bench_ibias

* clock running, PD and RST held high, STBY raised between the windows
vclk_s clk_s 0 pulse(0 {vdd} {tclk/2} {tedge} {tedge} {tclk/2-tedge} {tclk})
rclk clk_s CLK {rsrc}
vpd_s pd_s 0 {vdd}
rpd pd_s PD {rsrc}
vstby_s stby_s 0 pwl(0 0 {tstby} 0 {tstby+tedge} {vdd})
rstby stby_s STBY {rsrc}
vrst_s rst_s 0 {vdd}
rrst rst_s RST {rsrc}

* inputs at rest
vinp_s inp_s 0 {vcmi}
rinp inp_s INP {rsrc}
vinn_s inn_s 0 {vcmi}
rinn inn_s INN {rsrc}

* macro and SAR load
xdut VDD 0 IBIAS INP INN OUTP OUTN VCMI VCMO CLK PD STBY RST READY gumsettle
xsarp OUTP sarp VDD 0 bench_sar
xsarn OUTN sarn VDD 0 bench_sar

.control
option numdgt=7
save i(vdd)

* mean VDD current in each window, the larger one judged
tran 0.1n $&tstop
let tlow = tsettle + twindow
let thigh = tstby + tsettle
meas tran idd_low avg i(vdd) from=$&tsettle to=$&tlow
meas tran idd_high avg i(vdd) from=$&thigh to=$&tstop
if idd_low > 0
  echo "sleep: VDD sources current with STBY low, check the bench"
  quit 1
end
if idd_high > 0
  echo "sleep: VDD sources current with STBY high, check the bench"
  quit 1
end
let ipd_low_ua = -1e6 * idd_low
let ipd_high_ua = -1e6 * idd_high
let ipd_ua = ipd_low_ua
if ipd_high_ua > ipd_low_ua
  let ipd_ua = ipd_high_ua
end
echo "ipd_ua = $&ipd_ua"
echo "ipd_stby_low_ua = $&ipd_low_ua"
echo "ipd_stby_high_ua = $&ipd_high_ua"
.endc
.end
