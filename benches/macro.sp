bigstrobe macro, calibration and checkerboard at 20 MHz
.include $ROOT/benches/macro_cosim.sp
.include $ROOT/cells/array16x16.sp
.include $ROOT/cells/replica_column.sp
.include $ROOT/cells/wire_loads.sp
.include $ROOT/cells/bigstrobe.sp
.include $ROOT/tests/cases/macro_stimulus.sp

.param clock_period=50n
.include $ROOT/benches/macro_core.sp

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
