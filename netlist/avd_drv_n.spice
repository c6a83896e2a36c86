* Gate driver of N1 with its turn-off latch

.subckt avd_drv_n IN CAL SU SUB VSS VDDA VDRV GN

* input gating
* The enable and SUB pull-ups only hold the node while a pulse is blocked, so they are small.
XMGN1 request_b IN x1 VSS sky130_fd_pr__nfet_g5v0d10v5 W=12 L=0.5
XMGN2 x1 enable x2 VSS sky130_fd_pr__nfet_g5v0d10v5 W=12 L=0.5
XMGN3 x2 SUB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=12 L=0.5
XMGP1 request_b IN VDRV VDRV sky130_fd_pr__pfet_g5v0d10v5 W=10 L=0.5
XMGP2 request_b enable VDRV VDRV sky130_fd_pr__pfet_g5v0d10v5 W=1 L=0.5
XMGP3 request_b SUB VDRV VDRV sky130_fd_pr__pfet_g5v0d10v5 W=1 L=0.5

* pull-up path
XMAN pullup_pre request_b VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=11 L=0.5
XMAP pullup_pre request_b VDRV VDRV sky130_fd_pr__pfet_g5v0d10v5 W=18 L=0.5
XMUN pullup_gate pullup_pre VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=18 L=0.5 m=2
XMUP pullup_gate pullup_pre VDRV VDRV sky130_fd_pr__pfet_g5v0d10v5 W=25 L=0.5 m=4

* pull-down path, off while SU is high
XMBN1 pulldown_pre request_b x3 VSS sky130_fd_pr__nfet_g5v0d10v5 W=8 L=0.5
XMBN2 x3 SUB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=8 L=0.5
XMBP1 pulldown_pre request_b VDRV VDRV sky130_fd_pr__pfet_g5v0d10v5 W=11 L=0.5
XMBP2 pulldown_pre SUB VDRV VDRV sky130_fd_pr__pfet_g5v0d10v5 W=1 L=0.5
XMDN pulldown_gate pulldown_pre VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=24 L=0.5
XMDP pulldown_gate pulldown_pre VDRV VDRV sky130_fd_pr__pfet_g5v0d10v5 W=14 L=0.5 m=2

* output stage
XMOP GN pullup_gate VDRV VDRV sky130_fd_pr__pfet_g5v0d10v5 W=24 L=0.5 m=10
XMON GN pulldown_gate VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=20 L=0.5 m=8

* latch
* We set it from GN itself. Enable is pulled low once the request is gone while GN
* is still high, and that lasts until N1 has nearly turned off, so the set does not
* race the turn-off. A falling CAL clears it while CAL and its slow copy are both low.
XMEN1 enable fired x4 VSS sky130_fd_pr__nfet_g5v0d10v5 W=3 L=0.5
XMEN2 x4 CAL x5 VSS sky130_fd_pr__nfet_g5v0d10v5 W=3 L=0.5
XMEN3 x4 cal_slow_b x5 VSS sky130_fd_pr__nfet_g5v0d10v5 W=3 L=0.5
XMEN4 enable GN x6 VSS sky130_fd_pr__nfet_g5v0d10v5 W=4 L=0.5
XMEN5 x6 request_b x5 VSS sky130_fd_pr__nfet_g5v0d10v5 W=4 L=0.5
XMEN6 x5 SUB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=4 L=0.5
XMEP1 enable SUB VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 W=1 L=0.5
XMEP2 x7 GN VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 W=4 L=0.5
XMEP3 x7 request_b VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 W=1 L=0.5
XMEP4 enable fired x7 VDDA sky130_fd_pr__pfet_g5v0d10v5 W=4 L=0.5
XMEP5 x8 CAL x7 VDDA sky130_fd_pr__pfet_g5v0d10v5 W=4 L=0.5
XMEP6 enable cal_slow_b x8 VDDA sky130_fd_pr__pfet_g5v0d10v5 W=4 L=0.5
XMFN fired enable VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=1 L=0.5
XMFP fired enable VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 W=2 L=0.5

* slow inverse of CAL
* The 8 um long PMOS stretches the clear pulse to 0.9 ns (ff_cold, 4 V) to 2.3 ns (ss_hot,
* 3 V), three to five times what enable takes to rise.
XMSN cal_slow_b CAL VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=1 L=0.5
XMSP cal_slow_b CAL VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 W=1 L=8
.ends avd_drv_n
