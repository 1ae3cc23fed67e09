* power-up bench: read-path macro from VDD at 0, CLK low, no reset, then write and read one word

.include spice/sram_replica.spice
.include spice/sram_precharge.spice
.include spice/sram_wdrv.spice
.include spice/sram_sense.spice

.param tr=100p

* supply ramps over 100 ns with CLK held low, then 20 ns idle before the first edge
Vdd vdd 0 pwl(0 0 100n {vdd})
Vdrv vdrv 0 pwl(0 0 100n {vdd})

* edge:  122   132   142   152   162
* op:    W1    R     W0    R     W1
* row:   9     9     9     9     9
Vclk clksrc 0 pulse(0 {vdd} 121.95n {tr} {tr} 4.9n 10n)
Vcs cssrc 0 pwl(0 0 110n 0 {110n+tr} {vdd} 163n {vdd} {163n+tr} 0)
Vwe wesrc 0 pwl(0 0 110n 0 {110n+tr} {vdd} 123n {vdd} {123n+tr} 0 133n 0 {133n+tr} {vdd} 143n {vdd} {143n+tr} 0 153n 0 {153n+tr} {vdd})
Vd dsrc 0 pwl(0 0 110n 0 {110n+tr} {vdd} 133n {vdd} {133n+tr} 0 153n 0 {153n+tr} {vdd})
Va0 a0src 0 pwl(0 0 110n 0 {110n+tr} {vdd})
Va1 a1src 0 0
Va2 a2src 0 0
Va3 a3src 0 pwl(0 0 110n 0 {110n+tr} {vdd})
.include benches/readpath_circuit.inc

* nothing is set by initial conditions: every node starts at 0 V with the supply
.options reltol=2e-4

.control
save vdd clk cs we d a0 a1 a2 a3 pchf saef wenf q rwl v(xctrl.lat) v(xcol.bl) v(xcol.blb)
+ v(isof) v(xcol.xsense_sn) v(xcol.xsense_snb)
+ wl0f wl1f wl2f wl3f wl4f wl5f wl6f wl7f wl8f wl9f wl10f wl11f wl12f wl13f wl14f wl15f
+ v(xcol.xcell9_q) v(xcol.xcell9_qb)
tran 10p 172.6n 0 50p uic

let lat = v(xctrl.lat)
let pch_b = v(pchf)
let sae = v(saef)
let wen = v(wenf)
let bl = v(xcol.bl)
let blb = v(xcol.blb)
let iso = v(isof)
let sn = v(xcol.xsense_sn)
let snb = v(xcol.xsense_snb)
let q_row9 = v(xcol.xcell9_q)
let qb_row9 = v(xcol.xcell9_qb)
let wl_row0 = v(wl0f)
let wl_row1 = v(wl1f)
let wl_row2 = v(wl2f)
let wl_row3 = v(wl3f)
let wl_row4 = v(wl4f)
let wl_row5 = v(wl5f)
let wl_row6 = v(wl6f)
let wl_row7 = v(wl7f)
let wl_row8 = v(wl8f)
let wl_row9 = v(wl9f)
let wl_row10 = v(wl10f)
let wl_row11 = v(wl11f)
let wl_row12 = v(wl12f)
let wl_row13 = v(wl13f)
let wl_row14 = v(wl14f)
let wl_row15 = v(wl15f)
let wl_replica = v(rwl)
set wr_singlescale
set wr_vecnames
wrdata powerup_waves.txt vdd clk cs we d a0 a1 a2 a3 lat pch_b sae wen bl blb iso sn snb q q_row9 qb_row9
+ wl_row0 wl_row1 wl_row2 wl_row3 wl_row4 wl_row5 wl_row6 wl_row7 wl_row8 wl_row9 wl_row10
+ wl_row11 wl_row12 wl_row13 wl_row14 wl_row15 wl_replica
quit
.endc
.end
