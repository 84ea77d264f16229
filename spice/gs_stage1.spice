* gs_stage1 first stage

.subckt gs_stage1 VDD VSS gp gn o1p o1n xp xn drp drn vbn vbpc vcmfb amp_en rst_int tail

* buffer controls
xinva en_b amp_en VDD VSS gs_inv
xinvr rst_b rst_int VDD VSS gs_inv
xinvs rst rst_b VDD VSS gs_inv

* tail, 8x the bias diode at 2.5 uA/um
* The gate stays on vbn with no switch, so the tail keeps its 0.2 V of headroom at ss_cold
* and is already biased when amp_en rises. In BIAS it draws on the stage-1 holds.
xmtail tail vbn VSS VSS sky130_fd_pr__nfet_01v8 w=64 l=1 nf=8 ad=9.28 as=11.6 pd=66.3 ps=82.9

* input pair, 2.7 uA/um for gm/Id 12.5 and gm1 1 mS; 30 um2 for 1.4 mV sigma
xm1 o1p gp tail VSS sky130_fd_pr__nfet_01v8_lvt w=30 l=1 nf=4 ad=4.35 as=6.52 pd=31.2 ps=46.7
xm2 o1n gn tail VSS sky130_fd_pr__nfet_01v8_lvt w=30 l=1 nf=4 ad=4.35 as=6.52 pd=31.2 ps=46.7

* header, 2 uA/um
* Standard-Vt header because an off lvt PMOS leaks 23 nA/um at ff_hot.
xmh vdd1 en_b VDD VDD sky130_fd_pr__pfet_01v8 w=80 l=0.15 nf=8 ad=11.6 as=14.5 pd=82.3 ps=103

* loads, the whole of each load steered by the CMFB, 2x the CMFB diode
* No fixed part, so the loads fall below any pair current when the output common mode is low
* and there is no second stable state with the tail in triode. L=0.5 keeps the gate load on
* vcmfb small; at L=1 its pole sat at the CM crossover.
xmsp xp vcmfb vdd1 VDD sky130_fd_pr__pfet_01v8_lvt w=56 l=0.5 nf=4 ad=8.12 as=10.15 pd=57.2 ps=71.5
xmsn xn vcmfb vdd1 VDD sky130_fd_pr__pfet_01v8_lvt w=56 l=0.5 nf=4 ad=8.12 as=10.15 pd=57.2 ps=71.5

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
.ends gs_stage1
