* sizes of CMP_N as the hand check reads them
.subckt avd_cmp_n VD VSS VDDA CTL0 CTL1 GN SU SUB OUT
XMBN bias_n bias_n VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=2 L=1
XMREFP ref bias_p VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 W=2 L=1 m=3
XROFF ref shift VSS sky130_fd_pr__res_high_po_0p35 L=6
XMIN sense shift VD VSS sky130_fd_pr__nfet_g5v0d10v5 W=1 L=0.5
XMOFFN off_n bias_n VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=2 L=1 m=5
.ends
