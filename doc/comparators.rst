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
transconductance of a strongly inverted pair. The pair carries about three
bias units at the trip point.

The bias unit is the gate-source voltage of XMQ1 across XRBIAS, about 2 uA.
XMQ2 closes the loop and the PMOS diode XMBP hands the unit to every mirror.
A unit taken from a resistor on VDDA grew by half from 3.0 to 4.0 V, which
moved the offsets and made the fast corners at 4.0 V draw too much current
from VD and VDDA while the slow corners at 3.0 V were too slow. This loop
grows by about a quarter over the same range. It needs about 2 V of headroom,
so XRSTART, which starts it, also carries a smaller unit at 1.6 V, where the
comparators only have to switch. The long PMOS diode (6 / 8.5 um, see
Matching) needs more of that headroom than a short one, so below 2 V the unit
is smaller and the turn-on delays grow (see Results).

The drain of XMIN (node sense) is fed with about 10 uA (CMP_P 11 uA) through
a cascoded PMOS source, and a small NMOS diode XMMIR takes what XMIN does not.
The current drawn from VD can never exceed that current, because at DC all
that leaves through XMIN enters the sense node from that source. XMGAIN
mirrors XMMIR four times against about nine units into the clamp diode
XMCLAMP, and XMO1N mirrors the clamp against about ten more units. Both nodes
are clamped or held by diodes, so they swing little, and OUT follows from one
inverter. When VD crosses the trip point the current of XMIN exceeds its
share, XMMIR and XMGAIN let go, the clamp takes the load current, and stage_b
falls.

While the switch conducts, VD stays past the trip point and XMIN pulls the
sense node down to VD. Before the turn-off decision that node has to climb
back by about a volt with the current of the source, which sets most of the
turn-off delay. The cascode keeps the capacitance of the source off that
node.

The mirrors that set the balance of the second and third stages use fingers
of the same width and length. With a narrow diode against a wide mirror the
narrow-width effect moved the ratio so far in weak inversion that CMP_N
stayed on at 1.6 V at ss and -40 C. The loads of those stages come from a
reference diode of the same length as they (XMBF), for the same reason.

The bias core (XMQ1, XMQ2, XMQP, XMBP, XMBNP and XMBN, started through
XMEN and XRSTART) also runs in passive mode, and SU and SUB switch off only
the lines behind it. XMEN, XMQOFF, XMBPOFF and XMBNOFF, which gated the core
with SU and SUB, keep their places with their gates tied so that the core
stays on. With the four left out, the delay testbench at ff and 100 C and
4.0 V and one mismatch sample of load_500 at tt stopped on a timestep too
small in the CI run of commit bf031a9. When the core was started at the hand-over, its long
mirrors took 0.5 to 1.1 us to slew, while at 160 ohm on 10 nF VOUT falls from
V_on to V_off in about 0.5 us, so the doubler fell back to passive four times
at tt before it lifted. With the core running, CMP_N fires 25 ns and CMP_P
61 ns after SU falls, at tt and at ss and -40 C (design note Start-up). It
costs about 12 uA of VDDA per comparator in passive mode at 1.9 V and
nothing in active mode.

==============  ======================================  ====================================
Device          Size (um)                               Role
==============  ======================================  ====================================
XRBIAS          xhigh_po 0.69 x 140.3                   sets the unit with XMQ1
XRSTART         xhigh_po 0.35 x 600                     start-up and low-VDDA current
XMBP, XMQP      6 / 8.5                                 unit diode and loop, static PMOS
XMBN            2 / 10                                  unit diode, static NMOS
XMREF, XMIN     2 / 0.5 (CMP_P 3 / 0.5)                 reference diode, signal device
XROFF           xhigh_po 1.41 x 20.2 (19.9)             offset resistor
XMSHIFTC        4 / 2                                   holds the gate of XMIN against VD
XMLOAD          5 x 5.85 / 8.5 (CMP_P 5 x 2.25 / 10)    about 10 uA (11 uA) into sense
XMLOADC         1 / 0.5                                 cascode of the sense source
XMMIR           0.5 / 0.5                               sense diode
XMGAIN          4 x 0.5 / 0.5                           mirror, four times XMMIR
XMCLAMP         0.5 / 0.5                               clamp diode of node stage
XMBSN, XMBSP    1 / 4 (CMP_P 1 / 6)                     references of the switched mirrors
XMOFF*          5 x 1 / 4 (CMP_P 5 x 1 / 6)             early-turn-off current, five units
XMHOLD*         7 x 1 / 4 (CMP_P 7 x 1 / 6)             hold current, seven units
XRRAMP          xhigh_po 0.35 x 19                      RC from GN (GP) to gn_slow (gp_slow)
XCRAMP          NMOS 3 / 2                              capacitor of that RC
==============  ======================================  ====================================

Offsets
-------

Each offset branch is a matched pair of current sources, one into the
reference node and one out of the gate of XMIN. The reference diode keeps its
own current, and the gate of XMIN drops by the branch current times XROFF, so
VD must go further below ground before XMIN carries its three units. The
early-turn-off branch (five units) passes only while CTL1 is low and the gate
of N1 is high, as seen through the ramp of XRRAMP and XCRAMP (node gn_slow),
so it moves the turn-off trip point alone, to about -0.24 V at tt, and never
delays the turn-on. The hold branch (seven units) passes while CTL0 is low,
in the half cycle in which N1 must stay off, and moves the trip point
further, to about -0.33 V. A MOS capacitor on the gate of XMIN keeps the fast
edge of VD from pulling that gate along through the gate-to-source
capacitance of XMIN. Two long NMOS diodes across XROFF (XMCLAMPA, XMCLAMPB)
open only past about a volt. They keep ngspice from an operating point where
the kit's xhigh_po model turns negative, tens of volts across the resistor,
which it found once at tt and 4.0 V. The engine takes turn-off trips of
0.22 V (N1) and 0.26 V (P1), and the comparators land near 0.24 and 0.29 V
at tt.

The drop across XROFF only partly reaches the trip point, because the source
of XMIN sits below its bulk and the body effect lowers its threshold.
tests/offset_hand.test compares the offset measured at tt and 3.0 V with the
hand value Ioff x R_off x gm / (gm + gmbs), within 30%. Ioff is the number of
offset units times the bias unit, read on a copy of XMBN at the operating
point of the comparator, and R_off, gm and gmbs come from operating points of
XROFF and XMIN alone, with the sizes and the model of XROFF read from the
netlist. In the CI run of commit 2bc7605 it measured 0.224 V against 0.237 V
by hand (a ratio of 0.94), with a unit of 2.09 uA and 29.9 kohm in XROFF.

The offset and hold currents come from reference diodes of their own
(XMBSN, XMBSP), because switching them kicked the shared bias lines through
the gate-drain capacitance of their sources. At 4.0 V that kick made CMP_P
fire just after the CAL edge, and the latch then held P1 open through its
whole window. MOS capacitors on the shared lines take what remains.

Matching
--------

The first netlists used mirrors of 2 / 1 um. In a DC study of the
comparators alone over 40 seeds of the kit's mismatch models, at tt and
VDDA = 3.5 V and outside signoff, their turn-off and hold trips spread by 68
to 100 mV (one sigma). The 2 / 1 um mirrors of the offset current chain gave
52 mV of CMP_N's turn-off sigma and about 81 mV of CMP_P's, and XROFF, the
input pair and the gain stage about 10 mV each after them.

Every static mirror is now long (PMOS 6 / 8.5 um, NMOS 2 / 10 um), so that
the currents they copy match to about 1%, and the width of a branch sets its
current (XMREFP, XMLOAD, XMBFN and the like). XROFF is now the 1.41 um wide
xhigh_po, whose length (about 20 um) keeps the turn-off trip where it was,
and XRBIAS the 0.69 um one. The input pair grew to 2 / 0.5 um (CMP_P
3 / 0.5 um), and the third stages and CMP_P's output inverters were retuned
as well. The same study gave these sigmas (mV) before and after:

=========  ======  ======  ======  ======
Trip       CMP_N   CMP_N   CMP_P   CMP_P
           before  after   before  after
=========  ======  ======  ======  ======
Turn-on     21.0    12.8    30.1    19.0
Turn-off    68.3    17.8    87.7    21.5
Hold        77.7    17.5   100.0    22.0
=========  ======  ======  ======  ======

Note that the kit draws one mismatch sample per instance, so the fingers of a
device with m = 5 (XMOFFN, XMLOAD) do not average in the study. In the CI
run of commit 2bc7605 the 40 mismatch samples of load_500, which run the
whole doubler at tt, kept the reverse charge of N1 at 0.17 to 0.20% and that
of P1 at 0.08 to 0.10% (design note The doubler as a whole).

The switched mirrors (XMBSN, XMOFFN and XMHOLDN and their P twins) are kept
at W = 1 um and L = 4 um in CMP_N and 6 um in CMP_P, far shorter than the
static ones. Each branch that engages kicks its line, and with a longer
mirror the offset was still settling tens of ns after the switch closed. Even
so the early-turn-off offset overshoots its settled value on the early side,
by about 61, 48, 26 and 7 mV at 5, 10, 20 and 40 ns after the switch closes,
where the netlists before the resize overshot by 43, 10, 0.6 and 0 mV. These
figures are from a transient study of the comparators alone at tt, outside
signoff.

Engaging the early turn-off
---------------------------

The early-turn-off branch takes the gate of the pass switch (GN, GP) through
an RC of about 3 ns, XRRAMP (xhigh_po 0.35 x 19 um) into XCRAMP (an NMOS
capacitor of 3 / 2 um). The slow node (gn_slow in CMP_N, gp_slow in CMP_P)
drives the gate of the branch's series switch and the local inverse of the
gate, which drives the other half, so both halves of the branch engage
together.

Engaged as a step at the closing, the branch made a switch whose excess at
the closing was just under its trip open one turn-off delay later, and one
just over it stay on until the excess fell back through the trip. Its charge
per cycle jumped between the two, and at 160 ohm the doubler had no periodic
state. The scan is in the design note The doubler as a whole (The gap at the
turn-off trip). With the ramp the offset moves in over a few ns, and the same
scan runs smoothly.

The cost is at light load, where N1 now opens later. Its reverse charge at
1 mA was 2.4 to 5.2% over the five corners in the CI run of commit 2bc7605
(load_light), and no row holds it there. The delay testbench closes the
switch tens of ns before it measures the turn-off trip or the turn-off edge,
so it does not see the ramp.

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
the rail, so that the switch closes with its offset engaged. The testbench
runs at a maximum step of 100 ps, and its comment gives how little that
moves the figures against 50 ps.

The calibration testbench (bench/calibration.sp) runs CMP_CAL on a 2 V,
13.56 MHz VIN with both comparators and drivers and both arrays on its lines,
and VD an ideal sine in phase with VIN that passes 0.3 V beyond each rail. It
prints the level of every line at each VIN peak, the settling of each after
each zero crossing, the delay of the divided node, the VDDA current of CMP_CAL
alone and of all the control together, the VDRV current, and the gate pulses
per cycle. It runs at a maximum step of 75 ps, and each settling time is
interpolated between the two samples around its crossing. We first found
the crossings with meas from a td just before them, and that returned a
wrong time or the next crossing.

signoff runs both testbenches with the N1 and P1 arrays as Magic extracted
them, and with the comparators, the drivers and CMP_CAL on the schematic.

Results
-------

The figures below are from the CI run of commit 2bc7605 (``.ci/run`` on a
clean clone, ``signoff run signoff/avd.toml`` with the extracted arrays, run
logs in build/signoff/avd/spec/delay and calibration). Every row of ours
holds on the schematic at all five corners. The worst turn-on delay is
2.78 ns (P1, ss and 100 C, 3.0 V) and the worst turn-off delay 2.83 ns (N1
and P1, the same corner), so the margin to 3.0 ns is about 0.17 ns before
layout. The current drawn from VD peaks at 14.5 uA (CMP_P, ff and -40 C,
4.0 V), 0.5 uA under its row, and the control current at 225.6 uA (ff and
-40 C, 4.0 V).

Delays from the trip point to the gate at half of VDRV, the trip points and
the currents of the delay testbench (VD current with the switch open or
closed, whichever is larger; VDDA of each comparator with its driver over the
edge tests):

=======  ====  =====  =====  =====  =====  ======  ======  ======  ======  ====  ====  ======  ======
Corner   VDDA  N1 on  N1     P1 on  P1     N1 on   N1      P1 on   P1      VD    VD    VDDA    VDDA
         (V)   (ns)   off    (ns)   off    trip    off     trip    off     N1    P1    N (uA)  P (uA)
                      (ns)          (ns)   (V)     trip    (V)     trip    (uA)  (uA)
=======  ====  =====  =====  =====  =====  ======  ======  ======  ======  ====  ====  ======  ======
tt       3.0    2.37   2.49   2.41   2.56  -0.013  -0.237   0.027   0.286  10.1  11.7    67.1    77.6
ss_hot   3.0    2.73   2.83   2.78   2.83  -0.005  -0.214   0.011   0.238   8.4   9.7    59.6    67.4
ss_cold  3.0    2.26   2.32   2.40   2.60  -0.008  -0.261   0.017   0.344  10.9  11.1    67.2    74.8
ff_hot   3.0    2.44   2.55   2.48   2.48  -0.019  -0.208   0.032   0.215  10.6  12.2    68.2    75.4
ff_cold  3.0    2.06   2.15   2.14   2.29  -0.017  -0.254   0.038   0.326  13.6  14.2    77.2    81.4
tt       4.0    1.84   2.32   2.06   2.37  -0.007  -0.233   0.002   0.288  10.2  12.0    79.4    95.3
ss_hot   4.0    2.27   2.63   2.31   2.60   0.008  -0.210  -0.009   0.239   8.5  10.0    69.2    79.7
ss_cold  4.0    1.83   2.16   2.11   2.34   0.003  -0.259  -0.014   0.339  11.0  10.9    80.4    92.6
ff_hot   4.0    1.91   2.36   2.12   2.30  -0.007  -0.199   0.013   0.214  10.8  12.6    82.7    89.3
ff_cold  4.0    1.53   2.01   1.93   2.10  -0.010  -0.249   0.009   0.325  13.7  14.5    96.3   100.4
tt       1.6    9.22   6.83   8.17   5.86  -0.032  -0.102   0.048   0.073   3.6   4.2    18.1    20.7
ss_hot   1.6    7.99   6.50   7.48   5.91  -0.027  -0.117   0.039   0.067   3.6   4.2    19.9    23.3
ss_cold  1.6   15.22   9.40  12.71   8.08  -0.035  -0.068   0.047   0.052   4.7   2.8    12.2    13.8
ff_hot   1.6    6.66   5.33   6.14   4.59  -0.035  -0.133   0.052   0.082   5.2   6.0    25.3    28.8
ff_cold  1.6   18.83   7.02  15.84   5.45  -0.048  -0.086   0.069   0.076   5.9   4.3    16.4    17.4
=======  ====  =====  =====  =====  =====  ======  ======  ======  ======  ====  ====  ======  ======

Gate edges (10 to 90%), hold trip points and gate swings:

=======  ====  ======  ======  ======  ======  ======  ======  =====  =====
Corner   VDDA  N1      N1      P1      P1      N1      P1      N1     P1
         (V)   rise    fall    fall    rise    hold    hold    swing  swing
               (ns)    (ns)    (ns)    (ns)    (V)     (V)     (%)    (%)
=======  ====  ======  ======  ======  ======  ======  ======  =====  =====
tt       3.0    0.520   0.349   0.413   0.338  -0.327   0.393    105    106
ss_hot   3.0    0.612   0.438   0.530   0.403  -0.299   0.333    105    106
ss_cold  3.0    0.456   0.296   0.342   0.295  -0.362   0.469    105    106
ff_hot   3.0    0.576   0.413   0.500   0.379  -0.283   0.298    105    105
ff_cold  3.0    0.424   0.279   0.320   0.279  -0.350   0.441    105    106
tt       4.0    0.416   0.288   0.352   0.281  -0.320   0.385    103    105
ss_hot   4.0    0.491   0.357   0.445   0.336  -0.289   0.327    104    104
ss_cold  4.0    0.359   0.232   0.293   0.239  -0.357   0.458    104    105
ff_hot   4.0    0.476   0.337   0.432   0.315  -0.271   0.295    104    104
ff_cold  4.0    0.347   0.221   0.281   0.224  -0.341   0.439    103    104
tt       1.6    1.347   0.703   0.779   0.665  -0.175   0.140    110    109
ss_hot   1.6    1.447   0.837   0.999   0.747  -0.191   0.132    110    109
ss_cold  1.6    1.663   0.698   0.726   0.779  -0.158   0.133    110    109
ff_hot   1.6    1.194   0.733   0.865   0.634  -0.203   0.138    110    107
ff_cold  1.6    1.223   0.578   0.596   0.586  -0.187   0.177    109    109
=======  ====  ======  ======  ======  ======  ======  ======  =====  =====

The calibration testbench (settling of the slowest line, least swing, VDDA of
CMP_CAL alone and of all the control, VDRV of both drivers, delay of the
divided node against the rising VIN crossing, gate pulses per cycle):

=======  ====  ======  =====  =======  =======  =======  =======  ======  ======
Corner   VDDA  Settle  Swing  CMP_CAL  Control  VDRV     Divider  N1      P1
         (V)   (ns)    (%)    (uA)     (uA)     (uA)     (ns)     pulses  pulses
=======  ====  ======  =====  =======  =======  =======  =======  ======  ======
tt       3.0     4.91  100.0     11.3    153.4      429   -0.032       1       1
ss_hot   3.0     5.92   99.9     10.6    137.4      422   -0.032       1       1
ss_cold  3.0     5.31  100.0      9.4    148.3      412   -0.033       1       1
ff_hot   3.0     4.48  100.0     13.8    161.3      446   -0.028       1       1
ff_cold  3.0     4.12  100.0     12.3    176.0      438   -0.029       1       1
tt       4.0     4.77  100.0     18.9    190.0      606   -0.032       1       1
ss_hot   4.0     5.58  100.0     17.3    167.6      597   -0.033       1       1
ss_cold  4.0     5.21  100.0     16.4    185.0      588   -0.033       1       1
ff_hot   4.0     4.32  100.0     22.1    202.2      631   -0.028       1       1
ff_cold  4.0     4.13   99.8     21.1    225.6      622   -0.029       1       1
tt       1.6    10.18  100.0      3.8     46.3      180   -0.030       1       1
ss_hot   1.6    11.22  100.0      3.7     49.2      181   -0.031       1       1
ss_cold  1.6    15.94   99.7      3.1     32.7      167   -0.031       1       1
ff_hot   1.6     7.08   99.9      4.7     62.9      197   -0.025       1       1
ff_cold  1.6     9.67  100.0      3.9     42.9      186   -0.025       1       1
=======  ====  ======  =====  =======  =======  =======  =======  ======  ======

At 1.6 V the delays grow to 4.6 to 18.8 ns and CAL settles in 7.1 to
15.9 ns, which the rows do not bound. The gates and the lines still switch
rail to rail. At 3.0 V the turn-on and turn-off delays of N1 lie within 6% of
each other, so a swap of the two edges cannot be seen in them there. At
4.0 V the turn-off delay is 16 to 31% longer than the turn-on.

Against the CI run of commit 2135a9f, before the resize and the ramp and at a
step of 50 ps, some figures got worse. P1's turn-on at ss and 100 C and
3.0 V grew from 2.66 to 2.78 ns and the worst turn-off from 2.81 to 2.83 ns,
so the margin to 3.0 ns fell from about 0.2 to 0.17 ns. The VD current grew
from 12.6 to 13.7 uA (CMP_N) and from 14.0 to 14.5 uA (CMP_P) at ff and
-40 C and 4.0 V. At 1.6 V the turn-on delays grew most, at ff and -40 C from
13.7 to 18.8 ns (N1) and from 8.1 to 15.8 ns (P1), because the long PMOS
diode leaves the bias unit less headroom there. The VDDA current of each
comparator with its driver at 1.6 V fell by 13 to 23%, and the early-turn-off offset there
shrank, most in CMP_P, whose turn-off trip now lies 5 to 30 mV past its
turn-on trip (30 to 94 mV before). The control current at 4.0 V is about the
same (225.6 against 225.3 uA at ff and -40 C).

Open points
-----------

Design review finding E1 (Fourth round) feared that a branch engaged from a
delayed gate would open a switch that closes under its trip before the peak
of its excess. The early-turn-off branch is still armed by its CTL line and
engaged by the gate of its switch, now through the ramp, and not by the phase
of VIN. In the CI run of commit 2bc7605 every run of load_500, load_160 and
load_light gave one N1 and one P1 pulse a cycle, and N1's reverse charge at
500 ohm was 0.15 to 0.20%. Only load_160 at ff and -40 C did not balance
(2.79% against 1%), which stands on signoff/pending.

Two costs of the resize and the ramp have no row. N1's reverse charge at
1 mA is 2.4 to 5.2%, and it is the first figure to watch when the ramp or
the delays change. The early overshoot of the offset after a branch engages
(61 mV at 5 ns) grew with the resize, and no testbench of signoff measures
it.
