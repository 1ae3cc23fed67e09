* BL 10 fF and BLB 10.5 fF, with lines continued and comments on them
.subckt sram_column WL0 PCH_B WEN SAE
+ D Q VDD VSS
Cw0 bl
+ VSS 6e-15
Cw1 bl VDD
* a comment between a line and its continuation
+ 4e-15 ; grounded through VDD
Cw2 blb VSS c=10.5f
Cw4 xsense_sn VSS
+ 2e-15
Cw5 xsense_snb
+ VSS
+ 2.1e-15
.ends sram_column
