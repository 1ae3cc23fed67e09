* positive-edge master-slave register with static latches
.subckt sram_dff D CLK Q VDD VSS

* local clocks
XNC1 clkn CLK VSS VSS sg13_lv_nmos w=0.4u l=0.13u $ 22 share one clock buffer, keep the pin small
XPC1 clkn CLK VDD VDD sg13_lv_pmos w=0.7u l=0.13u
XNC2 clkp clkn VSS VSS sg13_lv_nmos w=0.4u l=0.13u $ four gates and one inverter
XPC2 clkp clkn VDD VDD sg13_lv_pmos w=0.7u l=0.13u

* input delay
XND1 dn D VSS VSS sg13_lv_nmos w=0.15u l=0.5u $ long, matches the clock buffer for the pin hold
XPD1 dn D VDD VDD sg13_lv_pmos w=0.3u l=0.5u
XND2 dp dn VSS VSS sg13_lv_nmos w=0.3u l=0.13u $ drives the master gate
XPD2 dp dn VDD VDD sg13_lv_pmos w=0.5u l=0.13u

* master, open while CLK is low
XNM dp clkn m1 VSS sg13_lv_nmos w=0.4u l=0.13u $ sets setup
XPM dp clkp m1 VDD sg13_lv_pmos w=0.4u l=0.13u
XNM1 m2 m1 VSS VSS sg13_lv_nmos w=0.8u l=0.13u $ charges s1 through the slave gate
XPM1 m2 m1 VDD VDD sg13_lv_pmos w=1.2u l=0.13u

* master keeper, on while CLK is high
XPMK1 mkp m2 VDD VDD sg13_lv_pmos w=0.15u l=0.13u as=5.1e-14 ad=2.85e-14 ps=0.98u pd=0.38u $ minimum, holds only
XPMK2 m1 clkn mkp VDD sg13_lv_pmos w=0.15u l=0.13u as=2.85e-14 ad=5.1e-14 ps=0.38u pd=0.98u
XNMK2 m1 clkp mkn VSS sg13_lv_nmos w=0.15u l=0.13u as=2.85e-14 ad=5.1e-14 ps=0.38u pd=0.98u
XNMK1 mkn m2 VSS VSS sg13_lv_nmos w=0.15u l=0.13u as=5.1e-14 ad=2.85e-14 ps=0.98u pd=0.38u

* slave, open while CLK is high
XNS m2 clkp s1 VSS sg13_lv_nmos w=0.8u l=0.13u $ sets clock to q
XPS m2 clkn s1 VDD sg13_lv_pmos w=0.8u l=0.13u
XNS1 s2 s1 VSS VSS sg13_lv_nmos w=0.15u l=0.13u $ minimum, keeps s1 light
XPS1 s2 s1 VDD VDD sg13_lv_pmos w=0.2u l=0.13u

* slave keeper, on while CLK is low
XPSK1 skp s2 VDD VDD sg13_lv_pmos w=0.15u l=0.13u as=5.1e-14 ad=2.85e-14 ps=0.98u pd=0.38u $ minimum, holds only
XPSK2 s1 clkp skp VDD sg13_lv_pmos w=0.15u l=0.13u as=2.85e-14 ad=5.1e-14 ps=0.38u pd=0.98u
XNSK2 s1 clkn skn VSS sg13_lv_nmos w=0.15u l=0.13u as=2.85e-14 ad=5.1e-14 ps=0.38u pd=0.98u
XNSK1 skn s2 VSS VSS sg13_lv_nmos w=0.15u l=0.13u as=5.1e-14 ad=2.85e-14 ps=0.98u pd=0.38u

* output
XNQ Q s1 VSS VSS sg13_lv_nmos w=0.5u l=0.13u $ decoder inputs or write driver, and wire
XPQ Q s1 VDD VDD sg13_lv_pmos w=0.9u l=0.13u
.ends
