* gs_stage2 output stage

.subckt gs_stage2 VDD VSS o1p o1n drp drn vbn amp_en

* buffer enable
xinva en_b amp_en VDD VSS gs_inv
xinvb en en_b VDD VSS gs_inv

* headers, one a side, 4 uA/um for a 14 mV drop at tt
xmhp vddp en_b VDD VDD sky130_fd_pr__pfet_01v8 w=100 l=0.15 nf=10 ad=14.5 as=17.4 pd=103 ps=123
xmhn vddn en_b VDD VDD sky130_fd_pr__pfet_01v8 w=100 l=0.15 nf=10 ad=14.5 as=17.4 pd=103 ps=123

* common source, 3.3 uA/um at L=1.5: VSG 0.7 V at ff_hot leaves room for the quiet loads
* L=1.5 for gm/gds near 100 against 66 at L=1, which keeps the DC gain above 68 dB. L=2 gave
* 2 dB more but its gate on o1 took pm_cm to 50 deg at ff_hot.
xm5p drp o1p vddp VDD sky130_fd_pr__pfet_01v8_lvt w=120 l=1.5 nf=12 ad=17.4 as=20.3 pd=123.48 ps=144.06
xm5n drn o1n vddn VDD sky130_fd_pr__pfet_01v8_lvt w=120 l=1.5 nf=12 ad=17.4 as=20.3 pd=123.48 ps=144.06

* sinks, 20x the bias diode
* The gates stay on vbn and the sinks are switched in their drains. A source switch let each
* source float up in BIAS, and its fall at amp_en pulled vbn down 130 mV through Cgs.
xm6p dsp vbn VSS VSS sky130_fd_pr__nfet_01v8 w=160 l=1 nf=16 ad=23.2 as=26.1 pd=165 ps=185
xm6n dsn vbn VSS VSS sky130_fd_pr__nfet_01v8 w=160 l=1 nf=16 ad=23.2 as=26.1 pd=165 ps=185

* drain switches, 40 um for a 10 mV drop at 400 uA
xmsp drp en dsp VSS sky130_fd_pr__nfet_01v8 w=40 l=0.15 nf=4 ad=5.8 as=5.8 pd=43 ps=43
xmsn drn en dsn VSS sky130_fd_pr__nfet_01v8 w=40 l=0.15 nf=4 ad=5.8 as=5.8 pd=43 ps=43
.ends gs_stage2
