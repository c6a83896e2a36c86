* CMP_N: common-gate comparator of VD against VSS, output high to close N1

.subckt avd_cmp_n VD VSS VDDA CTL0 CTL1 GN SU SUB OUT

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
* The switched mirrors are only 4 um long. Each branch that engages kicks its
* line, and a longer mirror would leave the offset settling for tens of ns.
XMBSNP bias_sn bias_p VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 W=6 L=8.5
XMBSN bias_sn bias_sn VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=1 L=4
XMBSNOFF bias_sn SU VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=0.5 L=0.5
XMBSPN bias_sp bias_n VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=2 L=10
XMBSP bias_sp bias_sp VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 W=1 L=4
XMBSPOFF bias_sp SUB VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 W=0.5 L=0.5

* decoupling of the bias lines
XCBN VSS bias_n VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=4 L=4
XCBP VDDA bias_p VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 W=4 L=4
XMBFN bias_f bias_n VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=2.31 L=10
XMBF bias_f bias_f VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 W=0.5 L=0.5
XMBFOFF bias_f SUB VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 W=0.5 L=0.5
XMBCN bias_c bias_n VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=2.25 L=10
XMBC bias_c bias_c VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 W=0.5 L=10
XMBCOFF bias_c SUB VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 W=0.5 L=0.5

* input pair: reference diode on VSS and signal device on VD, three units each
XMREFP ref bias_p VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 W=6.42 L=8.5 m=3
XMREF ref ref VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=2 L=0.5
* XROFF is wide for matching, and its length sets the turn-off trip near -0.24 V
XROFF ref shift VSS sky130_fd_pr__res_xhigh_po_1p41 L=20.2
XMSHIFTC VSS shift VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=4 L=2
* The kit's xhigh_po model turns negative past some 50 V across XROFF, and
* ngspice can find an operating point there with the gate node tens of volts
* away. Two diodes that open only past a threshold keep it out of reach.
XMCLAMPA shift shift ref VSS sky130_fd_pr__nfet_g5v0d10v5 W=0.5 L=4
XMCLAMPB ref ref shift VSS sky130_fd_pr__nfet_g5v0d10v5 W=0.5 L=4
XMIN sense shift VD VSS sky130_fd_pr__nfet_g5v0d10v5 W=2 L=0.5

* about 10 uA into the sense node through a cascode; it bounds the current
* drawn from VD, because all that leaves through XMIN enters here
XMLOAD load bias_p VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 W=5.85 L=8.5 m=5
XMLOADC sense bias_c load VDDA sky130_fd_pr__pfet_g5v0d10v5 W=1 L=0.5

* early turn-off: five units through the offset resistor while CTL1 is low and GN is high
XMOFFN off_n bias_sn VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=1 L=4 m=5
XMOFFN1 off_n1 CTL1_B off_n VSS sky130_fd_pr__nfet_g5v0d10v5 W=1 L=0.5
XMOFFN2 shift gn_slow off_n1 VSS sky130_fd_pr__nfet_g5v0d10v5 W=1 L=0.5
XMOFFP off_p bias_sp VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 W=1 L=4 m=5
XMOFFP1 off_p1 CTL1 off_p VDDA sky130_fd_pr__pfet_g5v0d10v5 W=1 L=0.5
XMOFFP2 ref GN_B off_p1 VDDA sky130_fd_pr__pfet_g5v0d10v5 W=1 L=0.5
* the gate of the switch, through an RC of about 3 ns
* Engaged as a step at the closing, a switch whose excess was just under the
* turn-off trip opened a turn-off delay later, and one just over it stayed on
* until the excess fell back, so its charge jumped between the two and at
* 160 ohm no periodic state existed.
XRRAMP GN gn_slow VSS sky130_fd_pr__res_xhigh_po_0p35 L=19
XCRAMP VSS gn_slow VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=3 L=2

* hold: seven units while CTL0 is low
XMHOLDN hold_n bias_sn VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=1 L=4 m=7
XMHOLDN1 shift CTL0_B hold_n VSS sky130_fd_pr__nfet_g5v0d10v5 W=1 L=0.5
XMHOLDP hold_p bias_sp VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 W=1 L=4 m=7
XMHOLDP1 ref CTL0 hold_p VDDA sky130_fd_pr__pfet_g5v0d10v5 W=1 L=0.5

* local inverses of CTL0, CTL1 and the gate
XMI0P CTL0_B CTL0 VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 W=1 L=0.5
XMI0N CTL0_B CTL0 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=0.5 L=0.5
XMI1P CTL1_B CTL1 VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 W=1 L=0.5
XMI1N CTL1_B CTL1 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=0.5 L=0.5
XMIGP GN_B gn_slow VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 W=1 L=0.5
XMIGN GN_B gn_slow VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=0.5 L=0.5

* second stage: the sense diode mirrored four times against about nine units into a
* clamp diode, so that neither node swings far
XMMIR sense sense VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=0.5 L=0.5
XMGAIN stage sense VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=0.5 L=0.5 m=4
XMGAINP stage bias_f VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 W=4 L=0.5
XMCLAMP stage stage VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=0.5 L=0.5
XMGAINOFF stage SU VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=0.5 L=0.5

* third stage and output: the clamp current mirrored against about ten units
XMO1P stage_b bias_f VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 W=4.5 L=0.5
XMO1N stage_b stage VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=2 L=0.5
XMO1OFF stage_b SUB VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 W=0.5 L=0.5
XMO2P OUT stage_b VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 W=1 L=0.5
XMO2N OUT stage_b VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=2 L=0.5
.ends
