* 6T bitcell
.subckt sram_bitcell BL BLB WL VDD VSS

* pull-down, three times the pass gate's W/L, the least of the grid that keeps the read margin
* at fs and at ff, 1.08 V, 125 C under mismatch
XPDL Q QB VSS VSS sg13_lv_nmos w=0.84u l=0.13u ad=0.1596p pd=1.22u as=0.1596p ps=1.22u
XPDR QB Q VSS VSS sg13_lv_nmos w=0.84u l=0.13u ad=0.1596p pd=1.22u as=0.1596p ps=1.22u

* pass gate, 0.3 um wide and 0.14 um long, since narrower pass gates mismatch too much for the
* read margin
XPGL BL WL Q VSS sg13_lv_nmos w=0.3u l=0.14u ad=0.057p pd=0.68u as=0.057p ps=0.68u
XPGR BLB WL QB VSS sg13_lv_nmos w=0.3u l=0.14u ad=0.057p pd=0.68u as=0.057p ps=0.68u

* pull-up, minimum width, lengthened to 0.25 um so the pass gate writes at sf under mismatch
XPUL Q QB VDD VDD sg13_lv_pmos w=0.15u l=0.25u ad=0.051p pd=0.98u as=0.0285p ps=0.53u
XPUR QB Q VDD VDD sg13_lv_pmos w=0.15u l=0.25u ad=0.051p pd=0.98u as=0.0285p ps=0.53u
.ends
