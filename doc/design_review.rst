Design review
=============

The active voltage doubler follows section 2.1 of "A Low-Power High-Efficiency
Inductive Link Power Supply for Neural Recording and Stimulation System-on-Chip",
and its sizing follows equation 2 in section 3 of that paper. Its first plan was
reviewed by reading the architecture of the wireless power front end against the
specification, in three independent passes (steady operation, limits and mode
changes, and budgets), each of which worked concrete cases with numbers. The
table below follows the design review kept beside the architecture, and the
section of the architecture that now carries each fix is given in parentheses.

.. list-table::
   :header-rows: 1
   :widths: 5 8 32 30 25

   * - ID
     - Severity
     - Failing case
     - Fix in the design
     - Covered by
   * - R1
     - high
     - The early-turn-off offset acted over the whole half cycle, so it also
       delayed turn-on. At ss and 100 C with 3 ns of delay the drop grows from
       0.50 V to 0.70 V, and the engine's VOUT comes out 0.18 V high against a
       tolerance of 0.15 V.
     - The early-turn-off branch engages only while its switch is on. The
       engine models conduction edge by edge with the designed offsets and the
       predicted delays (Comparators, Budgets).
     - tests/engine.test holds the engine to the closed form at zero offset
       and delay within 1%, and to the worked 3 ns case computed by hand in
       the test, and a factor of 2 in Ron or charge fails both. The
       power-path testbench compares the engine's drops and VOUT at tt and
       ss_hot (design note Sizing tool). The load_500 testbench, not built
       yet, will compare VOUT and PCE with the comparators in place.
   * - R2
     - high
     - The calibration comparator was allowed a quarter period (18 ns), but the
       P1 window opens about 12 ns after the zero crossing at 500 ohm and 9 ns
       after it at 160 ohm. CMP_P then decides under the wrong offset and can
       pulse twice in a cycle. The hold was also written as moving the trip
       point towards the rail.
     - CAL and the offsets it switches settle within 8 ns of each zero crossing
       at all five corners. The hold moves the trip point further past the
       rail, and each switch gets one gate pulse per cycle (Calibration
       comparator and CTL lines).
     - The calibration testbench holds CAL and every CTL line, loaded by both
       comparators and drivers, to 8 ns after each zero crossing at all five
       corners at VDDA = 3.0 and 4.0 V (row cal_settle, on the schematic
       until the cells are drawn). The hold trip of each comparator is
       printed by the delay testbench and lies beyond its early-turn-off
       trip. The load_500 and load_160 testbenches will bring the n1_pulses
       and p1_pulses rows.
   * - R3
     - high
     - With 1 uF on both capacitors the charge-transfer mode between C_IN and
       C_L hardly changes the stored energy. A start point 50 to 100 mV off
       passes the 2% energy test while reverse_p1 reads 1.3 to 2 times too
       high and reverse_n1 0.7 to 0.8 times. One or two drift corrections
       cannot bring a 0.1 to 0.2 V error down to the 7 mV the test needs, and
       the runs void.
     - C_IN is 100 nF. The sizing tool writes start points per corner and sweep
       width, and the bench takes up to eight Newton rounds on the per-cycle
       charge imbalances of C_IN and C_L. balance_pct (1%) and drift_pct (2%)
       are printed on every run and held by rows of ours rather than turned
       into failed measures (Power path, Netlists and testbenches).
     - The load testbenches find the periodic state by Newton rounds of one
       cycle each on the net charges of C_IN and C_L, from the sizing tool's
       start point and Jacobian, at most six cycles of rounds and two
       measured cycles at a corner (design note The doubler as a whole).
       tests/steady.test solves a linear two-capacitor case within its cap
       and a model doubler started 60 mV off along the transfer mode, whose
       imbalance at the start is about 133% of the load charge and under 1%
       after the rounds. balance_pct and drift_pct rows hold every corner
       of all three load testbenches and the 40 mismatch samples. The long
       run of load_500 at tt is compared with the short testbench in the
       design note.
   * - R4
     - high
     - The reverse budget (2% for 1 ns late) was worked for P1 at 5 ohm. The
       reverse share grows as Ron falls, and N1 at its PCE-optimal width (about
       1.2 ohm) gives 4.7 to 6% for 1 ns late, which fails reverse_n1 at tt and
       ss_cold.
     - The engine predicts the reverse charge of each switch at each corner and
       constrains the widths to keep each at 3% or less. The late residual of
       N1 at its lowest-Ron corner is 0.75 ns or less (Budgets, The sizing
       tool).
     - reverse_n1 and reverse_p1 hold on the schematic at all five corners
       and over 40 mismatch samples at tt (load_500), with the figures in
       the design note The doubler as a whole. The engine's prediction is
       not yet compared with them (unbuilt:sizer:predictions).
   * - R5
     - medium
     - The reference input of CMP_P drew its bias from VOUT. control_ua missed
       that current, and both reverse figures counted it as reverse charge over
       the 61 ns off time, where the old 1% allowance was worth 7 points.
     - The reference input of CMP_P sits on VDDA, and the signal inputs of the
       comparators draw at most 15 uA from VD. offwindow_ua is printed and held
       by a row of ours (Power path, Netlists and testbenches).
     - The reference input of CMP_P is a diode on VDDA. vd_input_n1 and
       vd_input_p1 (delay testbench) hold each signal input to 15 uA, and
       offwindow_500, offwindow_160 and offwindow_light hold the off-window
       current of each switch to 15 uA at all five corners, over its off time
       between two pulses at equal VD (design note The doubler as a whole).
   * - R6
     - high
     - The startup bench was priced at 3 core-minutes, about a tenth of what its
       cycle count costs at the per-cycle rate of the plan. Ten long runs (five
       corners and a fault copy that does not start) came to more than 60
       minutes on two cores.
     - The CI budget is counted in simulated cycles at a measured per-cycle
       cost. Fingers are wide, the block holds about 150 devices, the first
       segment is 30 us, the start-up fault is aimed at a row at tt only, and a
       merged extraction of ours is the fallback (CI budget).
     - .ci/run prints the time of each stage. The per-cycle cost of the
       extracted N1 and P1 arrays is measured by bench/cycle_cost.sp (see R6,
       measured, below, and the design note CI budget). One whole run of the
       block will be timed once it is drawn.
   * - R7
     - medium
     - The agreement checks could not catch a factor of two in P_Tr,sw or
       P_CMP, each of which moves PCE by 1 to 4 points. Swapped delay edges of
       2.4 and 2.8 ns passed at 30%. The sweep from 0.6 to 1.4 sits on a flat
       optimum, where half or twice the optimum still scores 98.5%.
     - drive_ua and control_ua are predicted within 25% and the rise-to-fall
       ratio within 10%, with near-equal edges listed as a miss. A second sweep
       in factors of two must find its best PCE at the chosen width (The sizing
       tool).
     - In part. The prediction check's tcltest cases put a factor of 2 and
       N1 and P1 swapped through the Ron and power-path comparisons, and each
       fails. The comparisons of drive_ua, control_ua and the delay edges
       wait on the comparators and the load testbenches, and the sweep in
       factors of two waits on load_500 (unbuilt:sizer:width_sweep).
   * - R8
     - high
     - t90 was judged against the bench's end value, and a doubler stuck in
       passive mode (settled below V_on) or dead at 0 V passed the startup row.
     - t90 is the time after which VOUT stays above 90% of its final value. The
       bench extends to 102 us when not settled or not handed over, and reads
       the run length when SU did not fall. Rows of ours hold final_v at 3.0 V
       or more and handovers at one (Netlists and testbenches).
     - bench/startup.tcl prints t90_us only once SU has fallen, runs on
       to 102 us while VOUT has not settled, and prints handovers and
       final_v, held by startup_final and startup_handovers at every corner.
       The fault von_above_passive settles passive at 2.430 V at tt with no
       t90_us, and startup_diode_open settles at 0.791 V with handovers = 0
       (runs of the patched copies at commit 3830f45); the faults check
       catches both on startup_t90_tt and startup_handovers_tt.
   * - R9
     - high
     - Opening the start-up diode path could not fail start-up. The output PMOS
       of the P1 driver (gate near 0 V at cold start, drain junction on VOUT +
       0.6 V) ties the gate of P1 to VOUT just as P2 does, and opening N2
       changes nothing.
     - The drivers are disabled in passive mode (input forced off, output stage
       off). Each device on the gate of P1 has its well on VNW, a keeper pulls
       that gate to VNW, and the fault patch opens P2 only (Start-up).
     - The drivers' disabled state is built: with SU high the input is
       forced off and both output devices are held off, and the pull-up of
       the P1 driver sits in VNW (netlist/avd_drv_n, netlist/avd_drv_p).
       The patch of startup_diode_open opens P2 only (the foot switch of
       P1's bias resistor and the small PMOS). Its copy was run at tt alone,
       not at ss_cold and ss_hot: the output climbs to 0.791 V through P1's
       drain junction and the well switch, under V_on, and never hands over
       (design note Start-up).
   * - R10
     - medium
     - Each filter testbench started from an operating point, where ngspice
       finds the live state of the beta multiplier. A start-up that does not
       conduct passed all rows.
     - A powerup testbench starts from 0 V with a 100 us supply ramp and a
       settle row of ours, and a fault opens the start-up device (Reference
       filter).
     - Not built yet. The reference filter's powerup testbench will run at
       ss_cold (3.0 V) and ff_hot (4.0 V) and bring the fault entry.
   * - R11
     - medium
     - The guard ring check read the shapes of one cell only. It found no switch
       in a tiled array, proved nothing and passed. Its tests used flat
       switches, and only one of the four rings was ever planted open.
     - The check reads the flattened layout and takes the expected switches,
       finger counts, rings and nets from the sizing tool. It fails unless it
       finds and proves all of them. A second fault cuts the n-well ring of N1
       (Layout, Sign-off).
     - checks/guard_ring.py reads the flattened GDS of each array and the
       switch table of the counts file. Its suite tests/guard_ring.test covers
       the arrays as tiled, a gap of one grid step in each of the four rings
       (and one more beside the first finger, where the finger's own tap
       stripe would close a loop), a closed ring outside an open one, a ring
       on the wrong net and one without a label, a finger missing, and
       missing, unreadable or short layouts and counts. ``make test`` runs the
       check on the built arrays, and the faults guard_ring_p1_gap and
       guard_ring_n1_gap are caught in the faults check of ``signoff run``.

Two concerns that could not be shown as failures also changed the design. The
start-up hysteresis is now at least 200 mV, because a late turn-off at the
hand-over can return about 50 mV from a 10 nF output, and the filter's fast
corners run at 4.0 V, because the doubler's output can reach about 3.7 V loaded
at ff_cold and near 4 V unloaded.

Second round
------------

A second reading of the architecture against the specification brought three
more cases, which were also filed with the project as cases from a second
review. Each is entered below as it held for the architecture. The per-cycle
cost of the extracted switch arrays, which R6 left to a measurement, is entered
as well.

.. list-table::
   :header-rows: 1
   :widths: 5 8 32 30 25

   * - ID
     - Severity
     - Failing case
     - Fix in the design
     - Covered by
   * - R12
     - high
     - At a 1 mA load (the regulator's minimum) N1 of 3 ohm with 3 ns of
       delay passes only about 0.12 nC, so VD never reaches the -0.22 V
       turn-off trip. The early-turn-off offset opens N1 at 6 ns with VD still
       negative, the offset disengages and CMP_N fires a second pulse into a
       rising VD, which returns about 0.1 nC. Pulses were counted at 500 ohm
       only.
     - A latch in each driver is set by its switch's first turn-off and
       cleared by the CAL edge that opens the switch's next conduction half
       cycle (Comparators).
     - The latch is built in each driver. load_light (1 mA) holds
       n1_pulses and p1_pulses at exactly 1 at all five corners, and
       load_500 and load_160 do the same.
   * - R13
     - high
     - V_on was held 200 mV under the passive output at 500 ohm only. At
       160 ohm the diodes must carry about 2.8 times the current for the same
       output, so the plateau is lower, a V_on allowed by the old rule can sit
       above it, and the doubler stays passive after a start or a short loss
       of the link into 160 ohm. No bench started into 160 ohm.
     - V_on is held 200 mV under the passive plateau at 160 ohm at every
       corner, and the sizing tool reports that margin (Start-up).
     - In part. The passive testbench on our netlist gives 1.984 to
       2.308 V at 160 ohm, and V_on sits 224 to 306 mV under it at every
       corner (design note Start-up). startup_160 hands over once and lifts
       by 1.28 to 1.35 V at tt and ss_cold in the CI run of commit bf031a9.
       The sizing tool does not report the margin yet
       (unbuilt:sizer:predictions).
   * - R14
     - high
     - The steady-state solver balanced P1's charge against the load charge
       alone, while VDDA and VDRV are strapped to VOUT. At that point C_L
       loses about 0.65 mA, about 8% of the input energy, VOUT reads about
       30 mV high, and a signed drift_pct of -8% passes a row of 2%.
     - The C_L imbalance is P1's charge less the load, VDDA and VDRV charges,
       and balance_pct and drift_pct are magnitudes (Netlists and
       testbenches).
     - The C_L imbalance is the VOUT pin less the load, VDDA and VDRV
       charges (bench/load_measure.tcl). tests/steady.test shows on a model
       doubler that counting a VDDA and VDRV current of 0.65 mA puts VOUT
       lower, and that the state found without it drains C_L by that
       current; tests/load_measure.test holds the imbalance to a hand
       calculation with those currents. drift_pct is a magnitude.
   * - R6, measured
     - high
     - The extracted N1 and P1 arrays alone (60 devices, 2,934 resistors,
       64 capacitors) cost 1.93 core-seconds per simulated cycle at tt with a
       0.2 ns maximum step, against 0.157 for their schematic, where the whole
       block may take 0.35.
     - The whole block is signed off on an extracted netlist of our own with
       a smaller resistor network, which signoff accepts only if it matches
       the schematic and holds at least half of Magic's capacitance (CI
       budget).
     - bench/cycle_cost.sp, run with ``signoff sim`` at tt on 2026-12-22 in a
       clone of main at commit 784ce80. The figures, the counts and what
       they predict are in the design note CI budget. Our own extraction is
       not built yet.

The architecture's table of the passive plateau gives 2.02 V at 500 ohm and 1.84 V at
160 ohm at ss and 100 C for diode-connected switches of 1100 and 1900 um. Our
arrays have exactly these widths. bench/passive.sp ties the gate of N1 to VSS
and the gate of P1 to VOUT, holds the well of P1 at the higher of VD and VOUT
with two cross-coupled pfet_g5v0d10v5 in the bench, and starts every node at
0 V with C_IN = 100 nF and C_L = 10 nF. It prints the mean of VOUT over the
last 2 us of 40 us (plateau_v) and over the 2 us before.

==========  ==========  ==========  ===================
Corner      500 ohm     160 ohm     Plan (500 / 160)
==========  ==========  ==========  ===================
ss_hot      1.742 V     1.343 V     2.02 / 1.84 V
tt          1.846 V     1.463 V     2.34 / 2.18 V
ss_cold     1.852 V     1.480 V     2.66 / 2.50 V
ff_hot      1.859 V     1.447 V     2.05 / 1.86 V
==========  ==========  ==========  ===================

These are runs of ``signoff sim signoff/avd.toml passive --schematic`` at each
corner, with ``--at rload=160`` for 160 ohm, on 2026-12-22 in a clone of main
at commit 784ce80 with the bench added. Every run had settled to about 0.1 mV
in 2 us, and halving the maximum step moved the plateau at ss_hot and 160 ohm
by 0.09 mV. The schematic carries no junction areas on the fingers, so it
leaves out the drain junction of N1 that the architecture relies on in every
passive cycle. Two more runs of the same bench on the extracted arrays
(``signoff sim signoff/avd.toml passive --corner ss_hot``, 19 minutes each),
which carry the junctions and the wiring, gave 1.825 V at 500 ohm and 1.407 V
at 160 ohm.

Every plateau is lower than the architecture's, by 0.2 to 0.8 V on the
schematic, and the step from 500 to 160 ohm costs about 0.4 V instead of 0.16
to 0.19 V. With the lowest figure at ss_hot, V_on must stay at or under about
1.14 V there on the schematic, or 1.21 V on the extracted arrays, for a margin
of 200 mV at 160 ohm. The paper's threshold of 1.54 V at ss and 100 C lies
above our 160 ohm plateau on either netlist, which is the failing case of R13
in our own numbers. We could not find the conditions behind the
architecture's table. The start-up circuit is not built yet, so the case
stays open on signoff/pending.

Third round
-----------

The changes of the second round were read again against the whole
architecture in one pass, by reading only. Five faults could be shown.

.. list-table::
   :header-rows: 1
   :widths: 5 8 32 30 25

   * - ID
     - Severity
     - Failing case
     - Fix in the design
     - Covered by
   * - R15
     - high
     - The cycle budget left out the calibration bench, load_light and the
       von_above_passive fault, and a start-up that never hands over runs to
       102 us, which came to 65 to 73 minutes on two cores before extraction.
       Settling read on raw VOUT could never pass 0.1% under 50 to 145 mV of
       ripple.
     - von_above_passive is caught by a row of ours at tt, settling is judged
       on cycle means, the delay and calibration benches simulate one cell,
       and startup_160 and relink_160 run at tt and ss_hot. About 9,400
       cycles, so c must be 0.35 core-seconds or less (CI budget).
     - .ci/run prints the stage times, and bench/run_times.tcl the cycles
       and core-seconds of every load and start-up run (doc/ci_budget.rst).
       Settling is judged on cycle means, through a fitted line because
       they scatter by 3 to 6 mV on 10 nF, every 5 us rather than once at
       20 us, to fit two cores; startup_160 and relink_160 run at tt and
       ss_cold (B4).
   * - R16
     - medium
     - The C_IN balance used forward charges only, so a mismatch sample with
       5% reverse on N1 and 0.5% on P1 reads a 4.5% imbalance at its true
       steady state and voids its run.
     - Both balances use net charges, read from the VD pin for C_IN and from
       the VOUT pin less the load, VDDA and VDRV charges for C_L.
     - Both balances use net pin charges. tests/steady.test closes the
       balance of a model doubler with 5% reverse charge on N1 and 0.5% on
       P1, where forward charges alone would read about 4.9%. The 40
       mismatch samples of load_500 hold balance_500_mc.
   * - R17
     - medium
     - startup_160.final_v was held at 3.0 V, but at ss and 100 C the active
       output at 160 ohm is about 2.75 to 3.0 V, so a working doubler failed a
       row of ours at the corner of least margin.
     - startup_160 holds handovers at 1 and lift_v at 0.5 V or more, and
       3.0 V stays a row at 500 ohm only.
     - startup_160 prints lift_v, held at 0.5 V by startup_160_lift, and
       startup_final holds 3.0 V at 500 ohm only. In the CI run of commit
       bf031a9 lift_v is 1.35 V at tt and 1.28 V at ss and -40 C.
   * - R18
     - medium
     - The power wiring was sized for about 60 mA peak. The real peaks are
       about 100 mA at 500 ohm and up to 200 mA (65 mA rms) at 160 ohm at the
       lowest-Ron corner, and signoff checks no current density.
     - The engine reports peak, rms and mean switch currents, and the straps
       and vias are sized for 160 ohm at the lowest-Ron corner under the
       kit's rules, with the hand calculation in the layout note.
     - The engine reports peak, rms and mean currents of each switch at
       every corner and load. They come out higher than planned (see the
       findings of the sizing tool below). The straps of the whole block are
       not sized yet.
   * - R19
     - medium
     - Rows of ours held the pulse count at 160 ohm, but load_160 printed
       neither pulses nor offwindow_ua, so a clean build would fail CI on a
       missing figure.
     - load_160 prints n1_pulses, p1_pulses and offwindow_ua.
     - load_160 prints n1_pulses, p1_pulses and offwindow_ua, held by
       pulses_n1_160, pulses_p1_160 and offwindow_160 at all five corners.

Fourth round
------------

The architecture says that a switch opens at the early-turn-off trip point
plus the turn-off delay, but not on which side of the trip the excess must
be. Read as a level, a switch whose drop stays under the trip point (every
N1 pulse at 500 ohm) would open as soon as it closed. The sizing engine
therefore uses an edge rule, R20: the trip acts on the falling excess, and a
switch that closes under its trip point trips at the peak of its excess.
That change was read against the architecture alone, in one pass that worked
concrete cases through it, and it reproduced the hand-worked case of R1
(drops of 240.3 and 322.6 mV). Six faults could be shown.

.. list-table::
   :header-rows: 1
   :widths: 5 8 32 30 25

   * - ID
     - Severity
     - Failing case
     - Fix in the design
     - Covered by
   * - E1
     - high
     - A comparator that waits for the peak by engaging its early-turn-off
       branch from a delayed copy of its gate, or by ramping the offset in,
       brings the chop back at tt and ff_cold, where the switch closes under
       its trip point and the branch opens it before the peak.
     - The early-turn-off branch is enabled by the phase of VIN near the
       peak, which must land within -0.5 to +0.7 ns of it.
     - Open. CMP_N and CMP_P follow the architecture: the early-turn-off
       branch is armed by its CTL line and engages as soon as the switch is
       on. CAL switches at the zero crossings of VIN, not at its peaks, so
       the enable of E3 would need a second comparator on the phase of VIN
       whose timing across corners is the whole difficulty, and none is
       built. Where a switch closes with its excess under the turn-off
       trip, it opens a delay later and the latch holds it open. The load
       testbenches of the next issue will show how much that costs.
   * - E2
     - medium
     - At the flat top of the excess the turn-off delay is longer than on a
       linear ramp, so a delay measured on a ramp of 93 mV/ns understates
       the turn-off delay that the engine needs.
     - The delay testbench drives the turn-off edge with a segment of the
       sine near its peak.
     - bench/delay.sp drives both edges with segments of a 13.56 MHz sine
       that cross the nominal trip point 0.3 V short of their peak (93 mV/ns),
       and measures each delay from the trip point of that state.
   * - E3
     - medium
     - A detector of the peak of VD inside the comparator costs current and
       area that the budget does not hold.
     - The enable of E1 is taken from the calibration comparator's phase of
       VIN, which exists already.
     - Not built, with E1.
   * - E4
     - low
     - With the edge rule the pulses end a delay after the peak at 500 ohm as
       well, so the latch of R12 is needed at 500 ohm and not only at light
       load, and the report did not say which trip ended a pulse.
     - The engine reports n1_trip_at_peak and p1_trip_at_peak at every
       corner and load.
     - The sizing report (build/sizer/avd_report.md). The latch comes with
       the drivers.
   * - E5
     - low
     - A testbench that finds the peak of the excess from its raw derivative
       sees a false peak where the gate edge couples into VD at the closing.
     - The power-path testbench takes the sign of the excess's derivative
       and ignores it until 25 ps after the end of the closing edge. A
       hysteresis of 2 mV would trip about 0.5 ns late, because the excess
       bends by only about 15 mV/ns^2 near its peak.
     - bench/power_path.sp and the rule cases of tests/power_path.test.
   * - E6
     - low
     - Near V_on the comparators are slower than the 3 ns that the engine
       takes, so the edge rule's timing does not hold during the hand-over.
     - The engine's delays are those of steady operation, and the hand-over
       is judged by the start-up testbenches.
     - Not built yet. It comes with the start-up testbenches.

Findings of the sizing tool
---------------------------

Building the tool and its second simulations brought four more cases.

.. list-table::
   :header-rows: 1
   :widths: 5 8 32 30 25

   * - ID
     - Severity
     - Failing case
     - Fix in the design
     - Covered by
   * - S1
     - high
     - The gate capacitance of the budget (1.07 fF/um for N, 1.17 for P) and
       the first tables are BSIM4's intrinsic cgg, which ngspice reports
       without the overlaps. With them the kit gives 1.71 and 1.61 fF/um at
       5 V, and the gate charge from 0 to 3.4 V is 1.67 (N) and 1.48 (P)
       times the intrinsic one. On the low figure the engine chose 56 and
       87 fingers.
     - The tables add cgso, cgdo and cgbo to cgg. The engine now chooses 42
       and 45 fingers, and its least PCE is 82.1% at ss_hot.
     - tests/tables.test compares the gate charge of one finger with a
       transient within 5% (the two agree within 0.01%), and Cgg at 5 V with
       a hand value from the model card.
   * - S2
     - medium
     - The wiring of each finger adds about 4.5 ohm in parallel and the
       straps about 0.07 ohm, fitted from the extracted arrays of 22 and 56
       fingers. At 56 fingers the extracted N1 was 15.05% over the engine's
       Ron and failed the agreement of 15%.
     - The engine keeps 15% of each Ron limit for the wiring. At 42 fingers
       the extracted N1 is 12.9% over the engine.
     - The prediction check against the extracted arrays and
       tests/ron_extracted.test, in every CI run.
   * - S3
     - medium
     - At 160 ohm N1 peaks at 207 to 283 mA and carries 60 to 74 mA rms,
       above the 200 mA and 65 mA rms of R18.
     - The straps and vias of the whole block must be sized for 283 mA peak
       and 74 mA rms.
     - Not built yet. It comes with the layout of the whole block.
   * - S4
     - high
     - The reverse rows integrate the negative part of each switch's pin
       current, which holds the gate charge that leaves through the drain
       as the gate opens and the charge that VD swings across the open
       switch's gate-to-drain capacitance, besides reverse conduction. The
       engine counted conduction alone. With gate edges of 50 ps the
       power-path testbench read 1.5 to 2.3% at 500 ohm where the engine
       said 0, which spends most of the 2 points that the budget keeps for
       mismatch and measurement.
     - The engine predicts the same sum, with the full swing time of the
       gate as a design input (gate_edge_ns, 0.5 ns), and bounds it at 3%.
       At light load it reaches 9.2% for N1, where no row limits it.
     - The prediction check against the power-path testbench at tt and
       ss_hot (within 1.5 points), and the gross_charges cases of
       tests/engine.test, worked by hand.

Fifth round
-----------

S4, the summed reverse charge with the gate's swing time as a design input,
was read in a fresh review that was given only the architecture and the
change. The review worked the cases with hand
calculations and with testbenches of its own: a single finger for the gate
charge and the off-state gate-to-drain charge, and a doubler of 42 and 45
fingers with ideal comparators that open at 20 mV of excess and gate sources
referenced to ground. Seven faults could be shown. Their testbenches and
numbers are the review's own, not runs of the repository.

.. list-table::
   :header-rows: 1
   :widths: 5 8 32 30 25

   * - ID
     - Severity
     - Failing case
     - Fix in the design
     - Covered by
   * - V1
     - high
     - Read from the pins as the architecture asks (VD less VOUT for N1), the
       reverse figure of N1 also collects the gate charge of P1 that its
       driver dumps to VSS (11.4 to 11.7 pC), the overlap of P1 to VD (1.6 to
       2 pC) and, extracted, the drain junction of N1 (3.1 pC). N1 then reads
       3.4% on the schematic and 3.8 to 4.1% extracted against the engine's
       0.84%, which fails the agreement of 1.5 points and leaves about
       0.4 ns of late turn-off under the 5% rows.
     - Integrate each switch's reverse charge from the pin currents over its
       own window only, from the start of its closing edge to 1 ns after the
       end of its opening edge, so that the engine need model only that
       switch's conduction and edges.
     - Built: each switch's forward and reverse charges are integrated from
       the pin currents over its own window, from the start of its closing
       edge to 1 ns after the end of its opening edge, and
       miss:avd:reverse_pin_window is gone from signoff/pending.
   * - V2
     - medium
     - By the VOUT pin, P1's back charge comes at its closing (1.1 to 2.3 pC)
       and hardly at its opening, while the engine puts it at the opening.
       Where x_open is 0 or less it books half of P1's gate charge as reverse
       charge that the pins count as forward.
     - Model the closing edge of P1 when its figure is read at the VOUT pin.
     - Open, with V1. By the device current of the power-path testbench the
       opening edge is the right one.
   * - V3
     - medium
     - The edge model takes conduction down to a gate at 0 V, while it stops
       near Vt, and it holds the excess still over the edge. It predicts 0.4
       to 0.9 pC for N1 against 2.9 to 3.8 pC in the review's testbench, and
       falls with a slower edge where the charge grows.
     - Model the conductance as proportional to the gate overdrive and move
       the excess along its slope over the edge.
     - Open. The power-path testbench of the repository at tt split its own
       figures by gate state (see below): N1 1.12 pC in the opening edge
       against 0.44 pC predicted, and 2.57 pC while open against 4.51 pC.
       Listed as miss:sizer:reverse_split.
   * - V4
     - medium
     - The driver figure of 0.74 ns is for 2.2 pF, but the gate loads are
       3.4 pF (N1) and 3.0 pF (P1), so delay and edge both stretch, and one
       gate_edge_ns is used at every corner.
     - Size the taper for the chosen widths and take the edge per corner
       from the delay testbench as a checked prediction.
     - The delay testbench drives the real arrays of 42 and 45 fingers and
       prints the 10 to 90% gate edges per corner and VDDA (design note
       Comparators, drivers and the calibration comparator). The sizing
       tool still takes one gate_edge_ns; taking the edge per corner is left
       to the prediction check of the next issue.
   * - V5
     - low
     - The comparators' input currents (up to 15 uA each) can add 2.2 pC
       (0.4%) to N1's figure, and the VD straps add their own capacitance.
     - The window of V1, or both added to the prediction of N1.
     - Open, with V1.
   * - V6
     - low
     - The engine divides by about 600 pC of forward charge, the review's
       testbench by 541 to 571 pC.
     - One denominator for both, the forward charge as the testbench
       integrates it.
     - The power-path testbench integrates the forward charge of the device
       current, 582 pC for N1 at tt, and the engine's forward sum is 589 pC,
       1.2% above it.
   * - V7
     - low
     - At light load N1 would read about 28% by the pins (an estimate, not a
       run) against the engine's 9.2%.
     - None needed yet, because no row reads it.
     - Open, with V1.

The review also worked cases that pass: tail_quarter and ctl1_ctl2_swap
are still caught (about 44% for 3 ns late), balance_pct agrees between pin
and device net charges (543.6 pC), the reverse charge does not bind the
widths at 500 ohm, start-up is untouched because the gates are static in
passive mode, and N1 reads about 1.4% by the pins at 160 ohm (estimated).

The split below comes from the measuring deck of the power-path testbench at
tt, as sizer/power_path.tcl of commit 1848a7e wrote it in the working tree
from the same start state as the CI run. It was run once more in ngspice by
hand with measures added that split the last cycle's charges of each device
by gate state (closed, in an edge, open). That probe is not in the
repository.

=======  ==========  =========  ========  ==============================
Switch   In an edge  Closed     Open      Engine (edge, displacement)
=======  ==========  =========  ========  ==============================
N1       1.12 pC     0          2.57 pC   0.44 pC, 4.51 pC
P1       0.77 pC     0          2.71 pC   0.52 pC, 4.03 pC
=======  ==========  =========  ========  ==============================

The totals (3.70 and 3.48 pC) are under the engine's (4.95 and 4.55 pC), so
the engine errs high, by about 0.2 points. The forward charge while open
(2.60 and 2.73 pC) returns the displacement, as the model has it. The
displacement term takes half of Cgg at zero gate drive, 0.55 fF/um, while the
runs give about 0.31 fF/um, near the kit's drain overlap at a reverse bias
of the gate. The review's figure of 0.29 fF/um agrees.

Findings of the comparators and drivers
---------------------------------------

Designing CMP_N, CMP_P, their drivers and CMP_CAL, and running the delay and
calibration testbenches at every corner, brought six more cases. Each was
shown in a run of ``signoff sim`` on the schematic before it was fixed. None
changes the architecture.

.. list-table::
   :header-rows: 1
   :widths: 5 8 32 30 25

   * - ID
     - Severity
     - Failing case
     - Fix in the design
     - Covered by
   * - C1
     - high
     - With the bias unit taken from a resistor on VDDA, the unit grew by
       half from 3.0 to 4.0 V. The offsets grew with it, CMP_P drew 17 uA
       from VD at ff and 4.0 V, and the turn-off delays at ss and 3.0 V
       reached 3.3 to 3.7 ns.
     - The unit is the gate-source voltage of an NMOS across a resistor, in
       a loop that needs about 2 V; a resistor from VDDA starts it and keeps
       a smaller unit at 1.6 V. The unit now grows by about a quarter over
       the range.
     - Rows delay_*, vd_input_n1 and vd_input_p1 at VDDA = 3.0 and 4.0 V,
       five corners.
   * - C2
     - high
     - A sense diode of 0.5 um against a mirror of 2 um gave a ratio far
       from four in weak inversion at 1.6 V, so CMP_N stayed on at ss and
       -40 C and its gate never switched.
     - Every ratio in the second and third stages is made of fingers of one
       width and length, and the stage loads come from a reference of their
       own length.
     - Rows swing_n1 and swing_p1 at 1.6 V, five corners.
   * - C3
     - high
     - Switching the hold current off at the CAL edge kicked the shared
       NMOS bias line through the gate-drain capacitance of its source. At
       4.0 V CMP_P fired 3 ns after the edge with VD a volt below VDDA, P1
       closed for 2 ns, and the latch then held it open through its window.
     - The switched offset and hold currents take their own reference
       diodes, and the shared lines carry MOS capacitors.
     - Rows delay_p1_on and delay_p1_off at 4.0 V; the gate pulses per cycle
       printed by the calibration testbench.
   * - C4
     - medium
     - At -40 C the kit's nfet_g5v0d10v5 junction conducts about 90 uA per
       4 um at -0.5 V and 1 uA at -0.4 V, so a testbench that holds VD at
       -0.5 V reads the junction of the input device, not the comparator.
     - The delay testbench reads the current from VD with VD 0.4 V past the
       rail. The turn-off edge still starts 0.52 V past the rail, which is
       the slope the design asks for, and is slower at ss and -40 C for it.
     - Row vd_input_n1; the N1 array's own junction is a matter for the
       load testbenches.
   * - C5
     - low
     - The settling measure of the calibration testbench started its search
       for a crossing at the last sample under the level. ngspice misses a
       crossing in the first step after td, so it read the crossing one
       cycle late (76 ns instead of 2.5 ns at ff and -40 C).
     - The search starts 1 ps before that sample.
     - Row cal_settle.
   * - C6
     - high
     - The kit's xhigh_po model scales the body resistance by a voltage
       factor that turns negative past about 58 V across a resistor of
       0.35 x 3.5 um. At tt and 4.0 V ngspice found an operating point with
       the gate of the signal device of CMP_P at -67 V and its reference at
       6.2 V, and from there CMP_P held P1 closed for 25 ns of the positive
       half cycle in the calibration testbench.
     - Two long NMOS diodes across each offset resistor open only past about
       a volt and keep the solver away from that region. They pass picoamps
       at the offsets of the design.
     - An operating point of both comparators at every corner and VDDA of
       1.6, 3.0 and 4.0 V; rows control_vdda and cal_settle.

The architecture's fourth round
-------------------------------

The architecture's own review of its fourth round (the compensated gate
bias, the CMP_CAL divider at one eighth and the budget of one cycle a Newton
round) found five faults, B1 to B5. The rows below say what this project has
built against each.

.. list-table::
   :header-rows: 1
   :widths: 5 8 32 30 25

   * - ID
     - Severity
     - Failing case
     - Fix in the design
     - Covered by
   * - B1
     - high
     - Pass switches between bias nodes and the gates cannot pass a node a
       threshold from their rail, so both gates follow VD and the passive
       output stalls at 0.74 to 1.05 V at 160 ohm.
     - The replica, its resistor and its capacitor sit on the switch gate,
       and N2 and P2 switch the branches at their rail ends, with a small
       PMOS on SUB holding P1's gate low.
     - Built in netlist/avd_startup.spice, with the rail switches and the
       small PMOS at 40 um; at 1 and 2 um the plates floated and the
       output stalled at 0.50 V at tt and 160 ohm. bench/passive.sp
       measures the plateau at five corners against the architecture's
       table (design note Start-up). At ss and -40 C into 160 ohm it
       stalled at 0.671 V until a pull-down on SUB was added (C1 of the
       seventh round); it is 2.308 V since.
   * - B2
     - high
     - With an equal-split divider CMP_CAL decides at VDDA / 2, where neither
       pair has room for its tail at V_off.
     - A divider at one eighth and a PMOS pair.
     - Built in the comparators' issue. cal_swing, swing_n1 and swing_p1
       now run at 1.5 V, under the detector's lowest V_off (1.534 V at ss
       and 100 C).
   * - B3
     - medium
     - Rounds of three runs each would take 1,820 cycles where the budget
       holds 720.
     - One cycle a round, from the sizing tool's Jacobian; at most eight
       cycles a corner run and six a mismatch sample.
     - bench/load.tcl: at most six cycles of rounds and two measured at a
       corner, four and two for a sample, counted by calls of the solver
       (tests/steady.test). The cycles of each run are in doc/ci_budget.rst.
   * - B4
     - medium
     - The least V_on margin is at ss and -40 C, but startup_160 and
       relink_160 ran at ss and 100 C.
     - Run them at tt and ss and -40 C.
     - startup_160 and relink_160 run at tt and ss_cold. With our netlist
       the least margin is at ff and 100 C (224 mV), which neither runs
       (D8 below).
   * - B5
     - low
     - A dead output drifts by more than 0.1% of its microvolts in 2 us, so
       a doubler that never hands over runs to 102 us.
     - Settling allows 0.1% or 1 mV, whichever is larger.
     - bench/startup_measure.tcl takes the larger of 0.1% and 1 mV, with a
       test of a dead output at microvolts (tests/startup_measure.test).
       The startup_diode_open copy settled at 20 us.

Sixth round
-----------

Building the whole doubler brought three changes to the architecture and
two findings: a detector of one sensing device behind a divider in place of
N5 and P7, a third device in the well switch of P1 that ties the well to VD
while P1 conducts, the load testbenches as built (one continuous transient
with the Newton corrections injected as charge), a gap in the charge of a
switch where its closing excess meets its turn-off trip, and the trip spread
of the comparators under mismatch. A fresh review was given only the
architecture and a note of these changes, worked cases by hand, in a
behavioural model and with ngspice decks of its own (the detector rebuilt
from the note, P1 with its well switch, the kit's diode in forward bias), and
found fifteen faults. Its numbers are its own, not runs of the repository.
What we did with each is in the last column.

.. list-table::
   :header-rows: 1
   :widths: 5 8 32 30 25

   * - ID
     - Severity
     - Failing case
     - Fix proposed
     - What was done
   * - D1
     - high
     - With the early-turn-off offset engaged as a step, a switch whose
       closing excess is just under its trip opens a delay after closing and
       one just over it waits for the falling excess. In our scan at 160 ohm
       and tt the window of N1 fell from 8.9 to 4.1 ns and the C_IN
       imbalance from +31% to -46% of the load charge between V_CIN of 1.705
       and 1.710 V, so no periodic state existed. The review's model puts
       the gap at 11 to 27 mA at tt, and P1 at 500 ohm near its own boundary
       at every corner.
     - Engage the offset through a ramp of about 1.5 to 2 ns; at 1 mA the
       reverse charge then rises to 12 to 15% in the review's model.
     - Both comparators engage their early-turn-off branch through an RC of
       about 3 ns (xhigh_po of 19 um and an NMOS capacitor of 3/2 um on the
       gate of the branch's switch). The same scan on the final netlist runs
       from +26.2% to -35.9% between 1.725 and 1.770 V in even steps of 6 to
       7.5% per 5 mV. Every load testbench now
       balances at every corner but load_160 at ff and -40 C (2.79%, on
       signoff/pending). N1's reverse charge at 1 mA rose from 1.0 to 1.4%
       to 2.4 to 5.2%; no row holds it at 1 mA. The fourth round's E1 feared
       that a ramp brings back a chop at tt and ff and -40 C; load_light,
       load_500 and load_160 count one pulse a cycle at every corner.
   * - D2
     - medium
     - The dither of D1 would keep start-up runs from settling on 10 nF, at
       about 74 core-minutes more.
     - Fix D1 first, then judge settling on longer means.
     - D1 is fixed on the load testbenches; the start-up testbenches come
       with the start-up issue.
   * - D3
     - medium
     - V_off of our detector is 1.585 V at ss and 100 C and 1.587 V at ff and
       100 C, under the 1.6 V at which the swing rows hold.
     - Run the swing rows at 1.55 V at the hot corners.
     - The swing rows run at 1.5 V, under the lowest V_off (1.534 V).
   * - D4
     - medium
     - The well pumped by P1's rising gate drains into VOUT after P1 opens, 4
       to 8 uA of P1's off-window figure.
     - Open P1's off window once VNW is back at VOUT.
     - Kept, measured: offwindow_ua is 4.6 to 11.5 uA at every corner and
       load (limit 15 uA) in the CI run of commit 2bc7605, with the pumped
       charge in it.
   * - D5
     - medium
     - von_above_passive changes R1; with our detector V_on grows faster than
       linearly with R1 (about 3.07 V at tt for 240 um).
     - Patch R1 to 240 um.
     - tests/faults/von_above_passive.patch sets R1 to 240 um; its copy
       settled passive at 2.430 V at tt without a hand-over.
   * - D6
     - medium
     - A step of injected current through C_IN restarts the integration and
       leaves a fixed error in a cycle's pin charge, up to 0.64% of the load
       charge at 1 mA in the review's deck.
     - Measure C dV, or smooth the injection.
     - The injection is a triangle. The pin charge of C_IN then differs from
       C_IN times the change of its voltage by 0.03 to 0.04% of the load
       charge at 1 mA and tt, in the cycles without injection.
   * - D7
     - medium
     - In short mode a trip offset matters only where it flips a switch into
       long mode, so a trip sigma is not a timing sigma, and the budget line
       of 0.75 ns of late residual for N1 gives 6.6% at 0.79 ohm.
     - State the target as a timing sigma of 0.3 ns after D1.
     - The comparators were resized for a trip sigma of about 20 mV (CMP_N
       17.8 mV, CMP_P 21.5 mV on its turn-off trip, from 68 and 88 mV).
       reverse_n1_mc and reverse_p1_mc read at most 0.20% and 0.10% over 40
       samples. The budget line is the architecture's, not changed here.
   * - D8
     - low
     - With our detector the least V_on margin is at ss and 100 C, not at ss
       and -40 C, so the corners of startup_160 and relink_160 are off.
     - Run them at ss and 100 C as well.
     - Not taken: with our netlist the margin at ss and 100 C is 304 mV,
       one of the largest. The least is at ff and 100 C (224 mV), where
       startup_160 and relink_160 do not run; the rows stay at tt and
       ss_cold as the architecture names them.
   * - D9
     - low
     - With the third well device the closing edge still forward-biases P1's
       drain by 0.26 to 0.49 V for under 0.5 ns.
     - Restate the claim and print the largest forward bias.
     - The load testbenches print well_forward_v: 0.20 to 0.45 V at every
       corner and load in the CI run of commit 2bc7605, where the kit's diode passes
       picoamps. No row holds it.
   * - D10
     - low
     - A balance summed over two cycles lets a long and a short pulse cancel.
     - Take the larger cycle.
     - balance_pct is the largest imbalance of one measured cycle, with a
       test of an alternating pair (tests/load_measure.test).
   * - D11
     - low
     - Failing a run on a bad operating point voids it, where the
       architecture wants a printed figure and a row.
     - Print the offset and hold it by a row.
     - start_offset_v is printed and held at 1 V by start_offset_500,
       start_offset_160 and start_offset_light; the .nodeset hints stand in
       every run.
   * - D12
     - low
     - reltol = 1e-4 and gear raise the cost of a cycle.
     - Measure it again.
     - The transient core-seconds per cycle of every load run are in
       doc/ci_budget.rst.
   * - D13
     - low
     - The architecture's section on the testbenches still describes rounds
       of several cycles from two perturbed states; the tool's Jacobian was
       about twice the measured one at tt and 500 ohm, which no prediction
       row catches.
     - Update the section, and hold the Jacobian as a prediction.
     - The architecture is not ours to edit. The Jacobian is not held as a
       prediction (unbuilt:sizer:predictions). The tool now writes the
       Jacobian of its model of the cycle imbalances; in the CI run of
       commit 4207c54 it lay within 19% of the rounds' last Jacobian at tt,
       element by element, in all three load testbenches, except for the
       coupling of the C_IN imbalance to VOUT at 160 ohm (296 against 145),
       compared by hand from the run logs.
   * - D14
     - low
     - On a fast fall of VDDA the detector releases 0.26 to 0.35 V below its
       static V_off.
     - Record VDDA at SU's rise in relink_160.
     - Not built: relink_160 prints the V_on of the hand-over but not VDDA
       at SU's rise.
   * - D15
     - low
     - Below about 1.0 to 1.2 V of VDDA, SU and SUB both sit at 0.6 to 0.7 of
       VDDA in the review's deck, so the small PMOS cannot hold P1's gate
       low at ss and -40 C.
     - A weak pull-down on SUB.
     - Taken in the start-up issue after startup_160 stalled at ss and
       -40 C from 0 V (C1 of the seventh round below).

The review also worked cases that held: V_on under every bound with 56 to
94 mV to spare and a sigma of 11.4 mV over 24 of its own seeds, hysteresis of
0.240 to 0.264 V, no chatter under 145 mV of ripple on VDDA, the third well
device off in every mode but P1's conduction, the caps of six plus two and
four plus two cycles, and the timing of the injection, which ends 1.6 ns
before the rising zero crossing.

Seventh round
-------------

The start-up issue changed the architecture in four places: the bias core
of each comparator runs in passive mode as well, the rail switches of the
gate bias and the small PMOS are 40 um wide, V_on is about 3% lower, and the
start-up testbenches judge settling on a line fitted to the cycle means, in
steps of 5 us, with a hand-over counted as a fall of SU through a band with
VDDA at 1.2 V or more. A fresh review was given only the architecture and a
note of these changes. It worked cases by hand, with a per-cycle charge model
of its own and a few operating points on the kit models, and found ten
faults. Its numbers are its own, not runs of the repository.

.. list-table::
   :header-rows: 1
   :widths: 5 8 32 30 25

   * - ID
     - Severity
     - Failing case
     - Fix proposed
     - What we did
   * - C1
     - high
     - At ss and -40 C into 160 ohm the start from 0 V stalls at 0.671 V,
       under every V_on, and a link lost for about 11 us at 160 ohm would
       leave the doubler there too.
     - Give the detector a defined passive state under 1.2 V of VDDA.
     - A resistor of about 1.5 Mohm (xhigh_po, XRSUB) pulls SUB to VSS, as
       finding D15 proposed. In prototype runs of 20 us at ss and -40 C
       into 160 ohm the output then passed the stall, handed over once and
       reached 3.28 V, with 1 and with 1.5 Mohm (design note Start-up). It
       adds 1.8 to 2.5 uA to the detector's current at 4.0 V. In the CI run of
       commit bf031a9 startup_160 at ss and -40 C hands over once and ends
       at 3.282 V.
   * - C2
     - medium
     - The stated cause of the stall does not add up: with P1's gate at
       1.98 V and VD near 3.5 V, P1 would pass far more than the load.
     - Probe the currents of both switches by sign.
     - Not probed. The design note now gives the cause only as far as the
       runs show it: SUB sat at 0.2 to 0.5 V, the rail switches did not
       conduct, and a defined SUB removes the stall.
   * - C3
     - medium
     - Between 1.0 and 1.2 V of VDDA the drivers may not be forced off,
       because SUB is not defined.
     - A supply-good signal, and a slow ramp of VDDA that checks every
       switch gate.
     - The pull-down on SUB holds it low there. No ramp testbench of the
       switch gates is built.
   * - C4
     - medium
     - A relaxation oscillation of hand-over and fall-back with a period of
       1.5 us can give a flat fitted line at a few percent of its phases.
     - Require no SU edge in the window as well.
     - Taken: a run counts as settled only with no edge of SU in the last
       2 us (tests/startup_measure.test, settle-7 and settle-8).
   * - C5
     - medium
     - A scatter of 3 to 6 mV in the cycle means on 10 nF is 6 to 12% of
       the charge at 500 ohm, which a periodic steady state does not have.
     - Integrate over exact periods, print pulse counts, then set the
       tolerance.
     - Open. The means are taken over exact periods of the input; the pulse
       counts of the start-up testbenches are not printed.
   * - C6
     - medium
     - relink_160 read its output before the stop from a state still
       carrying about a quarter of the start point's error.
     - Stop the tank only once settled.
     - The tank now stops after 40 cycles instead of 27, and the 13 cycles
       before the stop are read. Whether that state has settled is not
       judged.
   * - C7
     - low
     - Stopping at a zero crossing holds VIN at CMP_CAL's decision point for
       1.51 us.
     - Let the tank decay over five cycles.
     - Open.
   * - C8
     - low
     - A dip of SU to 0.4 of VDDA can enable the comparators briefly without
       being counted.
     - Count crossings of half of VDDA that last 20 ns.
     - Open.
   * - C9
     - low
     - The plateau at 500 ohm lies 0.11 to 0.32 V under the review's own
       runs, and the 160 ohm margin at ff and 100 C is the least.
     - List V_on, V_off and the margin per corner, and find the extra load.
     - The design note Start-up lists them per corner and gives the
       backward conduction of the biased switches as the cause at 500 ohm,
       from one run with wider replicas.
   * - C10
     - low
     - The swing rows at 1.5 V sat only 34 mV under the lowest V_off, with
       no mismatch or crossing runs of V_off.
     - Run them lower.
     - The swing rows now run per group of corners, each just under its own
       V_off (1.6 V at tt, 1.5 V hot, 1.7 V cold). At 1.5 V the cold corners
       failed (P1's swing 7.2% at ff and -40 C, cal_swing 89.7% at ss and
       -40 C, a study run of this issue). No mismatch run of V_off exists.

The review also worked cases that held: the running bias cores move the
plateau by under 1 mV and turn no switch on above 1.2 V, the hand-over gap of
61 ns costs up to about 126 mV against a hysteresis of 222 mV, relink_160
brings VOUT under V_off in 0.9 to 1.1 us at both of its corners, both
start-up faults still stop with handovers = 0 and no t90_us, and a slow
passive creep counts as settled only within about 11 mV of its plateau.
