* Column of four blocks with its periphery
.subckt column WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 BLK0 BLK1 BLK2 BLK3 RWLB0 RWLB1 RWLB2 RWLB3
+ WWL PCHB WEN D SAE SOP SON VDD VDDP VSS
xb0 WL0 WL1 WL2 WL3 wbl wblb rbl rblb BLK0 WWL RWLB0 VDD VDDP VSS lblock
xb1 WL4 WL5 WL6 WL7 wbl wblb rbl rblb BLK1 WWL RWLB1 VDD VDDP VSS lblock
xb2 WL8 WL9 WL10 WL11 wbl wblb rbl rblb BLK2 WWL RWLB2 VDD VDDP VSS lblock
xb3 WL12 WL13 WL14 WL15 wbl wblb rbl rblb BLK3 WWL RWLB3 VDD VDDP VSS lblock
xpc rbl rblb PCHB VDDP precharge
xwd D WEN wbl wblb VDDP VSS write_driver
xsa rbl rblb SAE SOP SON VDDP VSS sense_amp

* wire, sixteen cell heights of about 1.6 um each
cwbl wbl VSS 4f
cwblb wblb VSS 4f
crbl rbl VSS 4f
crblb rblb VSS 4f
.ends
