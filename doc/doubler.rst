The doubler as a whole
======================

The doubler avd (netlist/avd.spice) joins every cell of the block. N1 and P1
are the arrays of the sizing tool, each written as one kit device with m set
to its finger count. CMP_N and CMP_P drive them through their drivers,
CMP_CAL makes CAL and the four CTL lines from VIN, and the start-up cell holds
the doubler passive until VDDA is high enough. Two keepers and the well
switch of P1 complete it. Everything is hand-written SPICE of
nfet_g5v0d10v5, pfet_g5v0d10v5, xhigh_po resistors and MIM capacitors, and
nothing but the two arrays is drawn yet, so every row on the doubler holds on
the schematic.

==========  ====================================  =========================================
Cell        Ports                                 Function
==========  ====================================  =========================================
avd         VIN VD VOUT VDDA VDRV VSS             the doubler
avd_startup VDDA VSS VNW GN GP SU SUB             detector and compensated gate bias
avd_detector VDDA VSS SU SUB                      SU high and SUB low until VDDA passes V_on
avd_keeper  GATE RAIL VSS                         about 1 Mohm from a switch gate to its off rail
avd_well    VD VOUT VNW GP                        holds the well of P1 at the higher of VD and VOUT
==========  ====================================  =========================================

Start-up cell
-------------

The detector senses VDDA through a divider of xhigh_po resistors whose tap
drives one long NMOS (W/L = 4/20) against a load of about 2 Mohm to VDDA.
Near 0.5 uA the gate voltage of that device falls with temperature about as
the passive plateau does, and it moves less than half as much from ss to ff
as the sum of two thresholds. While passive, an NMOS shorts a resistor at the
foot of the divider, which is what gives the hysteresis. Two inverters and
two output inverters make SU and SUB. In active mode the detector draws only
the divider and load currents.

This differs from section 2.1 of "A Low-Power High-Efficiency Inductive Link
Power Supply for Neural Recording and Stimulation System-on-Chip", whose
threshold is V_TH(N5) + V_TH(P7). We built that form first. Its V_on came to
1.72 V at tt, 1.53 V at ss and 100 C, 2.10 V at ss and -40 C, 1.31 V at ff and
100 C and 1.88 V at ff and -40 C, all under the bounds, but V_off then falls
to about 1.1 V at ff and 100 C, where the comparators cannot switch, because
two thresholds move 0.57 V from -40 C to 100 C while the plateau moves about
0.25 V. We keep the paper's names for the roles: R1 is the top of the
divider, N5 the sensing device and R2 its load.

The bias of the switch gates in passive mode follows the architecture. The
gate of N1 is the gate and drain of a diode-connected replica (W/L = 2/0.5)
fed through 500 kohm from VDDA, and the gate of P1 is the gate and drain of a
PMOS replica in VNW whose source is VDDA, loaded by 500 kohm to VSS. Each
gate carries six MIM units of 28 x 28 um, about 9.5 pF. N2 stands for the
switches of N1's branch and P2 for those of P1's branch, each at a rail end:
PMOS devices on SUB to VDDA and NMOS devices on SU to VSS, and the far plate
of each capacitor to its rail. The small PMOS on SUB holds P1's gate within a
threshold of VSS while the replica has no headroom. In active mode every one
of these switches is off and the plates float. The rail switches and the
small PMOS are 40 um wide. The passive plateau of this netlist, the
detector's thresholds against it and the start-up itself are in the design
note Start-up.

Well switch
-----------

The cross-coupled pair of the architecture holds VNW at VOUT while VD is a
threshold below VOUT, and at VD while VD is a threshold above it. While P1
conducts, VD sits only 0.1 to 0.5 V above VOUT, so neither device of the pair
is on and the well floats. The falling gate of P1 then couples through P1's
gate-to-well capacitance, and in the first closed-loop runs it pulled VNW
from 3.57 to 3.02 V at ss and 100 C and 160 ohm while VD rose to 3.67 V, which
forward-biased P1's drain junction by 0.65 V and stopped the transient on a
timestep too small. A third PMOS (W/L = 40/0.5) from VD to VNW with its gate
on GP now ties the well to VD from the closing edge on. The load testbenches
print the largest forward bias of either junction of P1 on its well as
well_forward_v. After P1 opens, the rising gate pumps the well about 0.8 V
above VOUT, which reverse-biases every junction, and the pair lets it down
into VOUT within the cycle.

Load testbenches
----------------

load_500, load_160 and load_light run the doubler with C_IN = 100 nF, C_L =
1 uF and R_L of 500 ohm, 160 ohm and 3.4 kohm (1 mA), with VDDA and VDRV
strapped to VOUT through 0 V sources and a 2 V, 13.56 MHz source on VIN. Each
is a command of signoff (tclsh bench/load.tcl BENCH) that writes the deck of
bench/load.sp around signoff's models and cells and drives one ngspice
process through a pipe.

The state is the voltage of C_IN and VOUT a sixteenth of a period before the
rising zero crossing of VIN, where neither switch conducts and CAL has
settled low. The run is one continuous transient that stands at the end of
every cycle. The imbalances of that cycle are the net charges of C_IN (what
leaves the VD pin) and of C_L (the VOUT pin current less the load, VDDA and
VDRV currents), in percent of the load charge. The Newton step for the next
cycle is then injected as charge into C_IN and C_L by testbench current
sources, as a triangle from 1 to 3 ns into that cycle, so that the comparators,
drivers and latches run on from cycle to cycle and only the two slow states
are set. We first restarted every round from an operating point, but the
first cycle after a restart differed from a continuing one by 0.4% of the
load charge at 500 ohm and 3% at 1 mA, so the rounds converged to the wrong
state.

A corner's rounds start from the sizing tool's start point with the
Jacobian of the tool's model of the two cycle imbalances (build/sizer/avd.start).
At tt it lay within 19% of the Jacobian that Broyden's rule had made of it
by the last round, element by element, in all three testbenches (CI run of
commit 4207c54), except for the coupling of the C_IN imbalance to VOUT at
160 ohm (296 against 145 percent per volt). The first runs took the Jacobian
instead from a first round of the start point and one state perturbed by
4 mV in each coordinate. At the start point the charge of N1 is far flatter
in V_CIN than near the solution, so at 160 ohm and -40 C those rounds ended
4 to 27% off, where the tool's Jacobian ended within 3%, and the perturbed
pair was dropped. Later rounds correct the Jacobian by Broyden's rule, but
only after a step of 2 mV or more, since a shorter one is
lost in the noise of a cycle. The rounds stop when both imbalances are within
0.25%, and a corner run takes at most six cycles of rounds. A mismatch sample
starts from the solution at tt and its Jacobian (written by make before
sign-off) and takes at most four. Two measured cycles follow the last round
with nothing injected, so a run that has not balanced prints its balance as
it stands.

The two slow states are not the only memory of the circuit. The bias lines
of the comparators' switched mirrors, their offset and hold nodes and the
nodes of the start-up cell move for some cycles after the operating point,
because the switching pumps them away from their static values. In a study
of sample 26 at tt (study runs of commit 2284e68, whose cells are those of
the CI run of commit b2bfe02), with V_CIN and VOUT held at the solution at
tt by the injection, the C_L imbalance went -3.50, -4.52, -4.83, -4.94 and
-4.95% over five cycles: a mode that falls to about a third each cycle,
which the Newton rounds read as their own error. Started from the operating
point, that sample ended its four rounds 1.15% off and measured 1.0117%
(over the 1% of balance_500_mc), and 27 of the 40 samples ended their
rounds outside the rounds' tolerance of 0.25%. Starting every node of the
doubler from the periodic state at tt made it worse (9 of 40 samples over
1%, the worst 1.60%): the static voltages of the mirrors differ from sample
to sample, so their nodes then moved from the values of tt to their own.

A mismatch sample therefore starts each node of the doubler from its own
operating point moved by as much as the cycles at tt moved that node. The
run at tt writes both ends of that move into its solution: the nodes as
ngspice's wrnodev writes them at the start of its second measured cycle,
and the nodes at the operating point from the state it hands on to the
samples. Each sample finds its own operating point in a short ngspice
session of its own (about a second) before its rounds. The nodes that the
deck sets from the state (the gates, CAL and the drivers' latches) keep
their values. In a study run of this change (``signoff sim`` of load_500 at
tt with 40 samples on the schematic, the same cells) the largest balance
fell to 0.554% (sample 15), against 1.0117% from the operating point, and
the samples took 230 cycles in all against 239; the CI run of commit
aa74a83 gave the same figures. 17 of the 40 samples still end their rounds
outside the tolerance of 0.25%, and each of them then measures within the
1% of the row.

At the default reltol the C_IN imbalance moved by up to 3% of the load charge
between states 0.2 mV apart, because the steps around N1's short pulse fall
differently, so the deck runs at reltol = 1e-4. The trapezoidal rule then
stopped on a timestep too small at 160 ohm at both hot corners, and the deck
uses gear. With gear, the integral of the VD pin current over a cycle differs
from C_IN times the change of its voltage by about 0.04% of the load charge
at 1 mA, once the injection is a triangle rather than a step.

One operating point at ss and 100 C settled with 115 V across the offset
resistor of CMP_N, where the kit's xhigh_po model turns negative, and CMP_N
then held N1 on for a half cycle. The deck gives .nodeset hints for both
comparators' offset nodes, and every run prints the larger start voltage
across an offset resistor as start_offset_v, held at 1 V by an own row.

Figures
-------

======================  ===========================================================
Figure                  Definition
======================  ===========================================================
vout_v                  mean of VOUT over the two measured cycles
pce_pct                 load energy over the source energy less the change of the
                        energy held in C_IN and C_L
n1_reverse_pct          negative over positive part of N1's current (VOUT pin less
                        VD pin) over its window, from the start of its closing edge
                        (10% of VDRV) to 1 ns after the end of its opening edge
p1_reverse_pct          the same for P1 (the VOUT pin), its edges at 90% of VDRV
control_ua, drive_ua    mean VDDA and VDRV currents
balance_pct             the largest imbalance of C_IN or C_L in one measured cycle
drift_pct               magnitude of the change of stored energy over the source
                        energy
offwindow_ua            the larger magnitude of either switch's mean current over
                        its off time: from 1 ns after its opening edge to its next
                        closing edge, cut at two instants where VD passes the same
                        level, so that the charges on VD, on the other switch's
                        gate and on the well cancel
n1_pulses, p1_pulses    closing crossings of half of VDRV per cycle
ripple_mv               largest peak-to-peak VOUT in one cycle (load_160)
well_forward_v          largest VD or VOUT less VNW
start_offset_v          largest voltage across a comparator's offset resistor at
                        the start
======================  ===========================================================

tests/load_measure.test holds every figure to a hand calculation on
synthetic waveforms, within a part in a million, and tests/steady.test holds
the rounds to a linear two-capacitor case and to a model doubler for the
cases R3, R14 and R16 of the design review.

The gap at the turn-off trip
----------------------------

The comparators engage their early-turn-off offset only while their own
switch is on. Engaged as a step at the closing, it made a switch whose excess
at the closing was just under its trip open one turn-off delay later, and one
just over it stay on until the excess fell back through the trip, so its
charge per cycle jumped between the two. In a scan of V_CIN at 160 ohm and tt
(VOUT held at 3.245 V) the window of N1 fell from 8.9 to 4.1 ns and the C_IN
imbalance from +31% to -46% of the load charge between 1.705 and 1.710 V, so
no periodic state existed and the doubler would alternate between long and
short pulses. P1 came to the same edge at 500 ohm at both cold corners. Each
comparator now engages the branch through an RC of about 3 ns on the gate of
its switch device (xhigh_po of 19 um and an NMOS capacitor of 3/2 um). The
same scan on the doubler as it now stands (VOUT held at 3.262 V, from the
cells of the CI run of commit 2bc7605) runs from +26.2% at 1.725 V to -35.9%
at 1.770 V in even steps of 6 to 7.5% per 5 mV, while N1's window shortens
from 8.5 to 5.8 ns. The cost is at 1 mA, where N1 now opens later: its reverse charge
there rose from 1.0 to 1.4% to 2.4 to 5.2%. No row holds it at that load,
but it is the first figure to watch when the ramp or the delays change.

At ff and -40 C and 160 ohm the charge of N1 still falls by about 60 load
charges per volt of V_CIN near the steady state, and six cycles of rounds
leave 2.79% of imbalance, over the 1% of balance_160. Near the solution the
C_IN imbalance moves by about 60 points per 10 mV, so the rounds must place
V_CIN within about 0.15 mV. Three attempts are recorded: a first round with
a perturbed pair in place of the tool's Jacobian ended 22.4% off, and in
study runs at commit 4207c54 outside CI the Newton step cut to 30 and 50 mV
in place of 100 mV gave 14.1% and 1.99% against the 2.79% of the step as it
stands. Since the start-up issue changed the comparators, the same run
ends its rounds 2.27% off and measures a balance of 1.12% (CI run of commit
aa74a83), while its two measured cycles together balance to 0.013%: the
imbalance of C_IN alternates from cycle to cycle. That is what the steep
charge of N1 does when each cycle's imbalance moves V_CIN past its balance
point: by estimate, not by a run, 2.27% of the load charge moves V_CIN by
about 0.35 mV, against the 0.15 mV the balance needs. The item stands on signoff/pending with the
figure of 1.12%.

Results
-------

The figures are from the CI run of commit 2bc7605 (``.ci/run`` on a clean
clone, signoff's run folders build/signoff/avd/spec/load_500, load_160 and
load_light), on the schematic. The CI run of commit 4207c54 on two cores
(CI budget, section Two cores) gave the same load figures to every printed
digit.

load_500 (500 ohm):

=======  ======  =====  ========  ========  =======  =======  =======  =====  ========  ======
Corner   VOUT    PCE    N1 rev.   P1 rev.   VDDA     VDRV     Balance  Drift  Off win.  Cycles
         (V)     (%)    (%)       (%)       (uA)     (uA)     (%)      (%)    (uA)
=======  ======  =====  ========  ========  =======  =======  =======  =====  ========  ======
tt       3.553   81.78  0.181     0.091     172.9    498.0    0.140    0.106  9.61      7
ss_hot   3.539   82.05  0.187     0.087     153.5    489.2    0.153    0.137  6.31      5
ss_cold  3.588   82.78  0.204     0.099     167.5    482.7    0.133    0.106  8.13      6
ff_hot   3.544   81.50  0.150     0.076     183.1    517.9    0.209    0.093  6.39      6
ff_cold  3.542   81.30  0.180     0.090     197.6    502.7    0.041    0.078  8.59      8
=======  ======  =====  ========  ========  =======  =======  =======  =====  ========  ======

load_160 (160 ohm):

=======  ======  =====  ========  ========  ======  =======  =====  ========  ======
Corner   VOUT    PCE    N1 rev.   P1 rev.   Ripple  Balance  Drift  Off win.  Cycles
         (V)     (%)    (%)       (%)       (mV)    (%)      (%)    (uA)
=======  ======  =====  ========  ========  ======  =======  =====  ========  ======
tt       3.262   81.21  0.065     0.029     1.273   0.061    0.131  8.19      6
ss_hot   3.168   79.46  0.119     0.121     1.215   0.039    0.115  4.64      5
ss_cold  3.290   81.69  0.060     0.033     1.312   0.106    0.100  11.50     8
ff_hot   3.216   80.31  0.093     0.053     1.241   0.084    0.186  5.14      4
ff_cold  3.300   81.77  0.053     0.030     1.327   2.789    0.269  11.49     8
=======  ======  =====  ========  ========  ======  =======  =====  ========  ======

load_light (1 mA):

=======  ======  =====  ========  ========  =======  =======  =====  ========  ======
Corner   VOUT    PCE    N1 rev.   P1 rev.   VDDA     Balance  Drift  Off win.  Cycles
         (V)     (%)    (%)       (%)       (uA)     (%)      (%)    (uA)
=======  ======  =====  ========  ========  =======  =======  =====  ========  ======
tt       3.824   58.42  3.51      0.60      182.1    0.143    0.205  7.02      5
ss_hot   3.802   58.96  5.19      0.59      160.0    0.097    0.264  5.21      5
ss_cold  3.845   59.71  4.66      0.64      175.7    0.321    0.129  8.25      6
ff_hot   3.799   56.86  2.52      0.50      192.4    0.124    0.206  6.10      6
ff_cold  3.842   57.56  2.37      0.57      212.3    0.171    0.158  8.73      6
=======  ======  =====  ========  ========  =======  =======  =====  ========  ======

Every run gave one N1 and one P1 pulse a cycle. The largest forward bias of
P1's junctions on its well (well_forward_v) was 0.20 to 0.45 V, at the
closing edge, and the largest start offset of a comparator 0.47 V. The PCE at
1 mA is low because the comparators, CMP_CAL and the drivers take about
0.7 mA from a 1.1 mA output.

Over the 40 mismatch samples of load_500 at tt the reverse charge of N1 was
0.169 to 0.203% and that of P1 0.083 to 0.097%, VOUT 3.536 to 3.573 V, PCE
81.33 to 82.28%, balance at most 0.86% and drift at most 0.28%. The
comparators were resized for this (design note Comparators, drivers and the
calibration comparator): the sigma of their turn-off trips in a DC study of
40 seeds fell from 68 mV (CMP_N) and 88 mV (CMP_P) to 17.8 and 21.5 mV. In
the first closed-loop run, 3 of 40 samples had P1 open up to 1.7 ns late with
18% of reverse charge. That run also had the floating well of P1, which
moved the threshold of CMP_P's signal device, so the two causes were not
separated.

The detector testbench (bench/detector.sp, a 200 us ramp of VDDA each way)
gave, in the same CI run, with the top resistor of the divider at 120 um
(it is 112 um since the start-up issue, design note Start-up):

=======  =====  =====  ==========  ==========  ===========================
Corner   V_on   V_off  Hysteresis  Current at  Bound on V_on from the
         (V)    (V)    (V)         4 V (uA)    architecture's plateau (V)
=======  =====  =====  ==========  ==========  ===========================
tt       1.953  1.704  0.249       3.87        2.01
ss_hot   1.824  1.584  0.239       3.36        1.88
ss_cold  2.074  1.817  0.257       3.38        2.13
ff_hot   1.829  1.587  0.243       4.53        1.90
ff_cold  2.056  1.800  0.256       4.56        2.15
=======  =====  =====  ==========  ==========  ===========================

The bound is 200 mV under the compensated plateau at 160 ohm of the
architecture's table. The plateau of our own netlist is in the design note
Start-up.

The long run
------------

Outside CI, load_500 at tt ran freely from the sizing tool's start point
(V_CIN 1.858 V, VOUT 3.591 V) for 4068 cycles, 300 us, without Newton rounds
(``signoff sim signoff/avd.toml load_500_long --corner tt --schematic``,
which runs ``tclsh bench/load.tcl load_500 --free 4068``, at commit
4207c54, whose netlists and deck are those of the CI run of commit
bd8974e). Its last two cycles are measured as the testbench measures its
own. Two shorter free
runs of 1000 and 2000 cycles on the same deck, models and ngspice settings
(the same command under signoff's environment of that bench, started by
hand) show the approach:

========================  ======  ======  =====  ========  ========  =======  =====
Run                       Cycles  VOUT    PCE    N1 rev.   P1 rev.   Balance  Drift
                                  (V)     (%)    (%)       (%)       (%)      (%)
========================  ======  ======  =====  ========  ========  =======  =====
load_500, CI of bd8974e   7       3.5531  81.78  0.1806    0.0908    0.140    0.106
free run                  1000    3.5566  81.98  0.1847    0.0921    1.658    1.497
free run                  2000    3.5531  81.79  0.1808    0.0908    0.094    0.153
free run (the long run)   4068    3.5528  81.76  0.1805    0.0904    0.136    0.002
========================  ======  ======  =====  ========  ========  =======  =====

The long run took 14,573 core-seconds of transient, 3.58 a cycle, on one
core. Against its last two cycles the short testbench is within 0.01% in
VOUT, 0.02% in PCE, 0.06% in N1's reverse charge and 0.41% in P1's, each
relative, far inside the 10% asked of it, so no miss is listed. The free run
settles along one slow mode in which C_IN and C_L move together: the
Jacobian that the rounds at tt ended with (CI run of commit 4207c54) gives
it a time constant of about 450 cycles (34 us), by hand from its slower
eigenvalue, which leaves about 4 mV of the 38 mV start error after
1000 cycles, as the run of 1000 cycles shows with 3.5 mV. Its balance of
0.136% is a spread from one cycle to the next, about that of the short
testbench's 0.140%, while its drift over the two cycles is 0.002%.

The sizing tool's predictions
-----------------------------

The sizing report (build/sizer/avd_report.md, written by make) predicts the
figures of all three load testbenches at every corner from the engine's
model of the conduction windows. Against the CI run of commit bd8974e
(each pair is predicted / measured, compared by hand from the report and
the runs' logs):

load_500:

=======  =============  ===========  ============  ============  ==========
Corner   VOUT (V)       PCE (%)      N1 rev. (%)   P1 rev. (%)   VDRV (uA)
=======  =============  ===========  ============  ============  ==========
tt       3.591 / 3.553  83.0 / 81.8  0.84 / 0.18   0.77 / 0.09   415 / 498
ss_hot   3.542 / 3.539  82.1 / 82.1  0.83 / 0.19   0.80 / 0.09   405 / 489
ss_cold  3.616 / 3.588  83.6 / 82.8  0.83 / 0.20   0.83 / 0.10   406 / 483
ff_hot   3.561 / 3.544  82.3 / 81.5  0.87 / 0.15   0.78 / 0.08   425 / 518
ff_cold  3.635 / 3.542  83.8 / 81.3  0.86 / 0.18   0.80 / 0.09   426 / 503
=======  =============  ===========  ============  ============  ==========

load_160:

=======  =============  ===========  ============  ============  ==========
Corner   VOUT (V)       PCE (%)      N1 rev. (%)   P1 rev. (%)   VDRV (uA)
=======  =============  ===========  ============  ============  ==========
tt       3.277 / 3.262  81.8 / 81.2  0.31 / 0.07   0.60 / 0.03   374 / 447
ss_hot   3.168 / 3.168  79.5 / 79.5  0.37 / 0.12   0.73 / 0.12   357 / 424
ss_cold  3.340 / 3.290  83.1 / 81.7  0.29 / 0.06   0.56 / 0.03   371 / 436
ff_hot   3.214 / 3.216  80.4 / 80.3  0.35 / 0.09   0.67 / 0.05   379 / 457
ff_cold  3.369 / 3.300  83.6 / 81.8  0.30 / 0.05   0.48 / 0.03   391 / 465
=======  =============  ===========  ============  ============  ==========

load_light:

=======  =============  ===========  ============  ============  ==========
Corner   VOUT (V)       PCE (%)      N1 rev. (%)   P1 rev. (%)   VDRV (uA)
=======  =============  ===========  ============  ============  ==========
tt       3.826 / 3.824  59.5 / 58.4  7.55 / 3.51   4.24 / 0.60   446 / 538
ss_hot   3.804 / 3.802  59.3 / 59.0  6.25 / 5.19   4.01 / 0.59   438 / 530
ss_cold  3.841 / 3.845  60.1 / 59.7  8.53 / 4.66   4.61 / 0.64   435 / 518
ff_hot   3.811 / 3.799  58.8 / 56.9  6.70 / 2.52   4.12 / 0.50   458 / 560
ff_cold  3.846 / 3.842  59.6 / 57.6  9.22 / 2.37   4.62 / 0.57   454 / 547
=======  =============  ===========  ============  ============  ==========

VOUT holds within 0.5% at the hot corners and at 1 mA, and PCE within
1 point at the hot corners at 500 and 160 ohm. The tool is high at the cold
corners by up to 93 mV and 2.5 points (500 ohm, ff and -40 C), and its PCE
at 1 mA is about 2 points high at ff. The widths were chosen for the least
PCE at 500 ohm, which the tool put at ss and 100 C (82.1%), where the run
agrees within 0.1 point; the run's least is 81.3% at ff and -40 C. The
reverse charges are predicted 3 to 21 times too high at 500 and 160 ohm
(N1 3 to 6, P1 6 to 21) and 1.2 to 8 times at 1 mA: the engine takes the
comparators' delays as inputs, not their ramped early turn-off, and its
split of the reverse charge errs high already against the power-path
testbench (miss:sizer:reverse_split). The drive current is predicted 15 to
18% low. No check holds these predictions yet; they stay on signoff/pending
as unbuilt:sizer:predictions.

Faults
------

Both faults were run once on a patched copy before their entries were added
(signoff sim of load_500 on the schematic, at commit ee88be6 with the patch
applied):

=================  ==========================================================
Fault              reverse_n1 at tt, ss_hot, ss_cold, ff_hot, ff_cold
=================  ==========================================================
tail_quarter       0.79%, no pulse at all (no figure), 0.24%, 23.4%, 0.19%
ctl1_ctl2_swap     29.1%, 32.2%, 30.8%, 26.2%, 26.0%
=================  ==========================================================

tail_quarter cuts XMLOAD of CMP_N, the source that feeds its sense node, to a
quarter of its width. It fails reverse_n1 at ff and 100 C and leaves the
doubler without pulses at ss and 100 C, where the row finds no figure.
ctl1_ctl2_swap exchanges CTL1 and CTL2 at the comparators, so N1 loses its
early turn-off, and it fails reverse_n1 at every corner. signoff's faults
check catches both in CI.
