* gs_wake holds and clamps

.subckt gs_wake VDD VSS xp xn o1p o1n outp outn VCMO amp_en vbpc vbo

* buffer enable
xinva en_b amp_en VDD VSS gs_inv
xinvb en en_b VDD VSS gs_inv

* hold cascode sources on the cascode gate line, small because no current flows in the holds
* The line sits at VDD in power-down, where this keeps each Cc within about 0.3 V of its running
* charge. With a bias on the line, a cascode source held at VDD fed the o1 holds through the cascode.
xhxp xp en vbpc VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xhxn xn en vbpc VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* hold stage-1 outputs on the o1 hold line, a transmission gate for its level near 0.6 V when cold
* The line sits at VDD in power-down and near the running o1 level from BIAS on, so in standby each
* C_b keeps its running charge and the stage restarts without the wake's common-mode swing.
xhop o1p en vbo VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xhon o1n en vbo VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xhnp o1p en_b vbo VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xhnn o1n en_b vbo VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* clamp outputs to VCMO, lvt so the gates conduct at 0.8 V at ss_cold
xclpn outp en_b VCMO VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xclpp outp en VCMO VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 nf=1 ad=2.32 as=2.32 pd=16.6 ps=16.6
xclnn outn en_b VCMO VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xclnp outn en VCMO VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 nf=1 ad=2.32 as=2.32 pd=16.6 ps=16.6
.ends gs_wake
