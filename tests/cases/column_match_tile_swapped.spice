* the column alone with BL 10 fF and BLB 10.5 fF, then three abutted columns whose middle one has
* BL 10.1 fF (1% above) and BLB 10.92 fF (4% above), written with the tile first
.subckt sram_column_tile WL0 PCH_B WEN SAE CLR D0 D1 D2 Q0 Q1 Q2 VDD VSS
Cw0 xcol1_bl VSS 10.1e-15
Cw1 xcol1_blb VSS 10e-15
Cw2 xcol1_blb xcol2_bl 0.92e-15
Cw3 xcol2_bl VSS 10e-15
.ends sram_column_tile
.subckt sram_column WL0 PCH_B WEN SAE CLR D Q VDD VSS
Cw0 bl VSS 10e-15
Cw1 blb VSS 10.5e-15
Cw2 xsense_sn VSS 2e-15
Cw3 xsense_snb VSS 2.1e-15
.ends sram_column
