* latch-type voltage sense amplifier with output latch
.subckt sram_sense BL BLB SAE CLR Q VDD VSS
* local sense enable, SAE with the clear taken out; the SAE and clear lines carry one small
* gate a column
XPCB CLRB CLR VDD VDD sg13_lv_pmos w=1u l=0.13u
XNCB CLRB CLR VSS VSS sg13_lv_nmos w=1.6u l=0.13u
XPSB SENB SAE VDD VDD sg13_lv_pmos w=0.6u l=0.13u
XPSC SENB CLRB VDD VDD sg13_lv_pmos w=0.6u l=0.13u
XNSB SENB SAE NSB VSS sg13_lv_nmos w=0.8u l=0.13u
XNSC NSB CLRB VSS VSS sg13_lv_nmos w=0.8u l=0.13u
XPSN SEN SENB VDD VDD sg13_lv_pmos w=2u l=0.13u
XNSN SEN SENB VSS VSS sg13_lv_nmos w=0.6u l=0.13u

* isolation, off while sensing or clearing
XPIA ISO SENB VDD VDD sg13_lv_pmos w=0.4u l=0.13u
XPIB ISO CLRB VDD VDD sg13_lv_pmos w=0.4u l=0.13u
XNIA ISO SENB NI VSS sg13_lv_nmos w=0.4u l=0.13u
XNIB NI CLRB VSS VSS sg13_lv_nmos w=0.4u l=0.13u
XPIL BL ISO SN VDD sg13_lv_pmos w=0.6u l=0.13u
XPIR BLB ISO SNB VDD sg13_lv_pmos w=0.6u l=0.13u

* cross-coupled pair, long and wide for an offset sigma under 12 mV
XNLL SN SNB TAIL VSS sg13_lv_nmos w=1.2u l=0.26u
XNLR SNB SN TAIL VSS sg13_lv_nmos w=1.2u l=0.26u
XPLL SN SNB VDD VDD sg13_lv_pmos w=0.6u l=0.26u
XPLR SNB SN VDD VDD sg13_lv_pmos w=0.6u l=0.26u
XNT TAIL SEN NT VSS sg13_lv_nmos w=3u l=0.13u
XNTC NT CLRB VSS VSS sg13_lv_nmos w=3u l=0.13u

* sense node restore through the clear, which takes the tail off in the same gate delay
XPCL SN CLRB VDD VDD sg13_lv_pmos w=1.2u l=0.13u
XPCR SNB CLRB VDD VDD sg13_lv_pmos w=1.2u l=0.13u

* sense node buffers, low threshold so the common-mode dip at SAE does not fire both
XPBL SNI SN VDD VDD sg13_lv_pmos w=0.3u l=0.13u
XNBL SNI SN VSS VSS sg13_lv_nmos w=1u l=0.13u
XPBR SNBI SNB VDD VDD sg13_lv_pmos w=0.3u l=0.13u
XNBR SNBI SNB VSS VSS sg13_lv_nmos w=1u l=0.13u

* output latch, written both ways through the enabled stacks, so Q holds through writes
XNSO OB SNBI NSO VSS sg13_lv_nmos w=0.8u l=0.13u
XNSE NSO SEN VSS VSS sg13_lv_nmos w=0.8u l=0.13u
XNRO O SNI NRO VSS sg13_lv_nmos w=0.8u l=0.13u
XNRE NRO SEN VSS VSS sg13_lv_nmos w=0.8u l=0.13u
XPSE PSO SENB VDD VDD sg13_lv_pmos w=1.2u l=0.13u
XPSO OB SN PSO VDD sg13_lv_pmos w=1.2u l=0.13u
XPRE PRO SENB VDD VDD sg13_lv_pmos w=1.2u l=0.13u
XPRO O SNB PRO VDD sg13_lv_pmos w=1.2u l=0.13u
* weak keepers
XPKO O OB VDD VDD sg13_lv_pmos w=0.15u l=0.39u
XNKO O OB VSS VSS sg13_lv_nmos w=0.15u l=0.39u
XPKB OB O VDD VDD sg13_lv_pmos w=0.15u l=0.39u
XNKB OB O VSS VSS sg13_lv_nmos w=0.15u l=0.39u

* output driver for a buf_1 and 10 fF of wire
XPQ Q OB VDD VDD sg13_lv_pmos w=2.4u l=0.13u
XNQ Q OB VSS VSS sg13_lv_nmos w=1.2u l=0.13u
.ends sram_sense
