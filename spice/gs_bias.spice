* gs_bias bias network

.subckt gs_bias VDD VSS IBIAS bias_en vbn vbpc vbs vbo

* buffer enable
xinva en_b bias_en VDD VSS gs_inv
xinvb en en_b VDD VSS gs_inv

* reference branch switch, 24 um for 22 mV at 20 uA and 0.24 V at 30 uA at ss_cold
* Its source sits on vbn, so body effect leaves it little overdrive when cold. At 4 um it
* saturated and passed only 17 uA at ss_cold whatever the pin was given.
xmsw IBIAS en vbn VSS sky130_fd_pr__nfet_01v8 w=24 l=0.15 nf=2 ad=3.48 as=6.96 pd=24.58 ps=49.16

* reference, 2.5 uA/um at L=1, wide-swing cascode
* The gate is taken above the cascode so the reference runs near the 0.25 V VDS of the stage-1 tail.
xmcr vbn vcn nref VSS sky130_fd_pr__nfet_01v8 w=8 l=1 nf=1 ad=2.32 as=2.32 pd=16.6 ps=16.6
xmref nref vbn VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=1 nf=1 ad=2.32 as=2.32 pd=16.6 ps=16.6

* header for the PMOS branches, 2 uA/um like the stage-1 header
* The cascode-bias diode must see the same header drop as the stage-1 loads, or their VSD moves.
xmh vddb en_b VDD VDD sky130_fd_pr__pfet_01v8 w=80 l=0.15 nf=8 ad=11.6 as=14.5 pd=82.3 ps=102.9

* cascode bias, 60 uA, the diode at the stage-2 density
* The diode's VSG tracks the stage-2 VSG, which sets the room above o1, so the loads get
* that room less one cascode VSG at every corner. 60 uA charges the 1.4 pF of cascode gates
* on vbpc within BIAS.
xmo2 n2 vbn VSS VSS sky130_fd_pr__nfet_01v8 w=24 l=1 nf=3 ad=4.64 as=4.64 pd=33.16 ps=33.16
xmc2 vbpc vcn n2 VSS sky130_fd_pr__nfet_01v8 w=24 l=1 nf=3 ad=4.64 as=4.64 pd=33.16 ps=33.16
xmp2 vbpc vbpc vddb VDD sky130_fd_pr__pfet_01v8_lvt w=6 l=1 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58

* start branch, no cascode
* vcn is fed from here because a cascoded branch would have a stable zero state with vcn low.
xmo3 vbq vbn VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=1 nf=1 ad=2.32 as=2.32 pd=16.6 ps=16.6
xmp3 vbq vbq vddb VDD sky130_fd_pr__pfet_01v8_lvt w=27 l=1 nf=1 ad=7.83 as=7.83 pd=54.6 ps=54.6

* cascode gate, a narrow diode for 0.25 V across the mirror outputs
xmp4 vcn vbq vddb VDD sky130_fd_pr__pfet_01v8_lvt w=27 l=1 nf=1 ad=7.83 as=7.83 pd=54.6 ps=54.6
xmcn vcn vcn VSS VSS sky130_fd_pr__nfet_01v8 w=1.2 l=1 nf=1 ad=0.348 as=0.348 pd=2.98 ps=2.98

* sink bias, 60 uA into a diode at the sink density
* A line of its own because the class-AB sinks take charge from it as o1 falls at amp_en,
* and the 60 uA returns that well inside the SETTLE state without touching vbn.
xmp5 vbs vbq vddb VDD sky130_fd_pr__pfet_01v8_lvt w=81 l=1 nf=9 ad=13.05 as=13.05 pd=92.9 ps=92.9
xmbs vbs vbs VSS VSS sky130_fd_pr__nfet_01v8 w=26 l=1 nf=2 ad=3.77 as=7.54 pd=26.58 ps=53.16

* o1 hold level, 10 uA into a stage-2 replica at its density with its header
* A quarter of a branch so that standby stays inside its current. It needs about 0.5 us to pull
* the held o1 nodes down from VDD after a wake, and holds them where the running stage leaves them.
xmo6 vbo vbn VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmp6 vbo vbo vddo VDD sky130_fd_pr__pfet_01v8_lvt w=3 l=1.5 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
xmh6 vddo en_b VDD VDD sky130_fd_pr__pfet_01v8 w=2.5 l=0.15 nf=1 ad=0.725 as=0.725 pd=5.58 ps=5.58
xpdp4 vbo en VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* power-down pulls to the off rails, minimum size
xpdn1 vbn en_b VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpdn3 vbs en_b VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpdn2 vcn en_b VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpdp2 vbpc en VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpdp3 vbq en VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* wire loads
cw_vbn vbn VSS 50f
cw_vbpc vbpc VSS 40f
cw_vbs vbs VSS 40f
cw_vbo vbo VSS 40f
.ends gs_bias
