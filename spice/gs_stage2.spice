* gs_stage2 output stage

.subckt gs_stage2 VDD VSS o1p o1n drp drn vbs amp_en rst_int

* buffer controls
xinva en_b amp_en VDD VSS gs_inv
xinvb en en_b VDD VSS gs_inv
xinvr rst_b rst_int VDD VSS gs_inv
xinvs rst rst_b VDD VSS gs_inv

* headers, one a side, 4 uA/um for a 14 mV drop at tt
xmhp vddp en_b VDD VDD sky130_fd_pr__pfet_01v8 w=100 l=0.15 nf=10 ad=14.5 as=17.4 pd=103 ps=123
xmhn vddn en_b VDD VDD sky130_fd_pr__pfet_01v8 w=100 l=0.15 nf=10 ad=14.5 as=17.4 pd=103 ps=123

* common source, 3.3 uA/um at L=1.5: VSG 0.7 V at ff_hot leaves room for the quiet loads
* L=1.5 for gm/gds near 100 against 66 at L=1, which keeps the DC gain above 68 dB. L=2 gave
* 2 dB more but its gate on o1 took pm_cm to 50 deg at ff_hot.
xm5p drp o1p vddp VDD sky130_fd_pr__pfet_01v8_lvt w=120 l=1.5 nf=12 ad=17.4 as=20.3 pd=123.48 ps=144.06
xm5n drn o1n vddn VDD sky130_fd_pr__pfet_01v8_lvt w=120 l=1.5 nf=12 ad=17.4 as=20.3 pd=123.48 ps=144.06

* class-AB sinks, 6.2x the sink-bias diode for 400 uA at rest
* Each gate follows its own half's o1 through C_b, so the falling side pulls harder and both
* sides slew at the rate that Cc sets.
xm6p dsp gsp VSS VSS sky130_fd_pr__nfet_01v8 w=160 l=1 nf=16 ad=23.2 as=26.1 pd=165 ps=185
xm6n dsn gsn VSS VSS sky130_fd_pr__nfet_01v8 w=160 l=1 nf=16 ad=23.2 as=26.1 pd=165 ps=185

* gate coupling C_b, 0.7 pF for k near 0.45 against the 0.85 pF sink gate, o1 on the bottom plate
* The output swing also reaches each gate through the sink's drain overlap, until R_b returns it.
* A larger C_b dilutes that coupling, at the cost of a larger common-mode swing in the step at
* the slow corners.
xcbp gsp o1p sky130_fd_pr__cap_mim_m3_1 w=18.7 l=18.7
xcbn gsn o1n sky130_fd_pr__cap_mim_m3_1 w=18.7 l=18.7

* gate return R_b, 5 kOhm: with the loop around it the gate relaxes in about 20 ns, so the swing
* that the sink's drain overlap puts on its gate leaves the output well inside a step. A smaller
* R_b brings the gate's corner near the loop's crossover and the step overshoots (8 mV at
* 3 kOhm, ff_hot); a larger one leaves a tail of its own (still 1 mV off 42 ns after the step
* with 10 kOhm, ss_cold).
* Its thermal noise at 1 MHz is lower than that of a larger R_b, whose corner sits below 1 MHz.
xrbp gsp vbs VSS sky130_fd_pr__res_high_po_0p35 l=5
xrbn gsn vbs VSS sky130_fd_pr__res_high_po_0p35 l=5

* R_b bypass while rst_int is high, lvt for drive at the 0.7 V line when cold
* It starts every wake with the gates at the line and clears the charge that a long hold at
* full scale leaves on C_b in each reset phase. At 2 um the gates still followed o1 in a
* two-clock reset phase, which left 1.6 mV after a -0.5 V move at ss_cold.
xbpp gsp rst vbs VSS sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=9.16 ps=18.32
xbpn gsn rst vbs VSS sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=9.16 ps=18.32

* drain switches, 40 um for a 10 mV drop at 400 uA
xmsp drp en dsp VSS sky130_fd_pr__nfet_01v8 w=40 l=0.15 nf=4 ad=5.8 as=5.8 pd=43 ps=43
xmsn drn en dsn VSS sky130_fd_pr__nfet_01v8 w=40 l=0.15 nf=4 ad=5.8 as=5.8 pd=43 ps=43
.ends gs_stage2
