* Test fixture for tests/predictions.test, in the form of the cells that signoff sim simulates
* avd_n1
.subckt avd_n1 VD VSS GN VDDA
XM1 VD GN VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=50 l=0.5
XM2 VD GN VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=50 l=0.5
XM3 VD GN VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=50 l=0.5 m=2
.ends avd_n1

* avd_p1
.subckt avd_p1 VD VOUT GP VNW VSS
XM1 VD GP VOUT VNW sky130_fd_pr__pfet_g5v0d10v5 w=50 l=0.5
XM2 VD GP VOUT VNW sky130_fd_pr__pfet_g5v0d10v5
+ w=50 l=0.5
.ends avd_p1

* avd_short
.subckt avd_short VD VSS GN VDDA
XM1 VD GN VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=50 l=0.35
.ends avd_short
