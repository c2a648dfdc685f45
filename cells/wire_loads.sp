* bigstrobe estimated wire loads
* Estimates for a 2.6 um by 1.6 um cell pitch, at about 0.2 fF per um of Metal1 to Metal3
* with neighbours. They are dropped for the array once its layout is extracted.
.subckt wire_loads
+ RBL0 RBL1 RBL2 RBL3 RBL4 RBL5 RBL6 RBL7 RBL8 RBL9 RBL10 RBL11 RBL12 RBL13 RBL14 RBL15
+ WBL0 WBL1 WBL2 WBL3 WBL4 WBL5 WBL6 WBL7 WBL8 WBL9 WBL10 WBL11 WBL12 WBL13 WBL14 WBL15
+ WBLB0 WBLB1 WBLB2 WBLB3 WBLB4 WBLB5 WBLB6 WBLB7 WBLB8 WBLB9 WBLB10 WBLB11 WBLB12 WBLB13 WBLB14 WBLB15
+ RWL0 RWL1 RWL2 RWL3 RWL4 RWL5 RWL6 RWL7 RWL8 RWL9 RWL10 RWL11 RWL12 RWL13 RWL14 RWL15
+ WWL0 WWL1 WWL2 WWL3 WWL4 WWL5 WWL6 WWL7 WWL8 WWL9 WWL10 WWL11 WWL12 WWL13 WWL14 WWL15
+ FOOT0 FOOT1 FOOT2 FOOT3 FOOT4 FOOT5 FOOT6 FOOT7 FOOT8 FOOT9 FOOT10 FOOT11 FOOT12 FOOT13 FOOT14 FOOT15
+ RWL_REP RBL_REP STROBE STROBE_RD PCH_B WPCH_B WEN VSS

* column wires
* 26 um of bitline over 16 cells plus 4 um to the sense and write blocks
.subckt wire_column RBL WBL WBLB FOOT VSS
CRBL RBL VSS 6f
CWBL WBL VSS 6f
CWBLB WBLB VSS 6f
CFOOT FOOT VSS 6f
.ends wire_column

* row wires
* 42 um of wordline over 16 cells plus 3 um from the driver
.subckt wire_row RWL WWL VSS
CRWL RWL VSS 9f
CWWL WWL VSS 9f
.ends wire_row

XC0 RBL0 WBL0 WBLB0 FOOT0 VSS wire_column
XC1 RBL1 WBL1 WBLB1 FOOT1 VSS wire_column
XC2 RBL2 WBL2 WBLB2 FOOT2 VSS wire_column
XC3 RBL3 WBL3 WBLB3 FOOT3 VSS wire_column
XC4 RBL4 WBL4 WBLB4 FOOT4 VSS wire_column
XC5 RBL5 WBL5 WBLB5 FOOT5 VSS wire_column
XC6 RBL6 WBL6 WBLB6 FOOT6 VSS wire_column
XC7 RBL7 WBL7 WBLB7 FOOT7 VSS wire_column
XC8 RBL8 WBL8 WBLB8 FOOT8 VSS wire_column
XC9 RBL9 WBL9 WBLB9 FOOT9 VSS wire_column
XC10 RBL10 WBL10 WBLB10 FOOT10 VSS wire_column
XC11 RBL11 WBL11 WBLB11 FOOT11 VSS wire_column
XC12 RBL12 WBL12 WBLB12 FOOT12 VSS wire_column
XC13 RBL13 WBL13 WBLB13 FOOT13 VSS wire_column
XC14 RBL14 WBL14 WBLB14 FOOT14 VSS wire_column
XC15 RBL15 WBL15 WBLB15 FOOT15 VSS wire_column

XR0 RWL0 WWL0 VSS wire_row
XR1 RWL1 WWL1 VSS wire_row
XR2 RWL2 WWL2 VSS wire_row
XR3 RWL3 WWL3 VSS wire_row
XR4 RWL4 WWL4 VSS wire_row
XR5 RWL5 WWL5 VSS wire_row
XR6 RWL6 WWL6 VSS wire_row
XR7 RWL7 WWL7 VSS wire_row
XR8 RWL8 WWL8 VSS wire_row
XR9 RWL9 WWL9 VSS wire_row
XR10 RWL10 WWL10 VSS wire_row
XR11 RWL11 WWL11 VSS wire_row
XR12 RWL12 WWL12 VSS wire_row
XR13 RWL13 WWL13 VSS wire_row
XR14 RWL14 WWL14 VSS wire_row
XR15 RWL15 WWL15 VSS wire_row

* control wires
* RWL_REP crosses the array to its far end and returns to the delay line, about 60 um.
CRWLREP RWL_REP VSS 12f
CRBLREP RBL_REP VSS 6f
* STROBE, STROBE_RD, PCH_B, WPCH_B and WEN each run along the 16 columns, about 45 um.
CSTROBE STROBE VSS 10f
CSTROBERD STROBE_RD VSS 10f
CPCH PCH_B VSS 10f
CWPCH WPCH_B VSS 10f
CWEN WEN VSS 10f
.ends wire_loads
