* Start-up cell: the detector, and the threshold-compensating bias of both switch gates with N2 and P2 at its rail ends

.subckt avd_startup VDDA VSS VNW GN GP SU SUB

Xdetector VDDA VSS SU SUB avd_detector

* N2: bias of N1's gate, a replica diode fed through 500 kohm from VDDA
XN2TOP n_top SUB VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 W=40 L=0.5
XRBN n_top GN VSS sky130_fd_pr__res_xhigh_po_0p35 L=68
XMRN GN GN n_foot VSS sky130_fd_pr__nfet_g5v0d10v5 W=2 L=0.5
XN2FOOT n_foot SU VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=40 L=0.5
XCN1 GN n_plate sky130_fd_pr__cap_mim_m3_1 W=28 L=28
XCN2 GN n_plate sky130_fd_pr__cap_mim_m3_1 W=28 L=28
XCN3 GN n_plate sky130_fd_pr__cap_mim_m3_1 W=28 L=28
XCN4 GN n_plate sky130_fd_pr__cap_mim_m3_1 W=28 L=28
XCN5 GN n_plate sky130_fd_pr__cap_mim_m3_1 W=28 L=28
XCN6 GN n_plate sky130_fd_pr__cap_mim_m3_1 W=28 L=28
XN2PLATE n_plate SU VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=40 L=0.5

* P2: bias of P1's gate, a replica diode in VNW from VDDA, 500 kohm to VSS
* Every device whose drain touches GP sits in VNW.
XP2TOP p_top SUB VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 W=40 L=0.5
XMRP GP GP p_top VNW sky130_fd_pr__pfet_g5v0d10v5 W=2 L=0.5
XRBP GP p_foot VSS sky130_fd_pr__res_xhigh_po_0p35 L=68
XP2FOOT p_foot SU VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=40 L=0.5
XCP1 GP p_plate sky130_fd_pr__cap_mim_m3_1 W=28 L=28
XCP2 GP p_plate sky130_fd_pr__cap_mim_m3_1 W=28 L=28
XCP3 GP p_plate sky130_fd_pr__cap_mim_m3_1 W=28 L=28
XCP4 GP p_plate sky130_fd_pr__cap_mim_m3_1 W=28 L=28
XCP5 GP p_plate sky130_fd_pr__cap_mim_m3_1 W=28 L=28
XCP6 GP p_plate sky130_fd_pr__cap_mim_m3_1 W=28 L=28
XP2PLATE p_plate SUB VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 W=40 L=0.5

* The small PMOS holds GP within a threshold of VSS while VDDA is too low for
* the replica, so that P1 can conduct from the first cycle.
XP2LOW GP SUB VSS VNW sky130_fd_pr__pfet_g5v0d10v5 W=40 L=0.5
.ends avd_startup
