* three abutted columns, the layout check of the column as an array tile
.include sram_column.spice
.subckt sram_column_tile WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 PCH_B WEN SAE SAEB ISO CLRB D0 D1 D2 Q0 Q1 Q2 VDD VSS
XCOL0 WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 PCH_B WEN SAE SAEB ISO CLRB D0 Q0 VDD VSS sram_column
XCOL1 WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 PCH_B WEN SAE SAEB ISO CLRB D1 Q1 VDD VSS sram_column
XCOL2 WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 PCH_B WEN SAE SAEB ISO CLRB D2 Q2 VDD VSS sram_column
.ends sram_column_tile
