.subckt sram_bitcell BL BLB WL VDD VSS
XPDL Q QB VSS VSS sg13_lv_nmos w=0.9u l=0.13u
XPDR QB Q VSS VSS sg13_lv_nmos w=0.9u l=0.13u
XPGL BL WL Q VSS sg13_lv_nmos w=0.3u l=0.3u
XPGR BLB WL QB VSS sg13_lv_nmos w=0.3u l=0.3u
XPUL Q QB VDD VDD sg13_lv_pmos w=0.2u l=0.5u
XPUR QB Q VDD VDD sg13_lv_pmos w=0.2u l=0.5u
