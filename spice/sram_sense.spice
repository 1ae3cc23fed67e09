* latch-type voltage sense amplifier with output latch
.subckt sram_sense BL BLB SAE SAEB ISO CLRB Q VDD VSS
* isolation, held off by ISO while sensing and through the clear pulse
XPIL BL ISO SN VDD sg13_lv_pmos w=0.6u l=0.13u
XPIR BLB ISO SNB VDD sg13_lv_pmos w=0.6u l=0.13u

* cross-coupled pair, long and wide for an offset sigma under 12 mV
XNLL SN SNB TAIL VSS sg13_lv_nmos w=1.2u l=0.26u
XNLR SNB SN TAIL VSS sg13_lv_nmos w=1.2u l=0.26u
XPLL SN SNB VDD VDD sg13_lv_pmos w=0.6u l=0.26u
XPLR SNB SN VDD VDD sg13_lv_pmos w=0.6u l=0.26u
XNT TAIL SAE VSS VSS sg13_lv_nmos w=2u l=0.13u

* sense node restore; the control drops SAE before CLRB falls, so these never fight the tail
XPCL SN CLRB VDD VDD sg13_lv_pmos w=1.2u l=0.13u
XPCR SNB CLRB VDD VDD sg13_lv_pmos w=1.2u l=0.13u

* sense node buffers, low threshold so the common-mode dip at SAE does not fire both
XPBL SNI SN VDD VDD sg13_lv_pmos w=0.3u l=0.13u
XNBL SNI SN VSS VSS sg13_lv_nmos w=1u l=0.13u
XPBR SNBI SNB VDD VDD sg13_lv_pmos w=0.3u l=0.13u
XNBR SNBI SNB VSS VSS sg13_lv_nmos w=1u l=0.13u

* output latch, written both ways through the enabled stacks, so Q holds through writes
XNSO OB SNBI NSO VSS sg13_lv_nmos w=0.8u l=0.13u
XNSE NSO SAE VSS VSS sg13_lv_nmos w=0.8u l=0.13u
XNRO O SNI NRO VSS sg13_lv_nmos w=0.8u l=0.13u
XNRE NRO SAE VSS VSS sg13_lv_nmos w=0.8u l=0.13u
XPSE PSO SAEB VDD VDD sg13_lv_pmos w=1.2u l=0.13u
XPSO OB SN PSO VDD sg13_lv_pmos w=1.2u l=0.13u
XPRE PRO SAEB VDD VDD sg13_lv_pmos w=1.2u l=0.13u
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
