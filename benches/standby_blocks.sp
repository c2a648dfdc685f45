* bigstrobe core, one supply a block
* Keep the instances and nets equal to cells/bigstrobe.sp, because the standby split bench
* compares this copy's sum with the macro's own figure (tests/test_standby_blocks.py).
.subckt bigstrobe_blocks CLK RE_Q WE_Q CAL_Q AQ0 AQ1 AQ2 AQ3
+ DQ0 DQ1 DQ2 DQ3 DQ4 DQ5 DQ6 DQ7 DQ8 DQ9 DQ10 DQ11 DQ12 DQ13 DQ14 DQ15
+ CODE0 CODE1 CODE2 CODE3 REP_Q
+ Q0 Q1 Q2 Q3 Q4 Q5 Q6 Q7 Q8 Q9 Q10 Q11 Q12 Q13 Q14 Q15 VDD_DECODER VDD_ARRAY VDD_FOOT VDD_SENSE
+ VDD_WRITE VDD_REPLICA VDD_DELAY VSS

* decoder and wordline drivers
XDEC CLK AQ0 AQ1 AQ2 AQ3 RE_Q WE_Q CAL_Q STROBE
+ RWL0 RWL1 RWL2 RWL3 RWL4 RWL5 RWL6 RWL7 RWL8 RWL9 RWL10 RWL11 RWL12 RWL13 RWL14 RWL15
+ WWL0 WWL1 WWL2 WWL3 WWL4 WWL5 WWL6 WWL7 WWL8 WWL9 WWL10 WWL11 WWL12 WWL13 WWL14 WWL15
+ RWL_REP PCH_B WPCH_B WEN BIAS_EN STROBE_RD FOOT_EN VDD_DECODER VSS row_decoder

* array
XARRAY
+ WWL0 WWL1 WWL2 WWL3 WWL4 WWL5 WWL6 WWL7 WWL8 WWL9 WWL10 WWL11 WWL12 WWL13 WWL14 WWL15
+ RWL0 RWL1 RWL2 RWL3 RWL4 RWL5 RWL6 RWL7 RWL8 RWL9 RWL10 RWL11 RWL12 RWL13 RWL14 RWL15
+ WBL0 WBL1 WBL2 WBL3 WBL4 WBL5 WBL6 WBL7 WBL8 WBL9 WBL10 WBL11 WBL12 WBL13 WBL14 WBL15
+ WBLB0 WBLB1 WBLB2 WBLB3 WBLB4 WBLB5 WBLB6 WBLB7 WBLB8 WBLB9 WBLB10 WBLB11 WBLB12 WBLB13 WBLB14 WBLB15
+ RBL0 RBL1 RBL2 RBL3 RBL4 RBL5 RBL6 RBL7 RBL8 RBL9 RBL10 RBL11 RBL12 RBL13 RBL14 RBL15
+ FOOT0 FOOT1 FOOT2 FOOT3 FOOT4 FOOT5 FOOT6 FOOT7 FOOT8 FOOT9 FOOT10 FOOT11 FOOT12 FOOT13 FOOT14 FOOT15
+ VDD_ARRAY VSS array16x16

* read feet, one per column
XFOOT0 FOOT_EN FOOT0 VDD_FOOT VSS read_foot
XFOOT1 FOOT_EN FOOT1 VDD_FOOT VSS read_foot
XFOOT2 FOOT_EN FOOT2 VDD_FOOT VSS read_foot
XFOOT3 FOOT_EN FOOT3 VDD_FOOT VSS read_foot
XFOOT4 FOOT_EN FOOT4 VDD_FOOT VSS read_foot
XFOOT5 FOOT_EN FOOT5 VDD_FOOT VSS read_foot
XFOOT6 FOOT_EN FOOT6 VDD_FOOT VSS read_foot
XFOOT7 FOOT_EN FOOT7 VDD_FOOT VSS read_foot
XFOOT8 FOOT_EN FOOT8 VDD_FOOT VSS read_foot
XFOOT9 FOOT_EN FOOT9 VDD_FOOT VSS read_foot
XFOOT10 FOOT_EN FOOT10 VDD_FOOT VSS read_foot
XFOOT11 FOOT_EN FOOT11 VDD_FOOT VSS read_foot
XFOOT12 FOOT_EN FOOT12 VDD_FOOT VSS read_foot
XFOOT13 FOOT_EN FOOT13 VDD_FOOT VSS read_foot
XFOOT14 FOOT_EN FOOT14 VDD_FOOT VSS read_foot
XFOOT15 FOOT_EN FOOT15 VDD_FOOT VSS read_foot

* read sense, one per column
XSENSE0 RBL0 PCH_B STROBE_RD SO0 Q0 VDD_SENSE VSS rbl_sense
XSENSE1 RBL1 PCH_B STROBE_RD SO1 Q1 VDD_SENSE VSS rbl_sense
XSENSE2 RBL2 PCH_B STROBE_RD SO2 Q2 VDD_SENSE VSS rbl_sense
XSENSE3 RBL3 PCH_B STROBE_RD SO3 Q3 VDD_SENSE VSS rbl_sense
XSENSE4 RBL4 PCH_B STROBE_RD SO4 Q4 VDD_SENSE VSS rbl_sense
XSENSE5 RBL5 PCH_B STROBE_RD SO5 Q5 VDD_SENSE VSS rbl_sense
XSENSE6 RBL6 PCH_B STROBE_RD SO6 Q6 VDD_SENSE VSS rbl_sense
XSENSE7 RBL7 PCH_B STROBE_RD SO7 Q7 VDD_SENSE VSS rbl_sense
XSENSE8 RBL8 PCH_B STROBE_RD SO8 Q8 VDD_SENSE VSS rbl_sense
XSENSE9 RBL9 PCH_B STROBE_RD SO9 Q9 VDD_SENSE VSS rbl_sense
XSENSE10 RBL10 PCH_B STROBE_RD SO10 Q10 VDD_SENSE VSS rbl_sense
XSENSE11 RBL11 PCH_B STROBE_RD SO11 Q11 VDD_SENSE VSS rbl_sense
XSENSE12 RBL12 PCH_B STROBE_RD SO12 Q12 VDD_SENSE VSS rbl_sense
XSENSE13 RBL13 PCH_B STROBE_RD SO13 Q13 VDD_SENSE VSS rbl_sense
XSENSE14 RBL14 PCH_B STROBE_RD SO14 Q14 VDD_SENSE VSS rbl_sense
XSENSE15 RBL15 PCH_B STROBE_RD SO15 Q15 VDD_SENSE VSS rbl_sense

* write drivers, one per column
XWRITE0 DQ0 WEN WPCH_B WBL0 WBLB0 VDD_WRITE VSS write_driver
XWRITE1 DQ1 WEN WPCH_B WBL1 WBLB1 VDD_WRITE VSS write_driver
XWRITE2 DQ2 WEN WPCH_B WBL2 WBLB2 VDD_WRITE VSS write_driver
XWRITE3 DQ3 WEN WPCH_B WBL3 WBLB3 VDD_WRITE VSS write_driver
XWRITE4 DQ4 WEN WPCH_B WBL4 WBLB4 VDD_WRITE VSS write_driver
XWRITE5 DQ5 WEN WPCH_B WBL5 WBLB5 VDD_WRITE VSS write_driver
XWRITE6 DQ6 WEN WPCH_B WBL6 WBLB6 VDD_WRITE VSS write_driver
XWRITE7 DQ7 WEN WPCH_B WBL7 WBLB7 VDD_WRITE VSS write_driver
XWRITE8 DQ8 WEN WPCH_B WBL8 WBLB8 VDD_WRITE VSS write_driver
XWRITE9 DQ9 WEN WPCH_B WBL9 WBLB9 VDD_WRITE VSS write_driver
XWRITE10 DQ10 WEN WPCH_B WBL10 WBLB10 VDD_WRITE VSS write_driver
XWRITE11 DQ11 WEN WPCH_B WBL11 WBLB11 VDD_WRITE VSS write_driver
XWRITE12 DQ12 WEN WPCH_B WBL12 WBLB12 VDD_WRITE VSS write_driver
XWRITE13 DQ13 WEN WPCH_B WBL13 WBLB13 VDD_WRITE VSS write_driver
XWRITE14 DQ14 WEN WPCH_B WBL14 WBLB14 VDD_WRITE VSS write_driver
XWRITE15 DQ15 WEN WPCH_B WBL15 WBLB15 VDD_WRITE VSS write_driver

* replica column and strobe
XREPLICA RWL_REP PCH_B STROBE REP_Q RBL_REP VDD_REPLICA VSS replica_column
XDELAY RWL_REP CODE0 CODE1 CODE2 CODE3 BIAS_EN PCH_B STROBE VDD_DELAY VSS delay_line

* estimated wires
XWIRES RWL_REP STROBE STROBE_RD PCH_B WPCH_B WEN FOOT_EN VSS wire_loads
.ends bigstrobe_blocks
