* gs_core OTA core

.include gs_inv.spice
.include gs_stage1.spice
.include gs_stage2.spice
.include gs_cmfb.spice
.include gs_wake.spice

.subckt gs_core VDD VSS gp gn drp drn snp snn VCMO vbn vbs vbpc amp_en rst_int vbo
xs1 VDD VSS gp gn o1p o1n xp xn drp drn vbn vbpc vcmfb amp_en rst_int tail vdd1 gs_stage1
xs2 VDD VSS o1p o1n drp drn vbs amp_en rst_int gs_stage2
xcm VDD VSS snp snn VCMO vbn vbpc vcmfb amp_en vbo gs_cmfb
xwk VDD VSS xp xn o1p o1n snp snn VCMO amp_en vbpc vbo gs_wake
.ends gs_core
