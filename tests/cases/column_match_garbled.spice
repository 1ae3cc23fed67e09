* a capacitor whose value is not a number
.subckt sram_column WL0 PCH_B WEN SAE D Q VDD VSS
Cw0 bl VSS 10e-15
Cw1 blb VSS ten
Cw2 xsense_sn VSS 2e-15
Cw3 xsense_snb VSS 2e-15
.ends sram_column
