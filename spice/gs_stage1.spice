* gs_stage1 first stage

.subckt gs_stage1 VDD VSS gp gn o1p o1n xp xn drp drn vbn vbp vbpc vcmfb amp_en rst_int

* buffer controls
xinva en_b amp_en VDD VSS gs_inv
xinvb en en_b VDD VSS gs_inv
xinvr rst_b rst_int VDD VSS gs_inv
xinvs rst rst_b VDD VSS gs_inv

* tail gate switch, minimum size because it carries no current
* The tail is enabled at its gate, not in series, to keep the 0.2 V of tail headroom at ss_cold.
xmtg tailg en vbn VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmtd tailg en_b VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* tail, 8x the bias diode at 2.5 uA/um
xmtail tail tailg VSS VSS sky130_fd_pr__nfet_01v8 w=64 l=1 nf=8 ad=9.28 as=11.6 pd=66.3 ps=82.9

* input pair, 2.7 uA/um for gm/Id 12.5 and gm1 1 mS; 30 um2 for 1.4 mV sigma
xm1 o1p gp tail VSS sky130_fd_pr__nfet_01v8_lvt w=30 l=1 nf=4 ad=4.35 as=6.52 pd=31.2 ps=46.7
xm2 o1n gn tail VSS sky130_fd_pr__nfet_01v8_lvt w=30 l=1 nf=4 ad=4.35 as=6.52 pd=31.2 ps=46.7

* header, 2 uA/um
* Standard-Vt header because an off lvt PMOS leaks 23 nA/um at ff_hot.
xmh vdd1 en_b VDD VDD sky130_fd_pr__pfet_01v8 w=80 l=0.15 nf=8 ad=11.6 as=14.5 pd=82.3 ps=103

* loads, 0.75 uA/um for low VSD; 3.03x the bias diode
* The extra 1 % centres the static CM error, which is the load-to-pair mismatch over G_cm,
* between ss_cold and ff_hot.
xmlp xp vbp vdd1 VDD sky130_fd_pr__pfet_01v8_lvt w=81.9 l=1 nf=3 ad=15.8 as=15.8 pd=110 ps=110
xmln xn vbp vdd1 VDD sky130_fd_pr__pfet_01v8_lvt w=81.9 l=1 nf=3 ad=15.8 as=15.8 pd=110 ps=110

* CMFB share, a quarter of each load; 1x the CMFB diode
* L=0.5 keeps the gate load on vcmfb small; at L=1 its pole sat at the CM crossover.
xmsp xp vcmfb vdd1 VDD sky130_fd_pr__pfet_01v8_lvt w=14 l=0.5 nf=1 ad=4.06 as=4.06 pd=28.6 ps=28.6
xmsn xn vcmfb vdd1 VDD sky130_fd_pr__pfet_01v8_lvt w=14 l=0.5 nf=1 ad=4.06 as=4.06 pd=28.6 ps=28.6

* cascodes, weak inversion for gm_c above 1.1 gm1
* L=0.5 because gm/gds at L=0.35 is only 12 and limited the stage-1 gain to 37 dB.
xmcp o1p vbpc xp VDD sky130_fd_pr__pfet_01v8_lvt w=240 l=0.5 nf=8 ad=34.8 as=43.5 pd=242 ps=302
xmcn o1n vbpc xn VDD sky130_fd_pr__pfet_01v8_lvt w=240 l=0.5 nf=8 ad=34.8 as=43.5 pd=242 ps=302

* compensation into the cascode sources, 0.8 pF for 72 deg of margin at tt
xccp xp drp sky130_fd_pr__cap_mim_m3_1 w=19.9 l=19.9
xccn xn drn sky130_fd_pr__cap_mim_m3_1 w=19.9 l=19.9

* equaliser, small because it carries only stage-1 mismatch current
xeqn o1p rst o1n VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xeqp o1p rst_b o1n VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* wire loads
cw_o1p o1p VSS 15f
cw_o1n o1n VSS 15f
cw_xp xp VSS 10f
cw_xn xn VSS 10f
cw_tail tail VSS 10f
cw_ccp drp VSS 60f
cw_ccn drn VSS 60f
.ends gs_stage1
