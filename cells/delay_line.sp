* bigstrobe strobe delay line
.subckt delay_line IN CODE0 CODE1 CODE2 CODE3 BIAS_EN PCH_B STROBE VDD VSS

* local gates
* Logic gates are minimum NMOS with Wp/Wn 2 (tables: 400 and 211 uA/um at tt), widened
* only where a stage drives more than a fanout of 4.
.subckt dl_inv A Y VDD VSS wn=0.3u wp=0.6u
XMP Y A VDD VDD sg13_lv_pmos w={wp} l=0.13u
XMN Y A VSS VSS sg13_lv_nmos w={wn} l=0.13u
.ends dl_inv

.subckt dl_nand2 A B Y VDD VSS
XMPA Y A VDD VDD sg13_lv_pmos w=0.3u l=0.13u
XMPB Y B VDD VDD sg13_lv_pmos w=0.3u l=0.13u
XMNA Y A n1 VSS sg13_lv_nmos w=0.3u l=0.13u
XMNB n1 B VSS VSS sg13_lv_nmos w=0.3u l=0.13u
.ends dl_nand2

.subckt dl_nand3 A B C Y VDD VSS
XMPA Y A VDD VDD sg13_lv_pmos w=0.3u l=0.13u
XMPB Y B VDD VDD sg13_lv_pmos w=0.3u l=0.13u
XMPC Y C VDD VDD sg13_lv_pmos w=0.3u l=0.13u
XMNA Y A n1 VSS sg13_lv_nmos w=0.45u l=0.13u
XMNB n1 B n2 VSS sg13_lv_nmos w=0.45u l=0.13u
XMNC n2 C VSS VSS sg13_lv_nmos w=0.45u l=0.13u
.ends dl_nand3

.subckt dl_nor2 A B Y VDD VSS wn=0.3u wp=0.6u
XMPA n1 A VDD VDD sg13_lv_pmos w={wp} l=0.13u
XMPB Y B n1 VDD sg13_lv_pmos w={wp} l=0.13u
XMNA Y A VSS VSS sg13_lv_nmos w={wn} l=0.13u
XMNB Y B VSS VSS sg13_lv_nmos w={wn} l=0.13u
.ends dl_nor2

.subckt dl_nor3 A B C Y VDD VSS
XMPA n1 A VDD VDD sg13_lv_pmos w=0.9u l=0.13u
XMPB n2 B n1 VDD sg13_lv_pmos w=0.9u l=0.13u
XMPC Y C n2 VDD sg13_lv_pmos w=0.9u l=0.13u
XMNA Y A VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XMNB Y B VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XMNC Y C VSS VSS sg13_lv_nmos w=0.3u l=0.13u
.ends dl_nor3

* Y = NOT(A&B | C)
.subckt dl_aoi21 A B C Y VDD VSS
XMPA n1 A VDD VDD sg13_lv_pmos w=0.6u l=0.13u
XMPB n1 B VDD VDD sg13_lv_pmos w=0.6u l=0.13u
XMPC Y C n1 VDD sg13_lv_pmos w=0.6u l=0.13u
XMNA Y A n2 VSS sg13_lv_nmos w=0.3u l=0.13u
XMNB n2 B VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XMNC Y C VSS VSS sg13_lv_nmos w=0.3u l=0.13u
.ends dl_aoi21

* Y = NOT((A|B) & C)
.subckt dl_oai21 A B C Y VDD VSS
XMPA n1 A VDD VDD sg13_lv_pmos w=0.6u l=0.13u
XMPB Y B n1 VDD sg13_lv_pmos w=0.6u l=0.13u
XMPC Y C VDD VDD sg13_lv_pmos w=0.3u l=0.13u
XMNA Y A n2 VSS sg13_lv_nmos w=0.3u l=0.13u
XMNB Y B n2 VSS sg13_lv_nmos w=0.3u l=0.13u
XMNC n2 C VSS VSS sg13_lv_nmos w=0.3u l=0.13u
.ends dl_oai21

* 2:1 transmission-gate mux, Y = S ? I1 : I0
.subckt dl_mux2 I0 I1 S SB Y VDD VSS
XMN0 I0 SB Y VSS sg13_lv_nmos w=0.3u l=0.13u
XMP0 I0 S Y VDD sg13_lv_pmos w=0.3u l=0.13u
XMN1 I1 S Y VSS sg13_lv_nmos w=0.3u l=0.13u
XMP1 I1 SB Y VDD sg13_lv_pmos w=0.3u l=0.13u
.ends dl_mux2

* One tap: a starved falling edge, then a NOR that also clears the stage at
* precharge (PCH high) and holds it low when the thermometer disables it (ENB high).
.subckt dl_stage IN ENB PCH VBN OUT VDD VSS
XMP N1 IN VDD VDD sg13_lv_pmos w=0.3u l=0.13u $ not starved, so the stage clears at full speed
XMN N1 IN NS VSS sg13_lv_nmos w=0.3u l=0.13u $ wider than the starving device, so the mirror sets the current
* Starving device, a copy of the bias mirror's NMOS diode (one read-stack current).
XMS NS VBN VSS VSS sg13_lv_nmos w=0.3u l=0.26u $ equal to XMND; tap 0.19 ns at tt 1.2 V, 0.72 ns at ss 0.9 V -40 C
XOUT N1 ENB PCH OUT VDD VSS dl_nor3
.ends dl_stage

* tracking bias
* The reference branch is a copy of the cell's read stack (RA on RD, gates at
* BIAS_EN), under one PMOS diode, so the starving current follows the read current.
XBEN BIAS_EN BIAS_ENB VDD VSS dl_inv wn=0.3u wp=0.6u
XMPD VBP VBP VDD VDD sg13_lv_pmos w=1.2u l=0.26u $ wide, so VSG stays near Vt and leaves the stack most of the supply
XMRA VBP BIAS_EN NREF VSS sg13_lv_nmos w=0.2u l=0.13u $ copy of the cell's RA
XMRD NREF BIAS_EN VSS VSS sg13_lv_nmos w=0.2u l=0.13u $ copy of the cell's RD
* Mirror into the NMOS diode that sets VBN, one gate-source drop per branch.
XMPM VBN VBP VDD VDD sg13_lv_pmos w=1.2u l=0.26u $ 1:1 with XMPD
XMND VBN VBN VSS VSS sg13_lv_nmos w=0.3u l=0.26u $ L 0.26 um for output resistance in the 16 starving copies
* Off in standby: VBP to VDD, VBN to ground, no current in either branch.
XMPOFF VBP BIAS_EN VDD VDD sg13_lv_pmos w=0.3u l=0.13u $ only has to hold the node in standby
XMNOFF VBN BIAS_ENB VSS VSS sg13_lv_nmos w=0.3u l=0.13u $ only has to hold the node in standby

* precharge clear
XPCH PCH_B PCH VDD VSS dl_inv wn=0.6u wp=1.2u $ 16 NOR3 inputs and the latch reset

* code inverters
XC0B CODE0 C0B VDD VSS dl_inv
XC1B CODE1 C1B VDD VSS dl_inv
XC2B CODE2 C2B VDD VSS dl_inv
XC3B CODE3 C3B VDD VSS dl_inv

* thermometer enables, ENk = (CODE >= k), active low
XEN4B CODE3 CODE2 EN4B VDD VSS dl_nor2
XEN12B CODE3 CODE2 EN12B VDD VSS dl_nand2
XEN2B CODE3 CODE2 CODE1 EN2B VDD VSS dl_nor3
XEN6B CODE2 CODE1 CODE3 EN6B VDD VSS dl_aoi21
XEN10B CODE2 CODE1 CODE3 EN10B VDD VSS dl_oai21
XEN14B CODE3 CODE2 CODE1 EN14B VDD VSS dl_nand3
XEN2 EN2B EN2 VDD VSS dl_inv
XEN4 EN4B EN4 VDD VSS dl_inv
XEN6 EN6B EN6 VDD VSS dl_inv
XEN10 EN10B EN10 VDD VSS dl_inv
XEN12 EN12B EN12 VDD VSS dl_inv
XEN14 EN14B EN14 VDD VSS dl_inv
* odd taps: CODE >= 2m+1 when CODE >= 2m+2, or CODE >= 2m with CODE0 set
XEN1B EN2 CODE0 EN1B VDD VSS dl_nor2
XEN3B EN2 CODE0 EN4 EN3B VDD VSS dl_aoi21
XEN5B EN4 CODE0 EN6 EN5B VDD VSS dl_aoi21
XEN7B EN6 CODE0 CODE3 EN7B VDD VSS dl_aoi21
XEN9B CODE3 CODE0 EN10 EN9B VDD VSS dl_aoi21
XEN11B EN10 CODE0 EN12 EN11B VDD VSS dl_aoi21
XEN13B EN12 CODE0 EN14 EN13B VDD VSS dl_aoi21
XEN15B EN14 CODE0 EN15B VDD VSS dl_nand2

* stages
XS0 IN VSS PCH VBN T0 VDD VSS dl_stage
XS1 T0 EN1B PCH VBN T1 VDD VSS dl_stage
XS2 T1 EN2B PCH VBN T2 VDD VSS dl_stage
XS3 T2 EN3B PCH VBN T3 VDD VSS dl_stage
XS4 T3 EN4B PCH VBN T4 VDD VSS dl_stage
XS5 T4 EN5B PCH VBN T5 VDD VSS dl_stage
XS6 T5 EN6B PCH VBN T6 VDD VSS dl_stage
XS7 T6 EN7B PCH VBN T7 VDD VSS dl_stage
XS8 T7 C3B PCH VBN T8 VDD VSS dl_stage
XS9 T8 EN9B PCH VBN T9 VDD VSS dl_stage
XS10 T9 EN10B PCH VBN T10 VDD VSS dl_stage
XS11 T10 EN11B PCH VBN T11 VDD VSS dl_stage
XS12 T11 EN12B PCH VBN T12 VDD VSS dl_stage
XS13 T12 EN13B PCH VBN T13 VDD VSS dl_stage
XS14 T13 EN14B PCH VBN T14 VDD VSS dl_stage
XS15 T14 EN15B PCH VBN T15 VDD VSS dl_stage

* tap select tree
XM00 T0 T1 CODE0 C0B M00 VDD VSS dl_mux2
XM01 T2 T3 CODE0 C0B M01 VDD VSS dl_mux2
XM02 T4 T5 CODE0 C0B M02 VDD VSS dl_mux2
XM03 T6 T7 CODE0 C0B M03 VDD VSS dl_mux2
XM04 T8 T9 CODE0 C0B M04 VDD VSS dl_mux2
XM05 T10 T11 CODE0 C0B M05 VDD VSS dl_mux2
XM06 T12 T13 CODE0 C0B M06 VDD VSS dl_mux2
XM07 T14 T15 CODE0 C0B M07 VDD VSS dl_mux2
XM10 M00 M01 CODE1 C1B M10 VDD VSS dl_mux2
XM11 M02 M03 CODE1 C1B M11 VDD VSS dl_mux2
XM12 M04 M05 CODE1 C1B M12 VDD VSS dl_mux2
XM13 M06 M07 CODE1 C1B M13 VDD VSS dl_mux2
XM20 M10 M11 CODE2 C2B M20 VDD VSS dl_mux2
XM21 M12 M13 CODE2 C2B M21 VDD VSS dl_mux2
XM30 M20 M21 CODE3 C3B TAP VDD VSS dl_mux2

* estimated wires of the tap tree
* About 5 um of Metal1 between neighbouring taps' muxes, doubling at each level.
CM00 M00 VSS 1f
CM01 M01 VSS 1f
CM02 M02 VSS 1f
CM03 M03 VSS 1f
CM04 M04 VSS 1f
CM05 M05 VSS 1f
CM06 M06 VSS 1f
CM07 M07 VSS 1f
CM10 M10 VSS 2f
CM11 M11 VSS 2f
CM12 M12 VSS 2f
CM13 M13 VSS 2f
CM20 M20 VSS 3f
CM21 M21 VSS 3f
CTAP TAP VSS 1f

* strobe latch
* Set by the selected tap, reset only by precharge, so STROBE stays high once it has
* risen even though it closes the wordline enable and so removes its own launch edge.
XTAPB TAP TAPB VDD VSS dl_inv
XSET TAPB SET VDD VSS dl_inv wn=0.6u wp=1.2u $ sets the latch against its feedback NOR
XLQ PCH LQB LQ VDD VSS dl_nor2
XLQB SET LQ LQB VDD VSS dl_nor2 wn=0.6u wp=1.2u $ drives the strobe inverter, fanout about 4

* estimated wires of the latch, a few um each
CTAPB TAPB VSS 0.5f
CSET SET VSS 0.5f
CLQ LQ VSS 0.5f
CLQB LQB VSS 1f

* strobe driver
* STROBE loads 17 flop clocks, the WLEN and read-strobe gates and wire, about 50 fF.
XSTB LQB STROBE VDD VSS dl_inv wn=1.5u wp=3.0u $ about 50 fF, fanout about 10 from the latch's 0.6 um NOR
.ends delay_line
