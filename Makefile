# Active voltage doubler: tables, sizing, netlists, counts and layouts from the spec, then the tests and sign-off

SPEC ?= spec/avd.spec
JOBS ?= $(shell nproc)
ifeq ($(PDK_ROOT),)
$(error PDK_ROOT must name the folder that holds sky130A)
endif
MAGIC = magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
export PDK_ROOT

TABLES = build/tables.stamp
SIZING = build/sizer/avd.sizing
COUNTS = build/sizer/avd.counts
OUTPUTS = $(COUNTS) build/sizer/avd.start build/sizer/avd_report.md
NETLISTS = build/netlist/avd_n1.spice build/netlist/avd_p1.spice
LAYOUTS = build/mag/avd_n1.mag build/mag/avd_p1.mag build/mag/avd_nfinger.mag build/mag/avd_pfinger.mag
GDS = build/gds/avd_n1.gds build/gds/avd_p1.gds
LOAD_SOURCES = bench/load.tcl bench/load.sp bench/steady.tcl bench/load_measure.tcl bench/wrdata.tcl sizer/linear.tcl $(wildcard netlist/*.spice)
SAMPLE_START = build/bench/mc_start/load_500.dict
RON_SCHEMATIC = build/sizer/ron_schematic.dict
POWER_PATH = build/sizer/power_path.dict

.PHONY: all tables test unit signoff check-guard predictions clean

all: $(TABLES) $(SIZING) $(OUTPUTS) $(NETLISTS) $(LAYOUTS) $(GDS)

tables: $(TABLES)

# the stamp goes first, so that a failed run, which leaves no tables, runs again
$(TABLES): $(SPEC) sizer/make_tables.tcl sizer/tables.tcl sizer/spec.tcl sizer/dictfile.tcl
	rm -f $@
	tclsh sizer/make_tables.tcl $(SPEC) build/tables $(JOBS)
	touch $@

$(SIZING): $(TABLES) $(SPEC) sizer/make_sizing.tcl sizer/engine.tcl sizer/tables.tcl sizer/spec.tcl
	tclsh sizer/make_sizing.tcl $(SPEC) build/tables $@

$(OUTPUTS) $(NETLISTS) &: $(SIZING) sizer/write_outputs.tcl sizer/writers.tcl sizer/counts.tcl
	tclsh sizer/write_outputs.tcl $(SIZING) build/sizer build/netlist

# emptied first so that no stale cell is left behind
$(LAYOUTS) $(GDS) &: $(COUNTS) mag/avd_finger.tcl layout/avd_arrays.tcl layout/make_arrays.tcl
	rm -rf build/mag build/gds
	AVD_COUNTS=$(COUNTS) AVD_MAG=build/mag AVD_GDS=build/gds $(MAGIC) layout/make_arrays.tcl < /dev/null > build/layout.log 2>&1 \
		|| { tail -20 build/layout.log; exit 1; }

check-guard: $(COUNTS) $(GDS)
	@test -n "$(PYTHON_EXE)" || { echo "PYTHON_EXE must name a Python with the klayout module"; exit 1; }
	$(PYTHON_EXE) checks/guard_ring.py $(COUNTS) $(GDS)

unit:
	tclsh tests/all.tcl

# The mismatch samples of load_500 start from its solution at tt, which the
# tt run of the same bench writes; this run makes it before sign-off.
$(SAMPLE_START): $(OUTPUTS) $(NETLISTS) $(LOAD_SOURCES) signoff/avd.toml
	mkdir -p build/bench/mc_start
	signoff sim signoff/avd.toml load_500 --corner tt --schematic --samples 0 > build/bench/load_500_tt.out 2>&1 \
		|| { cat build/bench/load_500_tt.out; exit 1; }
	cp build/bench/solutions/load_500_tt.dict $@

signoff: all $(SAMPLE_START)
	signoff run signoff/avd.toml; status=$$?; tclsh bench/run_times.tcl build/signoff/avd/spec; exit $$status

# each predicted figure against its own run; the extracted Ron comes from sign-off
$(RON_SCHEMATIC): $(SIZING) $(NETLISTS) bench/ron.sp signoff/avd.toml sizer/measure_ron.tcl
	tclsh sizer/measure_ron.tcl $(SIZING) $@

$(POWER_PATH): $(SIZING) bench/power_path.sp sizer/power_path.tcl sizer/linear.tcl
	tclsh sizer/power_path.tcl $(SIZING) $@ tt ss_hot

predictions: signoff $(RON_SCHEMATIC) $(POWER_PATH)
	tclsh sizer/check_predictions.tcl -misses signoff/pending $(SIZING) $(RON_SCHEMATIC) build/signoff/avd/report.json \
		$(POWER_PATH) build/sizer/avd_check.md

test: all unit check-guard signoff predictions
	tclsh tests/all.tcl -file ron_extracted.test
	tclsh tests/all.tcl -file offset_hand.test

clean:
	rm -rf build
