* hold static noise margin of the bitcell

.include spice/sram_bitcell.spice
.param vdd=1.2

vdd vdd 0 {vdd}
vwl wl 0 0
vbl bl 0 {vdd}
vblb blb 0 {vdd}
x1 bl blb wl vdd 0 sram_bitcell

* forcing source, switched onto one storage node at a time
* both halves come from one instance so that they share its mismatch draw
vforce force 0 0
rforceq force x1.q 1e12
rforceqb force x1.qb 1
.csparam vsupply={vdd}

.control
dc vforce 0 $&vsupply 2m

alter rforceqb = 1e12
alter rforceq = 1
dc vforce 0 $&vsupply 2m

set wr_singlescale
set wr_vecnames
wrdata butterfly.dat dc1.v(x1.q) dc2.v(x1.qb)
.endc
