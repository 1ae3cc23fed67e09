* readpath bench: last data column with replica, control, decoder and input registers

.include spice/sram_column.spice
.include spice/sram_replica.spice

.param tr=100p

Vdd vdd 0 {vdd}
Vdrv vdrv 0 {vdd}

* pins, edges at 2 ns plus 10 ns steps, inputs change 1 ns after each edge
* edge:  2    12    22   32    42   52    62
* op:    W0   W1    R    R     R    W1    idle
* row:   0    15    0    15    0    9     -
Vclk clksrc 0 pulse(0 {vdd} 1.95n {tr} {tr} 4.9n 10n)
Vcs cssrc 0 pwl(0 {vdd} 53n {vdd} {53n+tr} 0)
Vwe wesrc 0 pwl(0 {vdd} 13n {vdd} {13n+tr} 0 43n 0 {43n+tr} {vdd} 53n {vdd} {53n+tr} 0)
Vd dsrc 0 pwl(0 0 3n 0 {3n+tr} {vdd})
Va0 a0src 0 pwl(0 0 3n 0 {3n+tr} {vdd} 13n {vdd} {13n+tr} 0 23n 0 {23n+tr} {vdd} 33n {vdd} {33n+tr} 0 43n 0 {43n+tr} {vdd})
Va1 a1src 0 pwl(0 0 3n 0 {3n+tr} {vdd} 13n {vdd} {13n+tr} 0 23n 0 {23n+tr} {vdd} 33n {vdd} {33n+tr} 0)
Va2 a2src 0 pwl(0 0 3n 0 {3n+tr} {vdd} 13n {vdd} {13n+tr} 0 23n 0 {23n+tr} {vdd} 33n {vdd} {33n+tr} 0)
Va3 a3src 0 pwl(0 0 3n 0 {3n+tr} {vdd} 13n {vdd} {13n+tr} 0 23n 0 {23n+tr} {vdd} 33n {vdd} {33n+tr} 0 43n 0 {43n+tr} {vdd})
xbclk clk clksrc vdrv 0 sg13g2_buf_2
xbcs cs cssrc vdrv 0 sg13g2_buf_2
xbwe we wesrc vdrv 0 sg13g2_buf_2
xbd d dsrc vdrv 0 sg13g2_buf_2
xba0 a0 a0src vdrv 0 sg13g2_buf_2
xba1 a1 a1src vdrv 0 sg13g2_buf_2
xba2 a2 a2src vdrv 0 sg13g2_buf_2
xba3 a3 a3src vdrv 0 sg13g2_buf_2

* clock wire, with the 15 other data registers as whole registers: gate loads alone, which carry
* no Miller charge, left SAE 11 to 15 ps early from CLK against the macro
Xrclk clk clkf Rparasitic r=60
Xcclk clk 0 cparasitic c=8f
Xcclkf clkf 0 cparasitic c=8f
xregl0 0 clk ql0 vdd 0 sram_dff
xregl1 0 clk ql1 vdd 0 sram_dff
xregl2 0 clk ql2 vdd 0 sram_dff
xregl3 0 clk ql3 vdd 0 sram_dff
xregl4 0 clk ql4 vdd 0 sram_dff
xregl5 0 clk ql5 vdd 0 sram_dff
xregl6 0 clk ql6 vdd 0 sram_dff
xregl7 0 clk ql7 vdd 0 sram_dff
xregl8 0 clkf ql8 vdd 0 sram_dff
xregl9 0 clkf ql9 vdd 0 sram_dff
xregl10 0 clkf ql10 vdd 0 sram_dff
xregl11 0 clkf ql11 vdd 0 sram_dff
xregl12 0 clkf ql12 vdd 0 sram_dff
xregl13 0 clkf ql13 vdd 0 sram_dff
xregl14 0 clkf ql14 vdd 0 sram_dff

* registers, this column's data register at the far end of the clock
xrega0 a0 clk ar0 vdd 0 sram_dff
xrega1 a1 clk ar1 vdd 0 sram_dff
xrega2 a2 clk ar2 vdd 0 sram_dff
xrega3 a3 clk ar3 vdd 0 sram_dff
xregcs cs clk csr vdd 0 sram_dff
xregwe we clk wer vdd 0 sram_dff
xregd d clkf dr vdd 0 sram_dff

xctrl clk csr wer rbl rwl wlen pch_b wen sae vdd 0 sram_ctrl
xrowdec ar0 ar1 ar2 ar3 wlen wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 rwl vdd 0 sram_rowdec
xrep rwl pchf rbl vdd 0 sram_replica

* wordlines, the rows in use carry the pass gates of 8 columns at the near end and 7 at the far end
Xrwl0 wl0 wl0f Rparasitic r=40
Xcwl0 wl0 0 cparasitic c=4f
Xcwl0f wl0f 0 cparasitic c=4f
Xgwl0 0 wl0 0 0 sg13_lv_nmos w=4.8u l=0.3u
Xgwl0f 0 wl0f 0 0 sg13_lv_nmos w=4.2u l=0.3u
Xrwl9 wl9 wl9f Rparasitic r=40
Xcwl9 wl9 0 cparasitic c=4f
Xcwl9f wl9f 0 cparasitic c=4f
Xgwl9 0 wl9 0 0 sg13_lv_nmos w=4.8u l=0.3u
Xgwl9f 0 wl9f 0 0 sg13_lv_nmos w=4.2u l=0.3u
Xrwl15 wl15 wl15f Rparasitic r=40
Xcwl15 wl15 0 cparasitic c=4f
Xcwl15f wl15f 0 cparasitic c=4f
Xgwl15 0 wl15 0 0 sg13_lv_nmos w=4.8u l=0.3u
Xgwl15f 0 wl15f 0 0 sg13_lv_nmos w=4.2u l=0.3u

* idle rows keep their wire only
Xrwl1 wl1 wl1f Rparasitic r=40
Xcwl1f wl1f 0 cparasitic c=4f
Xrwl2 wl2 wl2f Rparasitic r=40
Xcwl2f wl2f 0 cparasitic c=4f
Xrwl3 wl3 wl3f Rparasitic r=40
Xcwl3f wl3f 0 cparasitic c=4f
Xrwl4 wl4 wl4f Rparasitic r=40
Xcwl4f wl4f 0 cparasitic c=4f
Xrwl5 wl5 wl5f Rparasitic r=40
Xcwl5f wl5f 0 cparasitic c=4f
Xrwl6 wl6 wl6f Rparasitic r=40
Xcwl6f wl6f 0 cparasitic c=4f
Xrwl7 wl7 wl7f Rparasitic r=40
Xcwl7f wl7f 0 cparasitic c=4f
Xrwl8 wl8 wl8f Rparasitic r=40
Xcwl8f wl8f 0 cparasitic c=4f
Xrwl10 wl10 wl10f Rparasitic r=40
Xcwl10f wl10f 0 cparasitic c=4f
Xrwl11 wl11 wl11f Rparasitic r=40
Xcwl11f wl11f 0 cparasitic c=4f
Xrwl12 wl12 wl12f Rparasitic r=40
Xcwl12f wl12f 0 cparasitic c=4f
Xrwl13 wl13 wl13f Rparasitic r=40
Xcwl13f wl13f 0 cparasitic c=4f
Xrwl14 wl14 wl14f Rparasitic r=40
Xcwl14f wl14f 0 cparasitic c=4f

* column lines, 8 columns' gates at the near end and 7 at the far end
Xrpch pch_b pchf Rparasitic r=50
Xcpch pch_b 0 cparasitic c=5f
Xcpchf pchf 0 cparasitic c=5f
Xgpch vdd pch_b vdd vdd sg13_lv_pmos w=12u l=0.13u
Xgpchf vdd pchf vdd vdd sg13_lv_pmos w=10.5u l=0.13u
Xrwen wen wenf Rparasitic r=50
Xcwen wen 0 cparasitic c=5f
Xcwenf wenf 0 cparasitic c=5f
Xgwen 0 wen 0 0 sg13_lv_nmos w=16u l=0.13u
Xgwenf 0 wenf 0 0 sg13_lv_nmos w=14u l=0.13u
Xrsae sae saef Rparasitic r=50
Xcsae sae 0 cparasitic c=5f
Xcsaef saef 0 cparasitic c=5f
Xgsaen 0 sae 0 0 sg13_lv_nmos w=25.6u l=0.13u
Xgsaep vdd sae vdd vdd sg13_lv_pmos w=9.6u l=0.13u
Xgsaefn 0 saef 0 0 sg13_lv_nmos w=22.4u l=0.13u
Xgsaefp vdd saef vdd vdd sg13_lv_pmos w=8.4u l=0.13u

xcol wl0f wl1f wl2f wl3f wl4f wl5f wl6f wl7f wl8f wl9f wl10f wl11f wl12f wl13f wl14f wl15f pchf wenf saef dr q vdd 0 sram_column
xbq qo q vdrv 0 sg13g2_buf_1
Xwq q 0 cparasitic c=10f

* written cells start opposite to the data, the rest hold 1 against the reads of 0 on row 0
.ic v(xcol.xcell0.q)={vdd} v(xcol.xcell0.qb)=0
.ic v(xcol.xcell15.q)=0 v(xcol.xcell15.qb)={vdd}
.ic v(xcol.xcell9.q)=0 v(xcol.xcell9.qb)={vdd}
.ic v(xcol.xcell1.q)={vdd} v(xcol.xcell1.qb)=0 v(xcol.xcell2.q)={vdd} v(xcol.xcell2.qb)=0
.ic v(xcol.xcell3.q)={vdd} v(xcol.xcell3.qb)=0 v(xcol.xcell4.q)={vdd} v(xcol.xcell4.qb)=0
.ic v(xcol.xcell5.q)={vdd} v(xcol.xcell5.qb)=0 v(xcol.xcell6.q)={vdd} v(xcol.xcell6.qb)=0
.ic v(xcol.xcell7.q)={vdd} v(xcol.xcell7.qb)=0 v(xcol.xcell8.q)={vdd} v(xcol.xcell8.qb)=0
.ic v(xcol.xcell10.q)={vdd} v(xcol.xcell10.qb)=0 v(xcol.xcell11.q)={vdd} v(xcol.xcell11.qb)=0
.ic v(xcol.xcell12.q)={vdd} v(xcol.xcell12.qb)=0 v(xcol.xcell13.q)={vdd} v(xcol.xcell13.qb)=0
.ic v(xcol.xcell14.q)={vdd} v(xcol.xcell14.qb)=0

* registers, timing latch, SAE latch and output latches start cleared
.ic v(xrega0.s1)={vdd} v(xrega0.s2)=0 v(xrega1.s1)={vdd} v(xrega1.s2)=0
.ic v(xrega2.s1)={vdd} v(xrega2.s2)=0 v(xrega3.s1)={vdd} v(xrega3.s2)=0
.ic v(xregcs.s1)={vdd} v(xregcs.s2)=0 v(xregwe.s1)={vdd} v(xregwe.s2)=0
.ic v(xregd.s1)={vdd} v(xregd.s2)=0
.ic v(xctrl.latb)={vdd} v(xctrl.x)=0 v(xctrl.saelb)={vdd} v(xctrl.y)=0
.ic v(xcol.xsense.o)=0 v(xcol.xsense.ob)={vdd} v(xrep.xsense.o)=0 v(xrep.xsense.ob)={vdd}

* reltol 2e-4 and a 50 ps step cap, as in the macro deck: at ff under mismatch the set pulse came
* within 10 ps of a 10 ps-step run at 1e-4 with the 50 ps cap at 3e-4 and at 1e-4; at 1e-3 the
* steps jumped the pulse chain and lost the latch set
.options reltol=2e-4

.control
save vdd clk cs we d a0 a1 a2 a3 pchf saef wenf q wl0f wl9f wl15f v(xctrl.lat) v(xctrl.done) v(xcol.bl) v(xcol.blb)
+ v(xcol.xcell0.q) v(xcol.xcell0.qb) v(xcol.xcell15.q) v(xcol.xcell15.qb) v(xcol.xcell9.q) v(xcol.xcell9.qb)
tran 10p 62.6n 0 50p

let lat = v(xctrl.lat)
let pch_b = v(pchf)
let sae = v(saef)
let wen = v(wenf)
let bl = v(xcol.bl)
let blb = v(xcol.blb)
let wl_row0 = v(wl0f)
let wl_row9 = v(wl9f)
let wl_row15 = v(wl15f)
let q_row0 = v(xcol.xcell0.q)
let qb_row0 = v(xcol.xcell0.qb)
let q_row9 = v(xcol.xcell9.q)
let qb_row9 = v(xcol.xcell9.qb)
let q_row15 = v(xcol.xcell15.q)
let qb_row15 = v(xcol.xcell15.qb)
* far-column read timing of the first reads of a 0 and a 1, compared with the macro's column 15
let half = 0.5 * v(vdd)[0]
let split1 = v(xcol.bl) - v(xcol.blb)
let split0 = v(xcol.blb) - v(xcol.bl)
meas tran clk_sae_r0 trig v(clk) val=$&half rise=1 td=21n targ v(saef) val=$&half rise=1 td=21n
meas tran done_sae_r0 trig v(xctrl.done) val=$&half rise=1 td=21n targ v(saef) val=$&half rise=1 td=21n
meas tran sae_pch_r0 trig v(saef) val=$&half rise=1 td=21n targ v(pchf) val=$&half fall=1 td=21n
meas tran dv15_r0 find split0 when v(saef)=$&half rise=1 td=21n
meas tran clk_sae_r1 trig v(clk) val=$&half rise=1 td=31n targ v(saef) val=$&half rise=1 td=31n
meas tran done_sae_r1 trig v(xctrl.done) val=$&half rise=1 td=31n targ v(saef) val=$&half rise=1 td=31n
meas tran sae_pch_r1 trig v(saef) val=$&half rise=1 td=31n targ v(pchf) val=$&half fall=1 td=31n
meas tran dv15_r1 find split1 when v(saef)=$&half rise=1 td=31n
set wr_singlescale
set wr_vecnames
wrdata readpath_waves.txt vdd clk cs we d a0 a1 a2 a3 lat pch_b sae wen bl blb q wl_row0 wl_row9 wl_row15 q_row0 qb_row0 q_row9 qb_row9 q_row15 qb_row15
quit
.endc
.end
