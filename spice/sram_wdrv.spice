* cross-coupled write driver
.subckt sram_wdrv BL BLB D WEN VDD VSS
* data inverter
XPDI DB D VDD VDD sg13_lv_pmos w=0.3u l=0.13u
XNDI DB D VSS VSS sg13_lv_nmos w=0.15u l=0.13u

* pull-down stacks, wide so BL drops below 0.1 VDD within 0.3 ns at ss against a cell pull-up
XNENL BL WEN NL VSS sg13_lv_nmos w=1.0u l=0.13u
XNDL NL DB VSS VSS sg13_lv_nmos w=1.0u l=0.13u
XNENR BLB WEN NR VSS sg13_lv_nmos w=1.0u l=0.13u
XNDR NR D VSS VSS sg13_lv_nmos w=1.0u l=0.13u

* keepers hold the undriven line at VDD while the precharge is off
XPKL BL BLB VDD VDD sg13_lv_pmos w=0.15u l=0.13u
XPKR BLB BL VDD VDD sg13_lv_pmos w=0.15u l=0.13u
.ends sram_wdrv
