* bigstrobe row decoder
.subckt row_decoder CLK A0 A1 A2 A3 RE WE CAL STROBE
+ RWL0 RWL1 RWL2 RWL3 RWL4 RWL5 RWL6 RWL7 RWL8 RWL9 RWL10 RWL11 RWL12 RWL13 RWL14 RWL15
+ WWL0 WWL1 WWL2 WWL3 WWL4 WWL5 WWL6 WWL7 WWL8 WWL9 WWL10 WWL11 WWL12 WWL13 WWL14 WWL15
+ RWL_REP PCH_B WPCH_B WEN BIAS_EN STROBE_RD FOOT_EN VDD VSS

* local gates
.subckt dec_inv A Y VDD VSS wn=0.3u wp=0.6u
XMP Y A VDD VDD sg13_lv_pmos w={wp} l=0.13u
XMN Y A VSS VSS sg13_lv_nmos w={wn} l=0.13u
.ends dec_inv

.subckt dec_nand2 A B Y VDD VSS wn=0.6u wp=0.6u
XMPA Y A VDD VDD sg13_lv_pmos w={wp} l=0.13u
XMPB Y B VDD VDD sg13_lv_pmos w={wp} l=0.13u
XMNA Y A n1 VSS sg13_lv_nmos w={wn} l=0.13u
XMNB n1 B VSS VSS sg13_lv_nmos w={wn} l=0.13u
.ends dec_nand2

.subckt dec_nand3 A B C Y VDD VSS wn=0.9u wp=0.6u
XMPA Y A VDD VDD sg13_lv_pmos w={wp} l=0.13u
XMPB Y B VDD VDD sg13_lv_pmos w={wp} l=0.13u
XMPC Y C VDD VDD sg13_lv_pmos w={wp} l=0.13u
XMNA Y A n1 VSS sg13_lv_nmos w={wn} l=0.13u
XMNB n1 B n2 VSS sg13_lv_nmos w={wn} l=0.13u
XMNC n2 C VSS VSS sg13_lv_nmos w={wn} l=0.13u
.ends dec_nand3

.subckt dec_nor2 A B Y VDD VSS wn=0.3u wp=1.2u
XMPA n1 A VDD VDD sg13_lv_pmos w={wp} l=0.13u
XMPB Y B n1 VDD sg13_lv_pmos w={wp} l=0.13u
XMNA Y A VSS VSS sg13_lv_nmos w={wn} l=0.13u
XMNB Y B VSS VSS sg13_lv_nmos w={wn} l=0.13u
.ends dec_nor2

.subckt dec_nor3 A B C Y VDD VSS wn=0.3u wp=1.8u
XMPA n1 A VDD VDD sg13_lv_pmos w={wp} l=0.13u
XMPB n2 B n1 VDD sg13_lv_pmos w={wp} l=0.13u
XMPC Y C n2 VDD sg13_lv_pmos w={wp} l=0.13u
XMNA Y A VSS VSS sg13_lv_nmos w={wn} l=0.13u
XMNB Y B VSS VSS sg13_lv_nmos w={wn} l=0.13u
XMNC Y C VSS VSS sg13_lv_nmos w={wn} l=0.13u
.ends dec_nor3

* One row: shared select NAND, then the read and write wordline NORs.
* The NAND sees two NOR inputs, about 8 fF.
* RWL NOR drives 16 RA gates plus wire (about 20 fF); WWL NOR drives 32 PG gates plus wire (about 35 fF).
.subckt dec_row P Q RDEN_B WREN_B RWL WWL VDD VSS
XSEL P Q SEL_B VDD VSS dec_nand2 wn=0.6u wp=0.45u $ static in phase B, drives two NOR inputs
XRWL SEL_B RDEN_B RWL VDD VSS dec_nor2 wn=0.3u wp=1.6u $ CLK fall to RWL 50% in 1.31 ns at ss 0.9 V -40 C into 20 fF, inside 1.5 ns
XWWL SEL_B WREN_B WWL VDD VSS dec_nor2 wn=0.4u wp=2.4u $ 1.5x the RWL driver for 35 fF
.ends dec_row

* clock buffer
* Small first stage keeps the pin load near 2 fF behind the bench's 500 ohm.
XCKB CLK CKB VDD VSS dec_inv wn=0.3u wp=0.6u $ smallest stage with Wp/Wn 2 from the tables' on-current ratio (400 and 211 uA/um at tt)
XCK CKB CK VDD VSS dec_inv wn=0.8u wp=1.6u $ fanout about 3 onto WLEN and both precharge drivers

* precharge drivers
* PCH_B loads 17 RBL precharge gates and the delay-line clear, about 30 fF.
XPCH CK PCH_B VDD VSS dec_inv wn=1.2u wp=2.4u $ PCH_B rises 0.57 ns after CLK falls at ss 0.9 V -40 C, ahead of the wordline
* WPCH_B loads 32 write-bitline precharge gates, about 40 fF.
XWPCH CK WPCH_B VDD VSS dec_inv wn=1.2u wp=2.4u $ same stage as PCH_B for equal precharge timing

* wordline enable
* WLEN opens on the falling clock and closes at the strobe, long before the next rising edge.
XWLEN CK STROBE WLEN VDD VSS dec_nor2 wn=0.6u wp=2.4u $ series PMOS at 4x drive the three enable NANDs, about 16 fF

* access decode
XCALB CAL CAL_B VDD VSS dec_inv wn=0.3u wp=0.6u $ static in phase B, minimum stage
XACCB RE WE CAL ACC_B VDD VSS dec_nor3 wn=0.3u wp=1.2u $ static in phase B, settles in phase A
XACC ACC_B BIAS_EN VDD VSS dec_inv wn=0.6u wp=1.2u $ drives the two bias-stack gates and the off switches
XRDEN WLEN RE CAL_B RDEN_B VDD VSS dec_nand3 wn=2.4u wp=1.2u $ three series NMOS at 2.4 um for 16 NOR inputs, about 40 fF
XWREN WLEN WE CAL_B WREN_B VDD VSS dec_nand3 wn=2.4u wp=1.2u $ same stage as RDEN_B, 16 wider NOR inputs

* read foot enable
XFOOT RDEN_B FOOT_EN VDD VSS dec_inv wn=0.6u wp=1.2u $ 16 read-foot inverters of 0.9 um and 85 um of wire, about 30 fF

* write enable
XWENB WLEN WE CAL_B WEN_B VDD VSS dec_nand3 wn=0.9u wp=0.6u $ drives one inverter
XWEN WEN_B WEN VDD VSS dec_inv wn=1.0u wp=2.0u $ 32 write-driver gates of 0.8 um and 10 fF of wire, about 45 fF

* replica wordline
* RWL_REP drives four replica RA gates and foot drivers, the delay-line input and about 34 fF of wire.
XREPB WLEN ACC_B REP_B VDD VSS dec_nand2i
XREP REP_B RWL_REP VDD VSS dec_inv wn=1.0u wp=2.0u $ RWL_REP leads RWL by 0.3 ns at ss, so the strobe never gains on the array

* read strobe for the data flops
* Gate it with PCH_B as well, so a read registered just after a write cannot see the
* previous strobe still high in phase A and clock the data flops early.
XSRDB STROBE RE PCH_B SRD_B VDD VSS dec_nand3 wn=0.9u wp=0.6u $ drives one inverter
XSRD SRD_B STROBE_RD VDD VSS dec_inv wn=1.0u wp=2.0u $ 16 flop clock buffers and 10 fF of wire, about 30 fF

* Replica access whenever any access is registered: REP_B = NAND(WLEN, NOT ACC_B).
.subckt dec_nand2i A BN Y VDD VSS
XBI BN B VDD VSS dec_inv wn=0.3u wp=0.6u $ minimum stage
XNA A B Y VDD VSS dec_nand2 wn=0.8u wp=0.6u $ drives the RWL_REP inverter
.ends dec_nand2i

* predecode
XA0B A0 A0B VDD VSS dec_inv wn=0.3u wp=0.6u $ static, settles in phase A
XA1B A1 A1B VDD VSS dec_inv wn=0.3u wp=0.6u $ static, settles in phase A
XA2B A2 A2B VDD VSS dec_inv wn=0.3u wp=0.6u $ static, settles in phase A
XA3B A3 A3B VDD VSS dec_inv wn=0.3u wp=0.6u $ static, settles in phase A
* Each predecode line drives four row NANDs, about 6 fF.
XPA0 A1B A0B PA0_B VDD VSS dec_nand2 wn=0.6u wp=0.6u $ drives one inverter
XPA1 A1B A0 PA1_B VDD VSS dec_nand2 wn=0.6u wp=0.6u $ drives one inverter
XPA2 A1 A0B PA2_B VDD VSS dec_nand2 wn=0.6u wp=0.6u $ drives one inverter
XPA3 A1 A0 PA3_B VDD VSS dec_nand2 wn=0.6u wp=0.6u $ drives one inverter
XPB0 A3B A2B PB0_B VDD VSS dec_nand2 wn=0.6u wp=0.6u $ drives one inverter
XPB1 A3B A2 PB1_B VDD VSS dec_nand2 wn=0.6u wp=0.6u $ drives one inverter
XPB2 A3 A2B PB2_B VDD VSS dec_nand2 wn=0.6u wp=0.6u $ drives one inverter
XPB3 A3 A2 PB3_B VDD VSS dec_nand2 wn=0.6u wp=0.6u $ drives one inverter
XPA0I PA0_B PA0 VDD VSS dec_inv wn=0.4u wp=0.8u $ four row NANDs, about 6 fF
XPA1I PA1_B PA1 VDD VSS dec_inv wn=0.4u wp=0.8u $ four row NANDs, about 6 fF
XPA2I PA2_B PA2 VDD VSS dec_inv wn=0.4u wp=0.8u $ four row NANDs, about 6 fF
XPA3I PA3_B PA3 VDD VSS dec_inv wn=0.4u wp=0.8u $ four row NANDs, about 6 fF
XPB0I PB0_B PB0 VDD VSS dec_inv wn=0.4u wp=0.8u $ four row NANDs, about 6 fF
XPB1I PB1_B PB1 VDD VSS dec_inv wn=0.4u wp=0.8u $ four row NANDs, about 6 fF
XPB2I PB2_B PB2 VDD VSS dec_inv wn=0.4u wp=0.8u $ four row NANDs, about 6 fF
XPB3I PB3_B PB3 VDD VSS dec_inv wn=0.4u wp=0.8u $ four row NANDs, about 6 fF

* rows
XROW0 PA0 PB0 RDEN_B WREN_B RWL0 WWL0 VDD VSS dec_row
XROW1 PA1 PB0 RDEN_B WREN_B RWL1 WWL1 VDD VSS dec_row
XROW2 PA2 PB0 RDEN_B WREN_B RWL2 WWL2 VDD VSS dec_row
XROW3 PA3 PB0 RDEN_B WREN_B RWL3 WWL3 VDD VSS dec_row
XROW4 PA0 PB1 RDEN_B WREN_B RWL4 WWL4 VDD VSS dec_row
XROW5 PA1 PB1 RDEN_B WREN_B RWL5 WWL5 VDD VSS dec_row
XROW6 PA2 PB1 RDEN_B WREN_B RWL6 WWL6 VDD VSS dec_row
XROW7 PA3 PB1 RDEN_B WREN_B RWL7 WWL7 VDD VSS dec_row
XROW8 PA0 PB2 RDEN_B WREN_B RWL8 WWL8 VDD VSS dec_row
XROW9 PA1 PB2 RDEN_B WREN_B RWL9 WWL9 VDD VSS dec_row
XROW10 PA2 PB2 RDEN_B WREN_B RWL10 WWL10 VDD VSS dec_row
XROW11 PA3 PB2 RDEN_B WREN_B RWL11 WWL11 VDD VSS dec_row
XROW12 PA0 PB3 RDEN_B WREN_B RWL12 WWL12 VDD VSS dec_row
XROW13 PA1 PB3 RDEN_B WREN_B RWL13 WWL13 VDD VSS dec_row
XROW14 PA2 PB3 RDEN_B WREN_B RWL14 WWL14 VDD VSS dec_row
XROW15 PA3 PB3 RDEN_B WREN_B RWL15 WWL15 VDD VSS dec_row
.ends row_decoder
