* the middle column's BLB carries no capacitor
.subckt sram_column WL0 PCH_B WEN SAE CLR D Q VDD VSS
Cw0 bl VSS 10e-15
Cw1 blb VSS 10.5e-15
.ends sram_column
.subckt sram_column_tile WL0 PCH_B WEN SAE CLR D0 D1 D2 Q0 Q1 Q2 VDD VSS
Cw0 xcol1_bl VSS 10e-15
Cw1 xcol0_blb VSS 10.5e-15
.ends sram_column_tile
