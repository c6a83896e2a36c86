* Power path of the doubler alone, N1 and P1 under ideal comparators, periodic cycles from a start point

* sizer/power_path.tcl fills in every name in at signs below and runs one copy per run folder.
.lib @LIBRARY@ @PROCESS@
.temp @TEMPERATURE@
.option num_threads=1

.param vin_peak=@VIN_PEAK@ fin=@FIN@ period={1/fin}
.param c_in=@C_IN@ c_load=@C_LOAD@ r_load=@R_LOAD@ sink=@SINK@
.param width=@WIDTH@ length=@LENGTH@ n1_fingers=@N1_FINGERS@ p1_fingers=@P1_FINGERS@
.param trip_on_n1=@TRIP_ON_N1@ trip_off_n1=@TRIP_OFF_N1@ trip_on_p1=@TRIP_ON_P1@ trip_off_p1=@TRIP_OFF_P1@
.param delay_on_n1=@DELAY_ON_N1@ delay_off_n1=@DELAY_OFF_N1@ delay_on_p1=@DELAY_ON_P1@ delay_off_p1=@DELAY_OFF_P1@
.param v_cin0=@V_CIN0@ vout0=@VOUT0@ cycles=@CYCLES@ max_step=@MAX_STEP@ edge=@EDGE@ blank=@BLANK@

* Every logic stage takes 1 ps. The drive buffers give back the four stages
* and half a gate edge, so the middle of each gate edge falls exactly
* delay_on or delay_off after the trip point is crossed.
.param stage=1p path={4*stage + edge/2}

.csparam period={period}
.csparam cycles={cycles}
.csparam max_step={max_step}
.csparam edge={edge}
.csparam trip_on_n1={trip_on_n1}
.csparam trip_off_n1={trip_off_n1}
.csparam trip_on_p1={trip_on_p1}
.csparam trip_off_p1={trip_off_p1}
.csparam delay_on_n1={delay_on_n1}
.csparam delay_off_n1={delay_off_n1}
.csparam delay_on_p1={delay_on_p1}
.csparam delay_off_p1={delay_off_p1}

* tank and coupling capacitor, meters in series
Vin vin 0 sin(0 {vin_peak} {fin})
Vmcin vd vcin 0
Cin vcin vin {c_in}

* switches
Vmn1 vd vdn 0
Xn1 vdn gn 0 0 sky130_fd_pr__nfet_g5v0d10v5 W={width} L={length} m={n1_fingers}
Vmp1 vd vdp 0
Xp1 vdp gp vout vnw sky130_fd_pr__pfet_g5v0d10v5 W={width} L={length} m={p1_fingers}

* well switch of P1
Bwell vnw 0 V = max(v(vd), v(vout))

* load, with the VDDA and VDRV currents as one sink
Vmcl vout vcl 0
Cl vcl 0 {c_load}
Vmload vout vload 0
Rl vload 0 {r_load}
Isink vload 0 {sink}

* excess of each switch and its slope in V/ns, as the current of 1 pF
Bexcess_p1 excess_p1 0 V = v(vd) - v(vout)
Bexcess_n1 excess_n1 0 V = -v(vd)
Cslope_p1 excess_p1 slope_sense_p1 1p
Vslope_p1 slope_sense_p1 0 0
Cslope_n1 excess_n1 slope_sense_n1 1p
Vslope_n1 slope_sense_n1 0 0

* comparator inputs, positive when the trip point is passed or the excess falls
Bp1_on p1_on_x 0 V = v(excess_p1) - trip_on_p1
Bp1_off p1_off_x 0 V = trip_off_p1 - v(excess_p1)
Bp1_fall p1_fall_x 0 V = -1e3 * i(vslope_p1)
Bn1_on n1_on_x 0 V = v(excess_n1) - trip_on_n1
Bn1_off n1_off_x 0 V = trip_off_n1 - v(excess_n1)
Bn1_fall n1_fall_x 0 V = -1e3 * i(vslope_n1)
Asense [vin p1_on_x p1_off_x p1_fall_x n1_on_x n1_off_x n1_fall_x]
+ [vin_high p1_above_on p1_below_off p1_falling n1_above_on n1_below_off n1_falling] sense
.model sense adc_bridge(in_low=0 in_high=0 rise_delay={stage} fall_delay={stage})

* arming pulses at the zero crossings of VIN, rising for P1 and falling for N1
Ahigh high tie_high
.model tie_high d_pullup(load=0)
Avin_late vin_high vin_late late
.model late d_buffer(rise_delay=0.1n fall_delay=0.1n)
Aarm_p1 [vin_high ~vin_late] p1_arm logic_and
Aarm_n1 [~vin_high vin_late] n1_arm logic_and
.model logic_and d_and(rise_delay={stage} fall_delay={stage})

* P1 comparator, latch and drive
* The latch clears at the first instant after the closing at which the
* excess is below trip_off and falling. The pulse is spent when the
* comparator falls, not when the gate opens, because the gate edge would
* race the set input of the latch.
Aset_p1 [p1_above_on ~p1_spent ~p1_gate] p1_set logic_and
Ablank_p1 p1_gate p1_blanked blanking
Aclear_p1 [p1_blanked p1_below_off p1_falling] p1_clear logic_and
Alatch_p1 high high p1_set p1_clear p1_compare p1_compare_n comparator_latch
Adrive_p1 p1_compare p1_gate drive_p1
.model drive_p1 d_buffer(rise_delay={delay_on_p1 - path} fall_delay={delay_off_p1 - path})
Aspent_p1 high ~p1_compare NULL p1_arm p1_spent p1_spent_n spent_p1
.model spent_p1 d_dff(ic=0 clk_delay={stage} reset_delay={stage} rise_delay={stage} fall_delay={stage})

* N1 comparator, latch and drive
* N1 fired in the cycle before the start, so it waits for the falling crossing.
Aset_n1 [n1_above_on ~n1_spent ~n1_gate] n1_set logic_and
Ablank_n1 n1_gate n1_blanked blanking
Aclear_n1 [n1_blanked n1_below_off n1_falling] n1_clear logic_and
Alatch_n1 high high n1_set n1_clear n1_compare n1_compare_n comparator_latch
Adrive_n1 n1_compare n1_gate drive_n1
.model drive_n1 d_buffer(rise_delay={delay_on_n1 - path} fall_delay={delay_off_n1 - path})
Aspent_n1 high ~n1_compare NULL n1_arm n1_spent n1_spent_n spent_n1
.model spent_n1 d_dff(ic=1 clk_delay={stage} reset_delay={stage} rise_delay={stage} fall_delay={stage})

* The falling input is ignored until blank after the closing instant, the
* middle of the gate edge, which the tool sets 25 ps past the end of the
* edge. The edge couples into VD
* through the gate capacitance and bends the slope while it lasts, which
* reads as a peak when a switch closes less than about 0.1 ns before its
* own. Hysteresis on the running maximum is not used, because near the peak
* the excess bends at about 15 mV/ns^2 and 2 mV of it would trip 0.5 ns
* late. The blanking moves a trip only when the peak lies inside it, and
* then by half an edge and 25 ps at most.
.model blanking d_buffer(rise_delay={edge/2 + blank} fall_delay={stage})
.model comparator_latch d_dff(ic=0 set_delay={stage} reset_delay={stage} rise_delay={stage} fall_delay={stage})

* gate drive, N1 high and P1 low when closed
* The gates swing to VOUT as it was at t = 0, which is within the ripple
* (0.5 mV) of VOUT. Gate sources that multiply v(vout) by the gate state
* drive ngspice down to femtosecond steps or stop it on a timestep too small.
Agate [n1_gate p1_gate] [n1_closed p1_closed] gate_edge
.model gate_edge dac_bridge(out_low=0 out_high=1 t_rise={edge} t_fall={edge})
Bgn gn 0 V = v(n1_closed) * vout0
Bgp gp 0 V = (1 - v(p1_closed)) * vout0

* Start from a held operating point rather than with uic, so that the charges
* of N1 and P1 at t = 0 match their terminal voltages.
.ic v(vd)={v_cin0} v(vout)={vout0}

* Gear, because the trapezoidal rule rings in the switch currents and stops
* on a timestep too small at the gate edges. A minimum breakpoint spacing of
* 0.1 fs keeps the event queue from requesting steps below the time
* resolution of a double.
.option method=gear minbreak=1e-16
.save v(vin) v(vd) v(vout) v(n1_closed) v(p1_closed) i(vslope_p1) i(vslope_n1) i(vmcin) i(vmcl) i(vmload) i(vmn1) i(vmp1)
.tran {max_step} {cycles*period} 0 {max_step}

.control
set num_threads=1
run
rusage trantime

let stop_time = time[length(time) - 1]
echo "stop_time $&stop_time"

* excess of each switch, its slope and the forward current, split by sign
let x_p1 = v(vd) - v(vout)
let x_n1 = -v(vd)
let forward_p1 = i(vmp1)
let forward_n1 = -i(vmn1)
let slope_p1 = deriv(x_p1)
let slope_n1 = deriv(x_n1)
let ahead_p1 = (forward_p1 + abs(forward_p1)) / 2
let back_p1 = (abs(forward_p1) - forward_p1) / 2
let ahead_n1 = (forward_n1 + abs(forward_n1)) / 2
let back_n1 = (abs(forward_n1) - forward_n1) / 2

let k = 0
while k < cycles
  let t0 = k * period
  let t1 = (k + 1) * period
  let t_half = t0 + period / 2

  * charges
  meas tran q_cin integ i(vmcin) from=$&t0 to=$&t1
  meas tran q_cl integ i(vmcl) from=$&t0 to=$&t1
  meas tran q_load integ i(vmload) from=$&t0 to=$&t1
  meas tran q_p1_ahead integ ahead_p1 from=$&t0 to=$&t1
  meas tran q_p1_back integ back_p1 from=$&t0 to=$&t1
  meas tran q_n1_ahead integ ahead_n1 from=$&t0 to=$&t1
  meas tran q_n1_back integ back_n1 from=$&t0 to=$&t1
  echo "charge $&k q_cin $&q_cin q_cl $&q_cl q_load $&q_load p1_ahead $&q_p1_ahead p1_back $&q_p1_back n1_ahead $&q_n1_ahead n1_back $&q_n1_back"

  * peaks and the gates at the end of the cycle
  meas tran vd_min min v(vd) from=$&t0 to=$&t1
  meas tran x_p1_max max x_p1 from=$&t0 to=$&t1
  meas tran p1_end find v(p1_closed) at=$&t1
  meas tran n1_end find v(n1_closed) at=$&t1
  echo "peak $&k vd_min $&vd_min x_p1_max $&x_p1_max p1_end $&p1_end n1_end $&n1_end"

  * Switch instants, printed from the start of the cycle because echo keeps
  * six digits. A trip point not crossed leaves a negative time behind, so a
  * missing edge cannot borrow the time of the cycle before.
  * The peak is the latest sample at the largest excess between the end of
  * the closing edge and the opening, moved to the zero of the slope when one
  * lies within two steps of it. The closing edge itself is left out because
  * it dents the excess, which would stand as the peak of a switch that
  * closes just before its own.
  let p1_trip_on = -1
  let p1_close = -1
  let p1_x_close = -1
  let p1_peak = -1
  let p1_x_peak = -1
  let p1_trip_off = -1
  let p1_open = -1
  meas tran p1_trip_on when x_p1=$&trip_on_p1 rise=1 from=$&t0 to=$&t1
  meas tran p1_close when v(p1_closed)=0.5 rise=1 from=$&t0 to=$&t1
  meas tran p1_x_close find x_p1 at=$&p1_close
  meas tran p1_trip_off when x_p1=$&trip_off_p1 fall=1 from=$&p1_close to=$&t1
  meas tran p1_open when v(p1_closed)=0.5 fall=1 from=$&p1_close to=$&t1
  if p1_close ge 0
    let settled = p1_close + edge / 2
    if p1_open gt settled
      let closed = (time ge settled) * (time le p1_open)
      let held = closed * x_p1 - (1 - closed) * 10
      let p1_x_peak = vecmax(held)
      let p1_peak = vecmax((held ge p1_x_peak) * time)
      let search_from = p1_peak - 2 * max_step
      let search_to = p1_peak + 2 * max_step
      if search_from lt settled
        let search_from = settled
      end
      if search_to gt p1_open
        let search_to = p1_open
      end
      meas tran p1_peak when slope_p1=0 fall=1 from=$&search_from to=$&search_to
    end
  end
  let p1_trip_on_at = p1_trip_on - t0
  let p1_close_at = p1_close - t0
  let p1_peak_at = p1_peak - t0
  let p1_trip_off_at = p1_trip_off - t0
  let p1_open_at = p1_open - t0
  echo "instants $&k p1 trip_on $&p1_trip_on_at close $&p1_close_at x_close $&p1_x_close peak $&p1_peak_at x_peak $&p1_x_peak trip_off $&p1_trip_off_at open $&p1_open_at"

  let n1_trip_on = -1
  let n1_close = -1
  let n1_x_close = -1
  let n1_peak = -1
  let n1_x_peak = -1
  let n1_trip_off = -1
  let n1_open = -1
  meas tran n1_trip_on when x_n1=$&trip_on_n1 rise=1 from=$&t_half to=$&t1
  meas tran n1_close when v(n1_closed)=0.5 rise=1 from=$&t_half to=$&t1
  meas tran n1_x_close find x_n1 at=$&n1_close
  meas tran n1_trip_off when x_n1=$&trip_off_n1 fall=1 from=$&n1_close to=$&t1
  meas tran n1_open when v(n1_closed)=0.5 fall=1 from=$&n1_close to=$&t1
  if n1_close ge 0
    let settled = n1_close + edge / 2
    if n1_open gt settled
      let closed = (time ge settled) * (time le n1_open)
      let held = closed * x_n1 - (1 - closed) * 10
      let n1_x_peak = vecmax(held)
      let n1_peak = vecmax((held ge n1_x_peak) * time)
      let search_from = n1_peak - 2 * max_step
      let search_to = n1_peak + 2 * max_step
      if search_from lt settled
        let search_from = settled
      end
      if search_to gt n1_open
        let search_to = n1_open
      end
      meas tran n1_peak when slope_n1=0 fall=1 from=$&search_from to=$&search_to
    end
  end
  let n1_trip_on_at = n1_trip_on - t0
  let n1_close_at = n1_close - t0
  let n1_peak_at = n1_peak - t0
  let n1_trip_off_at = n1_trip_off - t0
  let n1_open_at = n1_open - t0
  echo "instants $&k n1 trip_on $&n1_trip_on_at close $&n1_close_at x_close $&n1_x_close peak $&n1_peak_at x_peak $&n1_x_peak trip_off $&n1_trip_off_at open $&n1_open_at"

  let k = k + 1
end
.endc
.end
