* Passive plateau of the doubler avd from 0 V, with the start-up cell held passive

* load in ohm, set to 160 with --at rload=160
.param rload=500

* tank and C_IN
Vin vin 0 sin(0 {vdd} {fin})
Cin vd_c vin 100n
Vmvd vd_c vd 0
Xavd vin vd vout vdda vdrv 0 avd

* VDDA and VDRV strapped to VOUT
Vmvdda vout vdda 0
Vmvdrv vout vdrv 0

* The detector's sense node is held at 0 V, so that N5 stays off and SU
* high whatever VDDA does. The source sinks only the divider current.
Vhold xavd.xstartup.xdetector.sense 0 0

* output
Cl vout 0 10n
Rl vout 0 {rload}

.save v(vout) v(xavd.su) v(xavd.gn) v(xavd.gp)
.control
tran 0.5n 40u 0 0.5n uic
meas tran plateau_v avg v(vout) from=38u to=40u
meas tran prior_v avg v(vout) from=36u to=38u
meas tran su_v avg v(xavd.su) from=38u to=40u
meas tran gn_v avg v(xavd.gn) from=38u to=40u
meas tran gp_v avg v(xavd.gp) from=38u to=40u
let rl_ohm = @rl[resistance]
echo "rload_ohm = $&rl_ohm"
.endc
.end
