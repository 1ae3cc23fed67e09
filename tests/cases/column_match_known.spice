* sram_column in the form that the extraction writes, BL 10 fF and BLB 10.5 fF
.subckt sram_column WL0 PCH_B WEN SAE D Q VDD VSS
X0 bl WL0 xcell0_q VSS sg13_lv_nmos w=0.3u l=0.13u
X1 blb WL0 xcell0_qb VSS sg13_lv_nmos w=0.3u l=0.13u
Cw0 bl VSS 6e-15
Cw1 bl VDD 4e-15
Cw2 blb VSS 6.5e-15
Cw3 blb VDD 4e-15
Cw4 xsense_sn VSS 2e-15
Cw5 xsense_snb VSS 2.1e-15
Cw6 WL0 VSS 3e-15
.ends sram_column
