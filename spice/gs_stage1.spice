* gs_stage1 first stage

.subckt gs_stage1 VDD VSS gp gn o1p o1n xp xn drp drn vbn vbpc vcmfb amp_en rst_int tail vdd1

* buffer controls
xinva en_b amp_en VDD VSS gs_inv
xinvb en en_b VDD VSS gs_inv
xinvr rst_b rst_int VDD VSS gs_inv
xinvs rst rst_b VDD VSS gs_inv

* tail, 20x the bias diode at 2.5 uA/um, 400 uA
* The gate stays on vbn from BIAS on, so the tail is biased when amp_en rises.
xmtail ts vbn VSS VSS sky130_fd_pr__nfet_01v8 w=160 l=1 nf=16 ad=23.2 as=26.1 pd=164.64 ps=185.22

* tail switch, 80 um for 7 mV at 400 uA at ss_cold
* Opened by amp_en like the stage-2 drain switches, so no tail current flows through the o1
* holds in BIAS. Its drain side sits at 0 V while open, so closing it gives vbn no kick.
xmts tail en ts VSS sky130_fd_pr__nfet_01v8 w=80 l=0.15 nf=8 ad=11.6 as=14.5 pd=82.32 ps=102.9

* input pair, 1.4 uA/um for gm/Id 15 at ss_hot and gm1 3 mS; 86 um2 for 0.6 mV sigma
* Sized for the noise at 1 MHz. L=0.6 rather than 0.5 for 0.7 dB more stage-1 gain, at the
* cost of 0.2 pF more gate on the summing nodes.
xm1 o1p gp tail VSS sky130_fd_pr__nfet_01v8_lvt w=144 l=0.6 nf=8 ad=20.88 as=26.1 pd=146.32 ps=182.9
xm2 o1n gn tail VSS sky130_fd_pr__nfet_01v8_lvt w=144 l=0.6 nf=8 ad=20.88 as=26.1 pd=146.32 ps=182.9

* header, 2 uA/um
* Standard-Vt header because an off lvt PMOS leaks 23 nA/um at ff_hot.
xmh vdd1 en_b VDD VDD sky130_fd_pr__pfet_01v8 w=200 l=0.15 nf=20 ad=29 as=31.9 pd=205.8 ps=226.38

* loads, the whole of each load steered by the CMFB, 2x the CMFB diode
* No fixed part, so the loads fall below any pair current when the output common mode is low
* and there is no second stable state with the tail in triode. Strong inversion at 5 uA/um
* keeps the load gm near a third of gm1 for low noise, within the 0.5 V of VSD it gets at ff_hot.
xmsp xp vcmfb vdd1 VDD sky130_fd_pr__pfet_01v8_lvt w=40 l=1 nf=4 ad=5.8 as=8.7 pd=41.16 ps=61.74
xmsn xn vcmfb vdd1 VDD sky130_fd_pr__pfet_01v8_lvt w=40 l=1 nf=4 ad=5.8 as=8.7 pd=41.16 ps=61.74

* cascodes, weak inversion at 0.6 uA/um for gm_c near 0.8 gm1
* L=0.5 because gm/gds at L=0.35 is only 12. Wider would add gate to vbpc, which must settle
* in BIAS from the 60 uA cascode-bias branch.
xmcp o1p vbpc xp VDD sky130_fd_pr__pfet_01v8_lvt w=320 l=0.5 nf=16 ad=46.4 as=52.2 pd=324.64 ps=365.22
xmcn o1n vbpc xn VDD sky130_fd_pr__pfet_01v8_lvt w=320 l=0.5 nf=16 ad=46.4 as=52.2 pd=324.64 ps=365.22

* compensation into the cascode sources, 1.3 pF for 68 deg of margin at ff_hot
* The class-AB sinks raise the second pole, so 2 pF gave 81 to 88 deg and a slow linear tail.
xccp xp drp sky130_fd_pr__cap_mim_m3_1 w=25.5 l=25.5
xccn xn drn sky130_fd_pr__cap_mim_m3_1 w=25.5 l=25.5

* equaliser, sized with S3 for a reset-state gain A_r of 0.25 at ss_cold
xeqn o1p rst o1n VSS sky130_fd_pr__nfet_01v8_lvt w=6 l=0.15 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
xeqp o1p rst_b o1n VDD sky130_fd_pr__pfet_01v8_lvt w=12 l=0.35 nf=2 ad=1.74 as=3.48 pd=12.58 ps=25.16
.ends gs_stage1
