* Cost of one input cycle on the N1 and P1 arrays, gate-driven, 500 ohm load

.param period = {1/fin}
.param window = 12n
.param edge = 1n
.param vgate = 3.4
.param maxstep = 0.2n
.csparam fin = {fin}
.csparam period = {period}

* tank and coupling capacitor
Vin vin 0 sin(0 {vdd} {fin})
Cin vin vd 100n

* gate drive
* N1 is on around the negative peak of VIN, P1 (active low) around the positive peak.
Vgn gn 0 pulse(0 {vgate} {0.75*period - window/2 - edge} {edge} {edge} {window} {period})
Vgp gp 0 pulse({vgate} 0 {0.25*period - window/2 - edge} {edge} {edge} {window} {period})

* switches, rings and well on VOUT
Xn1 vd 0 gn vout avd_n1
Xp1 vd vout gp vout 0 avd_p1

* load
Cl vout 0 1u
Rl vout 0 500

* Start at the steady state of this gate window, because C_L takes hundreds of
* cycles to settle from a guess and 20 cycles would only show the settling.
.ic v(vout)=3.5 v(vd)=1.8

.tran 0.2n {20*period} 0 {maxstep}

.control
* ngspice reads num_threads at circuit setup, so it must be set before run.
* One thread makes the CPU time below read in core-seconds.
set num_threads=1
run
rusage all

let cycles = time[length(time) - 1] / period
let start = 19 * period
let stop = 20 * period
let vcin = v(vd) - v(vin)
echo "cycles = $&cycles"
meas tran vout_first_v avg v(vout) from=0 to=$&period
meas tran vout_v avg v(vout) from=$&start to=$&stop
meas tran vcin_v avg vcin from=$&start to=$&stop
.endc
.end
