* rbl_sense

.subckt rbl_sense RBL PCH_B STROBE SO Q VDD VSS

* precharge RBL in phase A
* 0.6u: RBL from 0 V back to 0.95 VDD in 0.99 ns at ss 0.9 V -40 C with 20 fF and 16 cells (read sweep), inside 5 ns
XPCH RBL PCH_B VDD VDD sg13_lv_pmos w=0.6u l=0.13u

* keep RBL high while SO is low
* 3 x 0.15u/2u in series: 365 nA at ss 0.9 V -40 C and 860 nA at ff 1.32 V 85 C with RBL at 0.65 VDD and SO low (keeper sweep), inside 0.5 uA and above 45 nA
XKP1 kp1 SO VDD VDD sg13_lv_pmos w=0.15u l=2u
XKP2 kp2 SO kp1 VDD sg13_lv_pmos w=0.15u l=2u
XKP3 RBL SO kp2 VDD sg13_lv_pmos w=0.15u l=2u

* sense RBL with a high trip
* 2u over three stacked 0.15u NMOS: trip 0.615 VDD at tt, 0.566 ss, 0.667 ff, 0.611 sf, 0.574 fs (trip sweep). A wider PMOS gains little and loads RBL.
XSP SO RBL VDD VDD sg13_lv_pmos w=2u l=0.13u
XSN1 SO RBL sn1 VSS sg13_lv_nmos w=0.15u l=0.13u
XSN2 sn1 RBL sn2 VSS sg13_lv_nmos w=0.15u l=0.13u
XSN3 sn2 RBL VSS VSS sg13_lv_nmos w=0.15u l=0.13u

* buffer the strobe
* 0.15u/0.26u: Wp/Wn from the on-current ratio at tt 1.2 V (tables)
XCP1 clkb STROBE VDD VDD sg13_lv_pmos w=0.26u l=0.13u
XCN1 clkb STROBE VSS VSS sg13_lv_nmos w=0.15u l=0.13u
XCP2 clk clkb VDD VDD sg13_lv_pmos w=0.26u l=0.13u
XCN2 clk clkb VSS VSS sg13_lv_nmos w=0.15u l=0.13u

* track SO while STROBE is low
* 0.15u/0.26u throughout the flop: setup 159 ps at ss 0.9 V -40 C, SO at 50 % to STROBE at 50 % (setup sweep)
XMTN SO clkb m1 VSS sg13_lv_nmos w=0.15u l=0.13u
XMTP SO clk m1 VDD sg13_lv_pmos w=0.26u l=0.13u
XMIP m2 m1 VDD VDD sg13_lv_pmos w=0.26u l=0.13u
XMIN m2 m1 VSS VSS sg13_lv_nmos w=0.15u l=0.13u
XMFP mf m2 VDD VDD sg13_lv_pmos w=0.26u l=0.13u
XMFN mf m2 VSS VSS sg13_lv_nmos w=0.15u l=0.13u
XMHN mf clk m1 VSS sg13_lv_nmos w=0.15u l=0.13u
XMHP mf clkb m1 VDD sg13_lv_pmos w=0.26u l=0.13u

* pass the master to the slave while STROBE is high
XSTN m2 clk s1 VSS sg13_lv_nmos w=0.15u l=0.13u
XSTP m2 clkb s1 VDD sg13_lv_pmos w=0.26u l=0.13u
XSIP s2 s1 VDD VDD sg13_lv_pmos w=0.26u l=0.13u
XSIN s2 s1 VSS VSS sg13_lv_nmos w=0.15u l=0.13u
XSFP sf s2 VDD VDD sg13_lv_pmos w=0.26u l=0.13u
XSFN sf s2 VSS VSS sg13_lv_nmos w=0.15u l=0.13u
XSHN sf clkb s1 VSS sg13_lv_nmos w=0.15u l=0.13u
XSHP sf clk s1 VDD sg13_lv_pmos w=0.26u l=0.13u

* estimated wires of the flop, a few um each
CCLKB clkb VSS 1f
CCLK clk VSS 1f
CM1 m1 VSS 0.5f
CM2 m2 VSS 0.5f
CMF mf VSS 0.5f
CS1 s1 VSS 0.5f
CS2 s2 VSS 0.5f
CSF sf VSS 0.5f

* drive Q
* 0.3u/0.52u: twice the minimum inverter for the 10 fF load on Q, STROBE to Q 590 ps at ss 0.9 V -40 C
XQP Q s1 VDD VDD sg13_lv_pmos w=0.52u l=0.13u
XQN Q s1 VSS VSS sg13_lv_nmos w=0.3u l=0.13u

.ends rbl_sense
