Start-up
========

The doubler starts from 0 V on its own passive path. Until VDDA (strapped to
VOUT) passes the detector's V_on, SU is high and SUB low, the comparators and
drivers are disabled, and N1 and P1 conduct as switches whose gates are
biased about one threshold inside their rails. Once VDDA passes V_on, SU
falls, the bias branches are cut off at the rails, and the comparators and
drivers take over. If VDDA falls under V_off, for example when the tank
stops, the doubler returns to the passive path. The bias cores of both
comparators run in both states, so that they can decide within the first
cycle after the hand-over (design note Comparators, drivers and the
calibration comparator).

=======  ==============  =========  =========  =============================  ==================================
State    VDDA            SU         SUB        Gate of N1                     Gate of P1
=======  ==============  =========  =========  =============================  ==================================
passive  under V_on, or  VDDA       VSS        replica bias, about V_TH       replica bias, about VOUT - V_TH,
         fallen under                                                         and the small PMOS to VSS
         V_off
active   over V_on,      VSS        VDDA       driver of CMP_N                driver of CMP_P
         until under
         V_off
=======  ==============  =========  =========  =============================  ==================================

Bias of the switch gates
------------------------

The gate of N1 (GN) is the gate and drain of a diode-connected replica
(W/L = 2/0.5) fed from VDDA through an xhigh_po resistor of about 400 kohm,
and the gate of P1 (GP) is the gate and drain of a PMOS replica in VNW whose
source is VDDA, loaded by the same resistor to VSS. Each gate carries six MIM
units of 28 x 28 um, about 9.5 pF. The switches at the rail ends of these
branches (N2 and P2) are PMOS devices on SUB to VDDA and NMOS devices on SU to
VSS, one at the top and one at the foot of each branch and one at the far
plate of each capacitor. A small PMOS on SUB from GP to VSS holds P1's gate
within a threshold of VSS while the replica has no headroom, and a resistor
of about 1.5 Mohm holds SUB itself at VSS while VDDA is too low for the
detector's inverters to define it.

The rail switches and the small PMOS are 40 um wide. At 1 and 2 um, as first
drawn, they barely conduct while VDDA is still near one threshold, so the
capacitor plates float and both gates follow VD through the arrays'
capacitance. The doubler then stalled in passive mode at 1.13 V into 500 ohm
and 0.50 V into 160 ohm at tt (prototype runs of the start-up testbench on
the netlists of commit 39d87e8). With 10 um switches it started into 500 ohm
but fell back from the hand-over at 160 ohm many times. The passive plateau
below is measured with 40 um.

Detector
--------

The detector senses VDDA through a divider of xhigh_po resistors with one
long NMOS (design note The doubler as a whole). The top resistor R1 was
shortened from 120 to 112 um to lower V_on by about 3%, so that V_on lies at
least 200 mV under the compensated plateau at 160 ohm at ff and 100 C as
well. Its thresholds on a 200 us ramp of VDDA each way (bench/detector.sp,
``signoff sim signoff/avd.toml detector --corner tt,ss_hot,ss_cold,ff_hot,ff_cold --schematic``
on the netlists of commit bf031a9) are below. The current includes the
pull-down on SUB, about 2 uA of it.

=======  =====  =====  ==========  ==========
Corner   V_on   V_off  Hysteresis  Current at
         (V)    (V)    (V)         4 V (uA)
=======  =====  =====  ==========  ==========
tt       1.882  1.651  0.232       6.01
ss_hot   1.756  1.534  0.222       5.22
ss_cold  2.002  1.761  0.241       5.24
ff_hot   1.760  1.535  0.225       7.05
ff_cold  1.983  1.745  0.238       7.07
=======  =====  =====  ==========  ==========

The comparators, drivers and CMP_CAL must switch rail to rail from V_off up,
so their swing rows run just under the V_off of each group of corners:
1.6 V at tt (swing_n1, swing_p1, cal_swing), 1.5 V at the hot corners (the
rows ending in _hot) and 1.7 V at the cold ones (_cold). One value for all,
1.5 V under the lowest V_off, failed at the cold corners, where V_off is
0.25 V higher: the swing of P1's gate was 7.2% at ff and -40 C and cal_swing
89.7% at ss and -40 C
(``signoff sim signoff/avd.toml delay calibration --corner tt,ss_hot,ss_cold,ff_hot,ff_cold --at vdda=1.5``
on the netlists of commit 3830f45, whose comparators differ from the
present ones only in passive mode).

Passive plateau
---------------

bench/passive.sp runs the doubler netlist from 0 V for 40 us with
C_IN = 100 nF and C_L = 10 nF, and holds the detector's sense node at 0 V, so
that SU stays high whatever VDDA does. The plateau is the mean of VOUT over
the last 2 us. The runs were
``signoff sim signoff/avd.toml passive --corner tt,ss_hot,ss_cold,ff_hot,ff_cold --at rload=160,500 --schematic``
on the netlists of commit 3830f45, with R1 still at 120 um, which does not
matter while the sense node is held, and without the pull-down on SUB (see
below).

=======  ========  ==============  ========  ==============  ============
Corner   500 ohm   architecture's  160 ohm   architecture's  V_on margin
         (V)       table (V)       (V)       table (V)       at 160 ohm
=======  ========  ==============  ========  ==============  ============
tt       2.431     2.60            2.164     2.21            0.282
ss_hot   2.352     2.52            2.060     2.08            0.304
ss_cold  2.646     2.69            2.308     2.33            0.306
ff_hot   2.213     2.53            1.984     2.10            0.224
ff_cold  2.498     2.69            2.284     2.35            0.301
=======  ========  ==============  ========  ==============  ============

At 160 ohm the plateau lies within 0.12 V of the architecture's table at
every corner, and V_on is at least 224 mV under it. At 500 ohm four
corners differ by more than 0.15 V.

The same runs on the netlists of commit c399830, which have the pull-down
on SUB, R1 at 112 um and the comparators' bias cores running in passive
mode, gave every plateau within 2 mV of the table (``signoff sim`` as
above with ``-j 3``, a study run outside CI): 2.163, 2.059, 2.308, 1.983
and 2.283 V at 160 ohm and 2.430, 2.351, 2.645, 2.212 and 2.497 V at
500 ohm, in the order of the table. Against the detector's V_on above the
margins at 160 ohm are then 0.281, 0.303, 0.306, 0.223 and 0.300 V.

At 500 ohm our plateau is 0.17 V low at tt and at ss and 100 C, 0.19 V low
at ff and -40 C and 0.32 V low at ff and 100 C. The replica of 2/0.5 biases each switch gate close to its
threshold, so each switch also conducts backwards, by about its replica's
current times the width ratio, and that loss weighs more where the forward
current is small. A prototype run at tt with replicas of 40/0.5, and so gates
further under the threshold, gave 2.58 V at 500 ohm and 2.14 V at 160 ohm.
Wider replicas thus trade the 160 ohm plateau, which sets the margin of V_on,
for the 500 ohm plateau, which no row needs, and we keep 2/0.5.

As first built, the doubler did not reach its compensated plateau at ss and
-40 C into 160 ohm. It stalled at 0.671 V, where VDDA is under one
threshold. There the detector's outputs were not defined (SUB sat at 0.2 to
0.5 V and SU under 0.23 V in a probe run of 6 us), none of the rail
switches conducted, the capacitor plates floated, and GP followed VD from
-0.45 to 1.98 V. We tried the following, each a run from 0 V at ss and
-40 C into 160 ohm on the prototype deck of the start-up testbench, and
read the cycle mean of VOUT at 5.9 us (0.64 V as first built). The three
runs with a pull-down on SUB had replicas of 40/0.5 by a slip in the
prototype's netlist, and the comparators as they are now; the design keeps
replicas of 2/0.5, and its start at that corner is in the results below.

=======================================  =============================
Change                                   VOUT at 5.9 us
=======================================  =============================
small PMOS at 400 um                     0.37 V
both plate switches at 400 um            0.54 V
both of these                            0.35 V
4 Mohm from SUB to VSS                   0.98 V, still rising
1 Mohm from SUB to VSS                   1.11 V, 3.28 V at 13 us
1.5 Mohm from SUB to VSS                 1.06 V, 3.28 V at 13 us
=======================================  =============================

A defined SUB is what starts the cold doubler: with SUB at VSS the small
PMOS and the PMOS switches on SUB conduct as soon as VDDA passes their
threshold, the gate capacitors hold, and the output climbs to the hand-over.
We did not split the currents of the switches by sign in the stalled run,
so how the charge of P1 was returned there is not shown. The design keeps
1.5 Mohm, which adds 1.8 to 2.5 uA at 4.0 V (detector runs before and
after it). With it the passive plateau at ss and -40 C into 160 ohm is
2.308 V
(``signoff sim signoff/avd.toml passive --corner ss_cold --at rload=160 --schematic``
on the netlists of commit bf031a9). The other entries of the table come
from the netlists without the pull-down, where SUB is defined by the time
the output nears its plateau, and were not run again.

The sizing tool does not report this plateau or the V_on margin yet, and no
prediction check holds them (unbuilt:sizer:predictions).

Start-up testbenches
--------------------

bench/startup.tcl runs startup (500 ohm) and startup_160 from every node at
0 V, with C_IN = 100 nF, C_L = 10 nF, VDDA and VDRV strapped to VOUT through
0 V sources, a 2 V, 13.56 MHz tank and a 0.5 ns maximum step. relink_160
starts in the active steady state at 160 ohm from the sizing tool's start
point, stops the tank at a zero crossing 40 cycles (2.95 us) in, and
restarts it 20.5 cycles (1.51 us) later.

Every 5 us (from the restart for relink_160) the bench judges the run. It
stops once VOUT has settled, whether or not SU has fallen, and otherwise runs
on to 102 us. Settled means that a straight line fitted to the cycle means of
VOUT over the last 2 us moves by no more than 0.1% of the output or 1 mV,
whichever is larger, and SU has no edge in those 2 us. The architecture judges the cycle means themselves and
once at 20 us. We fit a line because the cycle means of an active doubler on
10 nF scatter by 3 to 6 mV from cycle to cycle (0.1% is 3.5 mV at 500 ohm),
so no working start would ever count as settled, and we judge every 5 us
because the CI budget on two cores has no room for a 20 us segment at every
corner (CI budget). A hand-over is a fall of SU from above 0.7 to under
0.3 of VDDA, with VDDA at 1.2 V or more; under that the detector's outputs
are not defined and no comparator can switch.

=============  ====================================================
Figure         Meaning
=============  ====================================================
t90_us         time after which VOUT stays above 90% of final_v,
               from the restart for relink_160; printed only once
               SU has fallen
final_v        mean of VOUT over the last 2 us (recovered_v for
               relink_160)
handovers      falls of SU
settled        1 when the run stopped settled
vout_before_v  mean of VOUT over the cycle before the first
               hand-over
von_v          VDDA where SU passed half of VDDA at that hand-over
lift_v         final_v less vout_before_v, 0 without a hand-over
recovered_pct  relink_160: recovered_v against the mean of the 13
               cycles before the stop, in percent
=============  ====================================================

Results
-------

The figures below come from the CI run of commit bf031a9 (``.ci/run`` on a
clean clone, 8 cores, schematic), and every CI run prints them again. Every
start hands over exactly once and settles, and every own row and the
specification's startup row is met at each corner it names.

==========  =======  ========  =======  =========  ======  ======  ======
Testbench   Corner   t90_us    final_v  Hand-     VOUT    V_on    lift_v
                               (V)      overs     before  (V)     (V)
                                                  (V)
==========  =======  ========  =======  =========  ======  ======  ======
startup     tt       3.78      3.549    1          1.971   1.994   1.577
startup     ss_hot   4.66      3.537    1          1.850   1.860   1.687
startup     ss_cold  4.81      3.586    1          2.070   2.064   1.516
startup     ff_hot   3.19      3.542    1          1.848   1.880   1.694
startup     ff_cold  2.96      3.539    1          2.068   2.105   1.471
startup_160 tt       5.10      3.257    1          1.903   1.889   1.354
startup_160 ss_cold  10.04     3.282    1          2.003   1.975   1.280
==========  =======  ========  =======  =========  ======  ======  ======

V_on here is VDDA where SU passed half of VDDA at the hand-over. On a fast
rise of VDDA it lies up to 0.12 V above the detector's static V_on, because
SU follows the detector's inner stages with some delay.

==========  =======  ========  ============  =============  ==========
Testbench   Corner   Hand-     Before the    recovered_v    recovered
                     overs     stop (V)      (V)            (%)
==========  =======  ========  ============  =============  ==========
relink_160  tt       1         3.2571        3.2558         -0.041
relink_160  ss_cold  1         3.2829        3.2817         -0.035
==========  =======  ========  ============  =============  ==========

After the return t90_us is 0.79 us at tt and 1.09 us at ss and -40 C. The
doubler falls under V_off during the stop and hands over again at 2.03 and
2.07 V.

Faults
------

Each start-up fault was run once at tt on a patched copy of the tree of
commit 3830f45 before its entry was added
(``signoff sim signoff/avd.toml startup --corner tt --schematic``). That
tree had neither the pull-down on SUB nor the running bias cores. The faults
check of the CI run of commit bf031a9, which has both, caught each of them
on its row.

==================  ================================  ==================================
Fault               Figure of the patched copy        Row that fails
==================  ================================  ==================================
startup_diode_open  handovers 0, settled at 0.791 V   startup_handovers_tt
                    after 20 us, no t90_us
von_above_passive   handovers 0, settled at 2.430 V   startup_t90_tt (no t90_us)
                    after 20 us, no t90_us
==================  ================================  ==================================

With P2 opened the output does not stay at microvolts, as the architecture
expects, but climbs to 0.79 V, because VD reaches VOUT through the drain
junction of P1 into its well and the well switch. That is under V_on at every
corner, so the doubler never hands over and the fault is caught.
