# fulcrum-doubler

fulcrum-doubler is the wireless power front end of a neural-recording SoC on SKY130. A 13.56 MHz tank delivers about 2 V peak through an off-chip capacitor of 100 nF, and an active voltage doubler turns it into a supply near 3.4 V. Two pass switches carry the power: N1 from the switch node VD to VSS and P1 from VD to VOUT. Common-gate comparators turn each switch on near its peak, a calibration comparator sets their offsets, and a start-up circuit holds the doubler passive until its supply is high enough. Every device is an nfet_g5v0d10v5 or pfet_g5v0d10v5. The design follows the paper "A Low-Power High-Efficiency Inductive Link Power Supply for Neural Recording and Stimulation System-on-Chip" (section 2.1 for the doubler, section 3 and equation 2 for the efficiency).

A sizing tool in plain Tcl chooses the switch widths. It writes gm/ID and Ron tables of both devices from ngspice sweeps at every process corner and temperature, sizes N1 and P1 by equation 2 of the paper with an edge-by-edge model of each conduction window, and writes the netlists of both arrays, the finger counts for Magic, the start points of the load testbenches and a sizing report. It now chooses 42 N fingers and 45 P fingers, each 50 um wide with L = 0.5 um. Magic Tcl scripts paint the fingers and tile them into the arrays avd_n1 and avd_p1 with metal 3 and 4 straps and guard rings. The arrays are signed off in DRC, LVS and extraction, and their on-resistance is measured on the extracted netlists at all five corners. The prediction check compares the tool's Ron with the ron testbench on its netlist and on the extracted arrays, and its drops, output voltage and reverse charge with an ngspice testbench of the power path alone. The design notes "Sizing tool" and "Pass switches N1 and P1" in doc/ describe both. A layout check of ours, in KLayout Python, finds every finger of both switches in the built GDS and proves each of their four guard rings closed and on its net.

The comparators CMP_N and CMP_P, the gate drivers of N1 and P1 and the calibration comparator CMP_CAL with its CTL lines are hand-written SPICE in netlist/, of kit devices only, and are not drawn yet. The delay testbench drives each comparator and its driver into its real switch array with VD on sine segments of the design's slope, and prints both delays of each switch, the trip points in each state, the current drawn from VD and the supply currents. The calibration testbench runs CMP_CAL on a 2 V, 13.56 MHz VIN with both comparators and drivers on its lines, and prints the settling of every line and the control current. The design note "Comparators, drivers and the calibration comparator" in doc/ describes them.

The doubler as a whole is the subcircuit avd in netlist/avd.spice: both arrays, the comparators, drivers and CMP_CAL, the start-up cell (detector and the compensated bias of both switch gates), the gate keepers and the well switch of P1. It is not drawn yet, so its rows hold on the schematic. The load testbenches load_500, load_160 and load_light run it at 500 ohm, 160 ohm and 1 mA with C_IN = 100 nF and C_L = 1 uF, and find the periodic steady state by Newton rounds of one simulated cycle each on one continuous transient (bench/load.tcl, which signoff runs as a command). The detector testbench ramps VDDA and prints the start-up thresholds. The start-up testbenches startup and startup_160 start the doubler from 0 V into 500 and 160 ohm with C_L = 10 nF, relink_160 stops the tank for 1.5 us at 160 ohm, and the passive testbench measures the passive plateau with the start-up cell held passive (bench/startup.tcl and bench/passive.sp). The design notes "The doubler as a whole" and "Start-up" in doc/ describe the doubler, the method and the figures.

## Commands

```
make         # tables, sizing, netlists, counts, layouts and GDS from spec/avd.spec, into build/
make test    # the tcltest suites, the guard ring check, signoff run signoff/avd.toml, then the prediction check
```

`make SPEC=other.spec` builds from another spec file. Before sign-off, `make test` runs load_500 once at tt (`signoff sim`), whose solution the 40 mismatch samples of load_500 start from (build/bench/mc_start), and after sign-off it prints the wall time of every testbench run, with the cycles and transient core-seconds of the load testbenches (bench/run_times.tcl). `make tables` writes only the tables (build/tables, one ngspice run per deck, `JOBS` of them side by side, all cores by default), `make check-guard` runs the guard ring check alone, and `make predictions` runs sign-off, the ron and power-path testbenches and the prediction check, which writes build/sizer/avd_check.md. After sign-off, `make test` also compares the early-turn-off offset that the delay testbench measures for CMP_N at tt with a hand calculation (tests/offset_hand.test). Outside CI, `signoff sim signoff/avd.toml load_500_long --corner tt --schematic` runs load_500 at tt freely for 300 us from the sizing tool's start point, without Newton rounds (about four hours on one core); the bench has no row, so `signoff run` does not run it, and the design note "The doubler as a whole" compares it with the short testbench. CI runs `.ci/run`, which installs what is missing, checks the tools and calls `make test`.

## Tools

| Tool | Use |
|---|---|
| ngspice | tables, testbenches and the kit's Ron per micron |
| Magic | leaf cells, arrays, extraction |
| Netgen | LVS, through signoff |
| KLayout Python module, through `$PYTHON_EXE` | the guard ring check, which also needs tkinter there to read the counts file with the sizing tool's own Tcl |
| tclsh 8.6 with tcllib and tcltest | sizing tool and tests |
| signoff | the project's sign-off |
| GNU make | the build |
| stdbuf (GNU coreutils) | line-buffered ngspice output for the load testbenches' pipe |

The process kit is sky130A under `$PDK_ROOT`, which must be set, as must `$PYTHON_EXE`. On Debian, .ci/run installs the packages tcl, tcllib, make and coreutils when they are missing. The EDA tools are not Debian packages here, so .ci/run only checks that they are on PATH and stops with a message naming the one that is missing.

## Sign-off

`signoff run signoff/avd.toml` checks the design against the limits in signoff/avd.limits.toml, which are copied unchanged from the project's lock. Items that are not built or not met yet stand on signoff/pending with their reasons, and CI prints that list. Only a run whose last line is SIGNOFF PASS is signed off. A test case of ours that fails stays in and stands on signoff/pending as a row miss:AREA:CASE with its reason. tests/all.tcl and the prediction check count such a case as a listed miss, and they fail when a listed case passes, so that its row goes. At present the verdict is SIGNOFF OPEN: every failing item stands on signoff/pending, because no cell but the two arrays is drawn and one own row (balance_160 at ff and -40 C) is not met. In the CI run of commit b2bfe02 one mismatch sample of load_500 at tt (sample 26) ended its rounds at a balance of 1.0117% against the 1% of balance_500_mc and the verdict was SIGNOFF FAIL. Since commit aa74a83 each mismatch sample starts the inner nodes of the doubler from its own operating point moved as the cycles at tt move them (design note The doubler as a whole), and in the CI run of that commit the largest balance of the 40 samples is 0.554%.

## Folders

| Folder | Contents |
|---|---|
| spec/ | the spec file of the doubler |
| sizer/ | the sizing tool: table generator, engine, writers, the power-path driver and the prediction check |
| netlist/ | hand-written SPICE of the doubler avd and every cell but the arrays |
| bench/ | ngspice testbenches (the power path of the sizing tool, delay, calibration, detector), and the load testbenches with their steady-state solver and measurement in Tcl |
| mag/ | the finger cells, painted by a Magic Tcl script |
| layout/ | Magic Tcl tiling scripts |
| checks/ | the guard ring check |
| signoff/ | sign-off configuration, copied limits and the pending list |
| tests/ | tcltest suites, their cases (tests/cases) and the fault patches (tests/faults) |
| doc/ | design notes and the design review table |
