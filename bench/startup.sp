* Start-up and link-loss testbenches of the doubler avd, run by bench/startup.tcl

* bench/startup.tcl fills in the names in at signs. The header gives the
* models, the temperature, vdd (the input peak) and fin.
.include "@HEADER@"
.include "@NETLIST@"

.param r_load=@R_LOAD@ c_in=100n c_load=10n
.param phase0=@PHASE0@ t_stop=@T_STOP@ t_restart=@T_RESTART@

* tank, stopped from t_stop to t_restart, both at zero crossings of VIN
Vgate gate 0 pwl(0 1 {t_stop} 1 {t_stop+1p} 0 {t_restart} 0 {t_restart+1p} 1)
Bin vin 0 v = {vdd}*sin(6.283185307179586*{fin}*time + {phase0}*0.017453292519943295)*v(gate)

* C_IN and the pins of the doubler
Cin vd_c vin {c_in}
Vmvd vd_c vd 0
Xavd vin vd vout_pin vdda_pin vdrv_pin 0 avd
Vmvout vout_pin vout 0

* VDDA and VDRV strapped to VOUT
Vmvdda vout vdda_pin 0
Vmvdrv vout vdrv_pin 0

* output
Cl vout 0 {c_load}
Rl vout 0 {r_load}

@INITIAL@

.save v(vout) v(xavd.su)
.end
