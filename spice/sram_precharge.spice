* bitline precharge and equaliser
.subckt sram_precharge BL BLB PCH_B VDD
* restores a full write swing on about 30 fF well inside 1 ns at ss
XPBL BL PCH_B VDD VDD sg13_lv_pmos w=0.6u l=0.13u
XPBLB BLB PCH_B VDD VDD sg13_lv_pmos w=0.6u l=0.13u
* equaliser, half size, only has to cancel the residual difference
XPEQ BL PCH_B BLB VDD sg13_lv_pmos w=0.3u l=0.13u
.ends sram_precharge
