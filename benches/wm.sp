* write margin of the bitcell

.include spice/sram_bitcell.spice
.param vdd=1.2
.param qstart={vdd}

vdd vdd 0 {vdd}
vwl wl 0 0
vbl bl 0 {vdd-qstart}
vblb blb 0 {qstart}
x1 bl blb wl vdd 0 sram_bitcell

* the dc sweep follows the stored state from its nodeset up to the fold where it is lost
.nodeset v(x1.q)={qstart} v(x1.qb)={vdd-qstart}
.csparam vsupply={vdd}

.control
save v(x1.q) v(x1.qb)
dc vwl 0 $&vsupply 1m
meas dc wl_flip_low when v(x1.q)=v(x1.qb)

alterparam qstart=0
reset
dc vwl 0 $&vsupply 1m
meas dc wl_flip_high when v(x1.q)=v(x1.qb)

let write_margin = 1000*(vsupply - dc1.wl_flip_low)
if wl_flip_high > dc1.wl_flip_low
  let write_margin = 1000*(vsupply - wl_flip_high)
end
print write_margin
.endc
