* Gate driver of P1 with its turn-off latch

.subckt avd_drv_p IN CAL SU SUB VSS VDDA VDRV VNW GP

* input gating
* The enable and SUB pull-ups only hold the node while a pulse is blocked, so they are small.
XMGN1 request_b IN x1 VSS sky130_fd_pr__nfet_g5v0d10v5 W=8 L=0.5
XMGN2 x1 enable x2 VSS sky130_fd_pr__nfet_g5v0d10v5 W=8 L=0.5
XMGN3 x2 SUB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=8 L=0.5
XMGP1 request_b IN VDRV VDRV sky130_fd_pr__pfet_g5v0d10v5 W=11 L=0.5
XMGP2 request_b enable VDRV VDRV sky130_fd_pr__pfet_g5v0d10v5 W=1 L=0.5
XMGP3 request_b SUB VDRV VDRV sky130_fd_pr__pfet_g5v0d10v5 W=1 L=0.5

* taper
XMAN request request_b VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=8 L=0.5
XMAP request request_b VDRV VDRV sky130_fd_pr__pfet_g5v0d10v5 W=13 L=0.5 m=2
XMBN pulldown_pre request VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=8 L=0.5
XMBP pulldown_pre request VDRV VDRV sky130_fd_pr__pfet_g5v0d10v5 W=16 L=0.5
XMKN pullup_pre request VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=16 L=0.5 m=2
XMKP pullup_pre request VDRV VDRV sky130_fd_pr__pfet_g5v0d10v5 W=22 L=0.5 m=2

* pre-driver of the pull-down
XMDN pulldown_gate pulldown_pre VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=18 L=0.5
XMDP pulldown_gate pulldown_pre VDRV VDRV sky130_fd_pr__pfet_g5v0d10v5 W=18 L=0.5 m=2

* pre-driver of the pull-up, held off by SU
XMUN1 pullup_gate pullup_pre x3 VSS sky130_fd_pr__nfet_g5v0d10v5 W=24 L=0.5 m=3
XMUN2 x3 SUB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=24 L=0.5 m=3
XMUP1 pullup_gate pullup_pre VDRV VDRV sky130_fd_pr__pfet_g5v0d10v5 W=24 L=0.5 m=4
XMUP2 pullup_gate SUB VDRV VDRV sky130_fd_pr__pfet_g5v0d10v5 W=2 L=0.5

* output stage
* The pull-up's well is VNW, so that GP can rise to VNW with no drain junction
* clamping it near VOUT.
XMON GP pulldown_gate VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=24 L=0.5 m=4
XMOP GP pullup_gate VDRV VNW sky130_fd_pr__pfet_g5v0d10v5 W=25 L=0.5 m=16

* latch
* As in the N1 driver, the set branch acts once the request is gone while P1 is
* still on (GP low, gp_b high). A rising CAL clears it while cal_b and its slow copy
* are both low.
XMEN1 enable fired x4 VSS sky130_fd_pr__nfet_g5v0d10v5 W=3 L=0.5
XMEN2 x4 cal_b x5 VSS sky130_fd_pr__nfet_g5v0d10v5 W=3 L=0.5
XMEN3 x4 cal_b_slow x5 VSS sky130_fd_pr__nfet_g5v0d10v5 W=3 L=0.5
XMEN4 enable gp_b x6 VSS sky130_fd_pr__nfet_g5v0d10v5 W=4 L=0.5
XMEN5 x6 request_b x5 VSS sky130_fd_pr__nfet_g5v0d10v5 W=4 L=0.5
XMEN6 x5 SUB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=4 L=0.5
XMEP1 enable SUB VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 W=1 L=0.5
XMEP2 x7 gp_b VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 W=4 L=0.5
XMEP3 x7 request_b VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 W=1 L=0.5
XMEP4 enable fired x7 VDDA sky130_fd_pr__pfet_g5v0d10v5 W=4 L=0.5
XMEP5 x8 cal_b x7 VDDA sky130_fd_pr__pfet_g5v0d10v5 W=4 L=0.5
XMEP6 enable cal_b_slow x8 VDDA sky130_fd_pr__pfet_g5v0d10v5 W=4 L=0.5
XMFN fired enable VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=1 L=0.5
XMFP fired enable VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 W=2 L=0.5
XMHN gp_b GP VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=1 L=0.5
XMHP gp_b GP VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 W=2 L=0.5

* CAL inverted, and a slow inverse of that
* The 8 um long PMOS stretches the clear pulse to 1.3 ns (ff_cold, 4 V) to 3.1 ns (ss_hot,
* 3 V), four to five times what enable takes to rise.
XMCN cal_b CAL VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=1 L=0.5
XMCP cal_b CAL VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 W=2 L=0.5
XMSN cal_b_slow cal_b VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=1 L=0.5
XMSP cal_b_slow cal_b VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 W=1 L=8
.ends avd_drv_p
