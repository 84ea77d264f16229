* bench fixtures

* IBIAS from a PMOS mirror whose diode sits on its own supply
* VDD then carries exactly the current that enters IBIAS, and none once the branch opens.
.subckt bench_ibias VDD IBIAS
vddb VDDB 0 {vdd}
iref bdiode 0 {iref}
xmbd bdiode bdiode VDDB VDDB sky130_fd_pr__pfet_01v8 w=20 l=2 nf=1 ad=5.8 as=5.8 pd=40.6 ps=40.6
xmbo IBIAS bdiode VDD VDD sky130_fd_pr__pfet_01v8 w=20 l=2 nf=1 ad=5.8 as=5.8 pd=40.6 ps=40.6
.ends bench_ibias

* SAR sampling switch and csar
.subckt bench_sar out sample VDD VSS
xswn out VDD sample VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=0.15 nf=2 ad=1.45 as=2.9 pd=10.6 ps=21.2
xswp out VSS sample VDD sky130_fd_pr__pfet_01v8_lvt w=20 l=0.35 nf=2 ad=2.9 as=5.8 pd=20.6 ps=41.2
xcs sample VSS sky130_fd_pr__cap_mim_m3_1 w={sqrt(csar/2e-15)} l={sqrt(csar/2e-15)}
.ends bench_sar

* references through the source resistance
.subckt bench_refs VCMI VCMO
vcmi_s vcmi_s 0 {vcmi}
rcmi vcmi_s VCMI {rsrc}
vcmo_s vcmo_s 0 {vcmo}
rcmo vcmo_s VCMO {rsrc}
.ends bench_refs

* amplifier controls held at their RUN levels
.subckt bench_run en rst
ven_s ven_s 0 {vdd}
ren ven_s en {rsrc}
vrst_s vrst_s 0 0
rrst vrst_s rst {rsrc}
.ends bench_run
