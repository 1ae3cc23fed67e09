* self-timed control: pulse generator, timing latch, replica detector and sequencing
.subckt sram_ctrl CLK CS WE RBL RWL WLEN PCH_B WEN SAE SAEB ISO CLRB CLKBUF VDD VSS

* clock buffer for the 22 registers and the pulse generator, small at the pin
XPK1 CKI CLK VDD VDD sg13_lv_pmos w=1.0u l=0.13u
XNK1 CKI CLK VSS VSS sg13_lv_nmos w=2.0u l=0.13u
XPK2 CLKBUF CKI VDD VDD sg13_lv_pmos w=16u l=0.13u
XNK2 CLKBUF CKI VSS VSS sg13_lv_nmos w=4u l=0.13u

* clock delay chain, long channels; its length sets CLK to latch set and must cover
* register and predecoder settling with 30% to spare at every corner. Six stages at 0.22 um
* bring WLEN to the row gates 1.39 times as late after CLK as the predecoder outputs come
* within 10% of their rails, at sf, where the ratio is least
XPC1 CK1 CLKBUF VDD VDD sg13_lv_pmos w=0.3u l=0.13u
XNC1 CK1 CLKBUF VSS VSS sg13_lv_nmos w=0.15u l=0.13u
XPC2 CK2 CK1 VDD VDD sg13_lv_pmos w=0.3u l=0.2u
XNC2 CK2 CK1 VSS VSS sg13_lv_nmos w=0.15u l=0.2u
XPC3 CK3 CK2 VDD VDD sg13_lv_pmos w=0.3u l=0.2u
XNC3 CK3 CK2 VSS VSS sg13_lv_nmos w=0.15u l=0.2u
XPC4 CK4 CK3 VDD VDD sg13_lv_pmos w=0.3u l=0.2u
XNC4 CK4 CK3 VSS VSS sg13_lv_nmos w=0.15u l=0.2u
XPC5 CK5 CK4 VDD VDD sg13_lv_pmos w=0.3u l=0.2u
XNC5 CK5 CK4 VSS VSS sg13_lv_nmos w=0.15u l=0.2u
XPC6 CK6 CK5 VDD VDD sg13_lv_pmos w=0.6u l=0.13u
XNC6 CK6 CK5 VSS VSS sg13_lv_nmos w=0.3u l=0.13u
* seven stages set the pulse width, long enough to set the latch under mismatch at ff and
* still shorter than the replica loop, which cannot restore DONE before the pulse ends
XPC7 CK7 CK6 VDD VDD sg13_lv_pmos w=0.3u l=0.13u
XNC7 CK7 CK6 VSS VSS sg13_lv_nmos w=0.15u l=0.13u
XPC8 CK8 CK7 VDD VDD sg13_lv_pmos w=0.3u l=0.13u
XNC8 CK8 CK7 VSS VSS sg13_lv_nmos w=0.15u l=0.13u
XPC9 CK9 CK8 VDD VDD sg13_lv_pmos w=0.3u l=0.13u
XNC9 CK9 CK8 VSS VSS sg13_lv_nmos w=0.15u l=0.13u
XPC10 CK10 CK9 VDD VDD sg13_lv_pmos w=0.3u l=0.13u
XNC10 CK10 CK9 VSS VSS sg13_lv_nmos w=0.15u l=0.13u
XPC11 CK11 CK10 VDD VDD sg13_lv_pmos w=0.3u l=0.13u
XNC11 CK11 CK10 VSS VSS sg13_lv_nmos w=0.15u l=0.13u
XPC12 CK12 CK11 VDD VDD sg13_lv_pmos w=0.3u l=0.13u
XNC12 CK12 CK11 VSS VSS sg13_lv_nmos w=0.15u l=0.13u
XPC13 CK13 CK12 VDD VDD sg13_lv_pmos w=0.3u l=0.13u
XNC13 CK13 CK12 VSS VSS sg13_lv_nmos w=0.15u l=0.13u

* clear pulse, from the edge until the set pulse, while the precharge is still on: it clears
* SAE, resets the timing latch and drives the clear line. The stack is wide, on the clock side
* most; CK5 is a slow long-channel node and gets only a little more load
XPR1 RSTB CLKBUF VDD VDD sg13_lv_pmos w=1.2u l=0.13u
XPR2 RSTB CK5 VDD VDD sg13_lv_pmos w=1.2u l=0.13u
XNR1 RSTB CLKBUF NR1 VSS sg13_lv_nmos w=2.4u l=0.13u
XNR2 NR1 CK5 VSS VSS sg13_lv_nmos w=0.9u l=0.13u

* restore line to the sense amplifiers' pull-ups, low through the clear pulse; four stages,
* so SAE is down before the pull-ups turn on and the clear pulse itself stays sharp
XPCL1 CLR1 RSTB VDD VDD sg13_lv_pmos w=0.8u l=0.13u
XNCL1 CLR1 RSTB VSS VSS sg13_lv_nmos w=0.4u l=0.13u
XPCL2 CLR2 CLR1 VDD VDD sg13_lv_pmos w=1.2u l=0.13u
XPCL4 CLR2 RDONE VDD VDD sg13_lv_pmos w=1.2u l=0.13u
XNCL2 CLR2 CLR1 NCL2 VSS sg13_lv_nmos w=1.2u l=0.13u
XNCL4 NCL2 RDONE VSS VSS sg13_lv_nmos w=1.2u l=0.13u
* read flag, set while SAE is high and held through the clear pulse that follows
XPF1 PF1 SAE VDD VDD sg13_lv_pmos w=0.6u l=0.13u
XPF2 RDONEB RDONE PF1 VDD sg13_lv_pmos w=0.6u l=0.13u
XPF3 RDONEB CLR1 PF1 VDD sg13_lv_pmos w=0.6u l=0.13u
XNF1 RDONEB SAE VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XNF2 RDONEB RDONE NF2 VSS sg13_lv_nmos w=0.3u l=0.13u
XNF3 NF2 CLR1 VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XPF4 RDONE RDONEB VDD VDD sg13_lv_pmos w=0.6u l=0.13u
XNF4 RDONE RDONEB VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XPCL3 CLR3 CLR2 VDD VDD sg13_lv_pmos w=2.4u l=0.13u
XNCL3 CLR3 CLR2 VSS VSS sg13_lv_nmos w=1.2u l=0.13u
* CLRB driver for 32 pull-up gates of 1.2 um and a narrow line a column
XPCLB CLRB CLR3 VDD VDD sg13_lv_pmos w=6u l=0.13u
XNCLB CLRB CLR3 VSS VSS sg13_lv_nmos w=3u l=0.13u

* set pulse, only when CS was registered high
XPS1 SETB CK6 VDD VDD sg13_lv_pmos w=0.6u l=0.13u
XPS2 SETB CK13 VDD VDD sg13_lv_pmos w=0.6u l=0.13u
XPS3 SETB CS VDD VDD sg13_lv_pmos w=0.6u l=0.13u
XNS1 SETB CK6 NS1 VSS sg13_lv_nmos w=0.9u l=0.13u
XNS2 NS1 CK13 NS2 VSS sg13_lv_nmos w=0.9u l=0.13u
XNS3 NS2 CS VSS VSS sg13_lv_nmos w=0.9u l=0.13u

* replica detector, PMOS-heavy so it trips early on the falling RBL
XPDET DONE RBL VDD VDD sg13_lv_pmos w=2.4u l=0.13u
XNDET DONE RBL VSS VSS sg13_lv_nmos w=1.2u l=0.13u
* done side of the latch: DONE itself on a read, DONE two slow stages later on a write, so the
* far cell of a write gets more time on the wordline without slowing SAE
XPDD1 DONE1 DONE VDD VDD sg13_lv_pmos w=0.3u l=0.3u
XNDD1 DONE1 DONE VSS VSS sg13_lv_nmos w=0.15u l=0.3u
XPDD2 DONE2 DONE1 VDD VDD sg13_lv_pmos w=0.3u l=0.3u
XNDD2 DONE2 DONE1 VSS VSS sg13_lv_nmos w=0.15u l=0.3u
XPDB DONEB DONE VDD VDD sg13_lv_pmos w=0.6u l=0.13u
XPDW PDW WEB VDD VDD sg13_lv_pmos w=1.2u l=0.13u
XPDW2 DONEB DONE2 PDW VDD sg13_lv_pmos w=1.2u l=0.13u
XNDB DONEB DONE NDB VSS sg13_lv_nmos w=0.6u l=0.13u
XNDW NDB WEB VSS VSS sg13_lv_nmos w=0.6u l=0.13u
XNDW2 NDB DONE2 VSS VSS sg13_lv_nmos w=0.6u l=0.13u

* timing latch, cross-coupled NANDs, reset-dominant through its done side, which DONEB and
* the clear pulse both drive, so every edge resets it even when done never came
XPL1 X SETB VDD VDD sg13_lv_pmos w=1.2u l=0.13u
XPL2 X LATB VDD VDD sg13_lv_pmos w=1.2u l=0.13u
XNL1 X SETB NL1 VSS sg13_lv_nmos w=0.6u l=0.13u
XNL2 NL1 LATB VSS VSS sg13_lv_nmos w=0.6u l=0.13u
* LATB carries about 6 um of gates, so it must fall well inside the set pulse at ff
XPL3 LATB X VDD VDD sg13_lv_pmos w=1.2u l=0.13u
XPL4 LATB DONEB VDD VDD sg13_lv_pmos w=1.2u l=0.13u
XPL6 LATB RSTB VDD VDD sg13_lv_pmos w=1.2u l=0.13u
XNL3 LATB X NL3 VSS sg13_lv_nmos w=2u l=0.13u
XNL4 NL3 DONEB NL4 VSS sg13_lv_nmos w=2u l=0.13u
XNL6 NL4 RSTB VSS VSS sg13_lv_nmos w=2u l=0.13u
XPL5 LAT LATB VDD VDD sg13_lv_pmos w=0.6u l=0.13u
XNL5 LAT LATB VSS VSS sg13_lv_nmos w=0.3u l=0.13u

* wordline enable to 17 NOR inputs; the first stage drives the second at a fanout of two,
* since at a fanout of four LAT to WLEN took 158 ps at ss
XPW1 WL1 LAT VDD VDD sg13_lv_pmos w=1.2u l=0.13u
XNW1 WL1 LAT VSS VSS sg13_lv_nmos w=0.6u l=0.13u
XPW2 WLEN WL1 VDD VDD sg13_lv_pmos w=2.4u l=0.13u
XNW2 WLEN WL1 VSS VSS sg13_lv_nmos w=1.2u l=0.13u

* read decode
XPWB WEB WE VDD VDD sg13_lv_pmos w=0.3u l=0.13u
XNWB WEB WE VSS VSS sg13_lv_nmos w=0.15u l=0.13u

* read enable, low through the clear pulse so that the clear wins over DONE
XPRD1 RDB CS VDD VDD sg13_lv_pmos w=0.3u l=0.13u
XPRD2 RDB WEB VDD VDD sg13_lv_pmos w=0.3u l=0.13u
XPRD3 RDB RSTB VDD VDD sg13_lv_pmos w=0.3u l=0.13u
XNRD1 RDB CS NRD1 VSS sg13_lv_nmos w=0.6u l=0.13u
XNRD2 NRD1 WEB NRD2 VSS sg13_lv_nmos w=0.6u l=0.13u
XNRD3 NRD2 RSTB VSS VSS sg13_lv_nmos w=0.6u l=0.13u
XPRE RDEN RDB VDD VDD sg13_lv_pmos w=1.2u l=0.13u
XNRE RDEN RDB VSS VSS sg13_lv_nmos w=0.6u l=0.13u

* SAE latch, one and-or-invert gate: set by DONE on a read, held through its own inverter
* until the clear pulse. The set stack is wide because SAELB drives 8 um of driver and DONE
* has time to spare. SAE must be down before the clear line falls, since the sense amplifiers
* take their enable from SAE with the clear taken out
XNA1 SAELB DONE NA1 VSS sg13_lv_nmos w=8u l=0.13u
XNA2 NA1 RDEN VSS VSS sg13_lv_nmos w=8u l=0.13u
XNA3 SAELB HOLD NA3 VSS sg13_lv_nmos w=0.6u l=0.13u
XNA4 NA3 RSTB VSS VSS sg13_lv_nmos w=0.6u l=0.13u
XPA1 PA1 DONE VDD VDD sg13_lv_pmos w=1.2u l=0.13u
XPA2 PA1 RDEN VDD VDD sg13_lv_pmos w=2.4u l=0.13u
XPA3 SAELB HOLD PA1 VDD sg13_lv_pmos w=0.6u l=0.13u
XPA4 SAELB RSTB VDD VDD sg13_lv_pmos w=2.4u l=0.13u
XPH HOLD SAELB VDD VDD sg13_lv_pmos w=0.6u l=0.13u
XNH HOLD SAELB VSS VSS sg13_lv_nmos w=0.3u l=0.13u

* SAE driver for 16 tails and 32 output-latch enables, about 60 um of gate, and a narrow line
* a column
XPSAE SAE SAELB VDD VDD sg13_lv_pmos w=20u l=0.13u
XNSAE SAE SAELB VSS VSS sg13_lv_nmos w=5u l=0.13u

* SAEB for the output latches' PMOS enables, taken from SAELB through its own small stage so
* that SAE carries no driver
XPSA1 SAEH SAELB VDD VDD sg13_lv_pmos w=1.2u l=0.13u
XNSA1 SAEH SAELB VSS VSS sg13_lv_nmos w=0.6u l=0.13u
XPSAB SAEB SAEH VDD VDD sg13_lv_pmos w=6u l=0.13u
XNSAB SAEB SAEH VSS VSS sg13_lv_nmos w=3u l=0.13u

* isolation line, high while SAE is on and through the clear pulse after a read; the clear term
* comes two stages after the edge and SAEB rises three stages after it, so the line never dips
* and the resolved node cannot reach its bitline
XPIS1 ISO SAEB VDD VDD sg13_lv_pmos w=4u l=0.13u
XPIS2 ISO CLR2 VDD VDD sg13_lv_pmos w=4u l=0.13u
XNIS1 ISO SAEB NIS VSS sg13_lv_nmos w=3u l=0.13u
XNIS2 NIS CLR2 VSS VSS sg13_lv_nmos w=3u l=0.13u

* SAE sensed with a high threshold, so the precharge waits for SAE near its rail
XPSS SAES SAE VDD VDD sg13_lv_pmos w=1.0u l=0.13u
XNSS SAES SAE VSS VSS sg13_lv_nmos w=0.3u l=0.13u
* RWL sensed with a low threshold, so it counts as fallen only near VSS
XPRW RWLB RWL VDD VDD sg13_lv_pmos w=0.3u l=0.13u
XNRW RWLB RWL VSS VSS sg13_lv_nmos w=0.6u l=0.13u

* read hold of the precharge from DONE until SAE is up
XPX1 XB DONE VDD VDD sg13_lv_pmos w=0.6u l=0.13u
XPX2 XB CS VDD VDD sg13_lv_pmos w=0.6u l=0.13u
XPX3 XB WEB VDD VDD sg13_lv_pmos w=0.6u l=0.13u
XPX4 XB SAES VDD VDD sg13_lv_pmos w=0.6u l=0.13u
XNX1 XB DONE NX1 VSS sg13_lv_nmos w=1.2u l=0.13u
XNX2 NX1 CS NX2 VSS sg13_lv_nmos w=1.2u l=0.13u
XNX3 NX2 WEB NX3 VSS sg13_lv_nmos w=1.2u l=0.13u
XNX4 NX3 SAES VSS VSS sg13_lv_nmos w=1.2u l=0.13u

* precharge release: latch set, RWL up, or a read waiting for SAE
XPP6 PP CLR1 VDD VDD sg13_lv_pmos w=4u l=0.13u
XPP1 PCH1 LATB PP VDD sg13_lv_pmos w=2u l=0.13u
XPP2 PCH1 RWLB PP VDD sg13_lv_pmos w=1.2u l=0.13u
XPP3 PCH1 XB PP VDD sg13_lv_pmos w=1.2u l=0.13u
XNP1 PCH1 LATB NP1 VSS sg13_lv_nmos w=0.9u l=0.13u
XNP2 NP1 RWLB NP2 VSS sg13_lv_nmos w=0.9u l=0.13u
XNP3 NP2 XB VSS VSS sg13_lv_nmos w=0.9u l=0.13u
* the clear pulse turns the precharge on as well, so a pulse that only the edge ended still
* gets its bitlines restored before the next wordline
XNP6 PCH1 CLR1 VSS VSS sg13_lv_nmos w=0.9u l=0.13u
XPP4 PCH2 PCH1 VDD VDD sg13_lv_pmos w=3u l=0.13u
XNP4 PCH2 PCH1 VSS VSS sg13_lv_nmos w=2u l=0.13u
* PCH_B driver for 17 precharges and about 200 fF of the drawn columns' wire
XPP5 PCH_B PCH2 VDD VDD sg13_lv_pmos w=12u l=0.13u
XNP5 PCH_B PCH2 VSS VSS sg13_lv_nmos w=4u l=0.13u

* write enable from the latch until RWL has fallen
XPE1 O LATB VDD VDD sg13_lv_pmos w=0.6u l=0.13u
XPE2 O RWLB VDD VDD sg13_lv_pmos w=0.6u l=0.13u
XNE1 O LATB NE1 VSS sg13_lv_nmos w=0.6u l=0.13u
XNE2 NE1 RWLB VSS VSS sg13_lv_nmos w=0.6u l=0.13u
XPE3 WENB O VDD VDD sg13_lv_pmos w=2u l=0.13u
XPE4 WENB WE VDD VDD sg13_lv_pmos w=2u l=0.13u
XNE3 WENB O NE3 VSS sg13_lv_nmos w=2u l=0.13u
XNE4 NE3 WE VSS VSS sg13_lv_nmos w=2u l=0.13u
* WEN driver for 32 um of write-driver gates and about 150 fF of the drawn columns' wire
XPEN WEN WENB VDD VDD sg13_lv_pmos w=8u l=0.13u
XNEN WEN WENB VSS VSS sg13_lv_nmos w=4u l=0.13u
.ends sram_ctrl
