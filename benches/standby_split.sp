bigstrobe standby current by block

* whole macro core in standby, on its own supply: clock high, so wordlines are low and
* every bitline is precharged, no access registered, bias off
.include $ROOT/cells/array16x16.sp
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

* the same core and state again, each block on a supply of its own
.include $ROOT/benches/standby_blocks.sp
vdecoder vdd_decoder 0 {vdd}
varray vdd_array 0 {vdd}
vfeet vdd_feet 0 {vdd}
vsense vdd_sense 0 {vdd}
vwrite vdd_write 0 {vdd}
vreplica vdd_replica 0 {vdd}
vdelay vdd_delay 0 {vdd}
xblocks macro_clk macro_low macro_low macro_low macro_low macro_low macro_low macro_low
+ macro_low macro_low macro_low macro_low macro_low macro_low macro_low macro_low
+ macro_low macro_low macro_low macro_low macro_low macro_low macro_low macro_low
+ macro_low macro_low macro_low macro_low blocks_rep_q
+ bq0 bq1 bq2 bq3 bq4 bq5 bq6 bq7 bq8 bq9 bq10 bq11 bq12 bq13 bq14 bq15
+ vdd_decoder vdd_array vdd_feet vdd_sense vdd_write vdd_replica vdd_delay 0 bigstrobe_blocks
.include $ROOT/tests/cases/standby_state.sp

.control
set num_threads=1

* Skip the operating point, as the leakage bench does; the initial conditions set every cell.
* The run and its window are the leakage bench's, so macro_standby_na compares with its figure.
tran 1n 190n uic

* average the standby currents
meas tran macro_standby avg i(vmacro) from=180n to=190n
meas tran decoder_standby avg i(vdecoder) from=180n to=190n
meas tran array_standby avg i(varray) from=180n to=190n
meas tran feet_standby avg i(vfeet) from=180n to=190n
meas tran sense_standby avg i(vsense) from=180n to=190n
meas tran write_standby avg i(vwrite) from=180n to=190n
meas tran replica_standby avg i(vreplica) from=180n to=190n
meas tran delay_standby avg i(vdelay) from=180n to=190n

* the macro core's VDD pin in standby
let macro_standby_na = -macro_standby * 1e9
print macro_standby_na

* the same current by block
let standby_decoder_na = -decoder_standby * 1e9
let standby_array_na = -array_standby * 1e9
let standby_feet_na = -feet_standby * 1e9
let standby_sense_na = -sense_standby * 1e9
let standby_write_na = -write_standby * 1e9
let standby_replica_na = -replica_standby * 1e9
let standby_delay_na = -delay_standby * 1e9
let standby_sense_column_na = standby_sense_na / 16
print standby_decoder_na standby_array_na standby_feet_na standby_sense_na standby_write_na
print standby_replica_na standby_delay_na standby_sense_column_na

* check that the blocks add up to the macro's own figure
let standby_blocks_na = standby_decoder_na + standby_array_na + standby_feet_na + standby_sense_na + standby_write_na + standby_replica_na + standby_delay_na
let standby_split_pct = (standby_blocks_na - macro_standby_na) / macro_standby_na * 100
print standby_blocks_na standby_split_pct

* cost of the run
let timepoints = length(time)
print timepoints
rusage totiter
rusage time
.endc

.end
