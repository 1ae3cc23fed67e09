* latch-type voltage sense amplifier with output latch
.subckt sram_sense BL BLB SAE Q VDD VSS
* isolation, on while SAE is low so SN and SNB follow the bitlines
XPIL BL SAE SN VDD sg13_lv_pmos w=0.6u l=0.13u
XPIR BLB SAE SNB VDD sg13_lv_pmos w=0.6u l=0.13u

* cross-coupled pair, long and wide for an offset sigma under 12 mV
XNLL SN SNB TAIL VSS sg13_lv_nmos w=1.2u l=0.26u
XNLR SNB SN TAIL VSS sg13_lv_nmos w=1.2u l=0.26u
XPLL SN SNB VDD VDD sg13_lv_pmos w=0.6u l=0.26u
XPLR SNB SN VDD VDD sg13_lv_pmos w=0.6u l=0.26u
XNT TAIL SAE VSS VSS sg13_lv_nmos w=2.0u l=0.13u

* sense node buffers, low threshold so the common-mode dip at SAE does not fire both
XPBL SNI SN VDD VDD sg13_lv_pmos w=0.15u l=0.13u
XNBL SNI SN VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XPBR SNBI SNB VDD VDD sg13_lv_pmos w=0.15u l=0.13u
XNBR SNBI SNB VSS VSS sg13_lv_nmos w=0.5u l=0.13u

* output latch, written only through the SAE-gated stacks, so Q holds through writes
XNSO OB SNBI NSO VSS sg13_lv_nmos w=0.6u l=0.13u
XNSE NSO SAE VSS VSS sg13_lv_nmos w=0.6u l=0.13u
XNRO O SNI NRO VSS sg13_lv_nmos w=0.6u l=0.13u
XNRE NRO SAE VSS VSS sg13_lv_nmos w=0.6u l=0.13u
* weak keepers, long channels so the stacks overpower them
XPKO O OB VDD VDD sg13_lv_pmos w=0.15u l=0.39u
XNKO O OB VSS VSS sg13_lv_nmos w=0.15u l=0.39u
XPKB OB O VDD VDD sg13_lv_pmos w=0.15u l=0.39u
XNKB OB O VSS VSS sg13_lv_nmos w=0.15u l=0.39u

* output driver for a buf_1 and 10 fF of wire
XPQ Q OB VDD VDD sg13_lv_pmos w=1.2u l=0.13u
XNQ Q OB VSS VSS sg13_lv_nmos w=0.6u l=0.13u
.ends sram_sense
