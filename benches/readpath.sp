* readpath bench: last data column with replica, control, decoder and input registers

.include spice/sram_replica.spice
.include spice/sram_precharge.spice
.include spice/sram_wdrv.spice
.include spice/sram_sense.spice

.param tr=100p

Vdd vdd 0 {vdd}
Vdrv vdrv 0 {vdd}

* pins, edges at 2 ns plus 10 ns steps, inputs change 1 ns after each edge
* edge:  2    12   22   32   42
* op:    W1   R    R    W0   idle
* row:   15   0    15   9    -
Vclk clksrc 0 pulse(0 {vdd} 1.95n {tr} {tr} 4.9n 10n)
Vcs cssrc 0 pwl(0 {vdd} 33n {vdd} {33n+tr} 0)
Vwe wesrc 0 pwl(0 {vdd} 3n {vdd} {3n+tr} 0 23n 0 {23n+tr} {vdd})
Vd dsrc 0 pwl(0 {vdd} 13n {vdd} {13n+tr} 0)
Va0 a0src 0 pwl(0 {vdd} 3n {vdd} {3n+tr} 0 13n 0 {13n+tr} {vdd})
Va1 a1src 0 pwl(0 {vdd} 3n {vdd} {3n+tr} 0 13n 0 {13n+tr} {vdd} 23n {vdd} {23n+tr} 0)
Va2 a2src 0 pwl(0 {vdd} 3n {vdd} {3n+tr} 0 13n 0 {13n+tr} {vdd} 23n {vdd} {23n+tr} 0)
Va3 a3src 0 pwl(0 {vdd} 3n {vdd} {3n+tr} 0 13n 0 {13n+tr} {vdd})
.include benches/readpath_circuit.inc

* rows 15 and 9 start opposite to the data written into them, row 0 holds the 0 that is read,
* and the rest hold 1 against that read
.ic v(xcol.xcell0_q)=0 v(xcol.xcell0_qb)={vdd}
.ic v(xcol.xcell15_q)=0 v(xcol.xcell15_qb)={vdd}
.ic v(xcol.xcell9_q)={vdd} v(xcol.xcell9_qb)=0
.ic v(xcol.xcell1_q)={vdd} v(xcol.xcell1_qb)=0 v(xcol.xcell2_q)={vdd} v(xcol.xcell2_qb)=0
.ic v(xcol.xcell3_q)={vdd} v(xcol.xcell3_qb)=0 v(xcol.xcell4_q)={vdd} v(xcol.xcell4_qb)=0
.ic v(xcol.xcell5_q)={vdd} v(xcol.xcell5_qb)=0 v(xcol.xcell6_q)={vdd} v(xcol.xcell6_qb)=0
.ic v(xcol.xcell7_q)={vdd} v(xcol.xcell7_qb)=0 v(xcol.xcell8_q)={vdd} v(xcol.xcell8_qb)=0
.ic v(xcol.xcell10_q)={vdd} v(xcol.xcell10_qb)=0 v(xcol.xcell11_q)={vdd} v(xcol.xcell11_qb)=0
.ic v(xcol.xcell12_q)={vdd} v(xcol.xcell12_qb)=0 v(xcol.xcell13_q)={vdd} v(xcol.xcell13_qb)=0
.ic v(xcol.xcell14_q)={vdd} v(xcol.xcell14_qb)=0

* registers, timing latch and SAE latch start cleared; this column's Q starts at 1, opposite
* to the first read
.ic v(xrega0.s1)={vdd} v(xrega0.s2)=0 v(xrega1.s1)={vdd} v(xrega1.s2)=0
.ic v(xrega2.s1)={vdd} v(xrega2.s2)=0 v(xrega3.s1)={vdd} v(xrega3.s2)=0
.ic v(xregcs.s1)={vdd} v(xregcs.s2)=0 v(xregwe.s1)={vdd} v(xregwe.s2)=0
.ic v(xregd.s1)={vdd} v(xregd.s2)=0
.ic v(xctrl.latb)={vdd} v(xctrl.x)=0 v(xctrl.saelb)={vdd} v(xctrl.hold)=0
.ic v(xcol.xsense_o)={vdd} v(xcol.xsense_ob)=0 v(xrep.xsense.o)=0 v(xrep.xsense.ob)={vdd}
.ic v(xsa1.o)=0 v(xsa1.ob)={vdd}
.ic v(xsa2.o)=0 v(xsa2.ob)={vdd}
.ic v(xsa3.o)=0 v(xsa3.ob)={vdd}
.ic v(xsa4.o)=0 v(xsa4.ob)={vdd}
.ic v(xsa5.o)=0 v(xsa5.ob)={vdd}
.ic v(xsa6.o)=0 v(xsa6.ob)={vdd}
.ic v(xsa7.o)=0 v(xsa7.ob)={vdd}
.ic v(xsa8.o)=0 v(xsa8.ob)={vdd}
.ic v(xsa9.o)=0 v(xsa9.ob)={vdd}
.ic v(xsa10.o)=0 v(xsa10.ob)={vdd}
.ic v(xsa11.o)=0 v(xsa11.ob)={vdd}
.ic v(xsa12.o)=0 v(xsa12.ob)={vdd}
.ic v(xsa13.o)=0 v(xsa13.ob)={vdd}
.ic v(xsa14.o)=0 v(xsa14.ob)={vdd}
.ic v(xsa15.o)=0 v(xsa15.ob)={vdd}

* reltol 2e-4 and a 50 ps step cap, as in the macro deck: at ff under mismatch the set pulse came
* within 10 ps of a 10 ps-step run at 1e-4 with the 50 ps cap at 3e-4 and at 1e-4; at 1e-3 the
* steps jumped the pulse chain and lost the latch set
.options reltol=2e-4

.control
save vdd clk cs we d a0 a1 a2 a3 pchf saef wenf q wl0f wl9f wl15f v(xctrl.lat) v(xctrl.done)
+ v(xcol.bl) v(xcol.blb) v(isof) v(xcol.xsense_sn) v(xcol.xsense_snb)
+ v(xcol.xcell0_q) v(xcol.xcell0_qb) v(xcol.xcell15_q) v(xcol.xcell15_qb) v(xcol.xcell9_q) v(xcol.xcell9_qb)
tran 10p 42.6n 0 50p
rusage all

let lat = v(xctrl.lat)
let pch_b = v(pchf)
let sae = v(saef)
let wen = v(wenf)
let bl = v(xcol.bl)
let blb = v(xcol.blb)
let iso = v(isof)
let sn = v(xcol.xsense_sn)
let snb = v(xcol.xsense_snb)
let wl_row0 = v(wl0f)
let wl_row9 = v(wl9f)
let wl_row15 = v(wl15f)
let q_row0 = v(xcol.xcell0_q)
let qb_row0 = v(xcol.xcell0_qb)
let q_row9 = v(xcol.xcell9_q)
let qb_row9 = v(xcol.xcell9_qb)
let q_row15 = v(xcol.xcell15_q)
let qb_row15 = v(xcol.xcell15_qb)
* far-column read timing of the reads of a 0 and a 1, compared with the macro's column 15
let half = 0.5 * v(vdd)[0]
let split1 = v(xcol.bl) - v(xcol.blb)
let split0 = v(xcol.blb) - v(xcol.bl)
meas tran clk_sae_r0 trig v(clk) val=$&half rise=1 td=11n targ v(saef) val=$&half rise=1 td=11n
meas tran done_sae_r0 trig v(xctrl.done) val=$&half rise=1 td=11n targ v(saef) val=$&half rise=1 td=11n
meas tran sae_pch_r0 trig v(saef) val=$&half rise=1 td=11n targ v(pchf) val=$&half fall=1 td=11n
meas tran dv15_r0 find split0 when v(saef)=$&half rise=1 td=11n
meas tran clk_sae_r1 trig v(clk) val=$&half rise=1 td=21n targ v(saef) val=$&half rise=1 td=21n
meas tran done_sae_r1 trig v(xctrl.done) val=$&half rise=1 td=21n targ v(saef) val=$&half rise=1 td=21n
meas tran sae_pch_r1 trig v(saef) val=$&half rise=1 td=21n targ v(pchf) val=$&half fall=1 td=21n
meas tran dv15_r1 find split1 when v(saef)=$&half rise=1 td=21n
set wr_singlescale
set wr_vecnames
wrdata readpath_waves.txt vdd clk cs we d a0 a1 a2 a3 lat pch_b sae wen bl blb iso sn snb q
+ wl_row0 wl_row9 wl_row15 q_row0 qb_row0 q_row9 qb_row9 q_row15 qb_row15
quit
.endc
.end
