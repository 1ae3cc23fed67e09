* dead_replica bench: the read-path circuit with the replica's cells cut from RWL, so done never comes

.include benches/dead_replica_replica.inc
.include spice/sram_precharge.spice
.include spice/sram_wdrv.spice
.include spice/sram_sense.spice

.param tr=100p

Vdd vdd 0 {vdd}
Vdrv vdrv 0 {vdd}

* pins, edges at 2 ns plus 10 ns steps, inputs change 1 ns after each edge; D stays 1. The
* deselected cycle keeps WE high, so a pulse that no edge ended writes row 9 there
* edge:  2    12   22         32   42
* op:    W1   R    CS low, WE R    idle
* row:   15   0    9          9    -
Vclk clksrc 0 pulse(0 {vdd} 1.95n {tr} {tr} 4.9n 10n)
Vcs cssrc 0 pwl(0 {vdd} 13n {vdd} {13n+tr} 0 23n 0 {23n+tr} {vdd} 33n {vdd} {33n+tr} 0)
Vwe wesrc 0 pwl(0 {vdd} 3n {vdd} {3n+tr} 0 13n 0 {13n+tr} {vdd} 23n {vdd} {23n+tr} 0)
Vd dsrc 0 dc {vdd}
Va0 a0src 0 pwl(0 {vdd} 3n {vdd} {3n+tr} 0 13n 0 {13n+tr} {vdd})
Va1 a1src 0 pwl(0 {vdd} 3n {vdd} {3n+tr} 0)
Va2 a2src 0 pwl(0 {vdd} 3n {vdd} {3n+tr} 0)
Va3 a3src 0 pwl(0 {vdd} 3n {vdd} {3n+tr} 0 13n 0 {13n+tr} {vdd})
.include benches/readpath_circuit.inc

* every cell holds 0, the opposite of the 1 written to row 15, so a wordline or a write enable
* carried into a later cycle writes a 1 where it lands
.ic v(xcol.xcell0_q)=0 v(xcol.xcell0_qb)={vdd}
.ic v(xcol.xcell1_q)=0 v(xcol.xcell1_qb)={vdd}
.ic v(xcol.xcell2_q)=0 v(xcol.xcell2_qb)={vdd}
.ic v(xcol.xcell3_q)=0 v(xcol.xcell3_qb)={vdd}
.ic v(xcol.xcell4_q)=0 v(xcol.xcell4_qb)={vdd}
.ic v(xcol.xcell5_q)=0 v(xcol.xcell5_qb)={vdd}
.ic v(xcol.xcell6_q)=0 v(xcol.xcell6_qb)={vdd}
.ic v(xcol.xcell7_q)=0 v(xcol.xcell7_qb)={vdd}
.ic v(xcol.xcell8_q)=0 v(xcol.xcell8_qb)={vdd}
.ic v(xcol.xcell9_q)=0 v(xcol.xcell9_qb)={vdd}
.ic v(xcol.xcell10_q)=0 v(xcol.xcell10_qb)={vdd}
.ic v(xcol.xcell11_q)=0 v(xcol.xcell11_qb)={vdd}
.ic v(xcol.xcell12_q)=0 v(xcol.xcell12_qb)={vdd}
.ic v(xcol.xcell13_q)=0 v(xcol.xcell13_qb)={vdd}
.ic v(xcol.xcell14_q)=0 v(xcol.xcell14_qb)={vdd}
.ic v(xcol.xcell15_q)=0 v(xcol.xcell15_qb)={vdd}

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

.options reltol=2e-4

.control
save vdd clk wl0f wl9f wl15f wenf v(xctrl.lat)
+ v(xcol.xcell0_q) v(xcol.xcell1_q) v(xcol.xcell2_q) v(xcol.xcell3_q) v(xcol.xcell4_q)
+ v(xcol.xcell5_q) v(xcol.xcell6_q) v(xcol.xcell7_q) v(xcol.xcell8_q) v(xcol.xcell9_q)
+ v(xcol.xcell10_q) v(xcol.xcell11_q) v(xcol.xcell12_q) v(xcol.xcell13_q) v(xcol.xcell14_q)
+ v(xcol.xcell15_q)
tran 10p 48n 0 50p
rusage all

* cells outside the written word, row 15, that no longer hold 0
meas tran q0 find v(xcol.xcell0_q) at=47.5n
meas tran q1 find v(xcol.xcell1_q) at=47.5n
meas tran q2 find v(xcol.xcell2_q) at=47.5n
meas tran q3 find v(xcol.xcell3_q) at=47.5n
meas tran q4 find v(xcol.xcell4_q) at=47.5n
meas tran q5 find v(xcol.xcell5_q) at=47.5n
meas tran q6 find v(xcol.xcell6_q) at=47.5n
meas tran q7 find v(xcol.xcell7_q) at=47.5n
meas tran q8 find v(xcol.xcell8_q) at=47.5n
meas tran q9 find v(xcol.xcell9_q) at=47.5n
meas tran q10 find v(xcol.xcell10_q) at=47.5n
meas tran q11 find v(xcol.xcell11_q) at=47.5n
meas tran q12 find v(xcol.xcell12_q) at=47.5n
meas tran q13 find v(xcol.xcell13_q) at=47.5n
meas tran q14 find v(xcol.xcell14_q) at=47.5n
meas tran written find v(xcol.xcell15_q) at=47.5n
let half = 0.5 * v(vdd)[0]
let cell_errors = 0
foreach cell q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14
  let level = $cell
  if level > half
    let cell_errors = cell_errors + 1
  end
end
let written_errors = written lt half
print cell_errors written_errors
quit
.endc
.end
