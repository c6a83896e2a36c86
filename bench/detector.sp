* Start-up detector: thresholds and hysteresis on a slow VDDA ramp, current in active mode

* one way of the ramp
.param ramp=200u

Vdda vdda 0 pwl(0 0 {ramp} 4.2 {2*ramp} 0)
Xdet vdda 0 su sub avd_detector
Csu su 0 1p
Csub sub 0 1p

* SU against half of VDDA, so that its crossings follow the rail
Bsu su_rel 0 v=v(su)-0.5*v(vdda)

.tran 20n {2*ramp}

.control
run

* SU is valid once VDDA clears a PMOS threshold, about 1.1 V at ss and -40 C
meas tran t_up when v(vdda)=1.3 rise=1
meas tran t_top when v(vdda)=4.2 rise=1
meas tran t_down when v(vdda)=1.3 fall=1
meas tran t_on when v(su_rel)=0 fall=1 from=$&t_up
meas tran t_off when v(su_rel)=0 rise=1 from=$&t_top
meas tran v_on_v find v(vdda) at=$&t_on
meas tran v_off_v find v(vdda) at=$&t_off
let hysteresis = v_on_v - v_off_v
echo "hysteresis_v = $&hysteresis"

* crossings of SU and SUB between 1.3 V up and 1.3 V down, two each when clean
let su_sign = v(su_rel) gt 0
let sub_sign = v(sub) gt 0.5*v(vdda)
let span = (time ge t_up) and (time le t_down)
let count = length(su_sign) - 1
let su_flips = mean(abs(su_sign[1,count] - su_sign[0,count-1]) * span[1,count]) * count
let sub_flips = mean(abs(sub_sign[1,count] - sub_sign[0,count-1]) * span[1,count]) * count
echo "su_edges = $&su_flips"
echo "sub_edges = $&sub_flips"

* rails in passive mode at 1.5 V, under V_on at every corner
meas tran t_passive when v(vdda)=1.5 rise=1
meas tran su_passive_v find v(su) at=$&t_passive
meas tran sub_passive_v find v(sub) at=$&t_passive

* rails in active mode and current at 4.0 V on the way up
meas tran t_active when v(vdda)=4.0 rise=1
meas tran su_active_v find v(su) at=$&t_active
meas tran sub_active_v find v(sub) at=$&t_active
let t_from = t_active - 0.5u
let t_to = t_active + 0.5u
meas tran detector_a avg i(Vdda) from=$&t_from to=$&t_to
let detector_ua = -1e6 * detector_a
echo "detector_ua = $&detector_ua"
.endc
.end
