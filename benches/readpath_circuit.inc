* read-path macro: the far data column with replica, control, decoder, input registers and the
* other columns' loads, driven from the source nodes *src through kit buffers on vdrv
xbclk clk clksrc vdrv 0 sg13g2_buf_2
xbcs cs cssrc vdrv 0 sg13g2_buf_2
xbwe we wesrc vdrv 0 sg13g2_buf_2
xbd d dsrc vdrv 0 sg13g2_buf_2
xba0 a0 a0src vdrv 0 sg13g2_buf_2
xba1 a1 a1src vdrv 0 sg13g2_buf_2
xba2 a2 a2src vdrv 0 sg13g2_buf_2
xba3 a3 a3src vdrv 0 sg13g2_buf_2

* buffered clock wire with the clock side of the 15 other data registers. Each holds 0, so its clocked
* devices sit at the levels below; gate loads alone, with no Miller charge, left SAE 11 to 15 ps
* early from CLK against the macro
.subckt register_clock CLK VDD VSS
XNC1 clkn CLK VSS VSS sg13_lv_nmos w=0.4u l=0.13u
XPC1 clkn CLK VDD VDD sg13_lv_pmos w=0.7u l=0.13u
XNC2 clkp clkn VSS VSS sg13_lv_nmos w=0.4u l=0.13u
XPC2 clkp clkn VDD VDD sg13_lv_pmos w=0.7u l=0.13u
* master gates and keeper at 0, slave gates and keeper at 1
XNM VSS clkn VSS VSS sg13_lv_nmos w=0.4u l=0.13u
XPM VSS clkp VSS VDD sg13_lv_pmos w=0.4u l=0.13u
XPMK2 VSS clkn VSS VDD sg13_lv_pmos w=0.15u l=0.13u
XNMK2 VSS clkp VSS VSS sg13_lv_nmos w=0.15u l=0.13u
XNS VDD clkp VDD VSS sg13_lv_nmos w=0.8u l=0.13u
XPS VDD clkn VDD VDD sg13_lv_pmos w=0.8u l=0.13u
XPSK2 VDD clkp VDD VDD sg13_lv_pmos w=0.15u l=0.13u
XNSK2 VDD clkn VDD VSS sg13_lv_nmos w=0.15u l=0.13u
.ends register_clock

* the pin drives the control's clock buffer alone
Xcclk clk 0 cparasitic c=2f
Xrclkbuf clkbuf clkbuff Rparasitic r=60
Xcclkbuf clkbuf 0 cparasitic c=8f
Xcclkbuff clkbuff 0 cparasitic c=8f
xregl0 clkbuf vdd 0 register_clock
xregl1 clkbuf vdd 0 register_clock
xregl2 clkbuf vdd 0 register_clock
xregl3 clkbuf vdd 0 register_clock
xregl4 clkbuf vdd 0 register_clock
xregl5 clkbuf vdd 0 register_clock
xregl6 clkbuf vdd 0 register_clock
xregl7 clkbuf vdd 0 register_clock
xregl8 clkbuff vdd 0 register_clock
xregl9 clkbuff vdd 0 register_clock
xregl10 clkbuff vdd 0 register_clock
xregl11 clkbuff vdd 0 register_clock
xregl12 clkbuff vdd 0 register_clock
xregl13 clkbuff vdd 0 register_clock
xregl14 clkbuff vdd 0 register_clock

* registers, this column's data register at the far end of the clock
xrega0 a0 clkbuf ar0 vdd 0 sram_dff
xrega1 a1 clkbuf ar1 vdd 0 sram_dff
xrega2 a2 clkbuf ar2 vdd 0 sram_dff
xrega3 a3 clkbuf ar3 vdd 0 sram_dff
xregcs cs clkbuf csr vdd 0 sram_dff
xregwe we clkbuf wer vdd 0 sram_dff
xregd d clkbuff dr vdd 0 sram_dff

xctrl clk csr wer rbl rwl wlen pch_b wen sae saeb iso clrb clkbuf vdd 0 sram_ctrl
xrowdec ar0 ar1 ar2 ar3 wlen wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 rwl vdd 0 sram_rowdec
xrep rwl pchf rbl vdd 0 sram_replica

* the other 15 columns, 8 at the near end of each line and 7 at the far end: their gates as kit
* devices and their wire as the middle column's extracted wiring capacitance of three abutted
* columns times 8 and 7 (WL 1.78, PCH_B 11.63, WEN 10.28, SAE 6.65, SAEB 3.28, ISO 5.38 and
* CLRB 3.74 fF a column, from signoff extract signoff/column.toml sram_column_tile). This
* column's own segment is in its extraction. The wordline's 15 ohm is its Metal3 strap

* wordlines, the rows in use with the pass gates
Xrwl0 wl0 wl0f Rparasitic r=15
Xcwl0 wl0 0 cparasitic c=14.2f
Xcwl0f wl0f 0 cparasitic c=12.5f
Xgwl0 0 wl0 0 0 sg13_lv_nmos w=4.8u l=0.14u
Xgwl0f 0 wl0f 0 0 sg13_lv_nmos w=4.2u l=0.14u
Xrwl9 wl9 wl9f Rparasitic r=15
Xcwl9 wl9 0 cparasitic c=14.2f
Xcwl9f wl9f 0 cparasitic c=12.5f
Xgwl9 0 wl9 0 0 sg13_lv_nmos w=4.8u l=0.14u
Xgwl9f 0 wl9f 0 0 sg13_lv_nmos w=4.2u l=0.14u
Xrwl15 wl15 wl15f Rparasitic r=15
Xcwl15 wl15 0 cparasitic c=14.2f
Xcwl15f wl15f 0 cparasitic c=12.5f
Xgwl15 0 wl15 0 0 sg13_lv_nmos w=4.8u l=0.14u
Xgwl15f 0 wl15f 0 0 sg13_lv_nmos w=4.2u l=0.14u

* idle rows with their wire only
Xrwl1 wl1 wl1f Rparasitic r=15
Xcwl1 wl1 0 cparasitic c=14.2f
Xcwl1f wl1f 0 cparasitic c=12.5f
Xrwl2 wl2 wl2f Rparasitic r=15
Xcwl2 wl2 0 cparasitic c=14.2f
Xcwl2f wl2f 0 cparasitic c=12.5f
Xrwl3 wl3 wl3f Rparasitic r=15
Xcwl3 wl3 0 cparasitic c=14.2f
Xcwl3f wl3f 0 cparasitic c=12.5f
Xrwl4 wl4 wl4f Rparasitic r=15
Xcwl4 wl4 0 cparasitic c=14.2f
Xcwl4f wl4f 0 cparasitic c=12.5f
Xrwl5 wl5 wl5f Rparasitic r=15
Xcwl5 wl5 0 cparasitic c=14.2f
Xcwl5f wl5f 0 cparasitic c=12.5f
Xrwl6 wl6 wl6f Rparasitic r=15
Xcwl6 wl6 0 cparasitic c=14.2f
Xcwl6f wl6f 0 cparasitic c=12.5f
Xrwl7 wl7 wl7f Rparasitic r=15
Xcwl7 wl7 0 cparasitic c=14.2f
Xcwl7f wl7f 0 cparasitic c=12.5f
Xrwl8 wl8 wl8f Rparasitic r=15
Xcwl8 wl8 0 cparasitic c=14.2f
Xcwl8f wl8f 0 cparasitic c=12.5f
Xrwl10 wl10 wl10f Rparasitic r=15
Xcwl10 wl10 0 cparasitic c=14.2f
Xcwl10f wl10f 0 cparasitic c=12.5f
Xrwl11 wl11 wl11f Rparasitic r=15
Xcwl11 wl11 0 cparasitic c=14.2f
Xcwl11f wl11f 0 cparasitic c=12.5f
Xrwl12 wl12 wl12f Rparasitic r=15
Xcwl12 wl12 0 cparasitic c=14.2f
Xcwl12f wl12f 0 cparasitic c=12.5f
Xrwl13 wl13 wl13f Rparasitic r=15
Xcwl13 wl13 0 cparasitic c=14.2f
Xcwl13f wl13f 0 cparasitic c=12.5f
Xrwl14 wl14 wl14f Rparasitic r=15
Xcwl14 wl14 0 cparasitic c=14.2f
Xcwl14f wl14f 0 cparasitic c=12.5f

* column lines
Xrpch pch_b pchf Rparasitic r=50
Xcpch pch_b 0 cparasitic c=93f
Xcpchf pchf 0 cparasitic c=81.4f
Xgpch vdd pch_b vdd vdd sg13_lv_pmos w=12u l=0.13u
Xgpchf vdd pchf vdd vdd sg13_lv_pmos w=10.5u l=0.13u
Xrwen wen wenf Rparasitic r=50
Xcwen wen 0 cparasitic c=82.2f
Xcwenf wenf 0 cparasitic c=72f
Xgwen 0 wen 0 0 sg13_lv_nmos w=16u l=0.13u
Xgwenf 0 wenf 0 0 sg13_lv_nmos w=14u l=0.13u
Xrsae sae saef Rparasitic r=50
Xcsae sae 0 cparasitic c=53.2f
Xcsaef saef 0 cparasitic c=46.6f
Xrsaeb saeb saebf Rparasitic r=50
Xcsaeb saeb 0 cparasitic c=26.2f
Xcsaebf saebf 0 cparasitic c=23f
Xriso iso isof Rparasitic r=50
Xciso iso 0 cparasitic c=43f
Xcisof isof 0 cparasitic c=37.7f
Xrclrb clrb clrbf Rparasitic r=50
Xcclrb clrb 0 cparasitic c=29.9f
Xcclrbf clrbf 0 cparasitic c=26.2f
* the four sense lines drive the other columns' sense amplifiers whole, with their bitlines at the rails
* as near the end of a read: gate loads alone, in triode with every isolation device on, loaded
* SAE about 8 ps more at ss
xsa1 vdd 0 sae saeb iso clrb sq1 vdd 0 sram_sense
xsa2 vdd 0 sae saeb iso clrb sq2 vdd 0 sram_sense
xsa3 vdd 0 sae saeb iso clrb sq3 vdd 0 sram_sense
xsa4 vdd 0 sae saeb iso clrb sq4 vdd 0 sram_sense
xsa5 vdd 0 sae saeb iso clrb sq5 vdd 0 sram_sense
xsa6 vdd 0 sae saeb iso clrb sq6 vdd 0 sram_sense
xsa7 vdd 0 sae saeb iso clrb sq7 vdd 0 sram_sense
xsa8 vdd 0 sae saeb iso clrb sq8 vdd 0 sram_sense
xsa9 vdd 0 saef saebf isof clrbf sq9 vdd 0 sram_sense
xsa10 vdd 0 saef saebf isof clrbf sq10 vdd 0 sram_sense
xsa11 vdd 0 saef saebf isof clrbf sq11 vdd 0 sram_sense
xsa12 vdd 0 saef saebf isof clrbf sq12 vdd 0 sram_sense
xsa13 vdd 0 saef saebf isof clrbf sq13 vdd 0 sram_sense
xsa14 vdd 0 saef saebf isof clrbf sq14 vdd 0 sram_sense
xsa15 vdd 0 saef saebf isof clrbf sq15 vdd 0 sram_sense

xcol wl0f wl1f wl2f wl3f wl4f wl5f wl6f wl7f wl8f wl9f wl10f wl11f wl12f wl13f wl14f wl15f pchf wenf saef saebf isof clrbf dr q vdd 0 sram_column
xbq qo q vdrv 0 sg13g2_buf_1
Xwq q 0 cparasitic c=10f
