* Comparator and driver delays of N1 and P1, each comparator driving its real switch array

* VDDA and VDRV come from vdda (signoff's at sets it). The corner's fin sets
* the sine segments, whose slope at the nominal trip points is the design's
* 93 mV/ns (a 2 V sine 0.3 V short of its peak).
* A maximum step of 100 ps moves no delay or gate edge by more than 16 ps
* from 50 ps, and no trip point by 0.1 mV, at about half the cost.
.param vdda=3.4
.param w0={2*3.14159265*fin}
.option num_threads=1

* supplies, one meter each
Vddan vdda_n 0 {vdda}
Vdrvn vdrv_n 0 {vdda}
Vddap vdda_p 0 {vdda}
Vdrvp vdrv_p 0 {vdda}
Vout vout 0 {vdda}
Vring ring 0 {vdda}
Vsu su 0 0
Vsub sub 0 {vdda}

* CAL as the calibration comparator would give it: N1 conducts while it is low
* and P1 while it is high, and each edge into a conduction half clears a latch
Vcal cal_n 0 pwl(0 {vdda} 20n {vdda} 20.2n 0 190n 0 190.2n {vdda} 200n {vdda} 200.2n 0
+ 440n 0 440.2n {vdda} 790n {vdda} 790.2n 0 850n 0 850.2n {vdda} 860n {vdda} 860.2n 0)
Bcalp cal_p 0 V = vdda - v(cal_n)
Bctl0 ctl0 0 V = vdda - v(cal_n)
Bctl1 ctl1 0 V = v(cal_n)
Bctl2 ctl2 0 V = vdda - v(cal_p)
Bctl3 ctl3 0 V = v(cal_p)

* VD as N1 sees it, from VSS. P1 sees its mirror image about VDDA.
* Phases: trip on by a slow ramp (30 to 180 ns), trip off by a slow ramp with
* the switch closed (207 to 440 ns, from 0.45 V past the rail, because the
* offset grows with VDDA), hold trip by a ramp of 4 mV/ns (450 to 625 ns),
* the turn-on edge on a sine segment (from 800 ns) and, after CAL clears the
* latch again with VD held past the turn-off trip, the turn-off edge on a
* sine segment (from 880 ns).
.param tc1=819.1n tc2=880n
Bexcessn excess_n 0 V = time < 30n ? 0.15 : (time < 180n ? 0.15 - 2e6*(time-30n) :
+ (time < 190n ? -0.15 - 3e7*(time-180n) : (time < 207n ? -0.45 :
+ (time < 440n ? min(-0.45 + 2e6*(time-207n), 0.1) : (time < 450n ? 0.1 :
+ (time < 625n ? 0.1 - 4e6*(time-450n) : (time < 800n ? 1.0 :
+ (time < tc1 ? -0.3 + 2*(1 - cos(w0*(time - tc1))) :
+ (time < 845n ? -0.3 :
+ (time < 855n ? -0.3 - 0.22*(time - 845n)/10n :
+ (time < tc2 ? -0.52 : -0.52 + 2*(1 - cos(w0*(time - tc2))))))))))))))
Bvdn vd_n 0 V = v(excess_n)
Bvdp vd_p 0 V = vdda - v(excess_n)
Vinn vd_n cmp_vd_n 0
Vinp vd_p cmp_vd_p 0
Bnw vnw 0 V = max(v(vd_p), vdda)

* N1 side
Xcmpn cmp_vd_n 0 vdda_n ctl0 ctl1 gn su sub cmp_n avd_cmp_n
Xdrvn cmp_n cal_n su sub 0 vdda_n vdrv_n gn avd_drv_n
Xn1 vd_n 0 gn ring avd_n1

* P1 side, VOUT at the level of VDDA on a source of its own
Xcmpp cmp_vd_p 0 vdda_p vnw ctl2 ctl3 gp su sub cmp_p avd_cmp_p
Xdrvp cmp_p cal_p su sub 0 vdda_p vdrv_p vnw gp avd_drv_p
Xp1 vd_p vout gp vnw 0 avd_p1

.control
tran 100p 920n 0 100p
let half = 0.5*v(vdda_n)[0]
let lo = 0.1*v(vdda_n)[0]
let hi = 0.9*v(vdda_n)[0]
let top = v(vdda_n)[0]

* trip points, read at the comparator outputs on the slow ramps
meas tran n_on_at when v(cmp_n)=$&half rise=1 td=30n
meas tran n_off_at when v(cmp_n)=$&half fall=1 td=212n
meas tran n_hold_at when v(cmp_n)=$&half rise=1 td=450n
meas tran n1_trip_on_v find v(vd_n) at=n_on_at
meas tran n1_trip_off_v find v(vd_n) at=n_off_at
meas tran n1_trip_hold_v find v(vd_n) at=n_hold_at
meas tran p_on_at when v(cmp_p)=$&half rise=1 td=30n
meas tran p_off_at when v(cmp_p)=$&half fall=1 td=212n
meas tran p_hold_at when v(cmp_p)=$&half rise=1 td=450n
meas tran p_on_vd find v(vd_p) at=p_on_at
meas tran p_off_vd find v(vd_p) at=p_off_at
meas tran p_hold_vd find v(vd_p) at=p_hold_at
let p1_trip_on_v = p_on_vd - top
let p1_trip_off_v = p_off_vd - top
let p1_trip_hold_v = p_hold_vd - top

* delays from the trip point crossed to the gate at half of VDRV
let n_on_level = n1_trip_on_v
let n_off_level = n1_trip_off_v
let p_on_level = p_on_vd
let p_off_level = p_off_vd
meas tran n1_on_s trig v(vd_n) val=$&n_on_level fall=1 td=800n targ v(gn) val=$&half rise=1 td=800n
meas tran n1_off_s trig v(vd_n) val=$&n_off_level rise=1 td=880n targ v(gn) val=$&half fall=1 td=880n
meas tran p1_on_s trig v(vd_p) val=$&p_on_level rise=1 td=800n targ v(gp) val=$&half fall=1 td=800n
meas tran p1_off_s trig v(vd_p) val=$&p_off_level fall=1 td=880n targ v(gp) val=$&half rise=1 td=880n

* gate edges, 10 to 90%
meas tran n1_rise_s trig v(gn) val=$&lo rise=1 td=800n targ v(gn) val=$&hi rise=1 td=800n
meas tran n1_fall_s trig v(gn) val=$&hi fall=1 td=880n targ v(gn) val=$&lo fall=1 td=880n
meas tran p1_fall_s trig v(gp) val=$&hi fall=1 td=800n targ v(gp) val=$&lo fall=1 td=800n
meas tran p1_rise_s trig v(gp) val=$&lo rise=1 td=880n targ v(gp) val=$&hi rise=1 td=880n

* gate swing on the sine segments
meas tran gn_max max v(gn) from=800n to=920n
meas tran gn_min min v(gn) from=800n to=920n
meas tran gp_max max v(gp) from=800n to=920n
meas tran gp_min min v(gp) from=800n to=920n
let n1_swing_pct = 100*(gn_max - gn_min)/top
let p1_swing_pct = 100*(gp_max - gp_min)/top

* current drawn from VD by each comparator input, switch open and switch closed
* (the second window is at VD 0.4 V past the rail with the switch closed)
meas tran n_in_open avg i(Vinn) from=20n to=28n
meas tran n_in_closed avg i(Vinn) from=228n to=236n
meas tran p_in_open avg i(Vinp) from=20n to=28n
meas tran p_in_closed avg i(Vinp) from=228n to=236n
let n1_vd_ua = 1e6*max(abs(n_in_open), abs(n_in_closed))
let p1_vd_ua = 1e6*max(abs(p_in_open), abs(p_in_closed))

* supply currents over the sine segments, and the gate charge of one pulse
meas tran n_vdda avg i(Vddan) from=800n to=920n
meas tran p_vdda avg i(Vddap) from=800n to=920n
meas tran n_vdrv integ i(Vdrvn) from=860n to=920n
meas tran p_vdrv integ i(Vdrvp) from=860n to=920n
let n1_vdda_ua = -1e6*n_vdda
let p1_vdda_ua = -1e6*p_vdda
let n1_vdrv_pc = -1e12*n_vdrv
let p1_vdrv_pc = -1e12*p_vdrv

let n1_on_ns = 1e9*n1_on_s
let n1_off_ns = 1e9*n1_off_s
let p1_on_ns = 1e9*p1_on_s
let p1_off_ns = 1e9*p1_off_s
let n1_rise_edge_ns = 1e9*n1_rise_s
let n1_fall_edge_ns = 1e9*n1_fall_s
let p1_fall_edge_ns = 1e9*p1_fall_s
let p1_rise_edge_ns = 1e9*p1_rise_s

if n1_on_ns > 0
  echo "n1_on_ns = $&n1_on_ns"
end
if n1_off_ns > 0
  echo "n1_off_ns = $&n1_off_ns"
end
if p1_on_ns > 0
  echo "p1_on_ns = $&p1_on_ns"
end
if p1_off_ns > 0
  echo "p1_off_ns = $&p1_off_ns"
end
if n_on_at < 180n
  echo "n1_trip_on_v = $&n1_trip_on_v"
end
if n_off_at > 236n
  if n_off_at < 440n
    echo "n1_trip_off_v = $&n1_trip_off_v"
  end
end
if n_hold_at < 625n
  echo "n1_trip_hold_v = $&n1_trip_hold_v"
end
if p_on_at < 180n
  echo "p1_trip_on_v = $&p1_trip_on_v"
end
if p_off_at > 236n
  if p_off_at < 440n
    echo "p1_trip_off_v = $&p1_trip_off_v"
  end
end
if p_hold_at < 625n
  echo "p1_trip_hold_v = $&p1_trip_hold_v"
end
echo "n1_rise_edge_ns = $&n1_rise_edge_ns"
echo "n1_fall_edge_ns = $&n1_fall_edge_ns"
echo "p1_fall_edge_ns = $&p1_fall_edge_ns"
echo "p1_rise_edge_ns = $&p1_rise_edge_ns"
echo "n1_swing_pct = $&n1_swing_pct"
echo "p1_swing_pct = $&p1_swing_pct"
echo "n1_vd_ua = $&n1_vd_ua"
echo "p1_vd_ua = $&p1_vd_ua"
echo "n1_vdda_ua = $&n1_vdda_ua"
echo "p1_vdda_ua = $&p1_vdda_ua"
echo "n1_vdrv_pc = $&n1_vdrv_pc"
echo "p1_vdrv_pc = $&p1_vdrv_pc"
.endc
.end
