* no capacitor on the SNB sense node
.subckt sram_column WL0 PCH_B WEN SAE D Q VDD VSS
Cw0 bl VSS 10e-15
Cw1 blb VSS 10.5e-15
Cw2 xsense_sn VSS 2e-15
X0 xsense_snb xsense_sn VSS VSS sg13_lv_nmos w=1.2u l=0.26u
.ends sram_column
