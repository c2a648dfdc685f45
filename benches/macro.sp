bigstrobe macro, calibration and checkerboard at 20 MHz
.include $ROOT/benches/macro_cosim.sp
.include $ROOT/cells/array16x16.sp
.include $ROOT/cells/replica_column.sp
.include $ROOT/cells/wire_loads.sp
.include $ROOT/cells/bigstrobe.sp
.include $ROOT/tests/cases/macro_stimulus.sp

* supply and clock
vdd VDD 0 {vdd}
vclk CLK_SRC 0 pulse(0 {vdd} 25n 0.2n 0.2n 24.8n 50n)
rclk CLK_SRC CLK 500
* HALF carries a point at 10 ps to cap ngspice's first step, which did not converge from
* the uic start at ff, 1.32 V, -40 C when sized from the whole window.
vhalf HALF 0 pwl(0 {vdd/2} 10p {vdd/2})

* ctrl and the pattern driver in d_cosim
* The driver starts on the cycle after READY and raises DONE after the trailing idle cycle.
xlogic CLK RST_N REP_Q RE_Q WE_Q CAL_Q AQ0 AQ1 AQ2 AQ3
+ DQ0 DQ1 DQ2 DQ3 DQ4 DQ5 DQ6 DQ7 DQ8 DQ9 DQ10 DQ11 DQ12 DQ13 DQ14 DQ15
+ CODE0 CODE1 CODE2 CODE3 READY CAL_FAIL DONE VDD 0 macro_cosim

* macro core
xmacro CLK RE_Q WE_Q CAL_Q AQ0 AQ1 AQ2 AQ3
+ DQ0 DQ1 DQ2 DQ3 DQ4 DQ5 DQ6 DQ7 DQ8 DQ9 DQ10 DQ11 DQ12 DQ13 DQ14 DQ15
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

* strobe latch starts reset
.ic v(xmacro.xdelay.lq)=0 v(xmacro.xdelay.lqb)={vdd}

* Functional run at the default reltol. gmin 1e-10 keeps Newton converging when the strobe
* latch sets during a write at 0.9 V, -40 C, where the run otherwise stopped with a time
* step too small.
.option reltol=1e-3 gmin=1e-10

* KLU factors and solves the 12,400 equations in a third of the time of the default solver.
.option klu

* Set alone, s1 and m1 of the replica flop are pulled over within the first 0.2 ns, so
* the flop starts at 0 (Design failures, "Replica flop start state"). The calibration
* deck starts it at 1 with every latch node set. This deck keeps the two lines, because
* setting every node moved its typical run's NaN stop into the pattern.
.ic v(xmacro.xreplica.xsense.s1)=0 v(xmacro.xreplica.xsense.m1)={vdd}

.control
save v(CLK) v(RST_N) v(READY) v(DONE) v(CAL_FAIL) v(CODE0) v(CODE1) v(CODE2) v(CODE3) v(HALF)
+ v(Q0) v(Q1) v(Q2) v(Q3) v(Q4) v(Q5) v(Q6) v(Q7)
+ v(Q8) v(Q9) v(Q10) v(Q11) v(Q12) v(Q13) v(Q14) v(Q15) v(xmacro.strobe)
+ v(xmacro.rwl0) v(xmacro.rwl1) v(xmacro.rwl2) v(xmacro.rwl3) v(xmacro.rwl4) v(xmacro.rwl5)
+ v(xmacro.rwl6) v(xmacro.rwl7) v(xmacro.rwl8) v(xmacro.rwl9) v(xmacro.rwl10) v(xmacro.rwl11)
+ v(xmacro.rwl12) v(xmacro.rwl13) v(xmacro.rwl14) v(xmacro.rwl15)
+ v(xmacro.wwl0) v(xmacro.wwl1) v(xmacro.wwl2) v(xmacro.wwl3) v(xmacro.wwl4) v(xmacro.wwl5)
+ v(xmacro.wwl6) v(xmacro.wwl7) v(xmacro.wwl8) v(xmacro.wwl9) v(xmacro.wwl10) v(xmacro.wwl11)
+ v(xmacro.wwl12) v(xmacro.wwl13) v(xmacro.wwl14) v(xmacro.wwl15)

* XSPICE lowers trtol to 1 for the whole circuit, which doubles the timepoints: keep 7.
* A large step lets ngspice choose its own, and uic skips an operating point that the
* 256 latches make fail (the start state is set by .ic).
set xtrtol=7
stop when v(DONE) > v(HALF)
tran 10n 4.35u uic

* calibration
let vh = v(HALF)[0]
meas tran t_release when v(RST_N)=$&vh rise=1
* READY settles from half the supply at the uic start, so look from the first edge on
meas tran t_ready when v(READY)=$&vh rise=1 from=25n
let cal_clocks = ceil((t_ready - t_release) / 50n)
print cal_clocks
* CAL_FAIL rises with READY and CODE holds from that edge, so read both 5 ns after READY
let t_judge = t_ready + 5n
meas tran cal_fail_v find v(CAL_FAIL) at=$&t_judge
meas tran code0_v find v(CODE0) at=$&t_judge
meas tran code1_v find v(CODE1) at=$&t_judge
meas tran code2_v find v(CODE2) at=$&t_judge
meas tran code3_v find v(CODE3) at=$&t_judge
let cal_fail = cal_fail_v gt vh
let code = (code0_v gt vh) + 2*(code1_v gt vh) + 4*(code2_v gt vh) + 8*(code3_v gt vh)
print cal_fail code

* cost of the run
let timepoints = length(time)
print timepoints
rusage totiter
rusage time

* records for the post script
set wr_singlescale
wrdata q.txt v(Q0) v(Q1) v(Q2) v(Q3) v(Q4) v(Q5) v(Q6) v(Q7) v(Q8) v(Q9) v(Q10) v(Q11) v(Q12) v(Q13) v(Q14) v(Q15)
wrdata wl.txt v(xmacro.rwl0) v(xmacro.rwl1) v(xmacro.rwl2) v(xmacro.rwl3) v(xmacro.rwl4) v(xmacro.rwl5) v(xmacro.rwl6) v(xmacro.rwl7) v(xmacro.rwl8) v(xmacro.rwl9) v(xmacro.rwl10) v(xmacro.rwl11) v(xmacro.rwl12) v(xmacro.rwl13) v(xmacro.rwl14) v(xmacro.rwl15) v(xmacro.wwl0) v(xmacro.wwl1) v(xmacro.wwl2) v(xmacro.wwl3) v(xmacro.wwl4) v(xmacro.wwl5) v(xmacro.wwl6) v(xmacro.wwl7) v(xmacro.wwl8) v(xmacro.wwl9) v(xmacro.wwl10) v(xmacro.wwl11) v(xmacro.wwl12) v(xmacro.wwl13) v(xmacro.wwl14) v(xmacro.wwl15)
wrdata strobe.txt v(xmacro.strobe) v(CLK)
wrdata ready.txt v(READY)
.endc
.end
