CI budget
=========

CI must finish within 60 minutes on a machine that may have only two cores.
We therefore count the budget in simulated cycles of the extracted doubler,
each at a cost c in core-seconds. The architecture counts about 9,400 cycles
for a clean CI run with its faults and asks for c of 0.35 core-seconds or less
for the whole block (design review finding R15). We judge the figures
against a looser budget of 0.5 as well. This note measures c on the part of
the block that is drawn so far, the N1 and P1 arrays.

Testbench
---------

bench/cycle_cost.sp runs the power path of the doubler with both arrays
switched by ideal gate sources in place of the comparators and drivers. A 2 V
peak sine at 13.56 MHz drives VIN, C_IN = 100 nF couples it to VD, N1 connects
VD to VSS and P1 connects VD to VOUT. VOUT carries C_L = 1 uF and
R_L = 500 ohm, and VDDA and VNW are tied to it. The gate sources swing between
0 and 3.4 V with 1 ns edges and hold each switch on for 12 ns, N1 around the
negative peak of VIN and P1 (GP low) around the positive peak.

VOUT starts at 3.5 V and VD at 1.8 V, which is the steady state for this gate
window, so the run does not spend its cycles settling. On the extracted arrays
the mean of VOUT moves from 3.5003 V in the first cycle to 3.5033 V in the
last, and V_CIN ends at 1.788 V.

The deck runs exactly 20 cycles with a maximum step of 0.2 ns on one ngspice
thread and prints cycles, vout_first_v, vout_v and vcin_v. It also calls
``rusage all``, so the run log holds the timings of ngspice. We take c from the
line "Transient analysis time" divided by 20. ngspice reads that figure from
getrusage as the user CPU time of its process, so with one thread it is in
core-seconds. It leaves out netlist loading and all that signoff does before
the simulation starts.

The bench has a ``[[bench]]`` entry in signoff/avd.toml but no ``[[spec]]``
row, so ``signoff run`` never runs it. It is a measurement and gates nothing.

Results
-------

==========================  =======  ======  =======  =====  ========  =========
Netlist                     Step     Solver  CPU (s)  c      Wall (s)  VOUT (V)
==========================  =======  ======  =======  =====  ========  =========
extracted                   0.2 ns   SPARSE  39.63    1.98   80.3      3.503329
extracted, second run       0.2 ns   SPARSE  37.42    1.87   77.5      3.503329
extracted                   0.05 ns  SPARSE  120.84   6.04   160.3     3.503327
extracted                   0.2 ns   KLU     14.07    0.70   53.7      3.503329
schematic                   0.2 ns   SPARSE  3.14     0.157  4.5       3.504661
schematic                   0.2 ns   KLU     3.12     0.156  4.2       3.504661
==========================  =======  ======  =======  =====  ========  =========

CPU is the transient CPU time of the 20 cycles and c is that time per cycle in
core-seconds. Wall is the wall time of the whole ``signoff sim`` command, which
for the extracted netlist includes signoff's extraction and match of both
arrays (ngspice itself took 40.3 s of the 80.3 s). VOUT is the mean over the
last cycle. Every run printed cycles = 20.

The extracted arrays cost 1.93 core-seconds per cycle (the mean of the two
runs) against 0.157 for their schematic, twelve times as much for the same 60
devices. The 0.05 ns step costs three times the 0.2 ns step and moves VOUT by
2 uV, so 0.2 ns is small enough for this circuit.

The matrix shows where the time goes. The extracted run solves 677 equations
with 8,367 non-zeros and 9,682 fill-ins, against 309, 1,937 and 156 on the
schematic. Factoring took 27.2 s of the 39.6 s and loading 8.5 s. The cost
therefore comes from the resistor network and not from the devices.

A signoff run uses ngspice's default solver (SPARSE 1.3). For the two
KLU rows we added ``options = "klu"`` under ``[spice]`` in signoff/avd.toml
for one run each. KLU brings the extracted arrays down to 0.70 with the same
VOUT and leaves the schematic unchanged. The configuration in the repository
keeps the default.

The first measurement quoted in the architecture gave 1.07 and 2.9 on the
extracted arrays at 0.2 and 0.05 ns and 0.10 on the schematic. Our figures are
1.6 to 2.1 times higher while the ratios between them are similar. Other jobs
shared the machine during our runs (load average 0.5 to 2.4 on 8 cores), and
the absolute figures depend on the machine, so the budget must in the end be
judged on the stage times that CI prints.

Extracted arrays
----------------

signoff simulates the netlists it extracts with ``parasitics = "rc"`` and
copies them into each run folder as cells.spice.
``signoff extract signoff/avd.toml avd_n1 avd_p1`` writes the same
subcircuits to build/extracted/avd_n1.spice and build/extracted/avd_p1.spice.

=======  =======  =========  ==========  =====  ===============
Array    Devices  Resistors  Capacitors  Nodes  Wiring cap (fF)
=======  =======  =========  ==========  =====  ===============
N1       22       1,401      24          142    909
P1       38       1,533      40          235    2,865
Total    60       2,934      64          377    3,774
=======  =======  =========  ==========  =====  ===============

Nodes are the distinct net names on the port and element lines, without the
internal nodes of the device models. The counts were taken with::

   awk '/^\.subckt/{c=$2; for(i=3;i<=NF;i++) n[c,$i]} /^X/{d[c]++; for(i=2;i<=5;i++) n[c,$i]} /^R/{r[c]++; n[c,$2]; n[c,$3]} /^C/{k[c]++; n[c,$2]; n[c,$3]} END{for(x in n){split(x,p,SUBSEP); m[p[1]]++} for(c in d) print c, "devices", d[c], "resistors", r[c], "capacitors", k[c], "nodes", m[c]}' build/extracted/avd_n1.spice build/extracted/avd_p1.spice

The wiring capacitance is the sum of the capacitor values. Note that the
resistors form a dense network rather than a ladder along the straps. There
are almost eight resistors for every node, no two of them join the same pair
of nodes, and their values run from 4.4 mohm to 2 Gohm.

What this predicts for the block
--------------------------------

The whole block adds the comparators, drivers, keepers, start-up cell and
their wiring to these arrays, so the arrays alone give a floor for c. The
table spreads the architecture's cycle count over the testbenches at the
measured 1.93 and at the budget of 0.35.

============================================  ======  ============  ============
Testbench runs                                Cycles  At 1.93       At 0.35
                                                      (core-min)    (core-min)
============================================  ======  ============  ============
load_500, load_160, load_light, five corners  900     29            5.3
load_500, 40 mismatch samples                 800     26            4.7
startup, five corners                         2,050   66            12.0
startup_160 and relink_160, tt and ss_hot     2,200   71            12.8
reverse-charge faults                         600     19            3.5
startup_diode_open and von_above_passive, tt  2,800   90            16.3
Total                                         9,350   301           54.5
============================================  ======  ============  ============

The architecture rounds the total to about 9,400 cycles. At that count the
arrays alone take about 300 core-minutes, or two and a half hours on two cores.
A c of 0.5 would take 78 core-minutes and 0.35 would take 55.

Neither 0.5 nor 0.35 is reachable on the arrays as Magic extracts them. The
arrays alone cost 3.9 times the first figure and 5.5 times the second, and
both figures are meant for the whole block. KLU alone does not close the gap
either. At 0.70 the arrays would use 55 minutes of two cores with nothing else
simulated.

The architecture plans for this. The whole block will be signed off on an
extracted netlist of our own with a much smaller resistor network, for example
with the straps of each array lumped into a few resistors per finger group and
parallel fingers merged. It is named by ``extracted = "path"`` in the
configuration, and signoff accepts it only if it matches the schematic and
holds at least half of Magic's capacitance (455 fF on N1 and 1,433 fF on P1).
Its Ron must stay within 2% of the Ron on signoff's own extraction, which the
ron rows measure on both.

The schematic sets the floor for such a netlist, at 0.157 for the 60 array
devices. If c grows with the device count alone, a schematic of about 150
devices would come to roughly 0.39 on this machine. That is a scaling from
these runs and was not simulated, but it means the 0.35 figure leaves
little room for the resistors of the reduced netlist, and KLU is worth taking
along since it cost nothing on the schematic.

Runs
----

All figures above come from corner tt (27 C, 2.0 V input peak) on
2026-12-22, in a clone of main at commit 784ce80 with bench/cycle_cost.sp and
its ``[[bench]]`` entry added. The runs were made one at a time.

================================  ==============================================================  =========
Run                               Command                                                         Start UTC
================================  ==============================================================  =========
extracted, 0.2 ns                 ``signoff sim signoff/avd.toml cycle_cost --corner tt``         15:18
schematic, 0.2 ns                 ``... cycle_cost --corner tt --schematic``                      15:19
extracted, 0.05 ns                ``... cycle_cost --corner tt --at maxstep=0.05n``               15:19
counts                            ``signoff extract signoff/avd.toml avd_n1 avd_p1`` and awk      15:24
extracted, 0.2 ns, KLU            ``... cycle_cost --corner tt``, with ``[spice]`` KLU added      15:26
schematic, 0.2 ns, KLU            ``... cycle_cost --corner tt --schematic``, KLU added           15:27
extracted, 0.2 ns, second run     ``... cycle_cost --corner tt``                                  15:27
================================  ==============================================================  =========

Each run leaves its deck and log in
build/signoff/avd.sim.cycle_cost/spec/cycle_cost/tt/ (tt_maxstep_0.05n for the
short step) as run.sp and run.log, and the next run empties that folder.

The cycle cost above was measured on the arrays of the first cut, 22 and 38
fingers. The sizing tool now draws 42 and 45, which have more devices and a
larger resistor network, and the cost has not been measured again on them.

Stage times
-----------

``.ci/run`` on a clean clone of commit 1848a7e on 2026-12-22, on a machine
with 8 cores, took 185 s for ``make test``. The steps print their own times.

============================================  =========
Step                                          Time
============================================  =========
tables, 30 decks, 8 at a time                 21.6 s
sizing engine, 51 width pairs                 26 s
tcltest suites (303 cases)                    58 s
signoff: lvs, drc, pex, spec, faults          7, 17, 23, 24 and 8 s
ron testbench on the netlist, five corners    about 1 s each
power-path testbench, tt and ss_hot           19.1 and 9.0 s
============================================  =========

The table decks run side by side on all the cores that make is given, and
the power-path runs three at a time. Neither has been timed on a machine of
two cores.

The delay and calibration testbenches of the comparators hold both switch
arrays as gate loads and run at five corners and three values of VDDA, 30 runs
in all. In the CI run of commit 9c17be1 (8 cores, delay testbench at a
maximum step of 20 ps) they took 460 to 590 s for each delay run and 104 to
136 s for each calibration run, the spec group 1319 s and ``make test``
1541 s. At 50 ps the delays move by under 10 ps (three corners compared by
hand). In the CI run of commit 2135a9f, at 50 ps, each delay run took 158 to
205 s, the spec group 614 s and ``make test`` 853 s. Those 30 runs come to
about 73 core-minutes, which on two cores alone would take about 36 minutes,
so the CI budget of two cores is already under strain before the load
testbenches come. The whole of CI was timed on two cores later, at commit
4207c54 (section Two cores, below).

The control cells are larger than the budget of about 150 devices for the
whole extracted block assumed. Their netlists hold 266 instances (CMP_CAL 68,
most of them resistor and capacitor units of its dividers, CMP_N 61, CMP_P 63
and the drivers 34 and 40), so the block will hold about 350 with the 87
switch fingers. Their devices are small and carry no strap network, so the
per-cycle cost should grow far less than the count, but it has not been
measured.

The doubler's testbenches
-------------------------

The load testbenches run on the schematic, because the doubler is not drawn,
while signoff runs the delay and calibration testbenches with the extracted
N1 and P1 arrays, whose resistor network sets most of their cost. Each load
run is one ngspice process on one thread, and its log gives the transient
core-seconds. bench/run_times.tcl prints the wall time of every testbench
run after sign-off, from the modification times of its deck and log, and
adds the cycles and core-seconds of the load runs, so every CI log carries
the table below.

==================================  =====  =======  ============  ==========
Testbench, CI run of commit 2bc7605  Runs   Cycles   Wall (s)      Core-s
==================================  =====  =======  ============  ==========
load_500, five corners               5      32       140           133
load_500, 40 mismatch samples        40     238      1,144         1,029
load_160, five corners               5      31       145           138
load_light, five corners             5      28       127           121
delay, five corners, three VDDA      15     -        1,264         -
calibration, the same                15     -        973           -
detector, five corners               5      -        14            -
==================================  =====  =======  ============  ==========

The run was ``.ci/run`` on a clean clone of main at 2bc7605, with an empty
HOME, on the machine of 8 cores, while a free run of load_500 outside CI
held one more core. make test
took 754 s, the spec check 491 s and the faults 80 s. A wall time counts
the models' loading and the operating point; the core-seconds are the
transient alone.

The architecture counts 120 cycles for the corner runs of the three load
testbenches and 240 for the 40 samples. The rounds stop as soon as both
imbalances are within 0.25%, so the corner runs took 91 cycles and the
samples 238. The faults tail_quarter and ctl1_ctl2_swap each run
reverse_n1 on the schematic at five corners, 5 runs of at most 8 cycles,
against the architecture's 80 cycles for both.

A cycle costs 3.7 to 5.0 transient core-seconds in that run (4.3 on
average), against the architecture's 1.0 for the extracted block, with
eight runs side by side on eight cores. Alone on one core, the long run of
load_500 at tt (design note The doubler as a whole, section The long run)
took 3.58 core-seconds a cycle over 4068 cycles. The deck runs at reltol = 1e-4 with
gear integration, which the Newton rounds need (design note The doubler as a
whole), at about twice the cost of a cycle at the default reltol. The delay and calibration
testbenches now run at maximum steps of 100 and 75 ps, the largest at which
no delay, edge or settling time moves by more than 20 ps against 50 ps (16
and 19 ps at most). In a study run outside CI they took 42 core-minutes
together on the extracted arrays, down from about 90 at 50 ps, which is
still over the architecture's 20 core-minutes. On the schematic arrays they
take about 10.

Two cores
---------

``.ci/run`` was run once under ``taskset -c 0,1`` on a clean clone of main
at commit 4207c54, with an empty HOME, so that every ngspice run, unit test
and signoff check shared two cores. Study runs of load_500 and load_160
held up to five of the machine's other six cores at the same time, and none
ran on cores 0 and 1. It ended with exit 0 and SIGNOFF OPEN after
37 minutes 36 s of wall time (``/usr/bin/time``), within the 60 minutes.
``make test`` took 2,256 s of it, of which the spec check took 1,852 s, the
faults 145 s, drc 92 s, pex 69 s and lvs 33 s; the unit tests, the sizing
tool and the load_500 run at tt that seeds the mismatch samples took the rest.

==================================  =====  =======  ============  ==========
Testbench, run of commit 4207c54     Runs   Cycles   Wall (s)      Core-s
on two cores
==================================  =====  =======  ============  ==========
load_500, five corners               5      32       215           137
load_500, 40 mismatch samples        40     238      943           903
load_160, five corners               5      31       125           121
load_light, five corners             5      28       113           108
delay, five corners, three VDDA      15     -        1,230         -
calibration, the same                15     -        1,033         -
detector, five corners               5      -        13            -
==================================  =====  =======  ============  ==========

The wall times of the table add up to more than the spec check because two
runs went side by side. The load figures of this run were the same as those
of the run of commit 2bc7605 to every printed digit. The delays, on arrays
extracted again, moved by up to 8 ps, the swings of the drivers by up to
0.14 points, and the current of the control cells at 4.0 V by up to
0.04 uA. The margin is 22 minutes; the start-up, link-loss and passive
testbenches still to come must fit in it.


The start-up testbenches
------------------------

The start-up testbenches run the doubler on the schematic from 0 V (startup
at five corners, startup_160 at tt and ss_cold) and from the active state
(relink_160 at tt and ss_cold), each judged every 5 us and stopped once
settled (design note Start-up). In the CI run of commit bf031a9 (8 cores,
a clean clone, while study runs of this issue held two to four more cores)
they took:

==================================  =====  =======  ============  ==========  ============
Testbench, CI run of commit bf031a9  Runs   Cycles   Wall (s)      Core-s      Architecture
                                                                               (cycles)
==================================  =====  =======  ============  ==========  ============
startup, five corners                5      1,016    1,380         1,351       1,360
startup_160, tt and ss_cold          2      339      264           256         540
relink_160, tt and ss_cold           2      256      251           248         640
startup_diode_open and               2      -        -             -           540
von_above_passive, tt
==================================  =====  =======  ============  ==========  ============

A cycle of these runs costs 0.71 to 1.46 transient core-seconds, less in
the passive phase than in the active one and less than a cycle of the load
testbenches (3.6 to 5.0), which run at reltol = 1e-4 with gear. The runs of
startup stop at 10 to 20 us, so they use 75% of the architecture's 1,360
cycles. The two fault runs are part of the faults stage, which took 158 s
for its six items; each fault copy settles passive by 20 us and stops there
(design note Start-up). The passive testbench runs only outside CI, 40 us
at each of ten corner and load pairs, about 300 core-seconds each.

Judged every 10 us, in study runs of commit 3830f45 with the same
netlists but for the pull-down on SUB and the comparators' bias, startup at
ss_hot, ss_cold, ff_hot and ff_cold took 1,293 core-seconds against 1,009 in
the run above at 5 us. Judged once at 20 us, as the architecture does, every
working start would run 20 us at least, about 270 cycles each.

Two cores with the start-up testbenches
---------------------------------------

``.ci/run`` ran once under ``taskset -c 0,1`` on a clean clone of commit
b2bfe02, with an empty HOME, while another CI run of the same commit held
cores 2 to 7. It took 59 minutes 54 s of wall time (``/usr/bin/time``),
6 s inside the 60, and ended with exit 1 and SIGNOFF FAIL on one mismatch
sample of load_500 (README). ``make test`` took 3,594 s, the spec check
3,068 s and the faults 343 s. The start-up testbenches took 1,737
core-seconds (startup 1,155, startup_160 294, relink_160 287), the delay
and calibration testbenches 2,775 s of wall time. The spec check grew by
about 1,200 s against the run of commit 4207c54, and no margin is left
for the testbenches still to come.

Two cores with the samples from their own operating point
---------------------------------------------------------

From commit aa74a83 each mismatch sample of load_500 first finds its own
operating point in a short ngspice session of its own, about a second,
before its rounds (design note The doubler as a whole), and the run at tt
of each load testbench does the same once, though only that of load_500
seeds samples. ``.ci/run`` ran once under
``taskset -c 0,1`` on a clean clone of commit aa74a83, with an empty HOME,
while another CI run of the same commit held cores 2 to 7 for its first
24 minutes. It took 57 minutes 17 s of wall time (``/usr/bin/time``),
2 minutes 43 s inside the 60, and ended with exit 0 and SIGNOFF OPEN.
``make test`` took 3,437 s, the spec check 2,845 s and the faults 288 s.

==================================  =====  =======  ============  ==========
Testbench, run of commit aa74a83     Runs   Cycles   Wall (s)      Core-s
on two cores
==================================  =====  =======  ============  ==========
load_500, five corners               5      30       260           159
load_500, 40 mismatch samples        40     230      1,080         1,000
load_160, five corners               5      30       138           131
load_light, five corners             5      28       118           111
startup, five corners                5      1,016    1,068         1,040
startup_160, tt and ss_cold          2      339      291           283
relink_160, tt and ss_cold           2      256      292           288
delay, five corners, three VDDA      15     -        1,282         -
calibration, the same                15     -        1,078         -
detector, five corners               5      -        16            -
==================================  =====  =======  ============  ==========

The samples took 230 cycles against 238 in the run of commit 4207c54, and
their wall time counts the session of the operating point; the core-seconds
are the transient alone. The commits after aa74a83 change no testbench's
cost (one reader of the waveform files and of signoff's settings, and
notes), and were not timed on two cores again.
