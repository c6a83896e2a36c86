* Gate keeper: about 1 Mohm from a switch gate to the rail that holds it off

.subckt avd_keeper GATE RAIL VSS
XR GATE RAIL VSS sky130_fd_pr__res_xhigh_po_0p35 L=136
.ends avd_keeper
