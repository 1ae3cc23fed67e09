* bitcell with known sizes, one device split over a continuation line
.subckt sram_bitcell BL BLB WL VDD VSS
XPDL Q QB VSS VSS sg13_lv_nmos w=0.9u l=0.13u ad=0.171p pd=1.28u as=0.171p ps=1.28u
XPDR QB Q VSS VSS sg13_lv_nmos w=0.9u l=0.13u ad=0.171p pd=1.28u as=0.171p ps=1.28u
XPGL BL WL Q VSS sg13_lv_nmos w=0.3u l=0.3u ad=0.057p pd=0.68u as=0.057p ps=0.68u
XPGR BLB WL QB VSS sg13_lv_nmos w=0.3u
+ l=0.3u ad=0.057p pd=0.68u as=0.057p ps=0.68u
XPUL Q QB VDD VDD sg13_lv_pmos w=0.2u l=0.5u ad=0.068p pd=1.08u as=0.038p ps=0.58u
XPUR QB Q VDD VDD sg13_lv_pmos w=0.2u l=0.5u ad=0.068p pd=1.08u as=0.038p ps=0.58u
.ends
