* CMP_P: common-gate comparator of VD against VDDA, output high to close P1

.subckt avd_cmp_p VD VSS VDDA VNW CTL2 CTL3 GP SU SUB OUT

* bias: one unit of about 2 uA, the gate-source voltage of XMQ1 across XRBIAS,
* so that it hardly follows VDDA; XRSTART starts the loop and carries it
* below about 2 V, where it runs out of headroom
* The bias core runs in passive mode too, and SU switches off only the lines
* behind it. Started at the hand-over, its long mirrors took 0.5 to 1 us to
* slew, longer than VOUT takes to fall from V_on to V_off at 160 ohm.
* XMEN and the three devices ending in OFF used to gate the core with SU and
* SUB, and now have their gates tied to the level that keeps the core on.
* Without them the delay testbench at ff and 100 C and one mismatch sample
* of load_500 stopped on a timestep too small.
* The static mirrors are long (8.5 um PMOS, 10 um NMOS), so that the currents
* they copy match to about 1%. A width other than the unit's sets the current
* of that branch, as for XMLOAD and the reference current of the input pair.
XMEN start VSS VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 W=1 L=0.5
XRSTART start loop_y VSS sky130_fd_pr__res_xhigh_po_0p35 L=600
XMQ1 loop_y loop_x VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=2 L=1
XMQ2 bias_p loop_y loop_x VSS sky130_fd_pr__nfet_g5v0d10v5 W=2 L=1
XRBIAS loop_x VSS VSS sky130_fd_pr__res_xhigh_po_0p69 L=140.3
XMQP loop_y bias_p VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 W=6 L=8.5
XMQOFF loop_y VSS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=0.5 L=0.5
XMBP bias_p bias_p VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 W=6 L=8.5
XMBPOFF bias_p VDDA VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 W=0.5 L=0.5
XMBNP bias_n bias_p VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 W=6 L=8.5
XMBN bias_n bias_n VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=2 L=10
XMBNOFF bias_n VSS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=0.5 L=0.5

* separate references for the switched offset and hold currents, so that
* their switching does not kick the lines of the load and the gain stage
* The switched mirrors are only 6 um long. Each branch that engages kicks its
* line, and a longer mirror would leave the offset settling for tens of ns.
XMBSNP bias_sn bias_p VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 W=6 L=8.5
XMBSN bias_sn bias_sn VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=1 L=6
XMBSNOFF bias_sn SU VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=0.5 L=0.5
XMBSPN bias_sp bias_n VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=2 L=10
XMBSP bias_sp bias_sp VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 W=1 L=6
XMBSPOFF bias_sp SUB VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 W=0.5 L=0.5

* decoupling of the bias lines
XCBN VSS bias_n VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=4 L=4
XCBP VDDA bias_p VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 W=4 L=4
XMBFP bias_f bias_p VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 W=6.45 L=8.5
XMBF bias_f bias_f VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=0.5 L=0.5
XMBFOFF bias_f SU VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=0.5 L=0.5
XMBCP bias_c bias_p VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 W=6.36 L=8.5
XMBC bias_c bias_c VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=0.5 L=10
XMBCOFF bias_c SU VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=0.5 L=0.5

* input pair: reference diode on VDDA and signal device on VD in the well of P1
XMREFN ref bias_n VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=2.31 L=10 m=3
XMREF ref ref VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 W=3 L=0.5
* XROFF is wide for matching, and its length sets the turn-off trip near +0.28 V
XROFF shift ref VSS sky130_fd_pr__res_xhigh_po_1p41 L=19.9
XMSHIFTC VDDA shift VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 W=4 L=2
* The kit's xhigh_po model turns negative past some 50 V across XROFF, and
* ngspice can find an operating point there with the gate node tens of volts
* away. Two diodes that open only past a threshold keep it out of reach.
XMCLAMPA shift shift ref VSS sky130_fd_pr__nfet_g5v0d10v5 W=0.5 L=4
XMCLAMPB ref ref shift VSS sky130_fd_pr__nfet_g5v0d10v5 W=0.5 L=4
XMIN sense shift VD VNW sky130_fd_pr__pfet_g5v0d10v5 W=3 L=0.5

* about 11 uA out of the sense node through a cascode; it bounds the current
* drawn from VD
XMLOAD load bias_n VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=2.25 L=10 m=5
XMLOADC sense bias_c load VSS sky130_fd_pr__nfet_g5v0d10v5 W=1 L=0.5

* early turn-off: five units through the offset resistor while CTL3 is high and GP is low
XMOFFP off_p bias_sp VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 W=1 L=6 m=5
XMOFFP1 off_p1 CTL3_B off_p VDDA sky130_fd_pr__pfet_g5v0d10v5 W=1 L=0.5
XMOFFP2 shift gp_slow off_p1 VDDA sky130_fd_pr__pfet_g5v0d10v5 W=1 L=0.5
XMOFFN off_n bias_sn VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=1 L=6 m=5
XMOFFN1 off_n1 CTL3 off_n VSS sky130_fd_pr__nfet_g5v0d10v5 W=1 L=0.5
XMOFFN2 ref GP_B off_n1 VSS sky130_fd_pr__nfet_g5v0d10v5 W=1 L=0.5
* the gate of the switch, through an RC of about 3 ns
* Engaged as a step at the closing, a switch whose excess was just under the
* turn-off trip opened a turn-off delay later, and one just over it stayed on
* until the excess fell back, so its charge jumped between the two and at
* 160 ohm no periodic state existed.
XRRAMP GP gp_slow VSS sky130_fd_pr__res_xhigh_po_0p35 L=19
XCRAMP VSS gp_slow VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=3 L=2

* hold: seven units while CTL2 is high
XMHOLDP hold_p bias_sp VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 W=1 L=6 m=7
XMHOLDP1 shift CTL2_B hold_p VDDA sky130_fd_pr__pfet_g5v0d10v5 W=1 L=0.5
XMHOLDN hold_n bias_sn VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=1 L=6 m=7
XMHOLDN1 ref CTL2 hold_n VSS sky130_fd_pr__nfet_g5v0d10v5 W=1 L=0.5

* local inverses of CTL2, CTL3 and the gate
XMI2P CTL2_B CTL2 VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 W=1 L=0.5
XMI2N CTL2_B CTL2 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=0.5 L=0.5
XMI3P CTL3_B CTL3 VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 W=1 L=0.5
XMI3N CTL3_B CTL3 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=0.5 L=0.5
XMIGP GP_B gp_slow VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 W=1 L=0.5
XMIGN GP_B gp_slow VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=0.5 L=0.5

* second stage: the sense diode mirrored four times against about nine units into a
* clamp diode, so that neither node swings far
XMMIR sense sense VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 W=0.5 L=0.5
XMGAIN stage sense VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 W=0.5 L=0.5 m=4
XMGAINN stage bias_f VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=4 L=0.5
XMCLAMP stage stage VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 W=0.5 L=0.5
XMGAINOFF stage SUB VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 W=0.5 L=0.5

* third stage and output: the clamp current mirrored against about ten units, then
* two inverters, because node stage_b rises to close P1
XMO1P stage_b stage VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 W=2 L=0.5
XMO1N stage_b bias_f VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=4.5 L=0.5
XMO1OFF stage_b SU VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=0.5 L=0.5
XMO2P stage_c stage_b VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 W=2.5 L=0.5
XMO2N stage_c stage_b VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=0.85 L=0.5
XMO3P OUT stage_c VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 W=1.75 L=0.5
XMO3N OUT stage_c VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=3 L=0.5
.ends
