* gs_stage2 output stage

.subckt gs_stage2 VDD VSS o1p o1n drp drn vbn amp_en

* buffer enable
xinva en_b amp_en VDD VSS gs_inv
xinvb en en_b VDD VSS gs_inv

* sink gate switch, minimum size because it carries no current
xmsg sinkg en vbn VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmsd sinkg en_b VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* headers, one a side, 4 uA/um for a 14 mV drop at tt
xmhp vddp en_b VDD VDD sky130_fd_pr__pfet_01v8 w=100 l=0.15 nf=10 ad=14.5 as=17.4 pd=103 ps=123
xmhn vddn en_b VDD VDD sky130_fd_pr__pfet_01v8 w=100 l=0.15 nf=10 ad=14.5 as=17.4 pd=103 ps=123

* common source, 2.5 uA/um: VSG 0.55 V at ff_hot leaves room for the cascoded loads
* L=1 because gm/gds is 24 at L=0.5 and 72 at L=1.
xm5p drp o1p vddp VDD sky130_fd_pr__pfet_01v8_lvt w=160 l=1 nf=16 ad=23.2 as=26.1 pd=165 ps=185
xm5n drn o1n vddn VDD sky130_fd_pr__pfet_01v8_lvt w=160 l=1 nf=16 ad=23.2 as=26.1 pd=165 ps=185

* sinks, 20x the bias diode
xm6p drp sinkg VSS VSS sky130_fd_pr__nfet_01v8 w=160 l=1 nf=16 ad=23.2 as=26.1 pd=165 ps=185
xm6n drn sinkg VSS VSS sky130_fd_pr__nfet_01v8 w=160 l=1 nf=16 ad=23.2 as=26.1 pd=165 ps=185

* wire loads
cw_drp drp VSS 30f
cw_drn drn VSS 30f
cw_sinkg sinkg VSS 20f
.ends gs_stage2
