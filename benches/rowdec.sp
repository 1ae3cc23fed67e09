* sram_rowdec bench: enable to wordline delay, replica skew and decode errors

* pass-gate width of spice/sram_bitcell.spice, 32 gates a row at its length
.param wpg=0.3u

Vdd vdd 0 {vdd}
Vdrv vdrv 0 {vdd}

* count through all 16 rows, the address settling while WLEN is low
Va0 a0src 0 pulse(0 {vdd} 6n 100p 100p 4.9n 10n)
Va1 a1src 0 pulse(0 {vdd} 11n 100p 100p 9.9n 20n)
Va2 a2src 0 pulse(0 {vdd} 21n 100p 100p 19.9n 40n)
Va3 a3src 0 pulse(0 {vdd} 41n 100p 100p 39.9n 80n)
Vwlen wlensrc 0 pulse(0 {vdd} 2.5n 100p 100p 1.9n 5n)
xba0 a0 a0src vdrv 0 sg13g2_buf_2
xba1 a1 a1src vdrv 0 sg13g2_buf_2
xba2 a2 a2src vdrv 0 sg13g2_buf_2
xba3 a3 a3src vdrv 0 sg13g2_buf_2
xbwlen wlen wlensrc vdrv 0 sg13g2_buf_2

xdut a0 a1 a2 a3 wlen wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14
+ wl15 rwl vdd 0 sram_rowdec

* 50 um of wire in four pieces, eight pass-gate gates on each
.subckt wordline_load near far vss
Xr1 near n1 Rparasitic r=10
Xc1 n1 vss cparasitic c=2f
Xg1 vss n1 vss vss sg13_lv_nmos w={8*wpg} l=0.14u
Xr2 n1 n2 Rparasitic r=10
Xc2 n2 vss cparasitic c=2f
Xg2 vss n2 vss vss sg13_lv_nmos w={8*wpg} l=0.14u
Xr3 n2 n3 Rparasitic r=10
Xc3 n3 vss cparasitic c=2f
Xg3 vss n3 vss vss sg13_lv_nmos w={8*wpg} l=0.14u
Xr4 n3 far Rparasitic r=10
Xc4 far vss cparasitic c=2f
Xg4 vss far vss vss sg13_lv_nmos w={8*wpg} l=0.14u
.ends

xl0 wl0 far0 0 wordline_load
xl1 wl1 far1 0 wordline_load
xl2 wl2 far2 0 wordline_load
xl3 wl3 far3 0 wordline_load
xl4 wl4 far4 0 wordline_load
xl5 wl5 far5 0 wordline_load
xl6 wl6 far6 0 wordline_load
xl7 wl7 far7 0 wordline_load
xl8 wl8 far8 0 wordline_load
xl9 wl9 far9 0 wordline_load
xl10 wl10 far10 0 wordline_load
xl11 wl11 far11 0 wordline_load
xl12 wl12 far12 0 wordline_load
xl13 wl13 far13 0 wordline_load
xl14 wl14 far14 0 wordline_load
xl15 wl15 far15 0 wordline_load

* dummy row plus the replica column gates at its far end
xlr rwl far16 0 wordline_load
Xgr 0 far16 0 0 sg13_lv_nmos w={4*wpg} l=0.14u

.control
save v(vdd) v(wlen) v(far0) v(far1) v(far2) v(far3) v(far4) v(far5) v(far6) v(far7)
+ v(far8) v(far9) v(far10) v(far11) v(far12) v(far13) v(far14) v(far15) v(far16)
tran 5p 81n
let vs = v(vdd)[0]
let half = 0.5*vs
let low = 0.1*vs
let high = 0.95*vs
set half = "$&half"
set low = "$&low"
set high = "$&high"
set errors = 0
set worst_wl = 0
set worst_rwl = 0
set worst_skew = 0

* row k is addressed in cycle k, 5 ns long, WLEN high from 2.5 to 4.5 ns
foreach k 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  let start = $k*5n
  let rise = start + 2.5n
  let strobe = start + 4.4n
  let stop = start + 4.6n
  let quiet = start + 0.2n
  let pulse = $k + 1
  set rise = "$&rise"
  set strobe = "$&strobe"
  set stop = "$&stop"
  set quiet = "$&quiet"
  set pulse = "$&pulse"

  meas tran t_wl trig v(wlen) val=$half rise=$pulse targ v(far$k) val=$half rise=1 td=$rise
  meas tran t_rwl trig v(wlen) val=$half rise=$pulse targ v(far16) val=$half rise=1 td=$rise
  let skew = t_rwl - t_wl
  if t_wl > $worst_wl
    set worst_wl = "$&t_wl"
  end
  if t_rwl > $worst_rwl
    set worst_rwl = "$&t_rwl"
  end
  if abs(skew) > abs($worst_skew)
    set worst_skew = "$&skew"
  end

  foreach line 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16
    meas tran v_idle max v(far$line) from=$quiet to=$rise
    if v_idle > $low
      let e = $errors + 1
      set errors = "$&e"
    end
    if $line = $k
      meas tran v_on find v(far$line) at=$strobe
      if v_on < $high
        let e = $errors + 1
        set errors = "$&e"
      end
    else
      if $line = 16
        meas tran v_on find v(far$line) at=$strobe
        if v_on < $high
          let e = $errors + 1
          set errors = "$&e"
        end
      else
        meas tran v_off max v(far$line) from=$rise to=$stop
        if v_off > $low
          let e = $errors + 1
          set errors = "$&e"
        end
      end
    end
  end
end

let wlen_to_wl = 1e12*$worst_wl
let wlen_to_rwl = 1e12*$worst_rwl
let rwl_skew = 1e12*$worst_skew
let decode_errors = $errors
print wlen_to_wl wlen_to_rwl rwl_skew decode_errors
quit
.endc
.end
