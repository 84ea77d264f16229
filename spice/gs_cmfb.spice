* gs_cmfb common-mode feedback

.subckt gs_cmfb VDD VSS outp outn VCMO vbn vbpc vcmfb amp_en vbo

* buffer enable
xinva en_b amp_en VDD VSS gs_inv
xinvb en en_b VDD VSS gs_inv

* sense, 200 kOhm a side (560 squares at 360 Ohm) with MIM bypass
xrsp outp sense VSS sky130_fd_pr__res_high_po_0p35 l=196
xrsn outn sense VSS sky130_fd_pr__res_high_po_0p35 l=196
xcsp outp sense sky130_fd_pr__cap_mim_m3_1 w=11 l=11
xcsn outn sense sky130_fd_pr__cap_mim_m3_1 w=11 l=11

* lag to ground, four times both bypasses
* With the bypasses it cuts the CM loop gain fivefold above a doublet near 0.6 to 3 MHz, where
* the loop gain is still 35 dB, so the crossover falls to about 22 MHz and the DC gain is kept.
xcsg sense VSS sky130_fd_pr__cap_mim_m3_1 w=32 l=32

* tail, 10x the bias diode, switched in its source
* Mirrored from vbn like the stage-1 tail, so the share it sets tracks the pair current.
xmtail tail vbn ts VSS sky130_fd_pr__nfet_01v8 w=80 l=1 nf=8 ad=11.6 as=14.5 pd=82.32 ps=102.9

* tail switch, 100 um for a 1 mV drop at 200 uA
* Each mV across it takes about 1 % off the tail and moves the output common mode by 1 mV.
xmts ts en VSS VSS sky130_fd_pr__nfet_01v8 w=100 l=0.15 nf=10 ad=14.5 as=17.4 pd=102.9 ps=123.48

* error pair, 2.5 uA/um, 40 um2 a side for 0.9 mV sigma of output common mode
xmc1 vcmfb sense tail VSS sky130_fd_pr__nfet_01v8_lvt w=40 l=1 nf=4 ad=5.8 as=8.7 pd=41.16 ps=61.74
xmc2 dump VCMO tail VSS sky130_fd_pr__nfet_01v8_lvt w=40 l=1 nf=4 ad=5.8 as=8.7 pd=41.16 ps=61.74

* header, 2 uA/um like the stage-1 header
xmh vddc en_b VDD VDD sky130_fd_pr__pfet_01v8 w=100 l=0.15 nf=10 ad=14.5 as=17.4 pd=102.9 ps=123.48

* diode loads, half the share device, above cascode replicas at half the cascode
* Each diode runs at the share device's own VSD, so each share carries twice its current.
* 18.5 um rather than 20 centres the static CM error over the corners.
xmd1 xd1 vcmfb vddc VDD sky130_fd_pr__pfet_01v8_lvt w=18.5 l=1 nf=2 ad=2.682 as=5.365 pd=19.08 ps=38.16
xmr1 vcmfb vbpc xd1 VDD sky130_fd_pr__pfet_01v8_lvt w=160 l=0.5 nf=8 ad=23.2 as=29 pd=162.32 ps=202.9
xmd2 xd2 dump vddc VDD sky130_fd_pr__pfet_01v8_lvt w=18.5 l=1 nf=2 ad=2.682 as=5.365 pd=19.08 ps=38.16
xmr2 dump vbpc xd2 VDD sky130_fd_pr__pfet_01v8_lvt w=160 l=0.5 nf=8 ad=23.2 as=29 pd=162.32 ps=202.9

* park share gates on the o1 hold line, a minimum transmission gate
* The line sits at VDD in power-down, which turns the loads off. From BIAS on it sits near the
* loads' running gate level, because the loads run at about the stage-2 density, so a release
* from standby starts with the loads on. Parked at VDD the pair pulled o1 down at release and
* the outputs rose to 1.66 V.
xmpk vcmfb en vbo VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmpn vcmfb en_b vbo VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* hold the sense node at VCMO until amp_en, minimum size
* The lag capacitor charges through the sense resistors in about 260 ns, so after a supply
* ramp it was still low at amp_en and the outputs went to the upper rail.
xmsh sense en_b VCMO VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends gs_cmfb
