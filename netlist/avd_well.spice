* Well switch of P1: VNW follows the higher of VD and VOUT

.subckt avd_well VD VOUT VNW GP

* cross-coupled pair
XMVD VNW VOUT VD VNW sky130_fd_pr__pfet_g5v0d10v5 W=5 L=0.5
XMVOUT VNW VD VOUT VNW sky130_fd_pr__pfet_g5v0d10v5 W=5 L=0.5

* While P1 conducts, VD sits less than a threshold above VOUT, so neither
* device of the pair is on, and the falling gate of P1 pulls the floating well
* about 0.6 V under VD at 160 ohm. This device ties the well to VD from the
* closing edge on.
XMCLOSED VNW GP VD VNW sky130_fd_pr__pfet_g5v0d10v5 W=40 L=0.5
.ends avd_well
