Pass switches N1 and P1
=======================

N1 connects the switch node VD to VSS and P1 connects VD to VOUT. Each is an
array of identical fingers, one nfet_g5v0d10v5 or pfet_g5v0d10v5 of
L = 0.5 um and W = 50 um per finger, tiled side by side. The counts come from
the hand-set first cut in spec/first_cut.counts until the sizing tool writes
them: 22 fingers for N1 and 38 for P1.

Choice of the counts
--------------------

The counts were set from the kit's on-resistance per micron at the worst
corner, ss at 100 C, with a gate drive of 3.4 V and 50 mV across one device. A single
50 um device gives 2.80 kohm um for the N finger and 8.24 kohm um for the P
finger, so 22 x 50 um gives 2.54 ohm and 38 x 50 um gives 4.34 ohm. The
single-device run of tests/ron_extracted.test in the CI run named under
Results gives the same figures (2.5411 ohm and 4.3377 ohm). That leaves about
0.45 ohm and 0.65 ohm for the wiring under the specification's 3.0 ohm and
5.0 ohm.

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

layout/avd_arrays.tcl tiles the fingers from the counts file. The gate bars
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

The closure of the rings is not proved by a check yet. The guard ring check
comes with the next part of the work and stands on signoff/pending until then.

Wiring resistance
-----------------

Magic's resistance extraction treats one large contact or via area as a
single node. The first drawing had single wide via areas and one contact
column per side, and a signoff run on that drawing, which was never
committed, gave 3.47 ohm for N1 at ss and 100 C. Vias are now
drawn as separate patches of 0.6 um on a 1.2 um pitch, the fingers carry two
contact columns, metal 2 is widened over the gate, and the port labels sit in
the middle of their bands. With these changes N1 comes out at 2.82 ohm
(see Results).

Results
-------

The figures below are from ``signoff run signoff/avd.toml`` inside
``.ci/run`` on a clean clone of commit a673950, on 2026-12-22. Ron is
measured by bench/ron.sp on the extracted netlists (parasitics = "rc").

=======  =========  =========  =========  =========  =========  =======
Array    tt         ss_hot     ss_cold    ff_hot     ff_cold    Limit
=======  =========  =========  =========  =========  =========  =======
N1       2.229      2.816      1.892      2.633      1.790      3.0
P1       3.790      4.653      3.287      4.248      3.019      5.0
=======  =========  =========  =========  =========  =========  =======

All values are in ohm. DRC, LVS and extraction pass on both arrays.

=======  ===========  ================  ======================
Array    Area (um2)   Wiring cap (fF)   Extracted/hand, ss_hot
=======  ===========  ================  ======================
N1       6047         909               1.108
P1       10456        2865              1.073
=======  ===========  ================  ======================

The last column is the ratio that tests/ron_extracted.test checks against
15%. Its hand value is the finger count times the finger width against the
kit's Ron per micron from a single-device operating point at ss and 100 C.
