* Passive plateau of the doubler with N1 and P1 diode-connected, from 0 V

* load in ohm, set to 160 with --at rload=160
.param rload=500

* tank and coupling capacitor
Vin vin 0 sin(0 {vdd} {fin})
Cin vin vd 100n

* switches as diodes, N1 ring on VOUT
Xn1 vd 0 0 vout avd_n1
Xp1 vd vout vout vnw 0 avd_p1

* well switch of P1
Xwell_vd vnw vout vd vnw sky130_fd_pr__pfet_g5v0d10v5 W=5 L=0.5
Xwell_vout vnw vd vout vnw sky130_fd_pr__pfet_g5v0d10v5 W=5 L=0.5

* output
Cl vout 0 10n
Rl vout 0 {rload}

.control
tran 1n 40u 0 0.2n uic
meas tran plateau_v avg v(vout) from=38u to=40u
meas tran prior_v avg v(vout) from=36u to=38u
let rl_ohm = @rl[resistance]
echo "rload_ohm = $&rl_ohm"
.endc
.end
