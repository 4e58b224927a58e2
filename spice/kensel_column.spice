* Kensel bit column

.include kensel_bitcell.spice
.include kensel_precharge.spice
.include kensel_sense.spice
.include kensel_vvss_driver.spice

.subckt kensel_column WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 WWL WWLB VVSSB PREB RBL SO VDD VSS

XCELL0 WL0 WWL WWLB VVSS RBL VDD VSS kensel_bitcell
XCELL1 WL1 WWL WWLB VVSS RBL VDD VSS kensel_bitcell
XCELL2 WL2 WWL WWLB VVSS RBL VDD VSS kensel_bitcell
XCELL3 WL3 WWL WWLB VVSS RBL VDD VSS kensel_bitcell
XCELL4 WL4 WWL WWLB VVSS RBL VDD VSS kensel_bitcell
XCELL5 WL5 WWL WWLB VVSS RBL VDD VSS kensel_bitcell
XCELL6 WL6 WWL WWLB VVSS RBL VDD VSS kensel_bitcell
XCELL7 WL7 WWL WWLB VVSS RBL VDD VSS kensel_bitcell
XCELL8 WL8 WWL WWLB VVSS RBL VDD VSS kensel_bitcell
XCELL9 WL9 WWL WWLB VVSS RBL VDD VSS kensel_bitcell
XCELL10 WL10 WWL WWLB VVSS RBL VDD VSS kensel_bitcell
XCELL11 WL11 WWL WWLB VVSS RBL VDD VSS kensel_bitcell
XCELL12 WL12 WWL WWLB VVSS RBL VDD VSS kensel_bitcell
XCELL13 WL13 WWL WWLB VVSS RBL VDD VSS kensel_bitcell
XCELL14 WL14 WWL WWLB VVSS RBL VDD VSS kensel_bitcell
XCELL15 WL15 WWL WWLB VVSS RBL VDD VSS kensel_bitcell

XPRECHARGE PREB RBL SO VDD VSS kensel_precharge
XSENSE RBL SO VDD VSS kensel_sense
XVVSS VVSSB VVSS VDD VSS kensel_vvss_driver

.ends kensel_column
