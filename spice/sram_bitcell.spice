* 6T bitcell
.subckt sram_bitcell BL BLB WL VDD VSS

* pull-down, 3x the pass gate for read stability
XPDL Q QB VSS VSS sg13_lv_nmos w=0.9u l=0.13u ad=0.171p pd=1.28u as=0.171p ps=1.28u
XPDR QB Q VSS VSS sg13_lv_nmos w=0.9u l=0.13u ad=0.171p pd=1.28u as=0.171p ps=1.28u

* pass gate, l=0.3u cuts the read disturb more than the write strength
XPGL BL WL Q VSS sg13_lv_nmos w=0.3u l=0.3u ad=0.057p pd=0.68u as=0.057p ps=0.68u
XPGR BLB WL QB VSS sg13_lv_nmos w=0.3u l=0.3u ad=0.057p pd=0.68u as=0.057p ps=0.68u

* pull-up, long and weak so the pass gate can write at slow n, fast p
XPUL Q QB VDD VDD sg13_lv_pmos w=0.2u l=0.5u ad=0.068p pd=1.08u as=0.038p ps=0.58u
XPUR QB Q VDD VDD sg13_lv_pmos w=0.2u l=0.5u ad=0.068p pd=1.08u as=0.038p ps=0.58u
.ends
