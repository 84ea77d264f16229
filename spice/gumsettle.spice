* gumsettle macro

.include gs_amp.spice

.subckt gumsettle VDD VSS IBIAS INP INN OUTP OUTN VCMI VCMO CLK PD STBY RST READY
xamp VDD VSS IBIAS INP INN OUTP OUTN OUTP OUTN VCMI VCMO bias_en amp_en rst_int gs_amp
xseq VDD VSS CLK PD STBY RST bias_en amp_en rst_int READY gs_seq
.ends gumsettle
