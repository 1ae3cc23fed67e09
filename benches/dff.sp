* sram_dff bench: clock-to-q, setup and hold at the CLK pin, and a capture sequence

.param tslew=100p
.param va=0 vb=1 vc=1 t1=2n t2=6.6n

Vdd vdd 0 {vdd}
Vdrv vdrv 0 {vdd}

* search register
Vclk clksrc 0 pwl(0 0 1n 0 1.1n {vdd} 2.5n {vdd} 2.6n 0 4n 0 4.1n {vdd} 6n {vdd} 6.1n 0)
Vd dsrc 0 pwl(0 {va*vdd} {t1} {va*vdd} {t1+tslew} {vb*vdd} {t2} {vb*vdd} {t2+tslew} {vc*vdd})
xbc clk clksrc vdrv 0 sg13g2_buf_2
xbd d dsrc vdrv 0 sg13g2_buf_2
xdut d clk q vdd 0 sram_dff
xlq qo q vdrv 0 sg13g2_buf_1
Xwq q 0 cparasitic c=5f

* sequence register, clock stopped high from 18 to 38 ns and low from 38 to 60 ns
Vclk2 clk2src 0 pwl(0 0 2n 0 2.1n {vdd} 4n {vdd} 4.1n 0 6n 0 6.1n {vdd} 8n {vdd} 8.1n 0
+ 10n 0 10.1n {vdd} 12n {vdd} 12.1n 0 14n 0 14.1n {vdd} 16n {vdd} 16.1n 0
+ 18n 0 18.1n {vdd} 38n {vdd} 38.1n 0 60n 0 60.1n {vdd} 62n {vdd} 62.1n 0 64n 0 64.1n {vdd})
Vd2 d2src 0 pwl(0 0 4n 0 4.1n {vdd} 12n {vdd} 12.1n 0 16n 0 16.1n {vdd}
+ 22n {vdd} 22.1n 0 28n 0 28.1n {vdd} 32n {vdd} 32.1n 0
+ 42n 0 42.1n {vdd} 48n {vdd} 48.1n 0 52n 0 52.1n {vdd} 56n {vdd} 56.1n 0
+ 62n 0 62.1n {vdd})
xbc2 clk2 clk2src vdrv 0 sg13g2_buf_2
xbd2 d2 d2src vdrv 0 sg13g2_buf_2
xdut2 d2 clk2 q2 vdd 0 sram_dff
xlq2 qo2 q2 vdrv 0 sg13g2_buf_1
Xwq2 q2 0 cparasitic c=5f

.control
save v(vdd) v(clk) v(d) v(q) v(clk2) v(d2) v(q2)

* capture sequence
tran 2p 66n
let vs = v(vdd)[0]
let half = 0.5*vs
set vs = "$&vs"
set half = "$&half"
set errors = 0
set expect = ( 0 1 1 0 1 1 1 0 1 )
set strobe = ( 3.5n 7.5n 11.5n 15.5n 19.5n 37n 57n 61.5n 65.5n )
let k = 0
foreach ts $strobe
  let k = k + 1
  set kk = "$&k"
  meas tran qs find v(q2) at=$ts
  if abs(qs - $expect[$kk]*$vs) > 0.1*$vs
    let e = $errors + 1
    set errors = "$&e"
  end
end

* nominal clock-to-q, data settled 1.5 ns ahead
foreach p 0 1
  let np = 1 - $p
  alterparam va = $&np
  alterparam vb = $p
  alterparam vc = $p
  alterparam t1 = 2.5n
  alterparam t2 = 6.6n
  reset
  tran 2p 7n
  meas tran tc when v(clk)=$half rise=2
  meas tran tq when v(q)=$half cross=1 td=3.9n
  let tcq = tq - tc
  set tcq$p = "$&tcq"
  meas tran qe find v(q) at=6.9n
  if abs(qe - $p*$vs) > 0.1*$vs
    let e = $errors + 1
    set errors = "$&e"
  end
end

* setup and hold by bisection of the data edge against the clock edge
* hold is data change minus clock edge at the pins and may be negative, which
* means the data may change that long before the clock edge
* a capture passes when q crosses half supply within 1.1 times the nominal
* clock-to-q and is still right after the clock falls
* the first two runs check the ends of the range, and a wrong result there
* counts as a capture error
foreach kind 0 1
  foreach p 0 1
    if $kind = 0
      set passmid = -1e-9
      set failmid = 1e-9
    else
      set passmid = 1e-9
      set failmid = -1e-9
    end
    if $p = 0
      set np = 1
      set tcqp = $tcq0
    else
      set np = 0
      set tcqp = $tcq1
    end
    set found = 9999e-12
    foreach step 0 1 2 3 4 5 6 7 8 9 10 11 12 13
      let mid = ($passmid + $failmid)/2
      if $step = 0
        let mid = $passmid
      end
      if $step = 1
        let mid = $failmid
      end
      let ta = 4e-9 + mid
      set mid = "$&mid"
      set ta = "$&ta"
      alterparam va = $np
      alterparam vb = $p
      if $kind = 0
        alterparam vc = $p
        alterparam t1 = $ta
        alterparam t2 = 6.6n
      else
        alterparam vc = $np
        alterparam t1 = 2n
        alterparam t2 = $ta
      end
      reset
      tran 2p 7n
      meas tran tc when v(clk)=$half rise=2
      if $kind = 0
        meas tran td when v(d)=$half cross=1
        let offset = tc - td
      else
        meas tran td when v(d)=$half cross=2
        let offset = td - tc
      end
      let tstrobe = tc + 1.1*$tcqp
      meas tran qa find v(q) at=$&tstrobe
      meas tran qe find v(q) at=6.9n
      let ok = 0
      if abs(qa - $p*$vs) < $half
        if abs(qe - $p*$vs) < 0.1*$vs
          let ok = 1
        end
      end
      if $step = 0
        if ok = 0
          let e = $errors + 1
          set errors = "$&e"
        end
      end
      if $step = 1
        if ok = 1
          let e = $errors + 1
          set errors = "$&e"
        end
      end
      if $step > 1
        if ok = 1
          set passmid = $mid
        else
          set failmid = $mid
        end
      end
      if ok = 1
        set found = "$&offset"
      end
      destroy all
    end
    set result$kind$p = $found
  end
end

* worst of both data values

let clk_to_q = 1e12*max($tcq0, $tcq1)
let setup = 1e12*max($result00, $result01)
let hold = 1e12*max($result10, $result11)
let capture_errors = $errors
print clk_to_q setup hold capture_errors
echo tcq $tcq0 $tcq1 setup $result00 $result01 hold $result10 $result11
quit
.endc
.end
