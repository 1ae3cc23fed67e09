* input timing at the pins: setup and hold of the near and the far register against CLK

.param tclk=100p
.param va=0 vb=1 vc=1 t1=2n t2=6.6n

Vdd vdd 0 {vdd}
Vdrv vdrv 0 {vdd}

* CLK pin from a ramp of the given 10 to 90% time, through the source's 50 ohm
Vclk clksrc 0 pwl(0 0 1n 0 {1n+1.25*tclk} {vdd} 2.5n {vdd} {2.5n+1.25*tclk} 0 4n 0 {4n+1.25*tclk} {vdd} 6n {vdd} {6n+1.25*tclk} 0)
Xrclk clksrc clk Rparasitic r=50

* data pins of the near and the far register from kit buffers, as in the macro decks
Vd dsrc 0 pwl(0 {va*vdd} {t1} {va*vdd} {t1+100p} {vb*vdd} {t2} {vb*vdd} {t2+100p} {vc*vdd})
xbdn dn dsrc vdrv 0 sg13g2_buf_2
xbdf df dsrc vdrv 0 sg13g2_buf_2

* the macro's clock tree: pin wire, the control's buffer and the 22 registers on its output
XCCLK clk 0 cparasitic c=2f
XRCLKBUF clkbuf clkbuff Rparasitic r=60
XCCLKBUFN clkbuf 0 cparasitic c=8f
XCCLKBUFF clkbuff 0 cparasitic c=8f
xctrl clk csr wer vdd 0 wlen pch_b wen sae saeb iso clrb clkbuf vdd 0 sram_ctrl
xregnear dn clkbuf qn vdd 0 sram_dff
xrega1 0 clkbuf ar1 vdd 0 sram_dff
xrega2 0 clkbuf ar2 vdd 0 sram_dff
xrega3 0 clkbuf ar3 vdd 0 sram_dff
xregcs 0 clkbuf csr vdd 0 sram_dff
xregwe 0 clkbuf wer vdd 0 sram_dff
xregd0 0 clkbuf dr0 vdd 0 sram_dff
xregd1 0 clkbuf dr1 vdd 0 sram_dff
xregd2 0 clkbuf dr2 vdd 0 sram_dff
xregd3 0 clkbuf dr3 vdd 0 sram_dff
xregd4 0 clkbuf dr4 vdd 0 sram_dff
xregd5 0 clkbuf dr5 vdd 0 sram_dff
xregd6 0 clkbuf dr6 vdd 0 sram_dff
xregd7 0 clkbuf dr7 vdd 0 sram_dff
xregd8 0 clkbuff dr8 vdd 0 sram_dff
xregd9 0 clkbuff dr9 vdd 0 sram_dff
xregd10 0 clkbuff dr10 vdd 0 sram_dff
xregd11 0 clkbuff dr11 vdd 0 sram_dff
xregd12 0 clkbuff dr12 vdd 0 sram_dff
xregd13 0 clkbuff dr13 vdd 0 sram_dff
xregd14 0 clkbuff dr14 vdd 0 sram_dff
xregfar df clkbuff qf vdd 0 sram_dff

* register outputs loaded as in the macro, by a predecoder or a write driver gate and wire
Xwqn qn 0 cparasitic c=5f
Xwqf qf 0 cparasitic c=5f

.control
save v(clk) v(dn) v(df) v(qn) v(qf)
set errors = 0

* nominal clock-to-q from the pin, data settled 1.5 ns ahead
foreach p 0 1
  let np = 1 - $p
  alterparam va = $&np
  alterparam vb = $p
  alterparam vc = $p
  alterparam t1 = 2.5n
  alterparam t2 = 6.6n
  reset
  tran 10p 7n 0 10p
  let vs = v(vdd)[0]
  set vs = "$&vs"
  let half = 0.5*$vs
  set half = "$&half"
  meas tran tc when v(clk)=$half rise=2
  meas tran tqn when v(qn)=$half cross=1 td=3.9n
  meas tran tqf when v(qf)=$half cross=1 td=3.9n
  let tcq = max(tqn, tqf) - tc
  set tcq$p = "$&tcq"
  meas tran qen find v(qn) at=6.9n
  meas tran qef find v(qf) at=6.9n
  if abs(qen - $p*$vs) > 0.1*$vs
    let e = $errors + 1
    set errors = "$&e"
  end
  if abs(qef - $p*$vs) > 0.1*$vs
    let e = $errors + 1
    set errors = "$&e"
  end
  destroy all
end

* setup (kind 0) and hold (kind 1) by bisection of the data edge against the clock edge at the
* pins; a capture passes when both registers' q cross half supply within 1.1 times the nominal
* clock-to-q and are still right after the clock falls. The first two runs check the ends of
* the range, and a wrong result there counts as a capture error. A negative hold means the
* data may change that long before the clock edge
foreach kind 0 1
  foreach p 0 1
    if $kind = 0
      set passmid = -1.5e-9
      set failmid = 1.5e-9
    else
      set passmid = 1.5e-9
      set failmid = -1.5e-9
    end
    if $p = 0
      set np = 1
      set tcqp = $tcq0
    else
      set np = 0
      set tcqp = $tcq1
    end
    set found = 9999e-12
    foreach step 0 1 2 3 4 5 6 7 8 9 10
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
      tran 10p 7n 0 10p
      meas tran tc when v(clk)=$half rise=2
      if $kind = 0
        meas tran tdn when v(dn)=$half cross=1
        meas tran tdf when v(df)=$half cross=1
        let offset = max(tc - tdn, tc - tdf)
      else
        meas tran tdn when v(dn)=$half cross=2
        meas tran tdf when v(df)=$half cross=2
        let offset = max(tdn - tc, tdf - tc)
      end
      let tstrobe = tc + 1.1*$tcqp
      meas tran qan find v(qn) at=$&tstrobe
      meas tran qaf find v(qf) at=$&tstrobe
      meas tran qen find v(qn) at=6.9n
      meas tran qef find v(qf) at=6.9n
      let ok = 0
      if abs(qan - $p*$vs) < $half
        if abs(qaf - $p*$vs) < $half
          if abs(qen - $p*$vs) < 0.1*$vs
            if abs(qef - $p*$vs) < 0.1*$vs
              let ok = 1
            end
          end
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

let clk_to_q = 1e12*max($tcq0, $tcq1)
let setup = 1e12*max($result00, $result01)
let hold = 1e12*max($result10, $result11)
let capture_errors = $errors
print clk_to_q setup hold capture_errors
quit
.endc
.end
