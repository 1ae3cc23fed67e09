* the known pairs the other way round, BL 10.5 fF and BLB 10 fF, SN 2.1 fF and SNB 2 fF
.subckt sram_column WL0 PCH_B WEN SAE D Q VDD VSS
Cw0 bl VSS 6.5e-15
Cw1 bl VDD 4e-15
Cw2 blb VSS 6e-15
Cw3 blb VDD 4e-15
Cw4 xsense_sn VSS 2.1e-15
Cw5 xsense_snb VSS 2e-15
.ends sram_column
