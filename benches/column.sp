sram_column bench, a 0 and a 1 written and read through one column
.param tr=100p

Vdd vdd 0 {vdd}

* write 0, read, write 1 and read on row 0, one access each 10 ns, with SAE 0.3 ns after WL0
Vpch pchsrc 0 pwl(0 0 2n 0 {2n+tr} {vdd} 3.6n {vdd} {3.6n+tr} 0 12n 0 {12n+tr} {vdd} 13.6n {vdd} {13.6n+tr} 0
+ 22n 0 {22n+tr} {vdd} 23.6n {vdd} {23.6n+tr} 0 32n 0 {32n+tr} {vdd} 33.6n {vdd} {33.6n+tr} 0)
Vwl wlsrc 0 pwl(0 0 2.2n 0 {2.2n+tr} {vdd} 3.2n {vdd} {3.2n+tr} 0 12.2n 0 {12.2n+tr} {vdd} 12.5n {vdd} {12.5n+tr} 0
+ 22.2n 0 {22.2n+tr} {vdd} 23.2n {vdd} {23.2n+tr} 0 32.2n 0 {32.2n+tr} {vdd} 32.5n {vdd} {32.5n+tr} 0)
Vwen wensrc 0 pwl(0 0 2.2n 0 {2.2n+tr} {vdd} 3.2n {vdd} {3.2n+tr} 0 22.2n 0 {22.2n+tr} {vdd} 23.2n {vdd} {23.2n+tr} 0)
* Each 10 ns edge opens with ISO high and SAE low, then CLRB low for 0.5 ns restores the sense
* nodes, and ISO falls 1.3 ns before the wordline. A read raises SAE and ISO together, SAEB after.
Vsae saesrc 0 pwl(0 0 12.5n 0 {12.5n+tr} {vdd} 20.1n {vdd} {20.1n+tr} 0 32.5n 0 {32.5n+tr} {vdd} 40.1n {vdd} {40.1n+tr} 0)
Vsaeb saebsrc 0 pwl(0 {vdd} 12.6n {vdd} {12.6n+tr} 0 20.2n 0 {20.2n+tr} {vdd} 32.6n {vdd} {32.6n+tr} 0
+ 40.2n 0 {40.2n+tr} {vdd})
Viso isosrc 0 pwl(0 {vdd} 0.9n {vdd} {0.9n+tr} 0 10n 0 {10n+tr} {vdd} 10.9n {vdd} {10.9n+tr} 0
+ 12.5n 0 {12.5n+tr} {vdd} 20.9n {vdd} {20.9n+tr} 0 30n 0 {30n+tr} {vdd} 30.9n {vdd} {30.9n+tr} 0
+ 32.5n 0 {32.5n+tr} {vdd} 40.9n {vdd} {40.9n+tr} 0)
Vclrb clrbsrc 0 pwl(0 0 0.8n 0 {0.8n+tr} {vdd} 10.3n {vdd} {10.3n+tr} 0 10.8n 0 {10.8n+tr} {vdd}
+ 20.3n {vdd} {20.3n+tr} 0 20.8n 0 {20.8n+tr} {vdd} 30.3n {vdd} {30.3n+tr} 0 30.8n 0 {30.8n+tr} {vdd}
+ 40.3n {vdd} {40.3n+tr} 0 40.8n 0 {40.8n+tr} {vdd})
Vd dsrc 0 pwl(0 0 21n 0 {21n+tr} {vdd})

* kit buffers between the sources and the column, a kit buffer as the Q load
xbpch pch_b pchsrc vdd 0 sg13g2_buf_1
xbwl wl0 wlsrc vdd 0 sg13g2_buf_1
xbwen wen wensrc vdd 0 sg13g2_buf_1
xbsae sae saesrc vdd 0 sg13g2_buf_1
xbsaeb saeb saebsrc vdd 0 sg13g2_buf_1
xbiso iso isosrc vdd 0 sg13g2_buf_1
xbclrb clrb clrbsrc vdd 0 sg13g2_buf_1
xbd d dsrc vdd 0 sg13g2_buf_1
xdut wl0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 pch_b wen sae saeb iso clrb d q vdd 0 sram_column
xload qload q vdd 0 sg13g2_buf_1

* every cell holds 1, so the first write flips row 0; Q starts at 1, so both reads must move it
.ic v(xdut.xcell0.q)={vdd} v(xdut.xcell0.qb)=0 v(xdut.xcell1.q)={vdd} v(xdut.xcell1.qb)=0
.ic v(xdut.xcell2.q)={vdd} v(xdut.xcell2.qb)=0 v(xdut.xcell3.q)={vdd} v(xdut.xcell3.qb)=0
.ic v(xdut.xcell4.q)={vdd} v(xdut.xcell4.qb)=0 v(xdut.xcell5.q)={vdd} v(xdut.xcell5.qb)=0
.ic v(xdut.xcell6.q)={vdd} v(xdut.xcell6.qb)=0 v(xdut.xcell7.q)={vdd} v(xdut.xcell7.qb)=0
.ic v(xdut.xcell8.q)={vdd} v(xdut.xcell8.qb)=0 v(xdut.xcell9.q)={vdd} v(xdut.xcell9.qb)=0
.ic v(xdut.xcell10.q)={vdd} v(xdut.xcell10.qb)=0 v(xdut.xcell11.q)={vdd} v(xdut.xcell11.qb)=0
.ic v(xdut.xcell12.q)={vdd} v(xdut.xcell12.qb)=0 v(xdut.xcell13.q)={vdd} v(xdut.xcell13.qb)=0
.ic v(xdut.xcell14.q)={vdd} v(xdut.xcell14.qb)=0 v(xdut.xcell15.q)={vdd} v(xdut.xcell15.qb)=0
.ic v(xdut.xsense.o)={vdd} v(xdut.xsense.ob)=0

.control
save vdd sae q v(xdut.bl) v(xdut.blb)
tran 10p 42n 0 20p

* bitline split at SAE 50%, signed towards the value read: 0 in the first read, 1 in the second
let half = 0.5 * v(vdd)[0]
let split0 = v(xdut.blb) - v(xdut.bl)
let split1 = v(xdut.bl) - v(xdut.blb)
meas tran dv_read0 find split0 when v(sae)=$&half rise=1 td=12n
meas tran dv_read1 find split1 when v(sae)=$&half rise=1 td=32n
meas tran q_read0 find v(q) at=21.5n
meas tran q_read1 find v(q) at=41.5n

let dv0 = 1000 * dv_read0
let dv1 = 1000 * dv_read1
let wrong = (q_read0 gt 0.1 * v(vdd)[0]) + (q_read1 lt 0.9 * v(vdd)[0])
echo "dv_sae = $&dv0"
echo "dv_sae = $&dv1"
echo "wrong_decisions = $&wrong"
.endc
.end
