* gs_cmfb common-mode feedback

.subckt gs_cmfb VDD VSS outp outn VCMO vbn vbpc vcmfb amp_en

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

* tail, 4x the bias diode, switched in its source
* Mirrored from vbn like the stage-1 tail, so the share it sets tracks the pair current.
xmtail tail vbn ts VSS sky130_fd_pr__nfet_01v8 w=32 l=1 nf=4 ad=4.64 as=5.8 pd=33.2 ps=41.5

* tail switch, 40 um for a 1 mV drop
* Each mV across it takes about 1 % off the tail and moves the output common mode by 1 mV.
xmts ts en VSS VSS sky130_fd_pr__nfet_01v8 w=40 l=0.15 nf=4 ad=5.8 as=5.8 pd=43 ps=43

* error pair, 2 uA/um, short for a small gate load on the sense node
xmc1 vcmfb sense tail VSS sky130_fd_pr__nfet_01v8_lvt w=20 l=0.5 nf=2 ad=2.9 as=5.8 pd=20.6 ps=41.2
xmc2 dump VCMO tail VSS sky130_fd_pr__nfet_01v8_lvt w=20 l=0.5 nf=2 ad=2.9 as=5.8 pd=20.6 ps=41.2

* header, 2 uA/um like the stage-1 header
xmh vddc en_b VDD VDD sky130_fd_pr__pfet_01v8 w=40 l=0.15 nf=4 ad=5.8 as=7.25 pd=41.2 ps=51.5

* diode loads, half the share device, above cascode replicas
* Each diode runs at the share device's own VSD, so each share carries twice its current.
* 27.25 um rather than 28 centres the static CM error over the corners.
xmd1 xd1 vcmfb vddc VDD sky130_fd_pr__pfet_01v8_lvt w=27.25 l=0.5 nf=2 ad=3.95 as=7.9 pd=27.8 ps=55.7
xmr1 vcmfb vbpc xd1 VDD sky130_fd_pr__pfet_01v8_lvt w=120 l=0.5 nf=4 ad=17.4 as=26.1 pd=122 ps=183
xmd2 xd2 dump vddc VDD sky130_fd_pr__pfet_01v8_lvt w=27.25 l=0.5 nf=2 ad=3.95 as=7.9 pd=27.8 ps=55.7
xmr2 dump vbpc xd2 VDD sky130_fd_pr__pfet_01v8_lvt w=120 l=0.5 nf=4 ad=17.4 as=26.1 pd=122 ps=183

* park share gates, minimum size
xmpk vcmfb en VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* hold the sense node at VCMO until amp_en, minimum size
* The lag capacitor charges through the sense resistors in about 260 ns, so after a supply
* ramp it was still low at amp_en and the outputs went to the upper rail.
xmsh sense en_b VCMO VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends gs_cmfb
