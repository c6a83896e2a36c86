* Start-up detector: SU high and SUB low until VDDA passes V_on, back below V_off

.subckt avd_detector VDDA VSS SU SUB

* divider and sensing NMOS
* We sense VDDA through a divider (R1 on top) with one long NMOS, N5, against
* the load R2, rather than the paper's N5 and P7 pair. Near 0.5 uA its gate
* voltage falls with temperature about as the passive plateau does, and it
* moves less than half as much from ss to ff.
XR1 VDDA sense VSS sky130_fd_pr__res_xhigh_po_0p35 L=112
XRBOT sense hys VSS sky130_fd_pr__res_xhigh_po_0p35 L=131
XRHYS hys VSS VSS sky130_fd_pr__res_xhigh_po_0p35 L=39
XN5 trip sense VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=4 L=20
XR2 VDDA trip VSS sky130_fd_pr__res_xhigh_po_0p35 L=270

* hysteresis, RHYS shorted while passive
* The switch takes its gate from the inner stage and not from SU, because the
* load on SU delays the feedback and makes both thresholds follow the ramp rate.
XNHYS hys passive VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=2 L=0.5

* inner stages
XACTIVEP active trip VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 W=1 L=0.5
XACTIVEN active trip VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=0.5 L=0.5
XPASSIVEP passive active VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 W=1 L=0.5
XPASSIVEN passive active VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=0.5 L=0.5

* SU and SUB
XSUP SU active VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 W=2 L=0.5
XSUN SU active VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=1 L=0.5
XSUBP SUB passive VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 W=2 L=0.5
XSUBN SUB passive VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=1 L=0.5

* About 1.5 Mohm holds SUB low while VDDA is under a threshold and the
* inverters leave it at a fifth to a half of VDDA. A floating SUB kept the
* rail switches of the gate bias off and stalled a cold start into 160 ohm.
XRSUB SUB VSS VSS sky130_fd_pr__res_xhigh_po_0p35 L=260
.ends avd_detector
