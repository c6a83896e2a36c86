* Calibration comparator avd_cal with both comparators and drivers on its CTL lines: line levels, settling, divider delay and the control current
.option num_threads=1

* VDDA in volts, set with --at vdda=3.0
.param vdda=3.4
.csparam period={1/fin}

* tank and supplies: CMP_CAL alone on one meter, the comparators and the
* drivers' logic on another, and the drivers' stages on VDRV
Vin vin 0 sin(0 {vdd} {fin})
Vdda vdda_feed 0 {vdda}
Vsense vdda_feed vdda 0
Vcmp vdda_feed vdda_cmp 0
Vdrv vdrv 0 {vdda}
Vout vout 0 {vdda}
Vring ring 0 {vdda}
Vsu su 0 0
Vsub sub 0 {vdda}

Xcal vin 0 vdda cal ctl0 ctl1 ctl2 ctl3 avd_cal

* VD in phase with VIN, 0.3 V past both rails at its peaks, so that each
* comparator fires once a cycle; no switch current flows back into it
Bvd vd 0 V = 0.5*vdda + (0.5*vdda + 0.3)*v(vin)/vdd
Bnw vnw 0 V = max(v(vd), vdda)

* the CTL lines load both comparators
Xcmpn vd 0 vdda_cmp ctl0 ctl1 gn su sub cmp_n avd_cmp_n
Xdrvn cmp_n cal su sub 0 vdda_cmp vdrv gn avd_drv_n
Xn1 vd 0 gn ring avd_n1
Xcmpp vd 0 vdda_cmp vnw ctl2 ctl3 gp su sub cmp_p avd_cmp_p
Xdrvp cmp_p cal su sub 0 vdda_cmp vdrv vnw gp avd_drv_p
Xp1 vd vout gp vnw 0 avd_p1

.control
* A maximum step of 75 ps moves every settling time by 19.1 ps at most
* against 50 ps, and 100 ps would move the CTL lines by up to 29 ps.
let stop_time = 5.05*period
tran 75p $&stop_time 0 75p
let supply = v(vdda)[0]
let high = 0.9*supply
let low = 0.1*supply

* measured cycles 3 and 4
let first = 3*period
let last = 5*period
meas tran vdda_amp avg i(Vsense) from=$&first to=$&last
let vdda_ua = 1e6*vdda_amp
echo "vdda_ua = $&vdda_ua"
meas tran cmp_amp avg i(Vcmp) from=$&first to=$&last
meas tran drv_amp avg i(Vdrv) from=$&first to=$&last
let comparators_ua = 1e6*cmp_amp
let control_ua = vdda_ua + comparators_ua
let drive_ua = -1e6*drv_amp
echo "comparators_ua = $&comparators_ua"
echo "control_ua = $&control_ua"
echo "drive_ua = $&drive_ua"

* gate pulses in the two measured cycles, per cycle
let gate_half = 0.5*supply
let n_edges = 0
let p_edges = 0
let gate_n = v(gn)
let gate_p = v(gp)
let cycle_window = (time gt first)*(time lt last)
let n_rise = (gate_n gt gate_half)*cycle_window
let p_rise = (gate_p lt gate_half)*cycle_window
let k = 1
while k < length(time)
  if n_rise[k] > n_rise[k-1]
    let n_edges = n_edges + 1
  end
  if p_rise[k] > p_rise[k-1]
    let p_edges = p_edges + 1
  end
  let k = k + 1
end
let n1_pulses = n_edges/2
let p1_pulses = p_edges/2
echo "n1_pulses = $&n1_pulses"
echo "p1_pulses = $&p1_pulses"

let pos_peak = first + 0.25*period
let neg_peak = first + 0.75*period

* divider delay, against the VIN crossings of cycle 3
let up = first
let down = first + 0.5*period
let early = up - 0.125*period
meas tran divider_up when v(xcal.vin_div)=v(xcal.ref_div) rise=1 td=$&early
let divider_delay_ns = 1e9*(divider_up - up)
echo "divider_delay_ns = $&divider_delay_ns"
let early = down - 0.125*period
meas tran divider_down when v(xcal.vin_div)=v(xcal.ref_div) fall=1 td=$&early
let divider_fall_delay_ns = 1e9*(divider_down - down)
echo "divider_fall_delay_ns = $&divider_fall_delay_ns"

* Each line is turned into its CAL-like form (CTL0 and CTL2 mirrored about VDDA), so that
* every line must rise after the rising VIN crossing and fall after the falling one.
* A figure is named by the VIN crossing, so ctl0_rise_ns is the fall of CTL0.
compose mirrored values 0 1 0 1 0
let sample = vector(length(time))
let index = 0
let swing_pct = 100
let settle_ns = 0
let complete = 1
foreach line cal ctl0 ctl1 ctl2 ctl3
  let flip = mirrored[index]
  let index = index + 1
  let y = v($line) + flip*(supply - 2*v($line))

  meas tran level_pos find v($line) at=$&pos_peak
  meas tran level_neg find v($line) at=$&neg_peak
  echo "{$line}_pos_v = $&level_pos"
  echo "{$line}_neg_v = $&level_neg"
  let y_pos = level_pos + flip*(supply - 2*level_pos)
  let y_neg = level_neg + flip*(supply - 2*level_neg)
  let swing = 100*(y_pos - y_neg)/supply
  if swing < swing_pct
    let swing_pct = swing
  end

  let worst_rise = -1
  let worst_fall = -1
  let rise_found = 1
  let fall_found = 1
  let cycle = 3
  while cycle < 5
    let up = cycle*period
    let down = up + 0.5*period
    let next = up + period

*   rise: the last sample under 90% in the half cycle, then the crossing just
*   after it, interpolated here because meas with td close before a crossing
*   returns a wrong time or the next crossing
    let stop = down - 20p
    meas tran end_level find y at=$&stop
    let late = vecmax((y lt high)*(time gt up)*(time lt down)*time)
    let before = vecmax((y lt high)*(time gt up - 0.25*period)*(time le up)*time)
    if end_level < high
      let rise_found = 0
    else
      if late > 0
        let last = late
      else
        let last = before
      end
      if last > 0
        let k = vecmax((time le last)*sample)
        let crossing = time[k] + (high - y[k])*(time[k+1] - time[k])/(y[k+1] - y[k])
      else
        let rise_found = 0
        let crossing = up
      end
      let settle = crossing - up
      if settle > worst_rise
        let worst_rise = settle
      end
    end

*   fall: the same against 10% after the falling crossing
    let stop = next - 20p
    meas tran end_level find y at=$&stop
    let late = vecmax((y gt low)*(time gt down)*(time lt next)*time)
    let before = vecmax((y gt low)*(time gt down - 0.25*period)*(time le down)*time)
    if end_level > low
      let fall_found = 0
    else
      if late > 0
        let last = late
      else
        let last = before
      end
      if last > 0
        let k = vecmax((time le last)*sample)
        let crossing = time[k] + (low - y[k])*(time[k+1] - time[k])/(y[k+1] - y[k])
      else
        let fall_found = 0
        let crossing = down
      end
      let settle = crossing - down
      if settle > worst_fall
        let worst_fall = settle
      end
    end

    let cycle = cycle + 1
  end

  if rise_found > 0
    let rise_ns = 1e9*worst_rise
    echo "{$line}_rise_ns = $&rise_ns"
    if rise_ns > settle_ns
      let settle_ns = rise_ns
    end
  else
    let complete = 0
  end
  if fall_found > 0
    let fall_ns = 1e9*worst_fall
    echo "{$line}_fall_ns = $&fall_ns"
    if fall_ns > settle_ns
      let settle_ns = fall_ns
    end
  else
    let complete = 0
  end
end

if complete > 0
  echo "settle_ns = $&settle_ns"
end
echo "swing_pct = $&swing_pct"
.endc
.end
