* area test: a column of two cells, logic with a multiplied device, a replica and wires
.subckt cellx BL BLB WL VDD VSS
XA Q QB VSS VSS sg13_lv_nmos w=1u l=0.5u as=0.2p ad=0.3p
XB QB Q VDD VDD sg13_lv_pmos w=0.5u l=0.2u
.ends

.subckt colx WL PCH VDD VSS
XC0 BL BLB WL VDD VSS cellx
XC1 BL BLB WL VDD VSS cellx
XP BL PCH VDD VDD sg13_lv_pmos w=2u l=0.5u ng=2 $ precharge
.ends

.subckt logicx A Y VDD VSS
XN Y A VSS VSS sg13_lv_nmos w=1u
+ l=1u as=1e-12 ad=1p
XP Y A VDD VDD sg13_lv_pmos w=1u l=1u as=1p ad=1p m=2
XW Y VSS cparasitic c=1f
.ends

.subckt repx WL VDD VSS
XC0 RBL RBLB WL VDD VSS cellx
.ends

.subckt topx A VDD VSS
Xcol0 WL PCH VDD VSS colx
Xcol1 WL PCH VDD VSS colx
XL0 A Y0 VDD VSS logicx
XL1 A Y1 VDD VSS logicx
XL2 A Y2 VDD VSS logicx
XR WL VDD VSS repx
XRW A B Rparasitic r=10
.ends
