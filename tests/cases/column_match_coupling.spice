* a 2 fF coupling capacitor between BL and BLB that counts on both, BL 10 fF and BLB 10.5 fF
.subckt sram_column WL0 PCH_B WEN SAE D Q VDD VSS
Cw0 bl VSS 8e-15
Cw1 blb VSS 8.5e-15
Cw2 bl blb 2e-15
Cw3 xsense_sn xsense_snb 1e-15
Cw4 xsense_sn VSS 1e-15
Cw5 xsense_snb VSS 1.1e-15
.ends sram_column
