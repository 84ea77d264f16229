* gs_core open-loop differential gain with bench bias and a DC servo

.include fixtures.spice

.csparam vcmo={vcmo}

* supply and output reference
vdd VDD 0 {vdd}
vcmo_s vcmo_s 0 {vcmo}
rcmo vcmo_s VCMO {rsrc}

* bias from bench diodes at the reference current
* The diodes copy the reference, the cascode-bias branch and the sink-bias line of gs_bias
* without their cascodes.
ibn VDD vbn {iref}
xmbn vbn vbn 0 0 sky130_fd_pr__nfet_01v8 w=8 l=1 nf=1 ad=2.32 as=2.32 pd=16.6 ps=16.6
ibp vbpc 0 {3*iref}
xmbp vbpc vbpc VDD VDD sky130_fd_pr__pfet_01v8_lvt w=6 l=1 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
ibs VDD vbs {3*iref}
xmbs vbs vbs 0 0 sky130_fd_pr__nfet_01v8 w=26 l=1 nf=2 ad=3.77 as=7.54 pd=26.58 ps=53.16

* controls at their RUN levels
xrun en rst bench_run

* core in its amplifying phase, sense joined to DR as in the macro, SAR load
* The o1 hold line is tied to VDD, where power-down leaves it, because the holds are open in RUN.
xdut VDD 0 gp gn drp drn drp drn VCMO vbn vbs vbpc en rst VDD gs_core
xsarp drp sarp VDD 0 bench_sar
xsarn drn sarn VDD 0 bench_sar

* inputs at VCMI with the signal and the servo split across them
* The servo integrates the output difference on 1 F and saturates at 0.1 V, so the operating
* point has no output offset and the servo is 80 dB below the signal at 10 Hz. The core is
* non-inverting from gp to drp, so the servo takes the output difference with a positive
* sign. With the opposite sign its loop was positive, and a state with the servo clipped
* and the outputs at the rails was a second operating point.
vsig sig 0 dc 0 ac 1
bgp gp 0 v = {vcmi} + v(sig) / 2 - 0.1 * tanh(v(servo) / 0.1) / 2
bgn gn 0 v = {vcmi} - v(sig) / 2 + 0.1 * tanh(v(servo) / 0.1) / 2
bservo 0 servo i = 1e-6 * (v(drp) - v(drn))
cservo servo 0 1
rservo servo 0 1e12

* start the search at the balanced point
.nodeset v(servo)=0 v(drp)={vcmo} v(drn)={vcmo}

.control
option numdgt=7
op
let output_cm_mv = 1e3 * ((v(drp) + v(drn)) / 2 - $&vcmo)
print output_cm_mv
ac dec 10 10 100
let gain = db((v(drp) - v(drn)) / v(sig))
meas ac dc_gain_db find gain at=10
.endc
.end
