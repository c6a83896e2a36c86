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

.PHONY: all test unit signoff clean

all: $(COUNTS) $(NETLISTS) $(LAYOUTS)

$(COUNTS): $(SPEC) spec/first_cut.counts sizer/make_counts.tcl sizer/spec.tcl sizer/counts.tcl sizer/dictfile.tcl
	tclsh sizer/make_counts.tcl $(SPEC) $@

$(NETLISTS) &: $(COUNTS) sizer/write_arrays.tcl sizer/writers.tcl
	tclsh sizer/write_arrays.tcl $(COUNTS) build/netlist

# emptied first so that no stale cell is left behind
$(LAYOUTS) &: $(COUNTS) mag/avd_finger.tcl layout/avd_arrays.tcl
	rm -rf build/mag
	AVD_COUNTS=$(COUNTS) AVD_MAG=build/mag $(MAGIC) layout/avd_arrays.tcl < /dev/null > build/layout.log 2>&1 \
		|| { tail -20 build/layout.log; exit 1; }

unit:
	tclsh tests/all.tcl

signoff: all
	signoff run signoff/avd.toml

test: all unit signoff
	tclsh tests/all.tcl -file ron_extracted.test

clean:
	rm -rf build
