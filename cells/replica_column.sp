* bigstrobe replica read column

* The replica sits beside the array at the column pitch, so its bitline wire equals an
* array column's: 11.3 fF on RBL15 of the extracted array. The replica bench sets it
* again from the extraction it runs on.
.param replica_wire=11.3f

.subckt replica_column RWL_REP PCH_B STROBE REP_Q RBL_REP VDD VSS

* active read stacks
* Four cells in parallel halve the replica's own spread against one array cell.
* Each stores 1 through its write port (WWL at VDD, WBL high, WBLB low) and has a foot
* driver of its own, as a column's read cell does.
XA0 VDD RWL_REP VDD VSS RBL_REP FOOT0 VDD VSS bitcell8t
XA1 VDD RWL_REP VDD VSS RBL_REP FOOT1 VDD VSS bitcell8t
XA2 VDD RWL_REP VDD VSS RBL_REP FOOT2 VDD VSS bitcell8t
XA3 VDD RWL_REP VDD VSS RBL_REP FOOT3 VDD VSS bitcell8t
XF0 RWL_REP FOOT0 VDD VSS read_foot
XF1 RWL_REP FOOT1 VDD VSS read_foot
XF2 RWL_REP FOOT2 VDD VSS read_foot
XF3 RWL_REP FOOT3 VDD VSS read_foot

* idle read ports
* Twelve more cells, also storing 1 and on the first foot, so their read drivers are on
* and their access devices leak into RBL_REP as the worst idle cells of a column do.
XD0 VDD VSS VDD VSS RBL_REP FOOT0 VDD VSS bitcell8t
XD1 VDD VSS VDD VSS RBL_REP FOOT0 VDD VSS bitcell8t
XD2 VDD VSS VDD VSS RBL_REP FOOT0 VDD VSS bitcell8t
XD3 VDD VSS VDD VSS RBL_REP FOOT0 VDD VSS bitcell8t
XD4 VDD VSS VDD VSS RBL_REP FOOT0 VDD VSS bitcell8t
XD5 VDD VSS VDD VSS RBL_REP FOOT0 VDD VSS bitcell8t
XD6 VDD VSS VDD VSS RBL_REP FOOT0 VDD VSS bitcell8t
XD7 VDD VSS VDD VSS RBL_REP FOOT0 VDD VSS bitcell8t
XD8 VDD VSS VDD VSS RBL_REP FOOT0 VDD VSS bitcell8t
XD9 VDD VSS VDD VSS RBL_REP FOOT0 VDD VSS bitcell8t
XD10 VDD VSS VDD VSS RBL_REP FOOT0 VDD VSS bitcell8t
XD11 VDD VSS VDD VSS RBL_REP FOOT0 VDD VSS bitcell8t

* dummy load
* NMOS gate capacitance brings RBL_REP to about 13 nominal columns, so four stacks
* discharge it about 3.4 times slower than one cell discharges its own column and the
* calibrated code lands in the middle of its range (read bench, all five corners).
XCL0 VSS RBL_REP VSS VSS sg13_lv_nmos w=4u l=2u
XCL1 VSS RBL_REP VSS VSS sg13_lv_nmos w=4u l=2u
XCL2 VSS RBL_REP VSS VSS sg13_lv_nmos w=4u l=2u
XCL3 VSS RBL_REP VSS VSS sg13_lv_nmos w=4u l=2u

* bitline wire
CWIRE RBL_REP VSS {replica_wire}

* replica sense and flop
XSENSE RBL_REP PCH_B STROBE REP_SO REP_Q VDD VSS rbl_sense
.ends replica_column
