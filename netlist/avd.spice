* Active voltage doubler avd: pass switches, comparators, drivers, calibration comparator, start-up cell, keepers and well switch

.subckt avd VIN VD VOUT VDDA VDRV VSS

* pass switches, N1's n-well ring on VDDA
Xn1 VD VSS GN VDDA avd_n1
Xp1 VD VOUT GP VNW VSS avd_p1
Xwell VD VOUT VNW GP avd_well

* comparators and drivers
Xcmp_n VD VSS VDDA CTL0 CTL1 GN SU SUB CN avd_cmp_n
Xdrv_n CN CAL SU SUB VSS VDDA VDRV GN avd_drv_n
Xcmp_p VD VSS VDDA VNW CTL2 CTL3 GP SU SUB CP avd_cmp_p
Xdrv_p CP CAL SU SUB VSS VDDA VDRV VNW GP avd_drv_p

* calibration comparator
Xcal VIN VSS VDDA CAL CTL0 CTL1 CTL2 CTL3 avd_cal

* start-up cell and gate keepers
Xstartup VDDA VSS VNW GN GP SU SUB avd_startup
Xkeep_n GN VSS VSS avd_keeper
Xkeep_p GP VNW VSS avd_keeper
.ends avd
