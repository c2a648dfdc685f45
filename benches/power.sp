bigstrobe supply power, alternating reads and writes at 50 MHz
.include $ROOT/benches/ctrl_cosim.sp
.include $ROOT/cells/array16x16.sp
.include $ROOT/cells/replica_column.sp
.include $ROOT/cells/wire_loads.sp
.include $ROOT/cells/bigstrobe.sp
.include $ROOT/tests/cases/power_stimulus.sp

* supply and clock
vdd VDD 0 {vdd}
vclk CLK_SRC 0 pulse(0 {vdd} 10n 0.2n 0.2n 9.8n 20n)
rclk CLK_SRC CLK 500
* HALF carries a point at 10 ps to cap ngspice's first step, as in the macro deck.
vhalf HALF 0 pwl(0 {vdd/2} 10p {vdd/2})

* ctrl in d_cosim
xctrl CLK RST_N RE WE A0 A1 A2 A3
+ D0 D1 D2 D3 D4 D5 D6 D7 D8 D9 D10 D11 D12 D13 D14 D15
+ REP_Q RE_Q WE_Q CAL_Q AQ0 AQ1 AQ2 AQ3
+ DQ0 DQ1 DQ2 DQ3 DQ4 DQ5 DQ6 DQ7 DQ8 DQ9 DQ10 DQ11 DQ12 DQ13 DQ14 DQ15
+ CODE0 CODE1 CODE2 CODE3 READY CAL_FAIL VDD 0 ctrl_cosim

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

* Keep the configuration's reltol of 1e-4: at 1e-3 the run stopped on a NaN iterate during
* the write at 0.78 us. gmin 1e-10 keeps Newton converging when the strobe latch sets
* during a write at 0.9 V, -40 C, where the run otherwise stopped with a time step too small.
.option gmin=1e-10

* KLU factors and solves the 12,400 equations in a third of the time of the default solver.
.option klu

* Set alone, s1 and m1 of the replica flop are pulled over within the first 0.2 ns, so
* the flop starts at 0 (Design failures, "Replica flop start state"). The calibration
* deck starts it at 1 with every latch node set.
.ic v(xmacro.xreplica.xsense.s1)=0 v(xmacro.xreplica.xsense.m1)={vdd}

.control
save v(READY) v(HALF) i(vdd)
+ v(Q0) v(Q1) v(Q2) v(Q3) v(Q4) v(Q5) v(Q6) v(Q7)
+ v(Q8) v(Q9) v(Q10) v(Q11) v(Q12) v(Q13) v(Q14) v(Q15)

* XSPICE lowers trtol to 1 for the whole circuit, which doubles the timepoints: keep 7.
* uic skips an operating point that the 256 latches make fail (the start state is set by .ic).
set xtrtol=7
tran 5n 950n uic

* calibration must be done before the window
let vh = v(HALF)[0]
* READY settles from half the supply at the uic start, so look from the first edge on
meas tran t_ready when v(READY)=$&vh rise=1 from=10n

* A run that stops early still measures up to its last point, so check the end first.
let t_end = time[length(time) - 1]
if t_end lt 930n
  echo "power: the run stopped before the measured window ended"
else
  if t_ready gt 590n
    echo "power: calibration ended after the measured window began"
  else
    * 8 writes, each read back in the next cycle, edges 30 to 45
    meas tran supply_current avg i(vdd) from=610n to=930n
    let power_uw = -supply_current * 2 * v(HALF)[0] * 1e6
    print power_uw
  end
end

* cost of the run
let timepoints = length(time)
print timepoints
rusage totiter
rusage time

* records for the post script, which checks the reads and splits the energy by cycle
set wr_singlescale
wrdata q.txt v(Q0) v(Q1) v(Q2) v(Q3) v(Q4) v(Q5) v(Q6) v(Q7) v(Q8) v(Q9) v(Q10) v(Q11) v(Q12) v(Q13) v(Q14) v(Q15)
wrdata supply.txt i(vdd)
.endc
.end
