Sizing tool
===========

The sizing tool chooses the widths of the pass switches N1 and P1 and writes
everything that follows from them: the SPICE netlists of both arrays, the
counts from which Magic tiles them, the start points of the load testbenches
and a sizing report. It is plain Tcl under tclsh and has four parts.

=====================  ============================  ===========================================
Part                   Files                         Writes
=====================  ============================  ===========================================
table generator        sizer/make_tables.tcl,        build/tables/DEVICE_PROCESS_TEMP.tbl
                       sizer/tables.tcl
engine                 sizer/make_sizing.tcl,        build/sizer/avd.sizing
                       sizer/engine.tcl
writers                sizer/write_outputs.tcl,      build/sizer/avd.counts, avd.start,
                       sizer/writers.tcl             avd_report.md, build/netlist/avd_n1.spice,
                                                     avd_p1.spice
prediction check       sizer/check_predictions.tcl,  build/sizer/avd_check.md
                       sizer/measure_ron.tcl,
                       sizer/power_path.tcl
=====================  ============================  ===========================================

``make`` runs the first three in that order and then builds the layouts from
build/sizer/avd.counts. ``make predictions`` runs sign-off and the
measurements, then the check. Every step reads its inputs whole before it
writes, and a step that fails leaves no output behind, so a stale table or
sizing cannot pass for a new one.

Tables
------

The generator sweeps one nfet_g5v0d10v5 and one pfet_g5v0d10v5 of W = 50 um
at L of 0.5, 1, 2 and 4 um, at the processes tt, ss, ff, sf and fs and at -40,
27 and 100 C, from libs.tech/combined/sky130.lib.spice under $PDK_ROOT. That
is 30 decks, each in a run folder of its own on one ngspice thread, run side by
side on the machine's cores. Vgs runs from 0 to 5 V in 50 mV steps, at nine
saturation values of Vds from 0.1 to 5 V and eight triode values from 10 to
500 mV. Each row holds Vgs, Vds, Id/W, gm/Id, gds/Id and Cgg/W, and triode
rows also hold Ron times W.

gm and gds are central differences of 2 mV on side instances, so they are
taken at the pins and include the kit's source and drain resistances. Cgg is
the sum of BSIM4's intrinsic cgg and the overlap capacitances cgso, cgdo and
cgbo. ngspice reports cgg without the overlaps, and at L = 0.5 um these add
0.64 fF/um, or 40% of the gate charge from 0 to 3.4 V. The first tables left
them out, and the tool then chose 56 and 87 fingers on a gate charge 40% too
low. The gate-charge test below found it.

A deck that fails, stops early, prints an error or writes a row that does not
parse fails the whole step, and no table is written from it.

Engine
------

Each switch conducts once a cycle in its own half of the input. Its excess x
(for N1, VSS less VD; for P1, VD less VOUT) follows the input while the switch
is open. The comparator trips when x rises through its trip point, and the
switch closes a turn-on delay later. While closed, C_IN feeds the current
x / Ron, so x obeys

    dx/dt = V_IN,peak w cos(w t) - x / (Ron C_IN)

which the engine solves in closed form between the edges. The early-turn-off
trip acts on the falling excess: a switch that closes above its trip point
trips when x falls through it, and one that closes under it trips at the peak
of x. The switch opens a turn-off delay after the trip. The reverse charge is
the charge that flows after x has crossed zero, and the loss in Ron is the
integral of x squared over Ron.

For a trial VOUT both switches must pass the load charge per cycle, which
includes the VDDA and VDRV currents because both pins are strapped to VOUT.
The offset at which P1 passes it fixes the C_IN voltage at the rising zero
crossing, and so the offset that N1 sees. The residual is that offset less the
one N1 needs, and a secant on VOUT drives it to zero in a few rounds.

Ron is taken from the triode table at |Vgs| = VOUT and |Vds| = 50 mV, because
VDRV is strapped to VOUT. The gate charge of each switch is the integral of
Cgg over the gate swing, and the driver's stages add 1 / (taper - 1) of it.
The terms of equation 2 of the reference paper ("A Low-Power High-Efficiency
Inductive Link Power Supply for Neural Recording and Stimulation
System-on-Chip", section 3) are then

=============  ================================================
Term           Engine
=============  ================================================
P_Load         VOUT^2 / R_L
P_CMP          control_ua times VOUT
P_Tr,sw        gate charge of both switches and drivers, times
               the input frequency and VOUT
P_Tr,Ron       loss of both conduction windows, times the input
               frequency
=============  ================================================

The engine picks the widths at 500 ohm. Its objective is the least PCE over
the five corners of the limits, less a penalty for any reverse charge over 3%
and any Ron over its limit less 15%, the share we keep for the wiring of the
extracted arrays. It searches each switch in turn with a golden section over
whole fingers until neither moves. The choice is then evaluated at 160 ohm
and at the light load (3400 ohm, about 1 mA), and the start points are written
for load_500 and load_160 at every corner and at every width of both sweeps.

The comparators and drivers are not designed yet, so their trip points,
delays, VDDA current and driver taper come from spec/avd.spec and are reported
as inputs.

==============  =========  =========  ================================
Input           N1         P1         Note
==============  =========  =========  ================================
trip_on_v       0.0 V      0.0 V      excess past the rail
trip_off_v      0.22 V     0.26 V     early turn-off, while closed
delay_on_ns     3.0        3.0        comparator and driver
delay_off_ns    3.0        3.0        comparator and driver
control_ua      250                   VDDA current of the control
driver_taper    4                     four stages
gate_edge_ns    0.5                   full swing time of each gate
==============  =========  =========  ================================

Reverse charge
--------------

The load testbenches read each switch current from the pins and take the
forward and reverse charge as the integrals of its positive and negative
parts over one cycle. That counts more than reverse conduction, so the engine
predicts the same sum.

================  =====================================================
Part              Engine
================  =====================================================
conduction        charge after the closed excess has crossed zero
opening edge      half the gate charge leaves through the drain at a
                  steady rate over gate_edge_ns, while the conduction
                  current falls from x / Ron to zero, and the difference
                  runs backwards once the first outruns the second
displacement      VD swings across the gate-to-drain capacitance of the
                  open switch, half of Cgg at zero gate drive, by VOUT,
                  the other switch's drop and its own excess at the
                  opening
================  =====================================================

The charge that enters at the closing and the displacement that returns
later count as forward charge. Neither the edge charge nor the displacement
loses energy, but both count against the reverse rows. The first
power-path runs, made on 2026-12-22 in a scratch clone before gate_edge_ns
existed, used ideal gate edges of 50 ps at 56 and 87 fingers. There the
bench read 1.5 to 2.3% where the engine, counting conduction alone, said 0.
Split by gate state with scripts that are not in the repository, the bench's
reverse charge of P1 at tt was 8.4 pC during the opening edge, 5.3 pC while
open and nothing while closed. The engine's edge
term gives 8.7 pC for that case, and its displacement term 7.9 pC, because
half of Cgg at zero gate drive holds more than the drain overlap at the
reverse bias of the open switch. The displacement term therefore errs high,
by about 0.2 points at 500 ohm, and it underrates the opening edge, which a
split of the testbench's charges by gate state shows (design review, V3).

The power-path testbench reads the device currents. Read at the pins as the
architecture defines it, N1's figure also collects P1's gate charge and every
capacitance on VD, which a review put at 3.4 to 4.1% for N1 against the
engine's 0.84% (design review, V1). That stands open until the load
testbenches integrate each switch over its own window.

Results
-------

The figures below are from ``make`` inside ``.ci/run`` on a clean clone of
commit 1848a7e on 2026-12-22, which wrote build/sizer/avd.sizing and
avd_report.md. The engine chose 42 fingers for N1 (2100 um) and 45 for P1 (2250 um), with a least PCE of
82.1% at ss_hot after 51 width pairs.

==================  ======  ======  =======  ======  =======
At 500 ohm          tt      ss_hot  ss_cold  ff_hot  ff_cold
==================  ======  ======  =======  ======  =======
VOUT (V)            3.591   3.542   3.616    3.561   3.635
V_CIN (V)           1.858   1.834   1.874    1.841   1.878
PCE (%)             83.0    82.1    83.6     82.3    83.8
Ron N1 (ohm)        1.024   1.331   0.847    1.235   0.794
Ron P1 (ohm)        2.934   3.663   2.509    3.320   2.283
dV N1 (V)           0.145   0.170   0.130    0.163   0.126
dV P1 (V)           0.265   0.289   0.254    0.277   0.240
P_Tr,Ron (mW)       2.90    3.14    2.77     3.06    2.66
P_Tr,sw (mW)        1.49    1.43    1.47     1.51    1.55
P_CMP (mW)          0.90    0.89    0.90     0.89    0.91
VDRV current (uA)   415     405     406      425     426
Reverse N1 (%)      0.84    0.83    0.83     0.87    0.86
Reverse P1 (%)      0.77    0.80    0.83     0.78    0.80
==================  ======  ======  =======  ======  =======

Ron is given at the gate drive of 3.4 V of the specification. The conduction
windows use Ron at the predicted VOUT, which is a few percent lower.

At 500 ohm the drop of N1 stays under its early-turn-off trip point at every
corner, so every N1 pulse ends a delay after the peak of its excess. P1 just
passes its trip point of 0.26 V at tt, ss_hot and ff_hot and trips on the
falling excess there. Both switches open 1.2 to 3.0 ns before the excess
crosses zero, so no charge is conducted backwards at this load, and the
reverse figures above are the gate and displacement charges of the next
section. Near the
boundary between the two kinds of trip the charge per cycle is not smooth in
the offset. The report gives the ratio of the largest to the mean change of
the charge over 10 mV either way of the steady offset, and for P1 at 500 ohm
it reaches 2.1 at tt and 2.9 at ss_cold, against about 1 elsewhere. A steady
state still exists there, but a load bench that starts a few mV off may take
more Newton rounds.

At 160 ohm VOUT falls to 3.17 V at ss_hot and the least PCE is 79.5%, above
the stretch row pce_160 of 75%. N1 peaks at 283 mA (74 mA rms) at ff_cold, above the 200 mA and 65 mA
rms that the power wiring was planned for (design review, R18). At the light
load the pulses are short and the delay-limited window of 3 ns lets N1
conduct 1.2% of its charge backwards at ss_cold and 1.8% at ff_cold. With the
gate and displacement charges, which do not shrink with the load charge, the
reverse figure of N1 at light load reaches 9.2% at ff_cold and that of P1
4.6%. Only the rows at 500 ohm limit the reverse charge, but the light load
shows where the comparator delays and the gate charge bind.

Checks
------

tests/engine.test holds the engine to the closed form of the architecture
(drop, window and edge slope within 1% at a small angle, and against the
exact sine at the design point), to a hand-worked edge-by-edge case at Ron of
3 and 5 ohm, 0.5 nC, trip points of 0.22 and 0.26 V and 3 ns of delay, and to
the late-turn-off reverse share. A factor of 2 in Ron or in the charge leaves
each of them. It also gives every pick of a least or greatest value unequal
values in both orders, and stops the tool on a missing or garbled spec, a
missing key, a trip point that is not a number, the kit nokit and a corner
without its table.

tests/tables.test compares the tables with direct ngspice operating points
(gm/Id and Ron times W within 1%), Cgg at 5 V with a hand value from the kit's
model card (within 5%), and the gate charge of one 50 um finger from 0 to
3.4 V with a transient of the same finger. The table gives 271.06 fC (N) and
226.89 fC (P) and the transient 271.07 fC and 226.87 fC.

The prediction check compares Ron of both arrays with bench/ron.sp on the
tool's netlist at every corner and with the extracted arrays in the sign-off
report at the corner that sign-off names, within 15%. It compares the drops,
VOUT and the reverse charge with the power-path testbench below at tt and
ss_hot. Its own tests put a case just past each tolerance in each direction,
a factor of 2, N1 and P1 swapped, a missing figure and a garbled report.json
through it, and each must fail.

======================  =========  ===========  ===========  =========
Ron at ss_hot           Engine     Netlist      Extracted    Limit
======================  =========  ===========  ===========  =========
N1 (ohm)                1.331      1.331        1.503        3.0
P1 (ohm)                3.663      3.663        3.942        5.0
======================  =========  ===========  ===========  =========

The extracted N1 is 12.9% above the engine, because the engine counts no
wiring. The 22-finger arrays of the first cut and the 56-finger arrays of the
first tables together fit about 4.5 ohm of wiring per finger, in parallel,
plus 0.07 ohm in the straps, which gives 13.3% at 42 fingers. At 56 fingers
that share was 15.05% and failed the check.

Power path
----------

bench/power_path.sp is a testbench of the tool, not of a signed-off block. It
holds the kit's devices at the tool's widths (m on the kit device), C_IN =
100 nF, C_L = 1 uF and R_L = 500 ohm with a DC sink for the VDDA and VDRV
currents, the well of P1 at the higher of VD and VOUT, and ideal comparators
in XSPICE logic that close and open each switch by the same edge rule as the
engine. Each gate swings between 0 and the starting VOUT in gate_edge_ns, and
the middle of each edge falls exactly a delay after its trip.

The falling excess is found from its derivative, the current of a 1 pF
capacitor that follows it. The gate edge at the closing couples into VD and
can show a false peak, so the derivative is ignored until 25 ps after the end
of the closing edge. That moves a trip only when the peak lies inside the
blanking. sizer/power_path.tcl checks every printed closing and opening
instant against the edge rule, from the waveform and not from the logic,
within 10 ps, and fails the run otherwise.

The tool starts from the engine's start point, takes Newton rounds on the
start voltages of C_IN and C_L with one-cycle runs (at most eight rounds,
perturbations of 2 mV) until both charge imbalances are under 0.2% of the
load charge, and then measures four cycles. A run whose balance is 1% or more
is void. The figures below are from ``make predictions`` in the CI run named
above.

=================  ==========  ==========  ==========  ==========  =========
Figure             tt engine   tt bench    ss_hot      ss_hot      Limit
                                           engine      bench
=================  ==========  ==========  ==========  ==========  =========
VOUT (V)           3.5906      3.5895      3.5425      3.5425      0.1 V
dV N1 (V)          0.1454      0.1456      0.1699      0.1698      10%
dV P1 (V)          0.2649      0.2655      0.2885      0.2884      10%
Reverse N1 (%)     0.84        0.64        0.83        0.62        1.5 pt
Reverse P1 (%)     0.77        0.60        0.80        0.64        1.5 pt
Balance (%)                    0.039                   0.160       1
=================  ==========  ==========  ==========  ==========  =========

tt took three rounds and ss_hot one, 31 s in all. Every instant was within
4.9 ps of the rule. Its tests (tests/power_path.test) hold the Newton solver
to a linear two-capacitor map, the rule check to cases just past 10 ps in
each direction, an opening before the peak and one after it, and the reader
to missing, cut and garbled logs and sizing files.

When N1 closes within about 0.1 ns of its peak, some closing instants stop
ngspice at the start of the gate edge on a timestep too small. The design
point is far from that, and such a run fails with its error, but a load
testbench that closes that near the peak may meet the same stop.
