* gs_cmfb common-mode feedback

.subckt gs_cmfb VDD VSS outp outn VCMO vbn vbpc vcmfb amp_en

* buffer enable
xinva en_b amp_en VDD VSS gs_inv
xinvb en en_b VDD VSS gs_inv

* sense, 200 kOhm a side (560 squares at 360 Ohm) with MIM bypass
* The bypass is about six times the pair's gate load, or the divider's lag doublet sits at the CM crossover.
xrsp outp sense VSS sky130_fd_pr__res_high_po_0p35 l=196
xrsn outn sense VSS sky130_fd_pr__res_high_po_0p35 l=196
xcsp outp sense sky130_fd_pr__cap_mim_m3_1 w=11 l=11
xcsn outn sense sky130_fd_pr__cap_mim_m3_1 w=11 l=11

* tail gate switch, minimum size because it carries no current
xmtg tailg en vbn VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmtd tailg en_b VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* tail, 2x the bias diode
* Mirrored from vbn like the stage-1 tail, so the share it sets tracks the pair current.
xmtail tail tailg VSS VSS sky130_fd_pr__nfet_01v8 w=16 l=1 nf=2 ad=2.32 as=4.64 pd=16.6 ps=33.2

* error pair, 1 uA/um in weak inversion, short for a small gate load on the sense node
xmc1 vcmfb sense tail VSS sky130_fd_pr__nfet_01v8_lvt w=20 l=0.5 nf=2 ad=2.9 as=5.8 pd=20.6 ps=41.2
xmc2 dump VCMO tail VSS sky130_fd_pr__nfet_01v8_lvt w=20 l=0.5 nf=2 ad=2.9 as=5.8 pd=20.6 ps=41.2

* header, 2 uA/um like the stage-1 header
xmh vddc en_b VDD VDD sky130_fd_pr__pfet_01v8 w=20 l=0.15 nf=2 ad=2.9 as=5.8 pd=20.6 ps=41.2

* diode loads, equal to the share device, above cascode replicas
* Each diode runs at the share device's own VSD, so the steered current equals its own.
xmd1 xd1 vcmfb vddc VDD sky130_fd_pr__pfet_01v8_lvt w=14 l=0.5 nf=1 ad=4.06 as=4.06 pd=28.6 ps=28.6
xmr1 vcmfb vbpc xd1 VDD sky130_fd_pr__pfet_01v8_lvt w=60 l=0.5 nf=2 ad=8.7 as=17.4 pd=61.2 ps=122
xmd2 xd2 dump vddc VDD sky130_fd_pr__pfet_01v8_lvt w=14 l=0.5 nf=1 ad=4.06 as=4.06 pd=28.6 ps=28.6
xmr2 dump vbpc xd2 VDD sky130_fd_pr__pfet_01v8_lvt w=60 l=0.5 nf=2 ad=8.7 as=17.4 pd=61.2 ps=122

* park share gates, minimum size
xmpk vcmfb en VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* wire loads
cw_sense sense VSS 10f
cw_vcmfb vcmfb VSS 15f
cw_tail tail VSS 5f
.ends gs_cmfb
