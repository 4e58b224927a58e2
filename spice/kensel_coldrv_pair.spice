* Kensel bit column with its column driver abutted under the foot, for LVS of the pair

.include kensel_column.spice
.include kensel_coldrv.spice

.subckt kensel_coldrv_pair WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 WSEL D WWLEN WLEN PREB WWL WWLB VVSSB RBL SO VDD VSS
XCOL WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 WWL WWLB VVSSB PREB RBL SO VDD VSS kensel_column
XDRV WSEL D WWLEN WLEN WWL WWLB VVSSB RBL VDD VSS kensel_coldrv
.ends kensel_coldrv_pair
