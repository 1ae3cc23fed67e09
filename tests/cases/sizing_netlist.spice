* The cells of bench sizing
* sram_precharge
.subckt sram_precharge BL BLB PCH_B VDD
XPBL BL PCH_B VDD VDD sg13_lv_pmos w=0.6u l=0.13u
.ends sram_precharge
* sram_bitcell
.subckt sram_bitcell BL BLB WL VDD VSS
XPDL Q QB VSS VSS sg13_lv_nmos w=0.75u l=0.13u
XPDR QB Q VSS VSS sg13_lv_nmos w=0.75u l=0.13u
XPGL BL WL Q VSS sg13_lv_nmos w=0.25u l=0.13u
XPGR BLB WL QB VSS sg13_lv_nmos w=0.25u l=0.14u
XPUL Q QB VDD VDD sg13_lv_pmos w=0.15u l=0.35u
XPUR QB Q VDD VDD sg13_lv_pmos w=0.15u l=0.35u
.ends sram_bitcell
