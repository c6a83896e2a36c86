Pass switches N1 and P1
=======================

N1 connects the switch node VD to VSS and P1 connects VD to VOUT. Each is an
array of identical fingers, one nfet_g5v0d10v5 or pfet_g5v0d10v5 of
L = 0.5 um and W = 50 um per finger, tiled side by side. The sizing tool
chooses the counts and writes them to build/sizer/avd.counts, from which the
layout scripts tile the arrays: 42 fingers for N1 and 45 for P1 (design note
Sizing tool).

Choice of the counts
--------------------

The engine of the sizing tool picks the counts that give the highest least
PCE over the corners at 500 ohm, with the reverse charge of each switch at or
under 3% and each Ron at least 15% under its limit. At ss and 100 C with a
gate drive of 3.4 V and 50 mV across one device, the kit gives 2.80 kohm um
for the N finger and 8.24 kohm um for the P finger, so 42 x 50 um gives
1.33 ohm and 45 x 50 um gives 3.66 ohm against the specification's 3.0 ohm
and 5.0 ohm. N1 sits well under its limit, because at 500 ohm each extra
finger saves more conduction loss than it costs in gate drive. Before the
tool existed a hand-set first cut of 22 and 38 fingers set the Ron of each
array just under its limit, and the wiring figures below were first taken
on that drawing.

Finger
------

mag/avd_finger.tcl paints both fingers (avd_nfinger and avd_pfinger). The
gate runs vertically and is contacted at both ends, with a metal 1 bar at
each end. Source and drain each carry two contact columns on local
interconnect and metal 1, and a wide metal 2 strip over them. A 50 um finger
is too tall for the ring alone to keep every point within the latch-up reach,
so each finger has a tap stripe of its own. The p+ tap of the N finger is
butted to its source. The n+ tap of the P finger stands apart from the
source, because its well is VNW and not the source.

Array
-----

layout/avd_arrays.tcl tiles the fingers from the counts file, and
layout/make_arrays.tcl runs it in Magic, saves the cells and writes their GDS
to build/gds for the guard ring check. The gate bars
are joined by a metal 1 connector at the right end. The source and drain are
strapped across all fingers by bands of metal 3 and metal 4, with the source
band over the lower half of the fingers and the drain band over the upper
half. The rings are drawn as closed shapes.

============  ==========================================  ======
Array         Ring                                        Net
============  ==========================================  ======
N1 (avd_n1)   p+ tap ring around the fingers              VSS
N1 (avd_n1)   n-well ring with n+ tap, outside the p+     VDDA
P1 (avd_p1)   n+ tap ring inside the well                 VNW
P1 (avd_p1)   p+ tap ring outside the well                VSS
============  ==========================================  ======

=====  ======  =====  =================================
Port   Layer   Array  Use
=====  ======  =====  =================================
VD     metal4  both   switch node (drain band)
VSS    metal4  N1     source band
VOUT   metal4  P1     source band
GN     metal1  N1     gate connector
GP     metal1  P1     gate connector
VDDA   metal1  N1     n-well ring
VNW    metal1  P1     well and inner n+ ring
VSS    metal1  P1     outer p+ ring
=====  ======  =====  =================================

Guard ring check
----------------

checks/guard_ring.py proves the four rings on the GDS of the built arrays.
``make check-guard`` runs it, and ``make test`` runs it ahead of sign-off. It
reads the switch table of the counts file through the sizing tool's own Tcl
reader (``counts::expected``), so it expects exactly what the layout was
built from: the cell that holds each switch, the nets of its drain, source
and gate, its finger count, and its rings from the inside out with their
layers and nets.

The check flattens the cell and extracts its nets and thick-oxide devices with
KLayout, naming each net by its label. A finger of N1 is an nfet_g5v0d10v5
gate with its source and drain on VD and VSS and its gate on GN, and a finger
of P1 is a pfet_g5v0d10v5 gate between VD and VOUT with its gate on GP. The
check fails unless it finds exactly the count of the table. A finger whose
gate bar is cut off from the connector is not counted.

Each layer of a ring is then judged on its own. The layers are ptap (tap
under p+ implant), ntap (tap under n+ implant) and nwell.

1. The ring is the smallest shape of that layer whose holes hold every finger
   (for an outer ring, the whole of the ring inside it). The fingers' own tap
   stripes are part of that shape, which is why a finger sits in a hole of
   its own.
2. Any other shape of that layer that reaches over the fingers without
   enclosing them is an open ring, so a cut ring is reported as open even
   where a closed ring of the same layer lies further out.
3. The outer contour of the ring must be its bounding box, because every ring
   is drawn as a rectangular frame. A cut anywhere leaves a notch. That
   matters beside the first finger, where the finger's own tap stripe would
   otherwise close a loop around every device.
4. The net, probed on the ring itself, must carry the label of the table.

A cut of one grid step across the top of the n-well ring of N1 prints the
lines below. They are from ``make check-guard`` in a clean clone of commit
1334f1c with tests/faults/guard_ring_n1_gap.patch applied, on 2026-12-22::

    N1: 22 of 22 fingers found in avd_n1
    N1 p+ ring: ptap closed, on VSS
    N1 n-well ring: open near (43.092, 55.399) um in nwell
    N1 n-well ring: open near (43.092, 54.799) um in ntap
    ...
    guard rings: FAIL

tests/guard_ring.test builds arrays of three fingers a switch with
tests/cases/guard_ring_cases.tcl, one Magic run a case, and changes exactly
one thing in each.

.. list-table::
   :header-rows: 1
   :widths: 55 45

   * - Case
     - Outcome
   * - both arrays as tiled
     - pass, 3 fingers each and 5 ring layers closed
   * - a closed p+ ring on VSS outside the whole of N1
     - pass, and the inner p+ ring is the one judged
   * - a gap in the side of the p+ ring of N1, beside the first finger
     - fail
   * - a gap in the top of the p+ ring of N1
     - fail
   * - a gap in the n-well ring of N1
     - fail, in nwell and in ntap
   * - a gap in the n+ ring of P1
     - fail
   * - a gap in the outer p+ ring of P1
     - fail
   * - a gap in the p+ ring of N1 with a closed p+ ring outside it
     - fail
   * - the outer ring of P1 labelled VNW
     - fail, on the wrong net
   * - the outer ring of P1 without its label
     - fail, on an unlabelled net
   * - N1 with its first finger deleted
     - fail, 2 of 3 fingers
   * - a missing or unreadable GDS, a switch in no layout, a cell in two
     - fail
   * - a counts file that is missing, garbled, has no switch table or a bad ring
     - fail

The faults guard_ring_p1_gap and guard_ring_n1_gap in signoff/avd.toml patch
layout/avd_arrays.tcl to cut one grid step across the top of the outer p+ ring
of P1 and across the n-well ring of N1. signoff's faults check runs
``make check-guard`` on each patched copy and expects the ring to be reported
open. The check judges only what the table names. A ring drawn as anything
but a rectangular frame, or a shape of a ring layer that merely overlaps an
array, is reported open, so the check errs towards failing when the arrays
are placed in the whole block.

Wiring resistance
-----------------

Magic's resistance extraction treats one large contact or via area as a
single node. The first drawing had single wide via areas and one contact
column per side, and a signoff run on that drawing, which was never
committed, gave 3.47 ohm for N1 at ss and 100 C. Vias are now
drawn as separate patches of 0.6 um on a 1.2 um pitch, the fingers carry two
contact columns, metal 2 is widened over the gate, and the port labels sit in
the middle of their bands. With these changes the 22-finger N1 of the
first cut came out at 2.82 ohm in the CI run of commit a673950.

Results
-------

The figures below are from ``signoff run signoff/avd.toml`` inside
``.ci/run`` on a clean clone of commit 1848a7e, on 2026-12-22. Ron is
measured by bench/ron.sp on the extracted netlists (parasitics = "rc").

=======  =========  =========  =========  =========  =========  =======
Array    tt         ss_hot     ss_cold    ff_hot     ff_cold    Limit
=======  =========  =========  =========  =========  =========  =======
N1       1.195      1.503      1.018      1.407      0.965      3.0
P1       3.213      3.942      2.788      3.599      2.562      5.0
=======  =========  =========  =========  =========  =========  =======

All values are in ohm. DRC, LVS and extraction pass on both arrays.

=======  ===========  ======================
Array    Area (um2)   Extracted/hand, ss_hot
=======  ===========  ======================
N1       11008        1.129
P1       12299        1.076
=======  ===========  ======================

The last column is the ratio that tests/ron_extracted.test checks against
15%. Its hand value is the finger count times the finger width against the
kit's Ron per micron from a single-device operating point at ss and 100 C.
