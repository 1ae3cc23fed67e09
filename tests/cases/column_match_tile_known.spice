* the column alone with BL 10 fF and BLB 10.5 fF, then three abutted columns whose middle one has
* BL 10.3 fF (3% above) and BLB 10.395 fF (1% below)
.subckt sram_column WL0 PCH_B WEN SAE CLR D Q VDD VSS
Cw0 bl VSS 6e-15
Cw1 bl VDD 4e-15
Cw2 blb VSS 6.5e-15
Cw3 blb VDD 4e-15
Cw4 xsense_sn VSS 2e-15
Cw5 xsense_snb VSS 2.1e-15
.ends sram_column
.subckt sram_column_tile WL0 PCH_B WEN SAE CLR D0 D1 D2 Q0 Q1 Q2 VDD VSS
Cw0 xcol0_bl VSS 10e-15
Cw1 xcol0_blb VSS 10e-15
Cw2 xcol0_blb xcol1_bl 0.3e-15
Cw3 xcol1_bl VSS 10e-15
Cw4 xcol1_blb VSS 10.395e-15
Cw5 xcol2_bl VSS 10e-15
Cw6 xcol2_blb VSS 10e-15
Cw7 xcol1_xsense_sn VSS 2e-15
.ends sram_column_tile
