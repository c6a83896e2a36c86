* Load testbench of the doubler avd in periodic steady state, driven cycle by cycle by bench/load.tcl

* bench/load.tcl fills in the names in at signs and sends the analyses through
* a pipe. The header gives the models, the temperature, vdd (the input peak)
* and fin.
.include "@HEADER@"
.include "@NETLIST@"

.param r_load=@R_LOAD@ c_in=@C_IN@ c_load=@C_LOAD@
.param phase0=@PHASE0@ v_cin0=@V_CIN0@ vout0=@VOUT0@
.param vin0={vdd*sin(phase0*3.141592653589793/180)}

* tank, C_IN and the pins of the doubler, each with a meter
Vin vin 0 sin(0 {vdd} {fin} 0 0 {phase0})
Cin vd_c vin {c_in}
Vmvd vd_c vd 0
Xavd vin vd vout_pin vdda_pin vdrv_pin 0 avd
Vmvout vout_pin vout 0

* VDDA and VDRV strapped to VOUT
Vmvdda vout vdda_pin 0
Vmvdrv vout vdrv_pin 0

* output
Cl vout 0 {c_load}
Rl vout load {r_load}
Vmload load 0 0

* Newton corrections of V_CIN and VOUT, injected as charge from 1 to 3 ns
* into a cycle; bench/load.tcl alters the amplitudes (A) while the run stands.
* The pulse is a triangle, because a step of current through C_IN restarts
* the integration and leaves a fixed error in the pin charges of a cycle.
Vinj_cin inj_cin 0 0
Vinj_cl inj_cl 0 0
Vinj_gate inj_gate 0 pulse(0 1 1n 1n 1n 1p {1/fin})
Binj_cin vin vd_c I = v(inj_cin)*v(inj_gate)
Binj_cl 0 vout I = v(inj_cl)*v(inj_gate)

* A cycle starts a sixteenth of a period before the rising zero crossing of
* VIN, where neither switch conducts and CAL has long settled low. Both
* driver latches are then set, from the pulses of the half cycles before.
.ic v(vd)={v_cin0 + vin0} v(vout)={vout0} v(xavd.cal)=0 v(xavd.gn)=0 v(xavd.gp)={vout0}
+ v(xavd.xdrv_n.enable)=0 v(xavd.xdrv_n.fired)={vout0} v(xavd.xdrv_p.enable)=0 v(xavd.xdrv_p.fired)={vout0}

* The bias lines, offset nodes and start-up nodes take a few cycles to
* settle from the operating point. A mismatch sample, which has fewer cycles
* than a corner, starts each node of the doubler from its own operating point
* moved by as much as the cycles at tt move that node; a corner starts from
* the operating point.
@START_NODES@

* Without a hint the operating point at ss and 100 C put the gate of CMP_N's
* signal device 115 V above its reference, where the kit's xhigh_po model of
* the offset resistor turns negative. There, CMP_N holds N1 on for a whole
* half cycle. bench/load.tcl checks both offsets at the start of the run.
.nodeset v(xavd.xcmp_n.shift)=1 v(xavd.xcmp_n.ref)=1
+ v(xavd.xcmp_p.shift)={vout0-0.8} v(xavd.xcmp_p.ref)={vout0-1.2}

* At the default reltol the imbalance of C_IN moved by up to 3% of the load
* charge between states 0.2 mV apart, because the steps around N1's short
* pulse fall differently. At 1e-4 it moves smoothly, which the Newton rounds
* need, at about twice the cost of a cycle. The trapezoidal rule then stopped
* on a timestep too small at 160 ohm at both hot corners, so we take gear.
* With it the integral of the VD pin current over a cycle differs from the
* change of charge on C_IN by about 0.04% of the load charge at 1 mA.
.options reltol=1e-4 method=gear
.end
