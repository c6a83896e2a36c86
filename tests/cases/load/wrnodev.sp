* Deck for the fixture tests/fixtures/wrnodev.ic: a subcircuit instance named
* xavd with an inner node, under a sine source, stopped 100 ns into a
* transient, where wrnodev writes every node. tests/load_measure.test reads it.
.subckt divider top out
R1 top mid 1k
R2 mid out 1k
C1 mid 0 1p
.ends
V1 vin 0 sin(0 1 1e6)
Xavd vin gn divider
R3 gn 0 2k
.control
stop when time > 100n
tran 1n 1u
wrnodev tests/fixtures/wrnodev.ic
quit
.endc
.end
