* replica bitline load: RBL discharged by a fixed test current with every replica cell off

.include spice/sram_replica.spice

.param isink=20u

Vdd vdd 0 {vdd}
Vrwl rwl 0 0
* precharge on at the start, released before the test current starts
Vpch pch_b 0 pwl(0 0 0.1n 0 0.15n {vdd})
xrep rwl pch_b rbl vdd 0 sram_replica

* the control block for its RBL detector, idle with the clock low
xctrl 0 0 0 rbl rwl wlen pchc wen sae saeb iso clrb clkbuf vdd 0 sram_ctrl

* test current, a measurement source and no part of the macro
Isink rbl 0 pwl(0 0 0.2n 0 0.21n {isink})
.csparam current={isink}

.control
tran 1p 2.5n 0 5p
let high = 0.9 * v(vdd)[0]
let half = 0.5 * v(vdd)[0]
meas tran t_high when v(rbl)=$&high fall=1
meas tran t_half when v(rbl)=$&half fall=1
meas tran rbl_at_done find v(rbl) when v(xctrl.done)=$&half rise=1
let c_rbl = 1e15 * $&current * (t_half - t_high) / (high - half)
let rbl_trip = 1000 * rbl_at_done
print c_rbl rbl_trip
.endc
.end
