* gs_capnet input and feedback network

.subckt gs_capnet VDD VSS INP INN gp gn OUTP OUTN VCMI rst_int

* buffer reset, four inverters in parallel for the 0.3 pF of switch gates on rst_b
xinva1 rst_b rst_int VDD VSS gs_inv
xinva2 rst_b rst_int VDD VSS gs_inv
xinva3 rst_b rst_int VDD VSS gs_inv
xinva4 rst_b rst_int VDD VSS gs_inv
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

* S1, summing nodes to VCMI, 0.6 kOhm at ss_cold for a 1.4 ns reset time constant
* At 24 um a 0.5 V move still left 1.1 mV after a two-clock reset phase at ss_cold.
* Body effect all but turns the NMOS off at 0.9 V when cold, so the lvt PMOS carries the
* reset there. The NMOS stays for the other corners and to cancel part of the injection.
xs1pn gp rst VCMI VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xs1pp gp rst_b VCMI VDD sky130_fd_pr__pfet_01v8_lvt w=36 l=0.35 nf=4 ad=5.22 as=7.83 pd=37.16 ps=55.74
xs1nn gn rst VCMI VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xs1np gn rst_b VCMI VDD sky130_fd_pr__pfet_01v8_lvt w=36 l=0.35 nf=4 ad=5.22 as=7.83 pd=37.16 ps=55.74

* S3, output short, sized with EQ for a reset-state gain A_r of 0.25 at ss_cold
xs3n OUTP rst OUTN VSS sky130_fd_pr__nfet_01v8_lvt w=16 l=0.15 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16
xs3p OUTP rst_b OUTN VDD sky130_fd_pr__pfet_01v8_lvt w=32 l=0.35 nf=4 ad=4.64 as=6.96 pd=33.16 ps=49.74

* wire loads and bottom plates
cw_gp gp VSS 30f
cw_gn gn VSS 30f
cw_inp INP VSS 50f
cw_inn INN VSS 50f
cw_outp OUTP VSS 40f
cw_outn OUTN VSS 40f
.ends gs_capnet
