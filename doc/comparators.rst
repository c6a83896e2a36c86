Comparators, drivers and the calibration comparator
===================================================

Each pass switch is closed by a common-gate comparator and a tapered driver.
CMP_N compares VD with VSS and closes N1 near the negative peak of VIN, and
CMP_P compares VD with VDDA and closes P1 near the positive peak. CMP_CAL
compares VIN with 0 V, and its output CAL and the four CTL lines made from it
tell each comparator which half cycle it is in. All five cells are
hand-written SPICE of nfet_g5v0d10v5, pfet_g5v0d10v5, xhigh_po resistors and
MIM capacitors in netlist/, and none is drawn yet, so their rows hold on the
schematic.

=========  ==========================================  =====================================
Cell       Ports                                       Function
=========  ==========================================  =====================================
avd_cmp_n  VD VSS VDDA CTL0 CTL1 GN SU SUB OUT         OUT high closes N1
avd_cmp_p  VD VSS VDDA VNW CTL2 CTL3 GP SU SUB OUT     OUT high closes P1
avd_drv_n  IN CAL SU SUB VSS VDDA VDRV GN              drives the gate of N1 on VDRV
avd_drv_p  IN CAL SU SUB VSS VDDA VDRV VNW GP          drives the gate of P1 on VDRV
avd_cal    VIN VSS VDDA CAL CTL0 CTL1 CTL2 CTL3        CAL high while VIN is positive
=========  ==========================================  =====================================

Comparator core
---------------

We describe CMP_N; CMP_P is its mirror image about VDDA, with PMOS input
devices, and its signal device sits in the well VNW of P1.

The input pair is a reference diode XMREF on VSS and the signal device XMIN,
whose source is VD. Both run in weak to moderate inversion, so a small excess
of VD past the trip point changes the current of XMIN exponentially. The gate
of XMIN hangs from the reference node through the offset resistor XROFF, so
the offsets are set by a current through a resistor and not by the
transconductance of a strongly inverted pair. The pair carries three bias
units at the trip point.

The bias unit is the gate-source voltage of XMQ1 across XRBIAS, about 2 uA.
XMQ2 closes the loop and the PMOS diode XMBP hands the unit to every mirror.
A unit taken from a resistor on VDDA grew by half from 3.0 to 4.0 V, which
moved the offsets and made the fast corners at 4.0 V draw too much current
from VD and VDDA while the slow corners at 3.0 V were too slow. This loop
grows by about a quarter over the same range. It needs about 2 V of headroom,
so XRSTART, which starts it, also carries a smaller unit at 1.6 V, where the
comparators only have to switch.

The drain of XMIN (node sense) is fed with eight units through a cascoded
PMOS source, and a small NMOS diode XMMIR takes what XMIN does not. The
current drawn from VD can never exceed those eight units, because at DC all
that leaves through XMIN enters the sense node from that source. XMGAIN
mirrors XMMIR four times against eight units into the clamp diode XMCLAMP, and
XMO1N mirrors the clamp against eight more units. Both nodes are clamped or
held by diodes, so they swing little, and OUT follows from one inverter. When
VD crosses the trip point the current of XMIN exceeds its share, XMMIR and
XMGAIN let go, the clamp takes the load current, and stage_b falls.

While the switch conducts, VD stays past the trip point and XMIN pulls the
sense node down to VD. Before the turn-off decision that node has to climb
back by about a volt with the eight units of the source, which sets most of
the turn-off delay. The cascode keeps the capacitance of the source off that
node.

The mirrors that set the balance of the second and third stages use fingers
of the same width and length. With a narrow diode against a wide mirror the
narrow-width effect moved the ratio so far in weak inversion that CMP_N
stayed on at 1.6 V at ss and -40 C. The loads of those stages come from a
reference diode of the same length as they (XMBF), for the same reason.

============  ===========================  ===================================
Device        Size (um)                    Role
============  ===========================  ===================================
XRBIAS        xhigh_po 0.35 x 60           sets the unit with XMQ1
XRSTART       xhigh_po 0.35 x 600          start-up and low-VDDA current
XMREF, XMIN   1 / 0.5 (CMP_P 2 / 0.5)      reference diode, signal device
XROFF         xhigh_po 0.35 x 4 (3.5)      offset resistor
XMSHIFTC      4 / 2                        holds the gate of XMIN against VD
XMLOAD        16 / 1 (CMP_P 10 / 1)        eight (five) units into sense
XMLOADC       1 / 0.5                      cascode of the sense source
XMMIR         0.5 / 0.5                    sense diode
XMGAIN        4 x 0.5 / 0.5                mirror, four times XMMIR
XMCLAMP       0.5 / 0.5                    clamp diode of node stage
XMOFF*        5 units                      early-turn-off current
XMHOLD*       7 units                      hold current
============  ===========================  ===================================

Offsets
-------

Each offset branch is a matched pair of current sources, one into the
reference node and one out of the gate of XMIN. The reference diode keeps its
own current, and the gate of XMIN drops by the branch current times XROFF, so
VD must go further below ground before XMIN carries its three units. The
early-turn-off branch (five units) passes only while CTL1 is low and the gate
of N1 is high, so it moves the turn-off trip point alone, from about +0.05 V
to about -0.24 V, and never delays the turn-on. The hold branch (seven
units) passes while CTL0 is low, in the half cycle in which N1 must stay
off, and moves the trip point further, to about -0.33 V. A MOS capacitor on the gate
of XMIN keeps the fast edge of VD from pulling that gate along through the
gate-to-source capacitance of XMIN. Two long NMOS diodes across XROFF
(XMCLAMPA, XMCLAMPB) open only past about a volt. They keep ngspice from an
operating point where the kit's xhigh_po model turns negative, tens of volts
across the resistor, which it found once at tt and 4.0 V. The engine takes
turn-off trips of
0.22 V (N1) and 0.26 V (P1), and the comparators land near 0.24 and 0.28 V.

The drop across XROFF only partly reaches the trip point, because the source
of XMIN sits below its bulk and the body effect lowers its threshold.
tests/offset_hand.test compares the offset measured at tt and 3.0 V with the
hand value Ioff x R_off x gm / (gm + gmbs), within 30%. Ioff is the number of
offset units times the bias unit, read on a copy of XMBN at the operating
point of the comparator, and R_off, gm and gmbs come from operating points of
XROFF and XMIN alone, with the sizes read from the netlist.

The offset and hold currents come from reference diodes of their own
(XMBSN, XMBSP), because switching them kicked the shared bias lines through
the gate-drain capacitance of their sources. At 4.0 V that kick made CMP_P
fire just after the CAL edge, and the latch then held P1 open through its
whole window. MOS capacitors on the shared lines take what remains.

Drivers
-------

Each driver is static CMOS with no bias current. A three-input NAND of IN,
the latch's enable and SUB opens the taper, and then two separate pre-driver
chains drive the pull-up and the pull-down of the output stage. The split
avoids most of the shoot-through, because the device that turns each output
transistor off is the stronger one in every pre-driver, and it gives the off
state: with SU high and SUB low the input is forced off, both output devices
are held off, and the gate is left to the start-up switch and the keeper.
The NAND drives the first taper stage, so it sits on VDRV with the taper. On
VDDA it drew about 9 uA per driver at 3.4 V, which the control budget of
VDDA could not spare.

=========  ===========================  ===========================
Driver     Output pull-up               Output pull-down
=========  ===========================  ===========================
N1         PMOS 10 x 24 / 0.5 on VDRV   NMOS 8 x 20 / 0.5
P1         PMOS 16 x 25 / 0.5 in VNW    NMOS 4 x 24 / 0.5
=========  ===========================  ===========================

P1 needs one more inversion than N1, so its taper has four stages to the
output and N1's three. Every device whose drain touches GP, which is only the
PMOS pull-up of the P1 driver, has its well on VNW, so the gate of P1 can
rise to VNW in passive mode and no junction clamps it near VOUT.

The latch of each driver is a complex gate that drives the enable. It is set
when the request has gone while the switch is still on (GN itself for N1, GP
through a small inverter for P1), so it catches the first turn-off as it
happens. It is cleared by a short pulse made from CAL and a slow copy of it
(a PMOS of L = 8 um), on the falling edge of CAL for N1 and on the rising
edge for P1; the other edge does nothing. While it is set the NAND holds the
switch off whatever the comparator says. The latch is not in the path from
the comparator to the gate, so it delays neither edge. With SUB low the
enable is forced high, so the latch is clear when the doubler hands over.

Calibration comparator
----------------------

CMP_CAL reads VIN through a divider of xhigh_po resistors towards VDDA, with
a MIM capacitor across each part at the same time constant, and compares it
with a matched divider from VSS. VIN reaches only a resistor head and
capacitor plates, never a diffusion. The divider takes one eighth of the way
from VIN to VDDA (one resistor of 0.35 x 100 um against seven, with seven
8 x 8 um capacitors against one), so the divided node sits at
VDDA / 8 + 7 VIN / 8 and the reference at VDDA / 8. That keeps the common
mode low enough for a PMOS pair at VDDA = 1.6 V, and the comparison is still
VIN against 0 V whatever VDDA is. The divided node follows VIN within
0.04 ns.

The comparator is a PMOS pair (4 / 0.5 um) with an NMOS mirror load and a
common-source second stage, biased from a resistor of about 9 Mohm on VDDA
through NMOS and PMOS mirrors, with MIM capacitors on the PMOS bias line. Two
inverters shape the edge, and each line has its own inverter: CTL0 and CTL2
(not CAL) and CTL1 and CTL3 (CAL), so that an exchange of two lines at the
comparators changes what each comparator sees. CMP_CAL has no enable and runs
whenever VDDA is up.

Testbenches
-----------

The delay testbench (bench/delay.sp) holds CMP_N with its driver and the N1
array, and CMP_P with its driver and the P1 array, with VDDA = VDRV set by
vdda and the CTL lines and CAL from ideal sources. VD is an ideal source. Slow
ramps of 2 mV/ns find the trip points at the comparator outputs: turn-on with
the switch open, turn-off with the switch closed and its early-turn-off branch
engaged, and the hold trip at 4 mV/ns. The edges are then driven by segments
of a 2 V, 13.56 MHz sine that pass the nominal trip point 0.3 V short of their
peak, which is the design's slope of 93 mV/ns. Each delay runs from VD
crossing the measured trip point of that state to the gate crossing half of
VDRV. Before the turn-off edge, CAL clears the latch with VD held 0.52 V past
the rail, so that the switch closes with its offset engaged.

The calibration testbench (bench/calibration.sp) runs CMP_CAL on a 2 V,
13.56 MHz VIN with both comparators and drivers and both arrays on its lines,
and VD an ideal sine in phase with VIN that passes 0.3 V beyond each rail. It
prints the level of every line at each VIN peak, the settling of each after
each zero crossing, the delay of the divided node, the VDDA current of CMP_CAL
alone and of all the control together, the VDRV current, and the gate pulses
per cycle.

Results
-------

The figures below are from the CI run of commit 2135a9f (``.ci/run`` on a
clean clone, ``signoff run signoff/avd.toml`` on the schematic, run logs in
build/signoff/avd/spec/delay and calibration). Every row of ours holds on the
schematic at all five corners. The worst turn-on delay is 2.77 ns (N1, ss and
100 C, 3.0 V) and the worst turn-off delay 2.81 ns (N1, the same corner), so
the margin to 3.0 ns is about 0.2 ns before layout. The current drawn from VD
peaks at 14.0 uA (CMP_P, ff and -40 C, 4.0 V) and the control current at
225 uA (ff and -40 C, 4.0 V).

Delays from the trip point to the gate at half of VDRV, the trip points and
the currents of the delay testbench (VD current with the switch open or
closed, whichever is larger; VDDA of each comparator with its driver over the
edge tests):

=======  ====  =====  =====  =====  =====  ======  ======  ======  ======  ====  ====  ======  ======
Corner   VDDA  N1 on  N1     P1 on  P1     N1 on   N1      P1 on   P1      VD    VD    VDDA    VDDA
         (V)   (ns)   off    (ns)   off    trip    off     trip    off     N1    P1    N (uA)  P (uA)
                      (ns)          (ns)   (V)     trip    (V)     trip    (uA)  (uA)
=======  ====  =====  =====  =====  =====  ======  ======  ======  ======  ====  ====  ======  ======
tt       3.0    2.38   2.51   2.29   2.50  -0.020  -0.241   0.029   0.281  10.0  11.3    64.5    71.1
ss_hot   3.0    2.77   2.81   2.66   2.80  -0.021  -0.229   0.015   0.260   9.0   9.8    58.4    65.3
ss_cold  3.0    2.32   2.48   2.33   2.48  -0.005  -0.256   0.031   0.316   9.8  11.5    61.4    69.5
ff_hot   3.0    2.42   2.53   2.35   2.52  -0.037  -0.224   0.019   0.242  11.3  11.5    69.1    73.8
ff_cold  3.0    2.07   2.26   2.01   2.29  -0.018  -0.250   0.036   0.296  12.3  13.2    72.2    78.7
tt       4.0    1.84   2.17   2.12   2.26  -0.007  -0.229  -0.020   0.283  10.3  12.0    83.2    91.8
ss_hot   4.0    2.18   2.47   2.22   2.55  -0.010  -0.214  -0.015   0.260   9.3  10.4    71.3    78.9
ss_cold  4.0    1.75   2.17   2.07   2.21   0.005  -0.248  -0.007   0.324  10.1  11.9    77.2    86.5
ff_hot   4.0    1.88   2.14   2.01   2.31  -0.017  -0.205  -0.010   0.240  11.7  12.3    90.9    89.6
ff_cold  4.0    1.52   1.90   1.87   2.07  -0.002  -0.238  -0.005   0.301  12.6  14.0    98.2    99.8
tt       1.6    8.32   6.26   6.38   5.30  -0.027  -0.125   0.057   0.122   4.1   5.1    22.2    25.3
ss_hot   1.6    7.55   5.94   6.11   5.47  -0.035  -0.148   0.052   0.133   4.5   5.1    24.3    27.6
ss_cold  1.6   13.25   9.17   9.36   6.96  -0.016  -0.075   0.057   0.087   4.0   3.6    14.0    16.9
ff_hot   1.6    6.02   4.80   4.85   4.32  -0.046  -0.173   0.056   0.150   6.8   6.9    32.7    35.7
ff_cold  1.6   13.74   6.70   8.13   4.99  -0.026  -0.102   0.062   0.106   5.3   5.0    20.0    22.3
=======  ====  =====  =====  =====  =====  ======  ======  ======  ======  ====  ====  ======  ======

Gate edges (10 to 90%), hold trip points and gate swings:

=======  ====  ======  ======  ======  ======  ======  ======  =====  =====
Corner   VDDA  N1      N1      P1      P1      N1      P1      N1     P1
         (V)   rise    fall    fall    rise    hold    hold    swing  swing
               (ns)    (ns)    (ns)    (ns)    (V)     (V)     (%)    (%)
=======  ====  ======  ======  ======  ======  ======  ======  =====  =====
tt       3.0    0.515   0.346   0.409   0.338  -0.329   0.391    107    105
ss_hot   3.0    0.614   0.435   0.526   0.404  -0.312   0.364    106    105
ss_cold  3.0    0.453   0.296   0.340   0.292  -0.353   0.439    108    105
ff_hot   3.0    0.572   0.407   0.497   0.379  -0.302   0.341    105    105
ff_cold  3.0    0.420   0.274   0.321   0.277  -0.341   0.409    107    106
tt       4.0    0.409   0.281   0.352   0.284  -0.313   0.386    104    104
ss_hot   4.0    0.492   0.352   0.445   0.336  -0.292   0.361    105    105
ss_cold  4.0    0.355   0.235   0.292   0.238  -0.340   0.443    104    105
ff_hot   4.0    0.467   0.333   0.427   0.320  -0.282   0.340    104    104
ff_cold  4.0    0.335   0.216   0.279   0.228  -0.330   0.416    105    104
tt       1.6    1.345   0.696   0.775   0.663  -0.203   0.193    110    110
ss_hot   1.6    1.444   0.834   0.992   0.741  -0.225   0.211    110    110
ss_cold  1.6    1.660   0.694   0.718   0.773  -0.161   0.155    110    110
ff_hot   1.6    1.189   0.736   0.862   0.633  -0.248   0.229    110    109
ff_cold  1.6    1.219   0.572   0.594   0.581  -0.196   0.179    110    110
=======  ====  ======  ======  ======  ======  ======  ======  =====  =====

The calibration testbench (settling of the slowest line, least swing, VDDA of
CMP_CAL alone and of all the control, VDRV of both drivers, delay of the
divided node against VIN, gate pulses per cycle):

=======  ====  ======  =====  =======  =======  =======  =======  ======  ======
Corner   VDDA  Settle  Swing  CMP_CAL  Control  VDRV     Divider  N1      P1
         (V)   (ns)    (%)    (uA)     (uA)     (uA)     (ns)     pulses  pulses
=======  ====  ======  =====  =======  =======  =======  =======  ======  ======
tt       3.0     4.89   99.8     11.3    153.5      430   -0.032       1       1
ss_hot   3.0     5.92   99.9     10.6    136.1      423   -0.032       1       1
ss_cold  3.0     5.31   99.5      9.3    145.3      414   -0.033       1       1
ff_hot   3.0     4.48  100.0     13.8    161.7      446   -0.028       1       1
ff_cold  3.0     4.12  100.0     12.3    172.9      436   -0.029       1       1
tt       4.0     4.77  100.0     18.8    190.3      604   -0.032       1       1
ss_hot   4.0     5.58  100.0     17.3    169.4      595   -0.033       1       1
ss_cold  4.0     5.20   99.8     16.4    184.6      584   -0.033       1       1
ff_hot   4.0     4.31  100.0     22.1    207.5      628   -0.028       1       1
ff_cold  4.0     4.10  100.0     21.1    225.3      616   -0.029       1       1
tt       1.6    10.18  100.0      3.8     55.7      185   -0.030       1       1
ss_hot   1.6    11.22   99.9      3.7     58.9      187   -0.031       1       1
ss_cold  1.6    15.95   99.7      3.1     38.1      167   -0.031       1       1
ff_hot   1.6     7.08   99.9      4.7     78.2      203   -0.025       1       1
ff_cold  1.6     9.67  100.0      3.9     52.3      184   -0.025       1       1
=======  ====  ======  =====  =======  =======  =======  =======  ======  ======

At 1.6 V the delays grow to 5 to 14 ns and CAL settles in 7 to 16 ns, which
the rows do not bound; the gates and the lines still switch rail to rail. The
rise and fall delays of N1 lie within 10% of each other at most corners, so a
swap of the two edges cannot be seen in them.

Open points
-----------

Design review finding E1 (Fourth round) still stands. The early-turn-off
branch engages as soon as the switch closes, so where a switch closes with
its excess under the turn-off trip point it opens again a delay later, and
the latch then holds it off for the rest of the window. The load testbenches
of the next issue will show how often that happens at 500 ohm and 1 mA.
