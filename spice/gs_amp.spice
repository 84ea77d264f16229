* gs_amp amplifier without the sequencer

.include gs_core.spice

.subckt gs_amp VDD VSS IBIAS INP INN OUTP OUTN DRP DRN VCMI VCMO bias_en amp_en rst_int
xbias VDD VSS IBIAS bias_en vbn vbpc vbs vbo gs_bias
xcore VDD VSS gp gn DRP DRN OUTP OUTN VCMO vbn vbs vbpc amp_en rst_int vbo gs_core
xcap VDD VSS INP INN gp gn OUTP OUTN VCMI rst_int gs_capnet
.ends gs_amp
