* gs_inv control buffer

.subckt gs_inv y a VDD VSS

* minimum-length standard devices, PMOS twice as wide
xmn y a VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
xmp y a VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 nf=1 ad=0.487 as=0.487 pd=3.94 ps=3.94

.ends gs_inv
