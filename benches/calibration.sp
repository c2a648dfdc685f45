bigstrobe calibration at 20 MHz, from reset release to READY
.include $ROOT/benches/macro_cosim.sp
.include $ROOT/cells/array16x16.sp
.include $ROOT/cells/replica_column.sp
.include $ROOT/cells/wire_loads.sp
.include $ROOT/cells/bigstrobe.sp
.include $ROOT/tests/cases/macro_stimulus.sp

.param clock_period=50n
.include $ROOT/benches/macro_core.sp

.control
save v(RST_N) v(READY) v(CAL_FAIL) v(CODE0) v(CODE1) v(CODE2) v(CODE3) v(HALF)
+ v(xlogic.we_q_a)

* End at the pattern's first write, one clock after READY, so the flag and the code have
* settled. The bridge output is watched, because the buffered pins settle from half the
* supply at the uic start.
set xtrtol=7
stop when v(xlogic.we_q_a) > v(HALF)
tran 10n 1.4u uic

* calibration
let vh = v(HALF)[0]
meas tran t_release when v(RST_N)=$&vh rise=1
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
.endc
.end
