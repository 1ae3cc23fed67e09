* a netlist whose only subcircuit is another cell
.subckt sram_precharge BL BLB PCH_B VDD
Cw0 BL VDD 10e-15
Cw1 BLB VDD 10.5e-15
.ends sram_precharge
