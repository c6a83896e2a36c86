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
     - Not built yet. The sizing engine's tcltest suite will test the engine at
       zero offset and delay against the closed form and at the worked 3 ns
       case. The load_500 testbench will compare VOUT and PCE at ss_hot.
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
     - Not built yet. The calibration testbench will bring the settling row
       (8 ns, five corners). The load_500 and load_160 testbenches will bring
       the n1_pulses and p1_pulses rows.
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
     - Not built yet. The load_500 testbench will bring a tcltest of its Newton
       solver on a linear two-capacitor case and a case started 60 mV off along
       the transfer mode, which must fail balance_pct without the rounds. One
       long run at tt outside CI must be matched by the short bench within 10%.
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
     - Not built yet. The load_500 testbench will bring reverse_n1 at ss_cold
       and ff_cold and reverse_n1_mc, and the prediction check will hold the
       predicted reverse charge within 1.5 points.
   * - R5
     - medium
     - The reference input of CMP_P drew its bias from VOUT. control_ua missed
       that current, and both reverse figures counted it as reverse charge over
       the 61 ns off time, where the old 1% allowance was worth 7 points.
     - The reference input of CMP_P sits on VDDA, and the signal inputs of the
       comparators draw at most 15 uA from VD. offwindow_ua is printed and held
       by a row of ours (Power path, Netlists and testbenches).
     - Not built yet. The load_500 testbench will bring the offwindow_ua row.
       One schematic run at tt will read the comparator device currents and
       compare them with control_ua and the reverse figures.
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
     - Not built yet. The CI build will print the time of each stage, the first
       full layout will give the per-cycle cost, and one whole run will be
       timed.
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
     - Not built yet. The prediction check's tcltest suite will plant patches
       (P_Tr,sw doubled, edges swapped, engine width halved), and each of them
       must fail.
   * - R8
     - high
     - t90 was judged against the bench's end value, and a doubler stuck in
       passive mode (settled below V_on) or dead at 0 V passed the startup row.
     - t90 is the time after which VOUT stays above 90% of its final value. The
       bench extends to 102 us when not settled or not handed over, and reads
       the run length when SU did not fall. Rows of ours hold final_v at 3.0 V
       or more and handovers at one (Netlists and testbenches).
     - Not built yet. The startup testbench will bring these rows together with
       the von_above_passive fault (which must fail spec:startup) and the
       startup_diode_open fault.
   * - R9
     - high
     - Opening the start-up diode path could not fail start-up. The output PMOS
       of the P1 driver (gate near 0 V at cold start, drain junction on VOUT +
       0.6 V) ties the gate of P1 to VOUT just as P2 does, and opening N2
       changes nothing.
     - The drivers are disabled in passive mode (input forced off, output stage
       off). Each device on the gate of P1 has its well on VNW, a keeper pulls
       that gate to VNW, and the fault patch opens P2 only (Start-up).
     - Not built yet. The startup testbench will run the patched copy on the
       schematic at ss_cold and ss_hot before the startup_diode_open entry is
       added to the sign-off faults.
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
     - Not built yet. The guard ring check will bring its tcltest suite (tiled
       array, missing switch, a gap in each ring, wrong net, missing or
       unreadable layout) and the guard_ring_p1_gap and guard_ring_n1_gap
       command faults. The N1 and P1 arrays are now tiled with their rings
       drawn closed, and they are the layout the check will read.

Two concerns that could not be shown as failures also changed the design. The
start-up hysteresis is now at least 200 mV, because a late turn-off at the
hand-over can return about 50 mV from a 10 nF output, and the filter's fast
corners run at 4.0 V, because the doubler's output can reach about 3.7 V loaded
at ff_cold and near 4 V unloaded.
