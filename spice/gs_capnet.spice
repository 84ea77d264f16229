* gs_capnet input and feedback network

.subckt gs_capnet VDD VSS INP INN gp gn OUTP OUTN VCMI rst_int

* buffer reset
xinva rst_b rst_int VDD VSS gs_inv
xinvb rst rst_b VDD VSS gs_inv

* input caps, two 0.5 pF units with the bottom plate on the driven side
* The gain of two is set by unit count, because squares of two sizes drift apart
* with the MIM edge bias across the cap corners.
xcip1 gp INP sky130_fd_pr__cap_mim_m3_1 w=15.8 l=15.8
xcip2 gp INP sky130_fd_pr__cap_mim_m3_1 w=15.8 l=15.8
xcin1 gn INN sky130_fd_pr__cap_mim_m3_1 w=15.8 l=15.8
xcin2 gn INN sky130_fd_pr__cap_mim_m3_1 w=15.8 l=15.8

* feedback caps, one 0.5 pF unit across the halves
xcfp gp OUTN sky130_fd_pr__cap_mim_m3_1 w=15.8 l=15.8
xcfn gn OUTP sky130_fd_pr__cap_mim_m3_1 w=15.8 l=15.8

* S1, summing nodes to VCMI, small for little charge injection
xs1pn gp rst VCMI VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xs1pp gp rst_b VCMI VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xs1nn gn rst VCMI VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xs1np gn rst_b VCMI VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* S3, output short, sized for the stage-2 mismatch current
xs3n OUTP rst OUTN VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xs3p OUTP rst_b OUTN VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 nf=1 ad=2.32 as=2.32 pd=16.6 ps=16.6

* wire loads and bottom plates
cw_gp gp VSS 30f
cw_gn gn VSS 30f
cw_inp INP VSS 50f
cw_inn INN VSS 50f
cw_outp OUTP VSS 40f
cw_outn OUTN VSS 40f
.ends gs_capnet
