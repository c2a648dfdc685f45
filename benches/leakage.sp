bigstrobe standby leakage per bit

* supply the array apart from the sense and write blocks
vcell vdd_cell 0 {vdd}
vperi vdd_peri 0 {vdd}
vcellgnd vss_cell 0 0

* write zeros, precharge, then write ones and precharge again
vwen wen 0 pwl(0 0 2n 0 2.2n {vdd} 51n {vdd} 51.2n 0 100n 0 100.2n {vdd} 149n {vdd} 149.2n 0)
vwpch wpch_b 0 pwl(0 0 2n 0 2.2n {vdd} 51n {vdd} 51.2n 0 100n 0 100.2n {vdd} 149n {vdd} 149.2n 0)
vdata d 0 pwl(0 0 95n 0 95.2n {vdd})

* write one row at a time, because each write driver is sized to overpower a single row
vwwl0 wwl0 0 pwl(0 0 3n 0 3.2n {vdd} 5n {vdd} 5.2n 0 101n 0 101.2n {vdd} 103n {vdd} 103.2n 0)
vwwl1 wwl1 0 pwl(0 0 6n 0 6.2n {vdd} 8n {vdd} 8.2n 0 104n 0 104.2n {vdd} 106n {vdd} 106.2n 0)
vwwl2 wwl2 0 pwl(0 0 9n 0 9.2n {vdd} 11n {vdd} 11.2n 0 107n 0 107.2n {vdd} 109n {vdd} 109.2n 0)
vwwl3 wwl3 0 pwl(0 0 12n 0 12.2n {vdd} 14n {vdd} 14.2n 0 110n 0 110.2n {vdd} 112n {vdd} 112.2n 0)
vwwl4 wwl4 0 pwl(0 0 15n 0 15.2n {vdd} 17n {vdd} 17.2n 0 113n 0 113.2n {vdd} 115n {vdd} 115.2n 0)
vwwl5 wwl5 0 pwl(0 0 18n 0 18.2n {vdd} 20n {vdd} 20.2n 0 116n 0 116.2n {vdd} 118n {vdd} 118.2n 0)
vwwl6 wwl6 0 pwl(0 0 21n 0 21.2n {vdd} 23n {vdd} 23.2n 0 119n 0 119.2n {vdd} 121n {vdd} 121.2n 0)
vwwl7 wwl7 0 pwl(0 0 24n 0 24.2n {vdd} 26n {vdd} 26.2n 0 122n 0 122.2n {vdd} 124n {vdd} 124.2n 0)
vwwl8 wwl8 0 pwl(0 0 27n 0 27.2n {vdd} 29n {vdd} 29.2n 0 125n 0 125.2n {vdd} 127n {vdd} 127.2n 0)
vwwl9 wwl9 0 pwl(0 0 30n 0 30.2n {vdd} 32n {vdd} 32.2n 0 128n 0 128.2n {vdd} 130n {vdd} 130.2n 0)
vwwl10 wwl10 0 pwl(0 0 33n 0 33.2n {vdd} 35n {vdd} 35.2n 0 131n 0 131.2n {vdd} 133n {vdd} 133.2n 0)
vwwl11 wwl11 0 pwl(0 0 36n 0 36.2n {vdd} 38n {vdd} 38.2n 0 134n 0 134.2n {vdd} 136n {vdd} 136.2n 0)
vwwl12 wwl12 0 pwl(0 0 39n 0 39.2n {vdd} 41n {vdd} 41.2n 0 137n 0 137.2n {vdd} 139n {vdd} 139.2n 0)
vwwl13 wwl13 0 pwl(0 0 42n 0 42.2n {vdd} 44n {vdd} 44.2n 0 140n 0 140.2n {vdd} 142n {vdd} 142.2n 0)
vwwl14 wwl14 0 pwl(0 0 45n 0 45.2n {vdd} 47n {vdd} 47.2n 0 143n 0 143.2n {vdd} 145n {vdd} 145.2n 0)
vwwl15 wwl15 0 pwl(0 0 48n 0 48.2n {vdd} 50n {vdd} 50.2n 0 146n 0 146.2n {vdd} 148n {vdd} 148.2n 0)

* hold the read wordlines low
xarray
+ wwl0 wwl1 wwl2 wwl3 wwl4 wwl5 wwl6 wwl7 wwl8 wwl9 wwl10 wwl11 wwl12 wwl13 wwl14 wwl15
+ 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ wbl0 wbl1 wbl2 wbl3 wbl4 wbl5 wbl6 wbl7 wbl8 wbl9 wbl10 wbl11 wbl12 wbl13 wbl14 wbl15
+ wblb0 wblb1 wblb2 wblb3 wblb4 wblb5 wblb6 wblb7 wblb8 wblb9 wblb10 wblb11 wblb12 wblb13 wblb14 wblb15
+ rbl0 rbl1 rbl2 rbl3 rbl4 rbl5 rbl6 rbl7 rbl8 rbl9 rbl10 rbl11 rbl12 rbl13 rbl14 rbl15
+ foot0 foot1 foot2 foot3 foot4 foot5 foot6 foot7 foot8 foot9 foot10 foot11 foot12 foot13 foot14 foot15
+ vdd_cell vss_cell
+ array16x16

* hold the read feet at VDD, foot drivers on a ground of their own
vfootgnd vss_foot 0 0
xfoot0 0 foot0 vdd_cell vss_foot read_foot
xfoot1 0 foot1 vdd_cell vss_foot read_foot
xfoot2 0 foot2 vdd_cell vss_foot read_foot
xfoot3 0 foot3 vdd_cell vss_foot read_foot
xfoot4 0 foot4 vdd_cell vss_foot read_foot
xfoot5 0 foot5 vdd_cell vss_foot read_foot
xfoot6 0 foot6 vdd_cell vss_foot read_foot
xfoot7 0 foot7 vdd_cell vss_foot read_foot
xfoot8 0 foot8 vdd_cell vss_foot read_foot
xfoot9 0 foot9 vdd_cell vss_foot read_foot
xfoot10 0 foot10 vdd_cell vss_foot read_foot
xfoot11 0 foot11 vdd_cell vss_foot read_foot
xfoot12 0 foot12 vdd_cell vss_foot read_foot
xfoot13 0 foot13 vdd_cell vss_foot read_foot
xfoot14 0 foot14 vdd_cell vss_foot read_foot
xfoot15 0 foot15 vdd_cell vss_foot read_foot

* precharge the read bitlines, strobe idle
xsense0 rbl0 0 0 so0 q0 vdd_peri 0 rbl_sense
xsense1 rbl1 0 0 so1 q1 vdd_peri 0 rbl_sense
xsense2 rbl2 0 0 so2 q2 vdd_peri 0 rbl_sense
xsense3 rbl3 0 0 so3 q3 vdd_peri 0 rbl_sense
xsense4 rbl4 0 0 so4 q4 vdd_peri 0 rbl_sense
xsense5 rbl5 0 0 so5 q5 vdd_peri 0 rbl_sense
xsense6 rbl6 0 0 so6 q6 vdd_peri 0 rbl_sense
xsense7 rbl7 0 0 so7 q7 vdd_peri 0 rbl_sense
xsense8 rbl8 0 0 so8 q8 vdd_peri 0 rbl_sense
xsense9 rbl9 0 0 so9 q9 vdd_peri 0 rbl_sense
xsense10 rbl10 0 0 so10 q10 vdd_peri 0 rbl_sense
xsense11 rbl11 0 0 so11 q11 vdd_peri 0 rbl_sense
xsense12 rbl12 0 0 so12 q12 vdd_peri 0 rbl_sense
xsense13 rbl13 0 0 so13 q13 vdd_peri 0 rbl_sense
xsense14 rbl14 0 0 so14 q14 vdd_peri 0 rbl_sense
xsense15 rbl15 0 0 so15 q15 vdd_peri 0 rbl_sense

* precharge and write the write bitlines
xwrite0 d wen wpch_b wbl0 wblb0 vdd_peri 0 write_driver
xwrite1 d wen wpch_b wbl1 wblb1 vdd_peri 0 write_driver
xwrite2 d wen wpch_b wbl2 wblb2 vdd_peri 0 write_driver
xwrite3 d wen wpch_b wbl3 wblb3 vdd_peri 0 write_driver
xwrite4 d wen wpch_b wbl4 wblb4 vdd_peri 0 write_driver
xwrite5 d wen wpch_b wbl5 wblb5 vdd_peri 0 write_driver
xwrite6 d wen wpch_b wbl6 wblb6 vdd_peri 0 write_driver
xwrite7 d wen wpch_b wbl7 wblb7 vdd_peri 0 write_driver
xwrite8 d wen wpch_b wbl8 wblb8 vdd_peri 0 write_driver
xwrite9 d wen wpch_b wbl9 wblb9 vdd_peri 0 write_driver
xwrite10 d wen wpch_b wbl10 wblb10 vdd_peri 0 write_driver
xwrite11 d wen wpch_b wbl11 wblb11 vdd_peri 0 write_driver
xwrite12 d wen wpch_b wbl12 wblb12 vdd_peri 0 write_driver
xwrite13 d wen wpch_b wbl13 wblb13 vdd_peri 0 write_driver
xwrite14 d wen wpch_b wbl14 wblb14 vdd_peri 0 write_driver
xwrite15 d wen wpch_b wbl15 wblb15 vdd_peri 0 write_driver

.include $ROOT/cells/array16x16.sp

* whole macro core in standby, on its own supply: clock high, so wordlines are low and
* every bitline is precharged, no access registered, bias off
* Its split by block is benches/standby_split.sp (make standby-split), outside the sign-off.
.include $ROOT/cells/replica_column.sp
.include $ROOT/cells/wire_loads.sp
.include $ROOT/cells/bigstrobe.sp
vmacro vdd_macro 0 {vdd}
vmacro_clk macro_clk 0 {vdd}
vmacro_low macro_low 0 0
xmacro macro_clk macro_low macro_low macro_low macro_low macro_low macro_low macro_low
+ macro_low macro_low macro_low macro_low macro_low macro_low macro_low macro_low
+ macro_low macro_low macro_low macro_low macro_low macro_low macro_low macro_low
+ macro_low macro_low macro_low macro_low macro_rep_q
+ mq0 mq1 mq2 mq3 mq4 mq5 mq6 mq7 mq8 mq9 mq10 mq11 mq12 mq13 mq14 mq15 vdd_macro 0 bigstrobe
.include $ROOT/tests/cases/read_state.sp

.control
* Skip the operating point, which fails at ss, 1.32 V, -40 C with 256 undecided latches;
* the writes set every cell.
tran 1n 190n uic

* check that both data values were written
meas tran q_first find v(xarray.x_r0_c0.q) at=90n
meas tran q_last find v(xarray.x_r15_c15.q) at=90n
meas tran q_middle find v(xarray.x_r7_c9.q) at=90n
meas tran q_second find v(xarray.x_r0_c0.q) at=190n
meas tran q_corner find v(xarray.x_r15_c15.q) at=190n
meas tran q_centre find v(xarray.x_r7_c9.q) at=190n
meas tran supply find v(vdd_cell) at=190n

* average the standby currents after each write
meas tran cell_first avg i(vcell) from=80n to=90n
meas tran peri_first avg i(vperi) from=80n to=90n
meas tran ground_first avg i(vcellgnd) from=80n to=90n
meas tran foot_first avg i(vfootgnd) from=80n to=90n
meas tran cell_second avg i(vcell) from=180n to=190n
meas tran peri_second avg i(vperi) from=180n to=190n
meas tran ground_second avg i(vcellgnd) from=180n to=190n
meas tran foot_second avg i(vfootgnd) from=180n to=190n
meas tran macro_standby avg i(vmacro) from=180n to=190n

let high = 0.8 * supply
let low = 0.2 * supply
if q_first < low and q_last < low and q_middle < low and q_second > high and q_corner > high and q_centre > high
  * The array's ground carries the cell supply current and all bitline and foot leakage
  * into the cells, so it is the current into the array and its bitlines, counted once.
  * The foot drivers' own off current is added, because the feet exist for the array.
  let per_bit_q0_na = (ground_first + foot_first) / 256 * 1e9
  let per_bit_q1_na = (ground_second + foot_second) / 256 * 1e9
  let per_bit_na = max(per_bit_q0_na, per_bit_q1_na)
  let cells_q0_na = ground_first / 256 * 1e9
  let cells_q1_na = ground_second / 256 * 1e9
  let foot_q0_na = foot_first / 256 * 1e9
  let foot_q1_na = foot_second / 256 * 1e9
  print cells_q0_na cells_q1_na foot_q0_na foot_q1_na
  * both supplies, so also the sense and write blocks' own leakage, reported only
  let with_periphery_q0_na = -(cell_first + peri_first) / 256 * 1e9
  let with_periphery_q1_na = -(cell_second + peri_second) / 256 * 1e9
  let with_periphery_na = max(with_periphery_q0_na, with_periphery_q1_na)
  let periphery_q1_na = -peri_second * 1e9
  print per_bit_na per_bit_q0_na per_bit_q1_na with_periphery_na periphery_q1_na
  * the macro core's VDD pin in standby, ctrl's own logic not included
  let macro_standby_na = -macro_standby * 1e9
  print macro_standby_na
else
  echo "leakage: the array did not take both data values, q = $&q_first $&q_last $&q_middle then $&q_second $&q_corner $&q_centre"
end

* cost of the run
let timepoints = length(time)
print timepoints
rusage totiter
rusage time
.endc

.end
