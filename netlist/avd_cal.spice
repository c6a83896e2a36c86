* avd_cal: calibration comparator CMP_CAL and the CTL line buffers

.subckt avd_cal VIN VSS VDDA CAL CTL0 CTL1 CTL2 CTL3

* input divider, VIN to VDDA
XRI1 VIN vin_div VSS sky130_fd_pr__res_xhigh_po_0p35 L=100
XRI2 vin_div input_r1 VSS sky130_fd_pr__res_xhigh_po_0p35 L=100
XRI3 input_r1 input_r2 VSS sky130_fd_pr__res_xhigh_po_0p35 L=100
XRI4 input_r2 input_r3 VSS sky130_fd_pr__res_xhigh_po_0p35 L=100
XRI5 input_r3 input_r4 VSS sky130_fd_pr__res_xhigh_po_0p35 L=100
XRI6 input_r4 input_r5 VSS sky130_fd_pr__res_xhigh_po_0p35 L=100
XRI7 input_r5 input_r6 VSS sky130_fd_pr__res_xhigh_po_0p35 L=100
XRI8 input_r6 VDDA VSS sky130_fd_pr__res_xhigh_po_0p35 L=100
XCI1 VIN vin_div sky130_fd_pr__cap_mim_m3_1 W=8 L=8
XCI2 VIN vin_div sky130_fd_pr__cap_mim_m3_1 W=8 L=8
XCI3 VIN vin_div sky130_fd_pr__cap_mim_m3_1 W=8 L=8
XCI4 VIN vin_div sky130_fd_pr__cap_mim_m3_1 W=8 L=8
XCI5 VIN vin_div sky130_fd_pr__cap_mim_m3_1 W=8 L=8
XCI6 VIN vin_div sky130_fd_pr__cap_mim_m3_1 W=8 L=8
XCI7 VIN vin_div sky130_fd_pr__cap_mim_m3_1 W=8 L=8
XCI8 VDDA vin_div sky130_fd_pr__cap_mim_m3_1 W=8 L=8

* reference divider, VSS to VDDA
XRR1 VSS ref_div VSS sky130_fd_pr__res_xhigh_po_0p35 L=100
XRR2 ref_div reference_r1 VSS sky130_fd_pr__res_xhigh_po_0p35 L=100
XRR3 reference_r1 reference_r2 VSS sky130_fd_pr__res_xhigh_po_0p35 L=100
XRR4 reference_r2 reference_r3 VSS sky130_fd_pr__res_xhigh_po_0p35 L=100
XRR5 reference_r3 reference_r4 VSS sky130_fd_pr__res_xhigh_po_0p35 L=100
XRR6 reference_r4 reference_r5 VSS sky130_fd_pr__res_xhigh_po_0p35 L=100
XRR7 reference_r5 reference_r6 VSS sky130_fd_pr__res_xhigh_po_0p35 L=100
XRR8 reference_r6 VDDA VSS sky130_fd_pr__res_xhigh_po_0p35 L=100
XCR1 VSS ref_div sky130_fd_pr__cap_mim_m3_1 W=8 L=8
XCR2 VSS ref_div sky130_fd_pr__cap_mim_m3_1 W=8 L=8
XCR3 VSS ref_div sky130_fd_pr__cap_mim_m3_1 W=8 L=8
XCR4 VSS ref_div sky130_fd_pr__cap_mim_m3_1 W=8 L=8
XCR5 VSS ref_div sky130_fd_pr__cap_mim_m3_1 W=8 L=8
XCR6 VSS ref_div sky130_fd_pr__cap_mim_m3_1 W=8 L=8
XCR7 VSS ref_div sky130_fd_pr__cap_mim_m3_1 W=8 L=8
XCR8 VDDA ref_div sky130_fd_pr__cap_mim_m3_1 W=8 L=8

* bias
XRB1 VDDA bias_r1 VSS sky130_fd_pr__res_xhigh_po_0p35 L=100
XRB2 bias_r1 bias_r2 VSS sky130_fd_pr__res_xhigh_po_0p35 L=100
XRB3 bias_r2 bias_r3 VSS sky130_fd_pr__res_xhigh_po_0p35 L=100
XRB4 bias_r3 bias_r4 VSS sky130_fd_pr__res_xhigh_po_0p35 L=100
XRB5 bias_r4 bias_r5 VSS sky130_fd_pr__res_xhigh_po_0p35 L=100
XRB6 bias_r5 bias_r6 VSS sky130_fd_pr__res_xhigh_po_0p35 L=100
XRB7 bias_r6 bias_r7 VSS sky130_fd_pr__res_xhigh_po_0p35 L=100
XRB8 bias_r7 bias_r8 VSS sky130_fd_pr__res_xhigh_po_0p35 L=100
XRB9 bias_r8 bias_r9 VSS sky130_fd_pr__res_xhigh_po_0p35 L=100
XRB10 bias_r9 bias_r10 VSS sky130_fd_pr__res_xhigh_po_0p35 L=100
XRB11 bias_r10 bias_r11 VSS sky130_fd_pr__res_xhigh_po_0p35 L=100
XRB12 bias_r11 nbias VSS sky130_fd_pr__res_xhigh_po_0p35 L=100
XMBN nbias nbias VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=1 L=1 AD=0.29 AS=0.29 PD=2.58 PS=2.58
XMBM pbias nbias VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=1 L=1 AD=0.29 AS=0.29 PD=2.58 PS=2.58
XMB pbias pbias VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 W=1 L=1 AD=0.29 AS=0.29 PD=2.58 PS=2.58

* input pair
XMT tail pbias VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 W=1 L=1 m=16 AD=0.29 AS=0.29 PD=2.58 PS=2.58
XM1 left vin_div tail tail sky130_fd_pr__pfet_g5v0d10v5 W=4 L=0.5 AD=1.16 AS=1.16 PD=8.58 PS=8.58
XM2 first ref_div tail tail sky130_fd_pr__pfet_g5v0d10v5 W=4 L=0.5 AD=1.16 AS=1.16 PD=8.58 PS=8.58
XM3 left left VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=1 L=0.5 AD=0.29 AS=0.29 PD=2.58 PS=2.58
XM4 first left VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=1 L=0.5 AD=0.29 AS=0.29 PD=2.58 PS=2.58

* second stage
XM5 second first VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=1 L=0.5 AD=0.29 AS=0.29 PD=2.58 PS=2.58
XM6 second pbias VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 W=1 L=1 m=8 AD=0.29 AS=0.29 PD=2.58 PS=2.58

* edge shaping
XMA_N cal_i second VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=0.5 L=0.5 AD=0.145 AS=0.145 PD=1.58 PS=1.58
XMA_P cal_i second VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 W=1 L=0.5 AD=0.29 AS=0.29 PD=2.58 PS=2.58
XMB_N cal_b cal_i VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=0.5 L=0.5 AD=0.145 AS=0.145 PD=1.58 PS=1.58
XMB_P cal_b cal_i VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 W=1 L=0.5 AD=0.29 AS=0.29 PD=2.58 PS=2.58

* line buffers
XCAL_N CAL cal_b VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=0.5 L=0.5 AD=0.145 AS=0.145 PD=1.58 PS=1.58
XCAL_P CAL cal_b VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 W=1 L=0.5 AD=0.29 AS=0.29 PD=2.58 PS=2.58
XCTL0_N CTL0 cal_i VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=0.5 L=0.5 AD=0.145 AS=0.145 PD=1.58 PS=1.58
XCTL0_P CTL0 cal_i VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 W=1 L=0.5 AD=0.29 AS=0.29 PD=2.58 PS=2.58
XCTL1_N CTL1 cal_b VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=0.5 L=0.5 AD=0.145 AS=0.145 PD=1.58 PS=1.58
XCTL1_P CTL1 cal_b VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 W=1 L=0.5 AD=0.29 AS=0.29 PD=2.58 PS=2.58
XCTL2_N CTL2 cal_i VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=0.5 L=0.5 AD=0.145 AS=0.145 PD=1.58 PS=1.58
XCTL2_P CTL2 cal_i VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 W=1 L=0.5 AD=0.29 AS=0.29 PD=2.58 PS=2.58
XCTL3_N CTL3 cal_b VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=0.5 L=0.5 AD=0.145 AS=0.145 PD=1.58 PS=1.58
XCTL3_P CTL3 cal_b VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 W=1 L=0.5 AD=0.29 AS=0.29 PD=2.58 PS=2.58

.ends avd_cal
