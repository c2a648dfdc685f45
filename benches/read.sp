bigstrobe read access, farthest row and column
.include $ROOT/cells/array16x16.sp
.include $ROOT/cells/replica_column.sp
.include $ROOT/cells/wire_loads.sp
.include $ROOT/cells/bigstrobe.sp

* supply and clock
vdd VDD 0 {vdd}
vclk CLK_SRC 0 pulse(0 {vdd} 25n 0.2n 0.2n 24.8n 50n)
rclk CLK_SRC CLK 500
vhalf HALF 0 {vdd/2}

* registered inputs, changing 0.3 ns after each rising edge
* Idle first, so the delay-line bias starts from off, then two reads of row 15 at
* codes 4 and 8. The second pair of strobe times gives the tap delay.
vre RE_S 0 pwl(0 0 75.3n 0 75.5n {vdd})
rre RE_S RE_Q 500
vwe WE_Q 0 0
vcal CAL_Q 0 0
va A_S 0 pwl(0 0 75.3n 0 75.5n {vdd})
ra0 A_S AQ0 500
ra1 A_S AQ1 500
ra2 A_S AQ2 500
ra3 A_S AQ3 500
vc0 CODE0 0 0
vc1 CODE1 0 0
vc3 C3_S 0 pwl(0 0 125.3n 0 125.5n {vdd} 175.3n {vdd} 175.5n 0)
rc3 C3_S CODE3 500
vc2b C2_S 0 pwl(0 {vdd} 125.3n {vdd} 125.5n 0)
rc2 C2_S CODE2 500
vdata DQ 0 0

* macro core, data inputs low
xmacro CLK RE_Q WE_Q CAL_Q AQ0 AQ1 AQ2 AQ3
+ DQ DQ DQ DQ DQ DQ DQ DQ DQ DQ DQ DQ DQ DQ DQ DQ
+ CODE0 CODE1 CODE2 CODE3 REP_Q
+ Q0 Q1 Q2 Q3 Q4 Q5 Q6 Q7 Q8 Q9 Q10 Q11 Q12 Q13 Q14 Q15 VDD 0 bigstrobe

* output loads
cq0 Q0 0 10f
cq1 Q1 0 10f
cq2 Q2 0 10f
cq3 Q3 0 10f
cq4 Q4 0 10f
cq5 Q5 0 10f
cq6 Q6 0 10f
cq7 Q7 0 10f
cq8 Q8 0 10f
cq9 Q9 0 10f
cq10 Q10 0 10f
cq11 Q11 0 10f
cq12 Q12 0 10f
cq13 Q13 0 10f
cq14 Q14 0 10f
cq15 Q15 0 10f

* Row 15 of column 15 stores 1 and the rest of the column 0, so no idle cell helps
* the discharge. The other columns store 0.
.include $ROOT/tests/cases/read_state.sp
.ic v(xmacro.xsense15.s1)={vdd} v(xmacro.xsense15.m1)=0
* strobe latch starts reset
.ic v(xmacro.xdelay.lq)=0 v(xmacro.xdelay.lqb)={vdd}

* Keep the configuration's reltol: at 1e-3 the run stopped on a NaN iterate at ss, 0.9 V,
* 85 C. gmin 1e-10 as in the macro deck.
.option gmin=1e-10

.control
save v(CLK) v(HALF) v(Q15) v(xmacro.rwl15) v(xmacro.so15) v(xmacro.strobe) v(xmacro.rwl_rep)
+ v(xmacro.xreplica.rep_so) v(xmacro.bias_en)
tran 5n 175n uic
let vh = v(HALF)[0]

* access at code 8, the second read
meas tran access trig v(xmacro.rwl15) val=$&vh rise=2 targ v(xmacro.so15) val=$&vh rise=2
let access_ns = access * 1e9
meas tran decode trig v(CLK) val=$&vh fall=3 targ v(xmacro.rwl15) val=$&vh rise=2
let decode_ns = decode * 1e9
meas tran q_read find v(Q15) at=174n
let read_one = q_read gt vh
print access_ns decode_ns read_one

* strobe at codes 4 and 8, and the replica crossing
meas tran strobe4 trig v(xmacro.rwl_rep) val=$&vh rise=1 targ v(xmacro.strobe) val=$&vh rise=1
meas tran strobe8 trig v(xmacro.rwl_rep) val=$&vh rise=2 targ v(xmacro.strobe) val=$&vh rise=2
meas tran replica trig v(xmacro.rwl_rep) val=$&vh rise=2 targ v(xmacro.xreplica.rep_so) val=$&vh rise=2
let tap_ns = (strobe8 - strobe4) / 4 * 1e9
let strobe8_ns = strobe8 * 1e9
let replica_ns = replica * 1e9
* The search stops at the first code whose strobe follows the replica crossing, plus one.
let code_estimate = ceil((replica - strobe4) / (strobe8 - strobe4) * 4 + 4) + 1
let margin_ns = strobe8_ns - access_ns
let replica_ratio = replica_ns / access_ns
print tap_ns strobe8_ns replica_ns code_estimate margin_ns replica_ratio
let timepoints = length(time)
print timepoints
.endc
.end
