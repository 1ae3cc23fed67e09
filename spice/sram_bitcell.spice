* 6T bitcell
.subckt sram_bitcell BL BLB WL VDD VSS

* pull-down, three times the pass gate's W/L, the least of the grid that keeps the read margin
* at fs under mismatch
XPDL Q QB VSS VSS sg13_lv_nmos w=0.75u l=0.13u ad=0.1425p pd=1.13u as=0.1425p ps=1.13u
XPDR QB Q VSS VSS sg13_lv_nmos w=0.75u l=0.13u ad=0.1425p pd=1.13u as=0.1425p ps=1.13u

* pass gate, 0.25 um wide at the minimum length, since the minimum width mismatches too much
* for the read margin at fs
XPGL BL WL Q VSS sg13_lv_nmos w=0.25u l=0.13u ad=0.0475p pd=0.63u as=0.0475p ps=0.63u
XPGR BLB WL QB VSS sg13_lv_nmos w=0.25u l=0.13u ad=0.0475p pd=0.63u as=0.0475p ps=0.63u

* pull-up, minimum width, lengthened to 0.35 um so the pass gate writes at sf under mismatch
XPUL Q QB VDD VDD sg13_lv_pmos w=0.15u l=0.35u ad=0.051p pd=0.98u as=0.0285p ps=0.53u
XPUR QB Q VDD VDD sg13_lv_pmos w=0.15u l=0.35u ad=0.051p pd=0.98u as=0.0285p ps=0.53u
.ends
