* macro circuit of the calibration and fast decks

* benches/macro.sp carries its own copy of this circuit with the replica flop's earlier
* start state, because its runs' NaN stops move with any change of its text.

* supply and clock
vdd VDD 0 {vdd}
vclk CLK_SRC 0 pulse(0 {vdd} {clock_period/2} 0.2n 0.2n {clock_period/2-0.2e-9} {clock_period})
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

* Start the replica flop at 1, so a stale pass cannot end the calibration early.
* Set both sides of each latch and its feedback node: under uic a node left at 0 V pulls
* a lone .ic over within the first 0.1 ns.
.ic v(xmacro.xreplica.xsense.m1)={vdd} v(xmacro.xreplica.xsense.m2)=0 v(xmacro.xreplica.xsense.mf)={vdd}
.ic v(xmacro.xreplica.xsense.s1)=0 v(xmacro.xreplica.xsense.s2)={vdd} v(xmacro.xreplica.xsense.sf)=0
