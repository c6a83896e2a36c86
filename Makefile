# Active voltage doubler: netlists, counts and layouts from the spec, then the tests and sign-off

SPEC ?= spec/avd.spec
ifeq ($(PDK_ROOT),)
$(error PDK_ROOT must name the folder that holds sky130A)
endif
MAGIC = magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
export PDK_ROOT

COUNTS = build/avd.counts
NETLISTS = build/netlist/avd_n1.spice build/netlist/avd_p1.spice
LAYOUTS = build/mag/avd_n1.mag build/mag/avd_p1.mag build/mag/avd_nfinger.mag build/mag/avd_pfinger.mag
GDS = build/gds/avd_n1.gds build/gds/avd_p1.gds

.PHONY: all test unit signoff check-guard clean

all: $(COUNTS) $(NETLISTS) $(LAYOUTS) $(GDS)

$(COUNTS): $(SPEC) spec/first_cut.counts sizer/make_counts.tcl sizer/spec.tcl sizer/counts.tcl sizer/dictfile.tcl
	tclsh sizer/make_counts.tcl $(SPEC) $@

$(NETLISTS) &: $(COUNTS) sizer/write_arrays.tcl sizer/writers.tcl
	tclsh sizer/write_arrays.tcl $(COUNTS) build/netlist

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

signoff: all
	signoff run signoff/avd.toml

test: all unit check-guard signoff
	tclsh tests/all.tcl -file ron_extracted.test

clean:
	rm -rf build
