* Ron of the N1 and P1 pass-switch arrays, DC, |Vgs| = 3.4 V and 50 mV across each switch
.option num_threads=1

* N1 from VD to VSS, gate at 3.4 V, n-well ring on 3.4 V
Vgn gn 0 3.4
Vdda vdda 0 3.4
Vdn vdn 0 0.05
Xn1 vdn 0 gn vdda avd_n1

* P1 from VOUT to VD, source and well at 3.4 V, gate at 0 V
Vout vout 0 3.4
Vdp vdp 0 3.35
Vgp gp 0 0
Xp1 vdp vout gp vout 0 avd_p1

.control
op
let ron_n1 = 0.05 / (-i(Vdn))
let ron_p1 = 0.05 / i(Vdp)
echo "ron_n1_ohm = $&ron_n1"
echo "ron_p1_ohm = $&ron_p1"
.endc
.end
