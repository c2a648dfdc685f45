bigstrobe array standby leakage per bit

* cell supply, bitlines and read feet at VDD on sources of their own, wordlines low
vsupply supply 0 {vdd}
vwrite write_lines 0 {vdd}
vread read_lines 0 {vdd}
vfoot feet 0 {vdd}
vground vss_array 0 0
xarray
+ 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ write_lines write_lines write_lines write_lines write_lines write_lines write_lines write_lines write_lines write_lines write_lines write_lines write_lines write_lines write_lines write_lines
+ write_lines write_lines write_lines write_lines write_lines write_lines write_lines write_lines write_lines write_lines write_lines write_lines write_lines write_lines write_lines write_lines
+ read_lines read_lines read_lines read_lines read_lines read_lines read_lines read_lines read_lines read_lines read_lines read_lines read_lines read_lines read_lines read_lines
+ feet feet feet feet feet feet feet feet feet feet feet feet feet feet feet feet
+ supply vss_array
+ array16x16

* stored value, 0 in the first run and 1 in the second
.param data=0
.param vq={data*vdd} vqb={vdd-data*vdd}

* start every cell in its state
* The schematic's names are used, and signoff maps them onto the extracted nets. An .ic on a
* missing node is dropped with a warning only, so the state is checked below.
.ic v(xarray.x_r0_c0.q)={vq} v(xarray.x_r0_c0.qb)={vqb} v(xarray.x_r0_c1.q)={vq} v(xarray.x_r0_c1.qb)={vqb} v(xarray.x_r0_c2.q)={vq} v(xarray.x_r0_c2.qb)={vqb} v(xarray.x_r0_c3.q)={vq} v(xarray.x_r0_c3.qb)={vqb} v(xarray.x_r0_c4.q)={vq} v(xarray.x_r0_c4.qb)={vqb} v(xarray.x_r0_c5.q)={vq} v(xarray.x_r0_c5.qb)={vqb} v(xarray.x_r0_c6.q)={vq} v(xarray.x_r0_c6.qb)={vqb} v(xarray.x_r0_c7.q)={vq} v(xarray.x_r0_c7.qb)={vqb} v(xarray.x_r0_c8.q)={vq} v(xarray.x_r0_c8.qb)={vqb} v(xarray.x_r0_c9.q)={vq} v(xarray.x_r0_c9.qb)={vqb} v(xarray.x_r0_c10.q)={vq} v(xarray.x_r0_c10.qb)={vqb} v(xarray.x_r0_c11.q)={vq} v(xarray.x_r0_c11.qb)={vqb} v(xarray.x_r0_c12.q)={vq} v(xarray.x_r0_c12.qb)={vqb} v(xarray.x_r0_c13.q)={vq} v(xarray.x_r0_c13.qb)={vqb} v(xarray.x_r0_c14.q)={vq} v(xarray.x_r0_c14.qb)={vqb} v(xarray.x_r0_c15.q)={vq} v(xarray.x_r0_c15.qb)={vqb}
.ic v(xarray.x_r1_c0.q)={vq} v(xarray.x_r1_c0.qb)={vqb} v(xarray.x_r1_c1.q)={vq} v(xarray.x_r1_c1.qb)={vqb} v(xarray.x_r1_c2.q)={vq} v(xarray.x_r1_c2.qb)={vqb} v(xarray.x_r1_c3.q)={vq} v(xarray.x_r1_c3.qb)={vqb} v(xarray.x_r1_c4.q)={vq} v(xarray.x_r1_c4.qb)={vqb} v(xarray.x_r1_c5.q)={vq} v(xarray.x_r1_c5.qb)={vqb} v(xarray.x_r1_c6.q)={vq} v(xarray.x_r1_c6.qb)={vqb} v(xarray.x_r1_c7.q)={vq} v(xarray.x_r1_c7.qb)={vqb} v(xarray.x_r1_c8.q)={vq} v(xarray.x_r1_c8.qb)={vqb} v(xarray.x_r1_c9.q)={vq} v(xarray.x_r1_c9.qb)={vqb} v(xarray.x_r1_c10.q)={vq} v(xarray.x_r1_c10.qb)={vqb} v(xarray.x_r1_c11.q)={vq} v(xarray.x_r1_c11.qb)={vqb} v(xarray.x_r1_c12.q)={vq} v(xarray.x_r1_c12.qb)={vqb} v(xarray.x_r1_c13.q)={vq} v(xarray.x_r1_c13.qb)={vqb} v(xarray.x_r1_c14.q)={vq} v(xarray.x_r1_c14.qb)={vqb} v(xarray.x_r1_c15.q)={vq} v(xarray.x_r1_c15.qb)={vqb}
.ic v(xarray.x_r2_c0.q)={vq} v(xarray.x_r2_c0.qb)={vqb} v(xarray.x_r2_c1.q)={vq} v(xarray.x_r2_c1.qb)={vqb} v(xarray.x_r2_c2.q)={vq} v(xarray.x_r2_c2.qb)={vqb} v(xarray.x_r2_c3.q)={vq} v(xarray.x_r2_c3.qb)={vqb} v(xarray.x_r2_c4.q)={vq} v(xarray.x_r2_c4.qb)={vqb} v(xarray.x_r2_c5.q)={vq} v(xarray.x_r2_c5.qb)={vqb} v(xarray.x_r2_c6.q)={vq} v(xarray.x_r2_c6.qb)={vqb} v(xarray.x_r2_c7.q)={vq} v(xarray.x_r2_c7.qb)={vqb} v(xarray.x_r2_c8.q)={vq} v(xarray.x_r2_c8.qb)={vqb} v(xarray.x_r2_c9.q)={vq} v(xarray.x_r2_c9.qb)={vqb} v(xarray.x_r2_c10.q)={vq} v(xarray.x_r2_c10.qb)={vqb} v(xarray.x_r2_c11.q)={vq} v(xarray.x_r2_c11.qb)={vqb} v(xarray.x_r2_c12.q)={vq} v(xarray.x_r2_c12.qb)={vqb} v(xarray.x_r2_c13.q)={vq} v(xarray.x_r2_c13.qb)={vqb} v(xarray.x_r2_c14.q)={vq} v(xarray.x_r2_c14.qb)={vqb} v(xarray.x_r2_c15.q)={vq} v(xarray.x_r2_c15.qb)={vqb}
.ic v(xarray.x_r3_c0.q)={vq} v(xarray.x_r3_c0.qb)={vqb} v(xarray.x_r3_c1.q)={vq} v(xarray.x_r3_c1.qb)={vqb} v(xarray.x_r3_c2.q)={vq} v(xarray.x_r3_c2.qb)={vqb} v(xarray.x_r3_c3.q)={vq} v(xarray.x_r3_c3.qb)={vqb} v(xarray.x_r3_c4.q)={vq} v(xarray.x_r3_c4.qb)={vqb} v(xarray.x_r3_c5.q)={vq} v(xarray.x_r3_c5.qb)={vqb} v(xarray.x_r3_c6.q)={vq} v(xarray.x_r3_c6.qb)={vqb} v(xarray.x_r3_c7.q)={vq} v(xarray.x_r3_c7.qb)={vqb} v(xarray.x_r3_c8.q)={vq} v(xarray.x_r3_c8.qb)={vqb} v(xarray.x_r3_c9.q)={vq} v(xarray.x_r3_c9.qb)={vqb} v(xarray.x_r3_c10.q)={vq} v(xarray.x_r3_c10.qb)={vqb} v(xarray.x_r3_c11.q)={vq} v(xarray.x_r3_c11.qb)={vqb} v(xarray.x_r3_c12.q)={vq} v(xarray.x_r3_c12.qb)={vqb} v(xarray.x_r3_c13.q)={vq} v(xarray.x_r3_c13.qb)={vqb} v(xarray.x_r3_c14.q)={vq} v(xarray.x_r3_c14.qb)={vqb} v(xarray.x_r3_c15.q)={vq} v(xarray.x_r3_c15.qb)={vqb}
.ic v(xarray.x_r4_c0.q)={vq} v(xarray.x_r4_c0.qb)={vqb} v(xarray.x_r4_c1.q)={vq} v(xarray.x_r4_c1.qb)={vqb} v(xarray.x_r4_c2.q)={vq} v(xarray.x_r4_c2.qb)={vqb} v(xarray.x_r4_c3.q)={vq} v(xarray.x_r4_c3.qb)={vqb} v(xarray.x_r4_c4.q)={vq} v(xarray.x_r4_c4.qb)={vqb} v(xarray.x_r4_c5.q)={vq} v(xarray.x_r4_c5.qb)={vqb} v(xarray.x_r4_c6.q)={vq} v(xarray.x_r4_c6.qb)={vqb} v(xarray.x_r4_c7.q)={vq} v(xarray.x_r4_c7.qb)={vqb} v(xarray.x_r4_c8.q)={vq} v(xarray.x_r4_c8.qb)={vqb} v(xarray.x_r4_c9.q)={vq} v(xarray.x_r4_c9.qb)={vqb} v(xarray.x_r4_c10.q)={vq} v(xarray.x_r4_c10.qb)={vqb} v(xarray.x_r4_c11.q)={vq} v(xarray.x_r4_c11.qb)={vqb} v(xarray.x_r4_c12.q)={vq} v(xarray.x_r4_c12.qb)={vqb} v(xarray.x_r4_c13.q)={vq} v(xarray.x_r4_c13.qb)={vqb} v(xarray.x_r4_c14.q)={vq} v(xarray.x_r4_c14.qb)={vqb} v(xarray.x_r4_c15.q)={vq} v(xarray.x_r4_c15.qb)={vqb}
.ic v(xarray.x_r5_c0.q)={vq} v(xarray.x_r5_c0.qb)={vqb} v(xarray.x_r5_c1.q)={vq} v(xarray.x_r5_c1.qb)={vqb} v(xarray.x_r5_c2.q)={vq} v(xarray.x_r5_c2.qb)={vqb} v(xarray.x_r5_c3.q)={vq} v(xarray.x_r5_c3.qb)={vqb} v(xarray.x_r5_c4.q)={vq} v(xarray.x_r5_c4.qb)={vqb} v(xarray.x_r5_c5.q)={vq} v(xarray.x_r5_c5.qb)={vqb} v(xarray.x_r5_c6.q)={vq} v(xarray.x_r5_c6.qb)={vqb} v(xarray.x_r5_c7.q)={vq} v(xarray.x_r5_c7.qb)={vqb} v(xarray.x_r5_c8.q)={vq} v(xarray.x_r5_c8.qb)={vqb} v(xarray.x_r5_c9.q)={vq} v(xarray.x_r5_c9.qb)={vqb} v(xarray.x_r5_c10.q)={vq} v(xarray.x_r5_c10.qb)={vqb} v(xarray.x_r5_c11.q)={vq} v(xarray.x_r5_c11.qb)={vqb} v(xarray.x_r5_c12.q)={vq} v(xarray.x_r5_c12.qb)={vqb} v(xarray.x_r5_c13.q)={vq} v(xarray.x_r5_c13.qb)={vqb} v(xarray.x_r5_c14.q)={vq} v(xarray.x_r5_c14.qb)={vqb} v(xarray.x_r5_c15.q)={vq} v(xarray.x_r5_c15.qb)={vqb}
.ic v(xarray.x_r6_c0.q)={vq} v(xarray.x_r6_c0.qb)={vqb} v(xarray.x_r6_c1.q)={vq} v(xarray.x_r6_c1.qb)={vqb} v(xarray.x_r6_c2.q)={vq} v(xarray.x_r6_c2.qb)={vqb} v(xarray.x_r6_c3.q)={vq} v(xarray.x_r6_c3.qb)={vqb} v(xarray.x_r6_c4.q)={vq} v(xarray.x_r6_c4.qb)={vqb} v(xarray.x_r6_c5.q)={vq} v(xarray.x_r6_c5.qb)={vqb} v(xarray.x_r6_c6.q)={vq} v(xarray.x_r6_c6.qb)={vqb} v(xarray.x_r6_c7.q)={vq} v(xarray.x_r6_c7.qb)={vqb} v(xarray.x_r6_c8.q)={vq} v(xarray.x_r6_c8.qb)={vqb} v(xarray.x_r6_c9.q)={vq} v(xarray.x_r6_c9.qb)={vqb} v(xarray.x_r6_c10.q)={vq} v(xarray.x_r6_c10.qb)={vqb} v(xarray.x_r6_c11.q)={vq} v(xarray.x_r6_c11.qb)={vqb} v(xarray.x_r6_c12.q)={vq} v(xarray.x_r6_c12.qb)={vqb} v(xarray.x_r6_c13.q)={vq} v(xarray.x_r6_c13.qb)={vqb} v(xarray.x_r6_c14.q)={vq} v(xarray.x_r6_c14.qb)={vqb} v(xarray.x_r6_c15.q)={vq} v(xarray.x_r6_c15.qb)={vqb}
.ic v(xarray.x_r7_c0.q)={vq} v(xarray.x_r7_c0.qb)={vqb} v(xarray.x_r7_c1.q)={vq} v(xarray.x_r7_c1.qb)={vqb} v(xarray.x_r7_c2.q)={vq} v(xarray.x_r7_c2.qb)={vqb} v(xarray.x_r7_c3.q)={vq} v(xarray.x_r7_c3.qb)={vqb} v(xarray.x_r7_c4.q)={vq} v(xarray.x_r7_c4.qb)={vqb} v(xarray.x_r7_c5.q)={vq} v(xarray.x_r7_c5.qb)={vqb} v(xarray.x_r7_c6.q)={vq} v(xarray.x_r7_c6.qb)={vqb} v(xarray.x_r7_c7.q)={vq} v(xarray.x_r7_c7.qb)={vqb} v(xarray.x_r7_c8.q)={vq} v(xarray.x_r7_c8.qb)={vqb} v(xarray.x_r7_c9.q)={vq} v(xarray.x_r7_c9.qb)={vqb} v(xarray.x_r7_c10.q)={vq} v(xarray.x_r7_c10.qb)={vqb} v(xarray.x_r7_c11.q)={vq} v(xarray.x_r7_c11.qb)={vqb} v(xarray.x_r7_c12.q)={vq} v(xarray.x_r7_c12.qb)={vqb} v(xarray.x_r7_c13.q)={vq} v(xarray.x_r7_c13.qb)={vqb} v(xarray.x_r7_c14.q)={vq} v(xarray.x_r7_c14.qb)={vqb} v(xarray.x_r7_c15.q)={vq} v(xarray.x_r7_c15.qb)={vqb}
.ic v(xarray.x_r8_c0.q)={vq} v(xarray.x_r8_c0.qb)={vqb} v(xarray.x_r8_c1.q)={vq} v(xarray.x_r8_c1.qb)={vqb} v(xarray.x_r8_c2.q)={vq} v(xarray.x_r8_c2.qb)={vqb} v(xarray.x_r8_c3.q)={vq} v(xarray.x_r8_c3.qb)={vqb} v(xarray.x_r8_c4.q)={vq} v(xarray.x_r8_c4.qb)={vqb} v(xarray.x_r8_c5.q)={vq} v(xarray.x_r8_c5.qb)={vqb} v(xarray.x_r8_c6.q)={vq} v(xarray.x_r8_c6.qb)={vqb} v(xarray.x_r8_c7.q)={vq} v(xarray.x_r8_c7.qb)={vqb} v(xarray.x_r8_c8.q)={vq} v(xarray.x_r8_c8.qb)={vqb} v(xarray.x_r8_c9.q)={vq} v(xarray.x_r8_c9.qb)={vqb} v(xarray.x_r8_c10.q)={vq} v(xarray.x_r8_c10.qb)={vqb} v(xarray.x_r8_c11.q)={vq} v(xarray.x_r8_c11.qb)={vqb} v(xarray.x_r8_c12.q)={vq} v(xarray.x_r8_c12.qb)={vqb} v(xarray.x_r8_c13.q)={vq} v(xarray.x_r8_c13.qb)={vqb} v(xarray.x_r8_c14.q)={vq} v(xarray.x_r8_c14.qb)={vqb} v(xarray.x_r8_c15.q)={vq} v(xarray.x_r8_c15.qb)={vqb}
.ic v(xarray.x_r9_c0.q)={vq} v(xarray.x_r9_c0.qb)={vqb} v(xarray.x_r9_c1.q)={vq} v(xarray.x_r9_c1.qb)={vqb} v(xarray.x_r9_c2.q)={vq} v(xarray.x_r9_c2.qb)={vqb} v(xarray.x_r9_c3.q)={vq} v(xarray.x_r9_c3.qb)={vqb} v(xarray.x_r9_c4.q)={vq} v(xarray.x_r9_c4.qb)={vqb} v(xarray.x_r9_c5.q)={vq} v(xarray.x_r9_c5.qb)={vqb} v(xarray.x_r9_c6.q)={vq} v(xarray.x_r9_c6.qb)={vqb} v(xarray.x_r9_c7.q)={vq} v(xarray.x_r9_c7.qb)={vqb} v(xarray.x_r9_c8.q)={vq} v(xarray.x_r9_c8.qb)={vqb} v(xarray.x_r9_c9.q)={vq} v(xarray.x_r9_c9.qb)={vqb} v(xarray.x_r9_c10.q)={vq} v(xarray.x_r9_c10.qb)={vqb} v(xarray.x_r9_c11.q)={vq} v(xarray.x_r9_c11.qb)={vqb} v(xarray.x_r9_c12.q)={vq} v(xarray.x_r9_c12.qb)={vqb} v(xarray.x_r9_c13.q)={vq} v(xarray.x_r9_c13.qb)={vqb} v(xarray.x_r9_c14.q)={vq} v(xarray.x_r9_c14.qb)={vqb} v(xarray.x_r9_c15.q)={vq} v(xarray.x_r9_c15.qb)={vqb}
.ic v(xarray.x_r10_c0.q)={vq} v(xarray.x_r10_c0.qb)={vqb} v(xarray.x_r10_c1.q)={vq} v(xarray.x_r10_c1.qb)={vqb} v(xarray.x_r10_c2.q)={vq} v(xarray.x_r10_c2.qb)={vqb} v(xarray.x_r10_c3.q)={vq} v(xarray.x_r10_c3.qb)={vqb} v(xarray.x_r10_c4.q)={vq} v(xarray.x_r10_c4.qb)={vqb} v(xarray.x_r10_c5.q)={vq} v(xarray.x_r10_c5.qb)={vqb} v(xarray.x_r10_c6.q)={vq} v(xarray.x_r10_c6.qb)={vqb} v(xarray.x_r10_c7.q)={vq} v(xarray.x_r10_c7.qb)={vqb} v(xarray.x_r10_c8.q)={vq} v(xarray.x_r10_c8.qb)={vqb} v(xarray.x_r10_c9.q)={vq} v(xarray.x_r10_c9.qb)={vqb} v(xarray.x_r10_c10.q)={vq} v(xarray.x_r10_c10.qb)={vqb} v(xarray.x_r10_c11.q)={vq} v(xarray.x_r10_c11.qb)={vqb} v(xarray.x_r10_c12.q)={vq} v(xarray.x_r10_c12.qb)={vqb} v(xarray.x_r10_c13.q)={vq} v(xarray.x_r10_c13.qb)={vqb} v(xarray.x_r10_c14.q)={vq} v(xarray.x_r10_c14.qb)={vqb} v(xarray.x_r10_c15.q)={vq} v(xarray.x_r10_c15.qb)={vqb}
.ic v(xarray.x_r11_c0.q)={vq} v(xarray.x_r11_c0.qb)={vqb} v(xarray.x_r11_c1.q)={vq} v(xarray.x_r11_c1.qb)={vqb} v(xarray.x_r11_c2.q)={vq} v(xarray.x_r11_c2.qb)={vqb} v(xarray.x_r11_c3.q)={vq} v(xarray.x_r11_c3.qb)={vqb} v(xarray.x_r11_c4.q)={vq} v(xarray.x_r11_c4.qb)={vqb} v(xarray.x_r11_c5.q)={vq} v(xarray.x_r11_c5.qb)={vqb} v(xarray.x_r11_c6.q)={vq} v(xarray.x_r11_c6.qb)={vqb} v(xarray.x_r11_c7.q)={vq} v(xarray.x_r11_c7.qb)={vqb} v(xarray.x_r11_c8.q)={vq} v(xarray.x_r11_c8.qb)={vqb} v(xarray.x_r11_c9.q)={vq} v(xarray.x_r11_c9.qb)={vqb} v(xarray.x_r11_c10.q)={vq} v(xarray.x_r11_c10.qb)={vqb} v(xarray.x_r11_c11.q)={vq} v(xarray.x_r11_c11.qb)={vqb} v(xarray.x_r11_c12.q)={vq} v(xarray.x_r11_c12.qb)={vqb} v(xarray.x_r11_c13.q)={vq} v(xarray.x_r11_c13.qb)={vqb} v(xarray.x_r11_c14.q)={vq} v(xarray.x_r11_c14.qb)={vqb} v(xarray.x_r11_c15.q)={vq} v(xarray.x_r11_c15.qb)={vqb}
.ic v(xarray.x_r12_c0.q)={vq} v(xarray.x_r12_c0.qb)={vqb} v(xarray.x_r12_c1.q)={vq} v(xarray.x_r12_c1.qb)={vqb} v(xarray.x_r12_c2.q)={vq} v(xarray.x_r12_c2.qb)={vqb} v(xarray.x_r12_c3.q)={vq} v(xarray.x_r12_c3.qb)={vqb} v(xarray.x_r12_c4.q)={vq} v(xarray.x_r12_c4.qb)={vqb} v(xarray.x_r12_c5.q)={vq} v(xarray.x_r12_c5.qb)={vqb} v(xarray.x_r12_c6.q)={vq} v(xarray.x_r12_c6.qb)={vqb} v(xarray.x_r12_c7.q)={vq} v(xarray.x_r12_c7.qb)={vqb} v(xarray.x_r12_c8.q)={vq} v(xarray.x_r12_c8.qb)={vqb} v(xarray.x_r12_c9.q)={vq} v(xarray.x_r12_c9.qb)={vqb} v(xarray.x_r12_c10.q)={vq} v(xarray.x_r12_c10.qb)={vqb} v(xarray.x_r12_c11.q)={vq} v(xarray.x_r12_c11.qb)={vqb} v(xarray.x_r12_c12.q)={vq} v(xarray.x_r12_c12.qb)={vqb} v(xarray.x_r12_c13.q)={vq} v(xarray.x_r12_c13.qb)={vqb} v(xarray.x_r12_c14.q)={vq} v(xarray.x_r12_c14.qb)={vqb} v(xarray.x_r12_c15.q)={vq} v(xarray.x_r12_c15.qb)={vqb}
.ic v(xarray.x_r13_c0.q)={vq} v(xarray.x_r13_c0.qb)={vqb} v(xarray.x_r13_c1.q)={vq} v(xarray.x_r13_c1.qb)={vqb} v(xarray.x_r13_c2.q)={vq} v(xarray.x_r13_c2.qb)={vqb} v(xarray.x_r13_c3.q)={vq} v(xarray.x_r13_c3.qb)={vqb} v(xarray.x_r13_c4.q)={vq} v(xarray.x_r13_c4.qb)={vqb} v(xarray.x_r13_c5.q)={vq} v(xarray.x_r13_c5.qb)={vqb} v(xarray.x_r13_c6.q)={vq} v(xarray.x_r13_c6.qb)={vqb} v(xarray.x_r13_c7.q)={vq} v(xarray.x_r13_c7.qb)={vqb} v(xarray.x_r13_c8.q)={vq} v(xarray.x_r13_c8.qb)={vqb} v(xarray.x_r13_c9.q)={vq} v(xarray.x_r13_c9.qb)={vqb} v(xarray.x_r13_c10.q)={vq} v(xarray.x_r13_c10.qb)={vqb} v(xarray.x_r13_c11.q)={vq} v(xarray.x_r13_c11.qb)={vqb} v(xarray.x_r13_c12.q)={vq} v(xarray.x_r13_c12.qb)={vqb} v(xarray.x_r13_c13.q)={vq} v(xarray.x_r13_c13.qb)={vqb} v(xarray.x_r13_c14.q)={vq} v(xarray.x_r13_c14.qb)={vqb} v(xarray.x_r13_c15.q)={vq} v(xarray.x_r13_c15.qb)={vqb}
.ic v(xarray.x_r14_c0.q)={vq} v(xarray.x_r14_c0.qb)={vqb} v(xarray.x_r14_c1.q)={vq} v(xarray.x_r14_c1.qb)={vqb} v(xarray.x_r14_c2.q)={vq} v(xarray.x_r14_c2.qb)={vqb} v(xarray.x_r14_c3.q)={vq} v(xarray.x_r14_c3.qb)={vqb} v(xarray.x_r14_c4.q)={vq} v(xarray.x_r14_c4.qb)={vqb} v(xarray.x_r14_c5.q)={vq} v(xarray.x_r14_c5.qb)={vqb} v(xarray.x_r14_c6.q)={vq} v(xarray.x_r14_c6.qb)={vqb} v(xarray.x_r14_c7.q)={vq} v(xarray.x_r14_c7.qb)={vqb} v(xarray.x_r14_c8.q)={vq} v(xarray.x_r14_c8.qb)={vqb} v(xarray.x_r14_c9.q)={vq} v(xarray.x_r14_c9.qb)={vqb} v(xarray.x_r14_c10.q)={vq} v(xarray.x_r14_c10.qb)={vqb} v(xarray.x_r14_c11.q)={vq} v(xarray.x_r14_c11.qb)={vqb} v(xarray.x_r14_c12.q)={vq} v(xarray.x_r14_c12.qb)={vqb} v(xarray.x_r14_c13.q)={vq} v(xarray.x_r14_c13.qb)={vqb} v(xarray.x_r14_c14.q)={vq} v(xarray.x_r14_c14.qb)={vqb} v(xarray.x_r14_c15.q)={vq} v(xarray.x_r14_c15.qb)={vqb}
.ic v(xarray.x_r15_c0.q)={vq} v(xarray.x_r15_c0.qb)={vqb} v(xarray.x_r15_c1.q)={vq} v(xarray.x_r15_c1.qb)={vqb} v(xarray.x_r15_c2.q)={vq} v(xarray.x_r15_c2.qb)={vqb} v(xarray.x_r15_c3.q)={vq} v(xarray.x_r15_c3.qb)={vqb} v(xarray.x_r15_c4.q)={vq} v(xarray.x_r15_c4.qb)={vqb} v(xarray.x_r15_c5.q)={vq} v(xarray.x_r15_c5.qb)={vqb} v(xarray.x_r15_c6.q)={vq} v(xarray.x_r15_c6.qb)={vqb} v(xarray.x_r15_c7.q)={vq} v(xarray.x_r15_c7.qb)={vqb} v(xarray.x_r15_c8.q)={vq} v(xarray.x_r15_c8.qb)={vqb} v(xarray.x_r15_c9.q)={vq} v(xarray.x_r15_c9.qb)={vqb} v(xarray.x_r15_c10.q)={vq} v(xarray.x_r15_c10.qb)={vqb} v(xarray.x_r15_c11.q)={vq} v(xarray.x_r15_c11.qb)={vqb} v(xarray.x_r15_c12.q)={vq} v(xarray.x_r15_c12.qb)={vqb} v(xarray.x_r15_c13.q)={vq} v(xarray.x_r15_c13.qb)={vqb} v(xarray.x_r15_c14.q)={vq} v(xarray.x_r15_c14.qb)={vqb} v(xarray.x_r15_c15.q)={vq} v(xarray.x_r15_c15.qb)={vqb}

.control
* hold zeros, then ones
* The read stack's middle node floats while q is low and charges for about a microsecond,
* and its charging current reaches VSS, so the run is long and only its end is averaged.
tran 20n 2u uic
meas tran ground avg i(vground) from=1.6u to=2u
meas tran cells avg i(vsupply) from=1.6u to=2u
meas tran write avg i(vwrite) from=1.6u to=2u
meas tran read avg i(vread) from=1.6u to=2u
meas tran foot avg i(vfoot) from=1.6u to=2u
meas tran q_first find v(xarray.x_r0_c0.q) at=2u
meas tran q_middle find v(xarray.x_r7_c9.q) at=2u
meas tran q_last find v(xarray.x_r15_c15.q) at=2u
meas tran qb_middle find v(xarray.x_r7_c9.qb) at=2u
alterparam data=1
reset
tran 20n 2u uic
meas tran ground avg i(vground) from=1.6u to=2u
meas tran cells avg i(vsupply) from=1.6u to=2u
meas tran write avg i(vwrite) from=1.6u to=2u
meas tran read avg i(vread) from=1.6u to=2u
meas tran foot avg i(vfoot) from=1.6u to=2u
meas tran q_first find v(xarray.x_r0_c0.q) at=2u
meas tran q_middle find v(xarray.x_r7_c9.q) at=2u
meas tran q_last find v(xarray.x_r15_c15.q) at=2u
meas tran qb_middle find v(xarray.x_r7_c9.qb) at=2u
meas tran supply find v(supply) at=2u

* The array's VSS carries all current into the array: cell supply, bitline and foot leakage.
let high = 0.8 * supply
let low = 0.2 * supply
let held_zeros = tran1.q_first lt low and tran1.q_middle lt low and tran1.q_last lt low and tran1.qb_middle gt high
let held_ones = q_first gt high and q_middle gt high and q_last gt high and qb_middle lt low
if held_zeros and held_ones
  let per_bit_q0_na = tran1.ground / 256 * 1e9
  let per_bit_q1_na = ground / 256 * 1e9
  let per_bit_na = max(per_bit_q0_na, per_bit_q1_na)
  print per_bit_na per_bit_q0_na per_bit_q1_na

  * split the current by the path it enters on, reported only
  let cell_supply_q0_na = -tran1.cells / 256 * 1e9
  let write_lines_q0_na = -tran1.write / 256 * 1e9
  let read_lines_q0_na = -tran1.read / 256 * 1e9
  let feet_q0_na = -tran1.foot / 256 * 1e9
  let cell_supply_q1_na = -cells / 256 * 1e9
  let write_lines_q1_na = -write / 256 * 1e9
  let read_lines_q1_na = -read / 256 * 1e9
  let feet_q1_na = -foot / 256 * 1e9
  print cell_supply_q0_na write_lines_q0_na read_lines_q0_na feet_q0_na
  print cell_supply_q1_na write_lines_q1_na read_lines_q1_na feet_q1_na
else
  echo "array_leakage: the cells did not hold their data, q = $&tran1.q_first $&tran1.q_middle $&tran1.q_last then $&q_first $&q_middle $&q_last"
end
.endc

.end
