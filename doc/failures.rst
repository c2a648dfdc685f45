Design failures
===============

Each entry is a failure met while designing, with its cause and the fix. Figures name
the run that gave them.

Macro operating point
---------------------

Symptom
   The macro deck spent about 78 s and 3,200 iterations in its operating point. Dynamic
   gmin stepping, true gmin stepping and source stepping all failed before a transient
   operating point was found (plain ngspice run at tt, 1.2 V, 27 C).
Cause
   256 cell latches, 17 flops and the strobe latch have no preferred state.
Fix
   The macro, power and read decks skip the operating point with ``uic`` and set every
   cell and the latches that matter with ``.ic`` lines, which
   ``python3 -m bigstrobe.pattern`` types out.

XSPICE time-step control
------------------------

Symptom
   The first 300 ns of the macro took 954 timepoints.
Cause
   With any XSPICE device in the circuit, ngspice lowers ``trtol`` from 7 to 1 for the
   whole circuit.
Fix
   ``set xtrtol=7`` before ``tran`` keeps the usual control (608 timepoints for the same
   window).

Maximum step
------------

Symptom
   Idle half cycles cost 5 timepoints for every 5 ns.
Cause
   A ``tran`` step of 1 ns caps the internal step at 1 ns.
Fix
   The macro decks use a 10 ns step, which halved the timepoints of a 300 ns window.

Tolerances of the macro decks
-----------------------------

Symptom
   With the configuration's ``reltol=1e-4`` a 300 ns macro window took 117 s. With
   ``abstol=1e-10 vntol=1e-5 chgtol=1e-13`` added to ``reltol=1e-3``, the read bench
   stopped with "timestep too small" at tt, 0.9 V, -40 C. With ``method=trap``, the macro
   stopped the same way at ss, 0.9 V, -40 C after 1.16 us (first ``signoff run``).
Cause
   The PSP models converge poorly at sharp edges with loose absolute tolerances or
   trapezoidal steps.
Fix
   The macro, power and read decks set ``reltol=1e-3`` and keep gear steps.

Macro stops at 0.9 V, -40 C
---------------------------

Symptom
   With ``reltol=1e-3`` the macro stopped with "timestep too small, cause unrecorded"
   about 3 ns after CLK fell in a write cycle: at 1.30309 us at ss, 0.9 V, -40 C and at
   1.45 us at tt, 0.9 V, -40 C (second ``signoff run``), and at 0.703 us in a shortened
   pattern at tt, 0.9 V, -40 C. The strobe latch was setting at that moment. With
   ``gmin=1e-10`` in the decks, the ``signoff run`` in CI stopped at 1.30309 us at ss,
   1.30361 us at sf and 1.45192 us at tt, each at 0.9 V, -40 C, after calibrating to
   code 2 (code 3 at sf).
Cause
   Not found yet. Moving REP_Q to an input bridge with a dead band did not change the
   failing time, so the ctrl's input bridges are not the cause.
Fix
   Four attempts on the same windows (plain ngspice runs, to 1.0 us at tt, 0.9 V,
   -40 C and to 1.32 us at ss, 0.9 V, -40 C):

   1. ``gmin=1e-10``: clears the 1.0 us window at tt, 0.9 V, -40 C, still stops at ss at
      1.30309 us, and the whole tt run still stops at 1.45192 us. Kept in the decks,
      because it does not slow the run.
   2. ``rshunt=1e10``: clears both windows, but ``1e9`` and ``1e12`` stop at 0.85 and
      0.70 us, so the margin is chaotic. Not kept.
   3. A stronger strobe latch (reset NOR at 0.6/1.2 um): stops earlier, at 1.25 us.
   4. ``reltol=1e-4``: clears ss at twice the timepoints, which the CI time cannot carry.

   Four more on the ss window to 1.35 us (plain ngspice runs of the CI run's deck, which
   stopped at 1.30309 us again as it stands):

   5. ``.option klu``: reaches 1.35 us in 1,661 timepoints and 9,809 iterations. Whole
      runs with KLU (plain ngspice runs of the CI run's decks) then stopped at
      1.60449 us at ss, 0.9 V, -40 C, at 1.15294 us at tt, 0.9 V, -40 C, and at
      0.25399 us at tt, 0.8 V, while sf, 0.9 V, -40 C ran to its end and read 0 errors
      of 512 bits (code 3, 8,652 timepoints, 69,239 iterations). KLU moves the stops; it
      does not remove them.
   6. A breakpoint 10 ps after the start: stops at 1.30451 us.
   7. ``reltol=5e-4``: stops earlier, at 1.20431 us; with KLU it reaches 1.35 us.
   8. ``xtrtol=5``: reaches 1.35 us in 1,802 timepoints.

   As with ``rshunt``, small changes of the numerics move or clear the stop, so a cleared
   window is no fix until the whole runs at every corner have passed.

   With the pattern driver, KLU and the 10 ps point in the decks (plain ngspice runs of
   the macro deck, six at once), the runs stopped at 0.852 us at tt, 0.9 V, -40 C (a
   write, 1.9 ns after CLK fell), at 1.4544 us at ss and at 1.30259 us at sf, 0.9 V,
   -40 C (reads, 4.4 and 2.6 ns after CLK fell), each with "trouble with node clk", and
   at 2.379 us at tt, 0.8 V ("cause unrecorded"). ``signoff sim`` of the macro at tt
   also stopped at 3.025 us at -40 C, 1.32 V, at 3.50253 us at 85 C, 0.9 V and at
   2.55121 us at 85 C, 1.32 V, three points that the earlier deck had run to the end.
   At tt, 1.2 V, 27 C the same deck ran to its end, but ``reltol=2e-3`` stopped it at
   1.95133 us and a 25 ns step ceiling at 1.175 us, on a rising edge ("trouble with node
   xlogic.xbuffers.xbuf_re_q.net1"). The stops therefore do not belong to one corner.

   With ``set ngdebug`` the run at tt, 0.9 V, -40 C printed "non-convergence, node clk
   is nan" ten times just before its stop, and at no earlier time. A Newton iterate
   became NaN, and every retry at a smaller step failed again. ngspice's OSDI load
   evaluates each device at the last iterate (read in its source), which fits every
   retry failing once an iterate is NaN. CLK is merely the first node of the list. At
   the last accepted timepoint every node lay within 0.17 V of the rails, the delay
   line's second stage was switching, and row 10 was being written (record of all
   nodes, plain ngspice run).
   ``itl4=100``, the default gmin and a 1e-17 F ``cshunt`` moved the stop or left it
   where it was. Which device first returns NaN is not known yet, so the stop has no
   fix yet.

   The corner runs that stop are listed in ``signoff/pending``.

Macro stops at its first step at ff, 1.32 V, -40 C
--------------------------------------------------

Symptom
   The macro at ff, 1.32 V, -40 C stopped with "timestep too small; initial timepoint"
   after 1,111 iterations and no timepoint (``signoff run`` in CI, and a plain ngspice run
   of the same deck stopped the same way).
Cause
   The first step, which ngspice sizes from the window: the same deck cut to a 20 ns
   window passed its start, and the 4.35 us window, which starts with a far larger step,
   does not converge from the ``uic`` start at this corner. The step sizes themselves were
   not printed.
Fix
   A breakpoint 10 ps after the start (the HALF source written as a PWL with a point at
   10 ps) limits the first step; the full-window deck then reached 20 ns in 44 timepoints
   and 165 iterations (plain ngspice run, ff, 1.32 V, -40 C). With KLU as well, the whole
   run at that point read 0 errors of 512 bits in 8,490 timepoints and 53,779 iterations,
   with no strobe fault (plain ngspice run of the CI run's deck). The macro and power
   decks now carry the point. The macro deck with the pattern driver (entry "Macro run
   time") read 0 errors of 512 bits at this corner in 6,943 timepoints (plain ngspice run).

Strobe latch at start-up
------------------------

Symptom
   The read bench measured the code-8 strobe 46 ns before the replica wordline rose.
Cause
   Under ``uic`` the strobe latch resolved high at time zero, so the first rising crossing
   of STROBE was not the first access.
Fix
   The decks start the latch reset with ``.ic``.

Standby leakage figure
----------------------

Symptom
   The leakage bench gave 2.66 nA per bit at ff, 1.32 V, 85 C when both supplies were
   counted.
Cause
   The second supply also feeds the sense inverters, flops and write drivers, which leak
   16.1 and 2.6 nA a block there.
Fix
   ``per_bit_na`` is taken from the array's ground, which carries the cell supply current
   and every bitline leakage current into the cells, 1.457 nA per bit on the schematic.
   The figure with both supplies stays reported as ``with_periphery_na``.

Cell leakage budget
-------------------

Symptom
   The chosen cell leaks 1.46 nA with q = 1 at ff, 1.32 V, 85 C against its 1.0 nA
   budget (``bigstrobe/cell_sizing.py``).
Cause
   The read-access device leaks about 0.43 nA from the precharged read bitline into the
   read stack, whose driver is on.
Fix
   None yet. A per-row read foot held at VDD outside reads would remove that path, but
   changes the cell's ports. The specification's 1.5 nA per bit still holds on the
   schematic.

Bulk write of the array
-----------------------

Symptom
   Writing a 1 into all 16 rows at once left WBLB at 0.71 V (leakage bench, ff).
Cause
   Sixteen selected cells on one column overpower the write driver's hold pair.
Fix
   The leakage bench writes one row at a time, as the macro does.

Sense trip point
----------------

Symptom
   The skewed inverter's nominal trip is 0.566 VDD at ss and 0.667 VDD at ff, not
   0.65 VDD at every corner (trip sweep of ``cells/rbl_sense.sp``).
Cause
   A wider PMOS over three stacked minimum NMOS gains little and loads RBL.
Fix
   None. The replica column senses through the same inverter, so calibration absorbs the
   shift.

Calibrated code at low supply
-----------------------------

Symptom
   At tt, 0.9 V, -40 C the read bench estimates a calibrated code of 1, and at ss,
   0.9 V, -40 C a code of 2, near the bottom of the intended 1 to 13 (plain ngspice runs
   of ``benches/read.sp``).
Cause
   The delay line's fixed part (2.2 ns at tt, 0.9 V) is close to the replica crossing
   (2.1 ns), so the replica crosses before the first taps.
Fix
   Not done yet. A shorter fixed path or a heavier replica load moves the code up.

Macro run time
--------------

Symptom
   The typical macro run (tt, 1.2 V, 27 C, plain ngspice run of ``benches/macro.sp``
   sharing the machine with four other runs) took 8,314 timepoints, within the 9,000
   budget, and 1,217 s of CPU, 3.4 times the 6 minute budget. In the ``signoff run`` in
   CI, with eight runs on the machine, the same run took 8,314 timepoints, 50,952
   iterations and 2,345 s, 6.5 times the budget.
Cause
   The PSP models' evaluation. The first 600 ns of the typical macro (plain ngspice run,
   one other run on the machine) took 3,410 iterations for 675 timepoints and 133 s, of
   which the matrix load took 111 s, factoring 13 s and solving 4.7 s, for 12,414
   equations: about 33 ms a load, or 9 us for each of the macro's 3,400 transistors. With
   eight runs on the machine's eight cores an iteration costs 41 to 48 ms. The run needs
   5 to 6 iterations a timepoint, and that count comes with the kit's models rather than
   the design: a chain of 20 minimum sg13_lv inverters with 2 fF loads took 5.6 iterations
   a timepoint with gear steps and 6.8 with trapezoidal ones (tt, 0.9 V, -40 C, 100 ns),
   and the read bench, which has no XSPICE device, took 2,771 iterations for 317
   timepoints (tt, 0.9 V, -40 C); ``vntol=1e-5``, ``abstol=1e-10`` or the default gmin
   moved that by less than 7%. An idle cycle costs about 45 timepoints and a read or
   write cycle about 85: 30 at the rising edge, 36 in the access after the falling edge
   and 13 where the pins change, a quarter period before the rising edge.
Fix
   Not within budget yet. The changes above (uic, ``xtrtol``, a 10 ns step, default
   ``reltol``) cut the cost of a 300 ns window from 177 s to about 40 s. ``bypass=1``
   changed nothing (the read bench took 2,152 iterations either way), and ``xtrtol=20``
   or ``reltol=2e-3`` saved about 15% of a shortened pattern. Attempts on a
   shortened pattern (pattern from cycle 8, 2.05 us, eight plain ngspice runs at tt side
   by side, 26,167 iterations, 4,129 timepoints and 1,257 s as the decks stand):

   1. ``.option klu``: 26,018 iterations, 4,133 timepoints, 1,080 s (14% less), the same
      code 2. In the 600 ns window factoring and solving fell from 17.7 to 6.0 s. The
      whole typical run with KLU read 0 errors of 512 bits in 8,316 timepoints and 51,183
      iterations (plain ngspice run of the CI run's deck), but KLU moves the stops at low
      supply (entry "Macro stops during writes at 0.9 V, -40 C"). Not in the decks yet,
      because no whole ``signoff run`` has been made with it.
   2. ``method=trap`` with KLU: 20,116 iterations (23% fewer than KLU alone), but the
      calibration ended at code 1 (see the next entry). Not kept.
   3. ``xtrtol=15`` with KLU: stopped with a time step too small at 0.951 us, "trouble
      with node clk". Not kept.
   4. Pin bridges' edges at 100 ps instead of 20 ps: 4,096 timepoints, no saving.
   5. On the 600 ns window with trapezoidal steps: ``chgtol=1e-13`` took 41% fewer
      iterations but moved the code-0 strobe from 1.058 to 1.245 ns after CLK fell, so it
      loses the timing; ``vntol=1e-5`` took 27% fewer and changed the code;
      ``abstol=1e-11``, ``itl4=30`` and the default gmin changed nothing.

Macro run time with the pattern driver
--------------------------------------

Symptom
   After the changes of the entry above, the typical macro still took about 50,000
   iterations, and 22 cycles of the 87 only waited for calibration, which ends after 5
   or 6.
Cause
   The pins came from PWL sources on a fixed schedule that had to allow the longest
   search (20 clocks). Each pin change, a quarter period before its edge, also cost a
   recovery of the step size (13 timepoints a cycle).
Fix
   A pattern driver (``benches/pattern_driver.sv``) runs in the same Icarus image as
   ctrl, starts on the cycle after READY, changes the pins on the falling clock edge and
   raises DONE after the trailing idle cycle, which ends the run through ``stop when``.
   The typical run (plain ngspice run, up to six runs on the machine) took 6,768
   timepoints instead of 8,314 and 46,475 iterations instead of 50,952, in 1,581 s, with
   code 2, 0 errors of 512 bits, no strobe fault and 2.49% of VDD on unselected
   wordlines. The iterations fell less than the timepoints, because the timepoints saved
   were quiet ones; each timepoint at an edge takes five to seven iterations.

   Tolerances on the same deck (plain ngspice runs at tt, six at once) gained little:
   ``xtrtol=10`` took 5,961 timepoints but 45,315 iterations, ``maxord=3`` changed
   nothing, ``reltol=2e-3`` with a 25 ns step ceiling took 43,649 iterations, and either
   change alone stopped the run (entry "Macro stops at 0.9 V, -40 C"). None is in the
   decks.

Cost of a transistor evaluation
-------------------------------

Symptom
   An iteration of the macro cost 27 to 46 ms depending on how many runs shared the
   machine, and eight runs at once were far slower each than one.
Cause
   The kit's sg13_lv subcircuits hold their model cards, so ngspice builds a model for
   every transistor, and each evaluation reads its own copy. A deck of 3,400 idle
   sg13_lv transistors beside an inverter chain took 318 MB, about 93 kB a transistor.
   Its matrix loads took 34 s alone, 37 s with three copies at once, 52 s with five,
   61 s with six and 112 s with eight (plain ngspice runs), so six at once finish 24%
   more work an hour than eight.
Fix
   ``.ci/run`` gives ``signoff run`` three quarters of the cores above four (``-j 6`` on
   eight). The kit's device subcircuits are used as they are.

Time of the whole sign-off
--------------------------

Symptom
   ``bash .ci/run`` on a clean clone took 7,387 s, against a limit of 60 minutes and an aim
   of 30; ``signoff run`` took 7,368 s of it.
Cause
   ``signoff run`` simulated the macro 26 times: the typical run, the 20 corner points,
   0.8 V, and the own points of ss, ff, sf and fs for the design's own rows
   ``strobe_once`` and ``unselected_wordline``, which name no points. Eight ran at a time
   on the machine's eight cores, and a whole macro run took 1,789 to 2,671 s of CPU
   (typical: 2,345 s). Seven runs stopped early (entries above; the own points of ss and
   sf repeat the pattern points at 0.9 V, -40 C), so 19 whole runs of 30 to 45 minutes
   filled about three rounds of eight. For about 20 of the 123 minutes up to four short
   plain ngspice runs of the read bench and of the macro's first 20 ns shared the
   machine.
Fix
   Not within the 60 minutes yet. Four attempts, each through the next CI run (clean
   clone of 87eb387, 5,469 s, ``signoff run`` 5,450 s of it):

   1. The design's own rows name the pattern rows' points, with a typical row each, so
      they share those runs: 22 macro runs instead of 26.
   2. KLU in the macro and power decks (entry "Macro run time").
   3. The pattern driver, which starts on the cycle after READY and ends the run after
      the pattern (entry "Macro run time with the pattern driver"): a whole run now
      takes 6,300 to 7,000 timepoints and 1,350 to 1,680 s of CPU with six runs sharing
      the machine.
   4. ``signoff run -j 6`` (entry "Cost of a transistor evaluation").

   The 5,469 s are short of the truth, because 9 of the 22 macro runs stopped early
   (entry "Macro stops at 0.9 V, -40 C"). Had all 22 run to their end, about 22 runs of
   1,520 s on six cores would have taken about 5,600 s, and with the other benches about
   110 minutes, close to CI's own limit of two hours. The power and leakage benches come
   last in the row order, and for the last 9 minutes only they ran. Meeting
   60 minutes therefore needs a cheaper macro: fewer transistors in the periphery (the
   array and replica are 2,208 of the 3,595), or an evaluation of the kit's devices that
   does not read a model per transistor.

CI verdict on SIGNOFF OPEN
--------------------------

Symptom
   ``bash .ci/run`` exited 1 after a ``signoff run`` that ended in SIGNOFF OPEN with every
   failure on the pending list (run on a clean clone of 3053824).
Cause
   The script compared the whole last line with ``SIGNOFF OPEN``, while signoff writes
   ``SIGNOFF OPEN bigstrobe (not signed off): ...``.
Fix
   The script matches the verdict word at the start of the line, checked against that
   run's last line and against PASS, FAIL, PARTIAL and empty lines; no whole CI run has
   been made with it yet.

Unselected wordline at the start
--------------------------------

Symptom
   The macro's ``unselected_wl_pct`` was 46.66% at fs, 1.32 V, -40 C, and 2.2 to 10.7% at
   the other points that finished (``signoff run`` in CI).
Cause
   Every worst value lay in the first 0.22 ns of the record, while the deck settles from
   its ``.ic`` start under ``uic`` (WWL13 at 0.616 V after 13 ps at fs). From the first
   rising clock edge on, no unselected wordline rose above 0.035 V, 2.68% of VDD (ff).
Fix
   The figure is judged from the first rising clock edge, with a test of a high line
   before and after that edge; the post script rerun on the CI run's records gave at most
   2.68%.

Calibration decision near the replica crossing
----------------------------------------------

Symptom
   The same typical macro, started the same way, ended its calibration at code 2 with gear
   steps (sparse or KLU solver), at code 1 or 4 with trapezoidal steps (2.05 us and 600 ns
   windows) and at code 1 with ``chgtol=1e-13``. With trapezoidal steps the strobe came
   1.058, 1.260, 1.428 and 1.552 ns after CLK fell at codes 0 to 3, with gear steps 1.075
   and 1.255 ns at codes 0 and 1 (plain ngspice runs at tt, pattern from cycle 8).
Cause
   Not shown yet: no run has probed the replica's sense output. The replica's crossing
   lies within about 0.5 ns of the delay line's fixed part at tt, 1.2 V, as at 0.9 V
   (entry "Calibrated code at low supply"), so the replica flop likely samples its sense
   output while that output still moves, and the integration method decides which way
   it falls.
Fix
   Not done yet. A shorter fixed path or a heavier replica load moves the crossing onto
   later taps, where the decision is clear. The typical pattern read without error at
   code 2.

READY at the start
------------------

Symptom
   With the 10 ps point in the decks, the calibration measure found READY rising at
   0.9 ps and gave ``cal_clocks = -1`` (plain ngspice run, tt, 700 ns window).
Cause
   Under ``uic`` the kit buffer that drives READY starts from half the supply, because
   ctrl's outputs are unknown until its reset acts, and the short first steps now show
   that settling.
Fix
   The macro and power decks measure READY from the first clock edge on, and the pattern
   start is taken from that edge on too, with a test of a record that starts high.

Standby leakage margin
----------------------

Symptom
   Standby leakage was 1.457 nA per bit against the limit of 1.5 nA on the schematic
   at ff, 1.32 V, 85 C (CI run on 87eb387), a margin of 3% before any layout.
Cause
   About 0.43 nA of it was the read-access device of every cell storing 1 leaking from
   the precharged read bitline into a read stack whose driver was on.
Fix
   Each column now has a read foot (``cells/read_foot.sp``), an inverter that holds the
   read drivers' sources at VDD outside reads and pulls them low while ``FOOT_EN`` (the
   read wordline enable, from ``row_decoder``) is high. The replica's four read stacks
   have one foot driver each on ``RWL_REP``. With it the leakage bench gave 1.156 nA per
   bit on the schematic and 1.124 nA on the extracted array (``signoff sim`` of the
   leakage bench at ff, 1.32 V, 85 C). The split by path is in the README.

Calibrated code at the bottom of its range
------------------------------------------

Symptom
   The search ended at code 1 or 2 at every point (3 at sf, 0.9 V, -40 C), and at
   typical the strobe rose 1.49 ns after CLK fell (CI run on 87eb387). The code could
   never move down, and the one tap of margin was half of the adjustable strobe.
Cause
   The replica's crossing lay within about one tap of the delay line's fixed path. The
   read bench at tt, 1.2 V put the replica crossing at 0.968 ns after RWL_REP and the
   strobe of code 0 at 0.937 ns.
Fix
   The replica's dummy load grew from two to five NMOS gates of 4/2 um, so the replica is
   about four times slower than a column. The read bench then estimated code 6 at tt,
   7 at ss, 9 at sf, both 0.9 V, -40 C, 5 at fs, 0.9 V, 85 C and 6 at ff, 1.32 V, 85 C,
   with the replica 3.4 to 3.9 times slower than row 15 of column 15 (``signoff sim`` of
   the read bench, schematic, four loads). With five loads the replica bench calibrated
   to code 7 at tt on the extracted array, and the crossings run estimated code 7 at all
   five of its points.

Leakage bench at ss, 1.32 V, -40 C
----------------------------------

Symptom
   The leakage bench found no operating point at ss, 1.32 V, -40 C: dynamic and true gmin
   stepping failed and source stepping ran into the 30-minute limit (``make crossings``).
Cause
   The bench was the only one that solved an operating point of 256 undecided latches.
Fix
   The bench starts with ``uic`` and lets its writes set every cell. It then gave
   0.022 nA per bit at that point and 1.124 nA at ff, 1.32 V, 85 C.

NaN iterates after the read foot
--------------------------------

Symptom
   After the read foot, the calibration change and the tap-tree and flop wire estimates,
   the typical macro run on the schematic stopped at 0.8525 us, and the runs at tt, ss
   and sf, 0.9 V, -40 C and tt, 0.8 V stopped between 0.65 and 1.01 us (``signoff sim``
   of the macro, schematic). On the extracted array the typical run stopped at 0.4514 us,
   during a calibration access. The replica bench's calibration access, 55 ns long,
   stopped at ss and fs, 0.9 V, at ``reltol=1e-3``.
Cause
   A watch library preloaded into ngspice (``scripts/psp_clamp.c`` with ``PSP_WATCH``)
   recorded each Newton pass's wildest PSP terminal voltage in the extracted typical run.
   Large iterates are common and usually converge (up to 59 V at 402 ns). At 451.55 ns,
   after passes within 5 V, one update put the inverted clock of the replica flop at
   3.06 kV. It then fell by about 50 V a pass, the step was cut and retried from that
   iterate, the wordline enable's series node and the replica wordline NAND went to
   1e19 V, and the iterate turned NaN. The kit's PSP has no voltage limiting, and ngspice
   starts each retry from the last iterate, so no retry recovers.
Fix
   Attempts on the extracted typical run (plain ngspice runs of the deck that ``signoff
   sim`` wrote, each changed in one place):

   1. Wire estimates of 0.5 to 3 fF on the tap tree, the strobe latch and the flops'
      clock and pass-gate nodes: the schematic runs above stopped as listed. Without
      them the extracted run stopped at 1.05 us.
   2. ``cshunt=1e-15``, a femtofarad on every node: stopped at 3.30 us.
   3. The flops' clock nodes at 3 fF: stopped at 1.95 us. Replica loads of 4.5 and 6
      gates: stopped at 0.8525 and 0.803 us. Loads of 2 gates (code 1) and of 4 gates
      (code 5) ran to the end.

   None removes the cause: each moves the stop. The design keeps four load gates, whose
   typical run ended with 0 errors in 512 bits at code 5 after 8 calibration clocks
   (7,859 timepoints, 1,366 s of CPU). The replica and drift benches keep the
   configuration's ``reltol=1e-4``, with which the same calibration access ended at ss
   in three netlist variants that had stopped at ``1e-3`` (137 s each). So does the read
   bench, which had stopped at ss, 0.9 V, 85 C in ``make crossings`` and then read
   1.65 ns there and 2.04 ns at ss, 0.9 V, -40 C. Macro points that
   still stop stand in ``signoff/pending`` as ``tool:`` rows, and ``make corners-standin``
   reruns them on the deck that signoff writes, with the PSP terminal voltages clamped to
   -1 to 2.5 V during Newton (a clamped iterate counts as not converged).

Throughput of parallel runs
---------------------------

Symptom
   ``.ci/run`` ran six simulations at once on the eight-core machine, from an earlier
   measurement on another machine of the same kind that had found six faster than eight.
Cause
   The choice had not been measured on the machine that runs CI.
Fix
   Benchmark, not a timed test: copies of the typical macro deck that ``signoff sim``
   wrote (extracted array), cut to its first 0.40 us, were started together with nothing
   else running. Four copies took 86.0 to 87.5 s of CPU each in 87.8 s, eight copies
   88.6 to 92.0 s each in 92.3 s, and six copies beside two other macro runs 88.3 to
   91.1 s each in 91.6 s. Eight at once finish 1.9 times the work of four and 1.3 times
   that of six in the same wall time, so ``.ci/run`` now gives ``signoff run`` one
   simulation per core. The same window cost 77.8 s of CPU with the schematic array and
   its wire estimates and 91.1 s with the extracted array, run side by side (599 against
   619 timepoints, 3,481 against 3,610 iterations): extraction adds about 17%.

Time of the sign-off with the extracted array
---------------------------------------------

Symptom
   ``bash .ci/run`` on a clean clone of ecaaae5 took 5,638 s, over the aim of 60 minutes
   and the limit of 90.
Cause
   Four to seven stand-in runs of ``make corners-standin`` shared the eight cores with
   the sign-off's eight simulations for its last 80 minutes, so every run went about
   1.5 times slower. The sign-off itself held the typical macro run and four whole
   corner runs (1,555 to 2,247 s of CPU each under that load), 16 corner runs and the
   0.8 V run that stopped after 62 to 1,389 s, the power run, 35 replica runs of about
   280 s each at the configuration's ``reltol`` (30 of them the mismatch samples) and
   the fault's five replica runs.
Fix
   None needed. The CI run of b8de355 (the same circuit) with nothing else on the machine took
   3,563 s in all, within the aim of 60 minutes. Should every macro run end, the 22 runs
   would cost 1,100 to 1,400 s of CPU each, 50 to 65 minutes of eight cores on their own.

Model read access 21% short of the transistors
----------------------------------------------

Symptom
   The first model gave 0.414 ns of read access at tt, 1.2 V, 27 C against 0.523 ns from
   the read bench's circuit in the same corner (model bench run with ``signoff sim`` on the
   extracted array), 21% short and outside the specification's 15%.
Cause
   Three parts of the column were missing from its block. A waveform dump of the read
   bench showed the bitline falling no faster than the model's slope once it moved, but
   starting about 100 ps late: the wordline rises in 233 ps (10 to 90%) from the
   decoder's NOR, and the read foot reaches ground 153 ps after the wordline's 50% point.
   A block with an ideal wordline and its foot tied low missed both. With the decoder and
   all 16 foot drivers in the block, a free discharge in the block still read 567 ps,
   because the write bitlines were tied to VDD. In the macro they float high in phase B,
   so their 4.9 fF of coupling to RBL15 (WBLB14 in the extraction) shrinks in series with
   their own load.
Fix
   The column and replica blocks now open their wordline through the row decoder, load
   FOOT_EN with every foot driver and leave the write bitlines to the write drivers. The
   model gained a wordline term, the read current lost while the wordline and foot
   switch, in units of the settled read current, taken over the time a discharge takes.
   A free discharge in that block read 521 ps against 523 ps from the read bench, and the
   model read 530 ps (1.3% long). The bitline load is still taken in phase A, where the
   write bitlines are held, so the model errs slightly long.

NaN in the strobe block at 0.8 V
--------------------------------

Symptom
   In one mismatch sample at tt, the strobe block at 0.8 V stopped at its first step with
   every node NaN ("Transient solution failed"), and the model bench exited.
Cause
   The block solved an operating point with the decoder, the replica column and the delay
   line, and a PSP iterate diverged there (Design failures, "NaN iterates after the read
   foot").
Fix
   The strobe and sense-edge blocks power up from zero with ``uic`` and a 1 ns supply
   ramp, and every measure starts after the power-up. The same sample's block then ran
   (t_fixed 3.714 ns, tap 0.715 ns), and the typical figures were unchanged.

Operating point of the spread copies
------------------------------------

Symptom
   The model bench's first mismatch sample at sf, 0.9 V, -40 C, and at ss, 0.8 V, -40 C
   in the supply sweep, stopped in the spread block: gmin stepping and source stepping
   failed and the DC sweep was aborted (datasheet runs on 482a313).
Cause
   The block solved an operating point and swept 64 copies of ``rbl_sense``, each with
   an untimed flop, and 64 cells at once. With some mismatch draws no starting point
   converged.
Fix
   The block powers up in a transient with ``uic`` and reads the cells' currents once
   they have settled. A first version took each copy's trip from a slow bitline ramp, but
   each sense output lagged the ramp by its own delay, and at ss, 0.9 V, -40 C the trip
   sigma came out at 14.7 mV, far above the trip bench. Each sense copy now has its output
   tied to its input and settles at its own switching point. Against the DC sweep of the
   same samples, the trip sigma was 4.93 mV against 5.11 mV at tt and 6.62 mV against
   6.71 mV at sf, 0.9 V, -40 C, and the read-current sigma was unchanged (4.52% and 9.71%).

Sign-off time with the model
----------------------------

Symptom
   ``bash .ci/run`` on a clean clone of 7a45205 took 4,653 s, within the limit of 90
   minutes but over the aim of 60 (3,563 s before the model, logic bench and flow).
Cause
   The model bench adds five runs without mismatch of about 400 to 500 s of CPU each
   (the read bench's deck and four drift points beside the corner's own), ten sampled
   runs of 60 to 150 s, and two supply sweeps of about 700 s in the first samples at tt
   and ss. The planted faults run after the rows, one after another, and took 615 s.
   An earlier run on e31de24, whose keeper fault reran the whole model bench, spent
   646 s on faults.
Fix
   The keeper fault reruns a short bench of the corner's own point (``model_point``,
   66 s at ss). Not fixed: the sweeps and the drift points could move to a make target,
   but the model bench prints them as its figures, so they stay in CI.

Replica flop start state
------------------------

Symptom
   With the replica sense's clock pin tied to ground (the planted fault
   ``tests/faults/replica_clock_cut.patch``), the calibration run at tt, 1.2 V, 27 C still
   ended at code 7 in 10 clocks with CAL_FAIL low, so every calibration row passed. The
   flop's record showed two faults. Its slave went from the ``.ic`` state (s1 at 0,
   REP_Q at 1) to s1 at VDD within 0.2 ns of the start. Later, while its pass gate was
   off, the slave flipped in one accepted step from 476.8 to 477.5 ns (0.68 ns) and back
   from 526.9 to 527.7 ns (0.83 ns), in both steps together with the master, whose m1
   fell from 0.84 to 0.22 V and from 0.95 to 0.23 V. No device drives the slave there.
   (``signoff sim ... calibration --corner tt`` on a copy with the patch applied, flop
   nodes saved.)
Cause
   The deck set s1 and m1 alone. Under ``uic`` every other node starts at 0 V, so s2 at
   0 V turned the slave's feedback inverter on towards VDD, and the feedback node sf
   pulled s1 up through the hold gate within the first steps. The later flips are a
   numerical effect of large steps. With the pass gate off the slave is a bistable pair
   whose only link to the switching master is the off gate's capacitance. Over a 0.7 ns
   step the companion conductance of that capacitance is small against the latch's loop
   gain, so the discretised equations have two stable roots, and Newton, which starts
   from a predictor that the master's edge has moved, can settle in the other one. The
   kit's PSP in OSDI has no voltage limiting, and ``set xtrtol=7`` widens the truncation
   error that the step control accepts, so such a step is not refused. This cause was
   read from the record and the solver's rules. No smaller deck reproduced it.
Fix
   The calibration deck (and the 100 MHz deck of ``make fast``) take their circuit from
   ``benches/macro_core.sp``, which sets both sides and the feedback node of each latch of
   the replica flop (m1, m2, mf, s1, s2, sf). With the patch applied, REP_Q then held at
   1.2 V from 0.1 ns to the end of the run, and the search ended at its first access with
   code 1 in 4 clocks, so the ``calibration_code`` row fails for the reason the fault
   models (same bench, copy with the patch). The numerical flip itself was not removed,
   and it can still happen in a long run. The macro and power decks keep the two lines
   they had, so their flop starts at 0. With every node set, the typical macro run
   stopped on a NaN iterate at 3.352 us, inside the pattern, where it had run to its end
   before (``signoff sim ... macro --corner tt --at vdd=1.2 --at temp=27``). ctrl judges
   REP_Q only after an access at the current code, so neither start state can end the
   search (logic bench, REP_Q held at 1 and at X through reset).

Power run stops with read data at 1e-3
--------------------------------------

Symptom
   Once the power schedule read back the rows it wrote, the typical power run stopped with
   "timestep too small" at 0.782 us, 2 ns after the falling edge of the write to row 4,
   the fifth write of the window (``signoff sim ... power --corner tt``, extracted array,
   ``reltol=1e-3``). The deck still printed a ``power_uw`` averaged up to the stop.
Cause
   The NaN-iterate stop of "NaN iterates after the read foot". The same deck with the PSP
   terminals clamped during Newton (``build/standin/psp_clamp.so`` preloaded) ran to the
   end with 188.94 uW and 0 errors of 128. Which device diverged was not recorded.
Fix
   The power deck keeps the configuration's ``reltol=1e-4``. The run then ended with
   0 errors of 128 bits and 189.75 uW. This doubles its cost: 8,064 timepoints and
   1,636 s of CPU against 3,389 and 876 s for the clamped run at 1e-3, both on a machine
   shared with about eleven other simulations. The deck prints ``power_uw`` only when its
   record reaches the end of the window.

Margin in sigma from the read-current shortfall
-----------------------------------------------

Symptom
   The model's margin row read 64.2 sigma at ss and up to 148.0 at ff (CI run of 7a45205),
   a time margin over an access sigma linearised as dt/dI = -t/I. A column misses the
   strobe only when its read current falls to about a fifth of nominal, far outside that
   linear range.
Cause
   Mismatch is Gaussian in threshold, and the read stack's current falls steeply below
   its nominal gate drive. At ss, 0.9 V, -40 C the offset sweep of the stack gave 65.7%
   of the current at -100 mV, 28.5% at -200 mV and 6.5% at -300 mV, and the 64 copies of
   the first mismatch sample gave 10.7% of current spread, 40.9 mV referred to the gate.
   The sense inverter also slows on a slow bitline: at the failing slope (0.12 V/ns) its
   delay was 3.43 ns against 0.67 ns at the nominal slope, because its 2 um PMOS sits near
   threshold at the trip and charges the keeper gates on SO with little current.
Fix
   ``bigstrobe/model.py`` now takes the margin as the smallest distance, in sigma of the
   three spreads together (read-stack gate offset, sense trip, mean offset of the
   replica's four stacks), to a draw at which a measured column's sense output just
   meets the calibrated strobe, with the sense delay of the failing slope. In design runs
   (``signoff sim ... model --samples 2`` at each corner, before the offset sweep was
   widened) it gave 5.29 and 6.03 sigma at ss, 5.83 and 6.59 at sf, 7.87 and 8.81 at fs,
   and at least 7.99 at ff and 9.85 at tt, where the failing offset lay beyond the sweep.
   The sweep now reaches 0.85 VDD below the gate, and the CI run of be12cb1 gave 5.29 and
   6.03 sigma at ss, 5.83 and 6.59 at sf, 7.87 and 8.81 at fs, 10.08 and 10.98 at tt and
   11.03 and 12.49 at ff. ss and sf miss the 7-sigma row, which stands in
   ``signoff/pending``. No design change was tried yet. A hand estimate from the
   same parameters shows that a strobe moved later gains little, because at ss the stack's current e-folds in about
   45 mV of offset: 7 sigma needs the column to meet the strobe with about 8.5% of its
   current, a strobe near 20 ns. A read stack of twice the area (RA and RD at 0.4 um)
   halves the offset variance and doubles the current. The same estimate gives about 9.5 sigma at ss with the strobe where it is, if the
   replica's load doubles with it. That change reaches the bitcell, the drawn array and every bench, and is left to
   the strobe redesign.

Margin from the nominal design
------------------------------

Symptom
   In a sampled run the margin in sigma started from that sample's own draw: the
   measured column's read current and trip, the replica's current, the sense delay and
   the code were the sample's, and the search then added the column's and the replica's
   spreads once more. The current-to-offset map summed eight mismatched stacks, which at
   ss, 0.9 V, -40 C read 0.285, 0.252 and 0.251 of their zero-offset current at -200 mV in
   three samples where one nominal stack reads 0.278. The failing-slope sense delay was
   taken once, and the sigma of 64 copies is itself uncertain by about 9%, so a figure of
   7 was known to about 0.6 sigma.
Cause
   The model had been written around one sampled run's blocks, with no nominal
   reference beside them.
Fix
   A sampled run now writes a nominal header (each ``_mismatch`` library section of the
   kit replaced by its nominal one) and runs every block of the point on it, so the point
   is the nominal design's in every run, and only the spreads come from the sample. The
   offset map is one stack with ``mm_ok=0``, and its current at zero offset is the
   reference each copy's current is mapped against. The sense delay and the search are
   repeated at the failing slope until the failing current moves by less than 1% (4 to
   6 passes). The read copies rose from 64 to 288 and the sense copies from 64 to 128.
   The column's deadline is a setup time before STROBE_RD (next entry). Margins in sigma
   of the two mismatch samples, before (CI run of be12cb1) and after (``signoff sim
   signoff/bigstrobe.toml model model_point -j 8``, model figures):

   .. list-table::
      :header-rows: 1

      * - Corner
        - Before
        - After
        - Uncertainty from the copies
        - Failing read current
        - Code
      * - tt, 1.2 V, 27 C
        - 10.08, 10.98
        - 10.14, 9.59
        - 0.42, 0.40
        - 17.3%
        - 5
      * - ss, 0.9 V, -40 C
        - 5.29, 6.03
        - 5.60, 5.07
        - 0.23, 0.21
        - 20.8%
        - 6
      * - ff, 1.32 V, 85 C
        - 11.03, 12.49
        - 11.32, 11.01
        - 0.47, 0.46
        - 17.7%
        - 5
      * - sf, 0.9 V, -40 C
        - 5.83, 6.59
        - 6.05, 5.49
        - 0.25, 0.23
        - 20.7%
        - 7
      * - fs, 0.9 V, 85 C
        - 7.87, 8.81
        - 7.93, 7.33
        - 0.33, 0.31
        - 17.1%
        - 4
      * - tt, 0.9 V, -40 C
        - not judged
        - 6.57, 5.98
        - 0.27, 0.25
        - 19.1%
        - 6
      * - ff, 0.9 V, -40 C
        - not judged
        - 7.36, 6.73
        - 0.31, 0.28
        - 19.6%, 17.9%
        - 6
      * - fs, 0.9 V, -40 C
        - not judged
        - 6.96, 6.36
        - 0.29, 0.27
        - 18.9%
        - 5

   Both samples now share one point and differ only in their copies' spreads (a gate
   offset sigma of 40.0 and 44.1 mV at ss), so the second sample is the lower at every
   corner. The failing column keeps 17 to 21% of its read current, against 22 to 24%
   before. Which of the changes moved it was not separated. The model's codes equal the
   replica bench's at the five corners. ss and sf
   still miss 7 sigma, and ``model_margin_sigma`` stands in ``signoff/pending`` for the
   strobe redesign. The points at 0.9 V, -40 C of tt, ff and fs miss it too. They ran as
   a row of their own in the CI run of 371d14e and were then taken out of the sign-off
   for its time, and ``make margin-cold`` runs them.

Setup of the data flops in the model
------------------------------------

Symptom
   With the flop's setup counted on the replica's flop as well, the model calibrated to
   code 7 at ss, 0.9 V, -40 C and 8 at sf, 0.9 V, -40 C, where the transistor runs
   calibrate to 6 and 7 (calibration bench at ss, ``signoff sim ... calibration --corner
   ss --at vdd=0.9 --at temp=-40``: code 6 in 9 clocks).
Cause
   The setup block drives SO from a bitline falling linearly at the replica's mean slope,
   and there a flop with SO 303 ps ahead of the strobe never took its 1 at ss, 0.9 V,
   -40 C. In the calibration bench at the same point (a copy of the deck that
   ``signoff sim`` wrote, with the replica's nodes saved) the replica flop took REP_Q = 1
   at its last search access with SO only 261 ps ahead of STROBE, and its SO rose in
   930 ps from 10 to 90% against 1,140 ps in the block. Which part of the replica's
   bitline makes its edge the faster was not separated.
Fix
   The model finds the code from the replica's crossing alone, which gives the
   transistor codes (6 at ss and 7 at sf), and counts the setup on the columns only. A
   column's load is wire, junctions and gates, close to the block's linear ramp. The
   column's deadline is STROBE, plus the STROBE to STROBE_RD delay from the strobe block
   (now run with RE high and the 16 data flops on STROBE_RD), less the setup. A flop
   counts as capturing when Q rises at all inside the block's run, since Q is read a
   clock edge later. A first pass of 16 copies spaced 100 ps apart and a second across the
   step where capture failed give the setup to about 7 ps.

Datasheet runs stopped on a missed row
--------------------------------------

Symptom
   ``make datasheet`` on a clean clone of 9ea8035 ran its twelve ``signoff sim`` runs in
   1,781 s and then drew no plot.
Cause
   ``signoff sim`` exits 1 when any row it judged is missed (``model_margin_sigma`` at ss
   and sf), and ``scripts/datasheet_runs.py`` counted every non-zero exit as a failed run.
Fix
   A run now counts by what ``signoff sim`` wrote. It gave its figures when its
   ``spec/table.md`` and the row lines it printed (``build/datasheet/NAME.log``) name the
   same rows and every row has a value. Each run's missed rows are printed beside it,
   stretch rows marked, and a run with a row that has no value, or without a readable
   table or log, still fails the target (``tests/test_datasheet_runs.py``). The whole
   target was not rerun in this release.

Standby current of the sense columns
------------------------------------

Symptom
   The whole core drew 1,051.1 nA in standby at ff, 1.32 V, 85 C, against 1.124 nA per bit
   (288 nA for 256 bits) in the array's own row. The sense columns took 267.0 nA of it,
   16.7 nA each, most of it through the off 2 um PMOS of the sense inverter (standby split
   bench, each block on a supply of its own, ``make standby-split``).
Cause
   While RBL is precharged the sense PMOS sees its full VDS with its gate at VDD, and a
   0.13 um PMOS of 2 um leaks 7.5 nA there.
Fix
   Not adopted. A 2.5 um, 0.2 um PMOS kept the trip within 0.02 VDD at every corner (trip
   bench: 0.614, 0.583, 0.648, 0.613 and 0.582 VDD at tt, ss, ff, sf and fs), read access
   at ss rose from 2.04 to 2.11 ns, the replica bench read row 15 correctly with 6.90 taps
   of lead at tt and 8.57 at ss, and the core's standby current fell to 958.6 nA. The
   typical macro run with it then stopped on a NaN iterate at 0.902 us ("trouble with
   node clk", ``signoff sim ... macro --corner tt --at vdd=1.2 --at temp=27``), so the
   pattern row could not be judged. Two stacked 2 um PMOS leaked as little but lowered
   the trip by 0.02 to 0.05 VDD, and two stacked 4 um devices kept the trip with four
   times the gate load on RBL (block screen of the sense inverter). The split by block
   is now ``make standby-split``, outside CI, and the stretch row ``macro_standby``
   (540 nA) stands unmet. Even with no sense leakage the other blocks add up to about 780 nA, so the
   decoder (216.6 nA), the replica column (166.5 nA) and the write drivers (152.9 nA)
   need cuts too.

Print lines of the replica bench
--------------------------------

Symptom
   The replica bench's rule that a sense output which never rises counts as a whole
   window late could never apply: such a run would have stopped the bench instead.
Cause
   ngspice prints nothing on a ``print`` line if any vector on it is missing, and
   ``t_sense`` shared its line with the figures the bench requires.
Fix
   Every measure that may fail prints on a line of its own. The read deck also starts
   column 14's flop with Q14 high and every latch node set, so its read of a 0 has an
   edge to time for the clock-to-Q figures.

The macro at 100 MHz
--------------------

Symptom
   ``make fast`` (the calibration deck's circuit at a 10 ns clock, tt, 1.2 V, 27 C)
   calibrated to code 5 with READY at 85.3 ns, then read the checkerboard with 0 errors
   of 256 bits, and stopped with "timestep too small" at 0.562 us during the
   complement's writes, after 5,309 timepoints and 1,625.6 s of CPU. The complement was
   not read, and the run gives no sign-off figure.
Cause
   The NaN-iterate stop of "NaN iterates after the read foot".
Fix
   None yet. The 256 bits were checked with the macro bench's read check on the part of
   the record that the run reached.

Cost of the sign-off, bench by bench
------------------------------------

Symptom
   ``bash .ci/run`` on a clean clone of be12cb1 spent 6,499 s in the macro
   configuration's rows alone, against 3,991 s in the CI run of 7a45205, and so passed
   the limit of 90 minutes, and with the planted faults the stop at 120.
Cause
   The machine ran the same work about a third slower: the typical macro run took
   2,311 s of CPU against 1,760 s, with the same 7,859 timepoints and 60,158 iterations.
   The release also added work. The CPU of each bench in that run, with eight runs at a
   time on eight cores (ngspice's analysis time for the decks, the run's elapsed time for
   the command benches):

   .. list-table::
      :header-rows: 1

      * - Bench
        - Runs
        - CPU each
        - CPU in all
      * - macro
        - 22
        - 107 to 2,372 s
        - 21,461 s
      * - replica
        - 35
        - 377 to 598 s
        - 17,728 s
      * - model
        - 15
        - 107 to 831 s
        - 5,446 s
      * - drift
        - 4
        - 446 to 512 s
        - 1,930 s
      * - power
        - 1
        - 1,871 s
        - 1,871 s
      * - leakage
        - 1
        - 1,348 s
        - 1,348 s
      * - read
        - 1
        - 390 s
        - 390 s
      * - calibration
        - 1
        - 200 s
        - 200 s
      * - cell, trip, flow, logic, model_point
        - 453
        - under 80 s
        - about 600 s

   Five of the 22 macro runs end, at 1,994 to 2,372 s each (2,238 s on average). The 16
   corner runs and the 0.8 V run that stop cost 107 to 1,671 s. Had all 22 run whole at
   about 2,240 s, the macro bench alone would cost about 49,300 s and the whole sign-off
   about 79,000 s, 164 minutes of eight cores before the planted faults. The stand-in runs'
   own CPU was not measured in this release (``make corners-standin`` was not rerun,
   because no circuit changed). The power run costs twice its earlier figure, because
   its deck keeps ``reltol=1e-4`` (entry "Power run stops with read data at 1e-3"), and
   the leakage bench twice, because it holds a second copy of the core for the split by
   block.
Fix
   Partial. The replica, drift and model decks used ngspice's default sparse solver,
   where the macro and power decks had KLU. With ``.option klu`` the replica bench at tt
   took 202 s of CPU against about 400 s for the same deck with the sparse solver run
   beside it, with every figure equal to the last printed digit (7.1604 taps, code 5,
   2.4096 ns RWL to Q). The replica and drift benches and the model bench at every
   corner, with their samples, were rerun with KLU before it went in (``signoff sim``
   with the machine shared by the CI run). The replica bench gave the same code, lead and
   read errors as the CI run at all five corners, to the last printed digit, and a least
   lead of 7.0214 taps over the 30 samples against 7.0212. The model gave the same
   margins in sigma to three decimals, 8.99 taps on ``model_margin_slow`` and a drift
   margin of 0.879 ns at ff against 0.894 ns. The planted short keeper still failed
   ``read_replica_extracted`` (-36.3 taps at sf). That saves about 10,000 s of the 51,000,
   so the sign-off should fall to about 95 minutes on this machine, still over 90. The
   CI run itself took 8,039 s in all, 1,469 s of it in the planted faults, with these
   verification runs sharing the machine for its last 30 minutes. The projection with
   every macro run whole stays far above 110 minutes, so the next step is a cheaper
   macro run, not fewer checks.

Cost of the sign-off with the margin from the nominal design
------------------------------------------------------------

Symptom
   ``bash .ci/run`` on a clean clone of 371d14e, alone on the machine, took 6,390 s: the
   sign-off's rows 5,724 s and its four planted faults 592 s, all caught. That is over the
   90 minutes allowed, where the clean CI run of 9ea8035 had taken 3,863 s.
Cause
   The machine is slower. The same typical macro run, with the same 7,859 timepoints
   and 60,158 iterations, took 2,381 s of CPU here against about 1,300 to 1,500 s for each
   macro run that ended in the run of 9ea8035. The rows' runs add up to about 45,100 s of
   CPU, 94 minutes of eight cores, and the runs were packed well enough that the rows
   took 95 minutes. The model bench also grew: its sampled runs now take the nominal
   point as well, the strobe block carries the 16 data flops, the setup block is new,
   and the spread block holds 288 read and 128 sense copies. CPU of each bench in that
   run, with eight runs at a time (ngspice's analysis time for the decks, each run's
   elapsed time for the command benches):

   .. list-table::
      :header-rows: 1

      * - Bench
        - Runs
        - CPU each
        - CPU in all
      * - macro
        - 22
        - 110 to 2,502 s
        - 22,320 s
      * - replica
        - 35
        - 210 to 323 s
        - 9,849 s
      * - model
        - 21
        - 148 to 1,464 s
        - 7,818 s
      * - power
        - 1
        - 1,988 s
        - 1,988 s
      * - drift
        - 4
        - 201 to 226 s
        - 870 s
      * - leakage
        - 1
        - 783 s
        - 783 s
      * - read
        - 1
        - 444 s
        - 444 s
      * - calibration
        - 1
        - 228 s
        - 228 s
      * - cell, trip, flow, logic, model_point
        - 453
        - under 120 s
        - 592 s

   Of the model's 21 runs, the five without mismatch took 832 to 1,464 s (the read bench
   and four drift points beside the corner's own), and the 16 sampled runs 148 to 254 s.
   In a design run alone the spread block with 288 read and 64 sense copies took 75 s at
   ss, and 130 s with 128 sense copies. The leakage bench without its second core took
   783 s against 1,348 s in the CI run of be12cb1, on a machine of about this speed.
   The five macro runs that ended took 2,164 to 2,502 s, 2,353 s on average. Had all
   22 run whole at that cost, the macro bench alone would take about 51,800 s and the
   rows about 74,600 s of CPU, 155 minutes of eight cores, before the planted faults.
Fix
   Partial. The six sampled runs at 0.9 V, -40 C of tt, ff and fs (1,019 s in that
   run) left the sign-off for ``make margin-cold``, and the standby split left it
   for ``make standby-split``. The sign-off stays over 90 minutes on this machine, and
   the macro run's own cost is the lever that remains (timepoints and what the deck
   simulates beyond the macro), left to the strobe redesign's release.

Strobe path after the selected tap
----------------------------------

Symptom
   At ss, 0.9 V, -40 C the strobe at code 0 came 4.06 ns after the replica wordline, twice
   the slowest column's 2.0 ns access, and 3.38 ns of it came after the selected tap
   (model_point bench at ss on 9f28b8c, model figure). A read at code 0 was already
   correct, so the calibration did not decide the read.
Cause
   The 16:1 tree of minimum transmission gates barely conducts near mid-rail at 0.9 V with
   slow, cold devices, and the first starved stage sat in every code's path.
Fix
   The wave enters the delay line at stage 16 - CODE and the last stage sets the strobe
   latch, and code 0 sets the latch straight from IN through a NAND3 on its predecode
   lines and an inverter, so the strobe passes exactly CODE starved stages and no tree.
   A first cut that entered at stage 15 - CODE kept one 1.42 ns tap in every path (1.97
   ns at code 0 at ss, 0.9 V, -40 C, ``delay_line`` bench, schematic). With the direct
   entry the same bench gives 0.81 ns from IN to STROBE at code 0 there and 0.17 ns at ff,
   1.32 V, 85 C.
   This is on the branch ``strobe-redesign``, not on main (Design failures, "NaN
   iterates with the 0.4 um read stack").

Starved share of a tap
----------------------

Symptom
   With the starving gate forced to VDD the landed tap kept 86.8% of its length at ff,
   1.32 V, 85 C (0.121 of 0.139 ns, ``delay_line`` bench on the landed netlist), so the
   tap hardly followed the read current there.
Cause
   The starving device carried a whole read-stack current, as much as the stage's
   inverter and NOR3 passed unstarved, so those gates set most of the tap.
Fix
   The stage's unstarved part is fast (a 0.6 um NMOS on the previous tap, a 1.2 um
   starving device, and an inverter output whose input is pulled up by a 0.15 um PMOS at
   precharge in place of the NOR3), and the bias diode XMND is 2.75 times the starving
   device, so each stage carries that fraction of the mirrored read current. Unstarved
   share at ff, 1.32 V, 85 C, mean tap from IN to the last stage (``delay_line`` bench,
   schematic): 30.0% at a ratio of 2.5 and 27.8% at 2.75, which was adopted. A first cut
   with an entry stage at every code, timed over its 15 chained taps alone, gave 32.5%
   at a ratio of 2.
   The tap is then 0.154 ns at ff, 1.32 V, 85 C and 1.58 ns at ss, 0.9 V, -40 C.
   This is on the branch ``strobe-redesign``, not on main (Design failures, "NaN
   iterates with the 0.4 um read stack").

Model's bitline blocks at 1.32 V
--------------------------------

Symptom
   With the 0.4 um read stack the model's column block stopped with a time step too
   small at 11 of the 20 corner points (``model_point`` bench over the 20 points). Most
   stops came within 1 ns of the start, in the decoder's WLEN gate and clock nodes, and
   one at ss, 0.9 V, -40 C came at 5.65 ns as the bitline source rose again.
Cause
   PSP iterates that turn NaN (Design failures, "NaN iterates after the read foot"). The
   early stops came with the supply present from the first step while every node started
   at zero. A 0.1 ns step in place of 0.25 ns let the run at ss, 0.9 V, -40 C end, and a
   0.1 ns largest step with the 0.25 ns step did not, nor did either remove the early
   stops.
Fix
   The bitline blocks power the periphery up over 0.5 ns, with the array on a supply of
   its own that is there from the start so the cells keep their set values. A block that
   still stops on a time step too small is run again with the next of three step
   settings, and the bench says so. All ten points at 1.32 V then ran (``model_point``
   bench, model figure). The column block at 0.9 V, -40 C of tt, ff and fs still stopped
   with all three settings in the model bench's runs without mismatch.
   This is on the branch ``strobe-redesign``, not on main (Design failures, "NaN
   iterates with the 0.4 um read stack").

Margin in sigma at the slow corners
-----------------------------------

Symptom
   ``model_margin_sigma`` read 5.60 and 5.07 sigma at ss and 6.05 and 5.49 at sf, the two
   mismatch samples of each (CI run of 371d14e, model figure), against the row's 7.
Cause
   The read stack's gate-referred spread was 40 to 44 mV at ss, and the failing column
   kept about 21% of its read current at the calibrated strobe. A later strobe gains
   little, because the stack's current falls slowly with offset there.
Fix
   Attempt 1 widened the cell's read access and driver devices from 0.20 to 0.40 um
   (about 1.7 times the read current, 17.5 uA at ss, 0.9 V, -40 C), widened the read foot
   to 1.2 um to keep it three times the driver, and doubled the replica's dummy load to
   eight gates, so the replica, whose four stacks widened too, crosses about as late as
   before. The strobe redesign above came with it. The margins became 9.52 and 8.65 sigma
   at ss and 10.03 and 9.15 at sf (``signoff sim`` of the model bench with two samples
   at ss and sf, model figure), with a gate-referred spread of 29 to 32 mV and the
   failing column at 10.3 to 10.5% of its current. The calibrated code at ss is 6 with a
   1.61 ns tap, so STROBE rises about 10.4 ns after the replica wordline and STROBE_RD
   0.41 ns later. At tt, ff and fs the sampled runs gave 11.67 to 16.69 sigma.
   This is on the branch ``strobe-redesign``, not on main (Design failures, "NaN
   iterates with the 0.4 um read stack").

Read latency at ss, 0.9 V, -40 C
--------------------------------

Symptom
   The stretch row ``read_latency_slow`` (RWL15 to Q at most 6 ns at ss, 0.9 V, -40 C)
   is not met. With the redesigned strobe the calibrated code there is 6 with a 1.61 ns
   tap, and STROBE comes about 10.4 ns after the replica wordline (model figure).
Cause
   Three rows fix the strobe's place at that point. At least 70% of a tap must be starved
   delay at ff, 1.32 V, 85 C, which keeps the tap there at 0.154 ns, about 3.6 times the
   unstarved 0.043 ns. The tap follows the read current, so it is 10.3 times longer at
   ss, 0.9 V, -40 C (1.58 ns, ``delay_line`` bench). The replica must lead the code-0
   strobe by at least 4 taps at every point, and ss, 0.9 V, -40 C has the smallest lead
   (4.54 taps), so the replica crosses at least 6.4 ns after the code-0 strobe there, and
   the strobe comes one to two taps after the replica.
Fix
   None in this release. The row stays a stretch row with its figure. A shorter read at
   ss needs a tap that grows less from ff to ss than the read current does, or a finer
   tap at the slow points with a longer code.
   This is on the branch ``strobe-redesign``, not on main (Design failures, "NaN
   iterates with the 0.4 um read stack").

Delay line start state
----------------------

Symptom
   The replica bench's calibration access read every tap and the strobe within 25 ps of
   the start and ended at code 15 with CAL_FAIL at tt, ff, sf and fs, and the same
   access at ss ran out of its window before the strobe at code 15 rose.
Cause
   Each stage's output is an inverter on a node that a weak PMOS pulls up at precharge.
   From all-zero nodes under ``uic`` every stage output rose at the first step, and the
   last one set the strobe latch. At ss, 0.9 V, -40 C fifteen 1.58 ns taps outlast the
   25 ns low phase of a 20 MHz clock, so the code-15 access, which times every tap,
   never strobed.
Fix
   Every deck that holds the delay line starts its stage nodes precharged and its set
   path idle with ``.ic``, every edge in the replica bench is searched from 1 ns before
   the falling clock, and the replica bench's calibration access keeps its clock low
   for 75 ns. The model's calibrated codes are 6 to 9 at the 20 points (``model_point``
   bench, model figure), so a calibrated strobe stays well inside the low phase.
   This is on the branch ``strobe-redesign``, not on main (Design failures, "NaN
   iterates with the 0.4 um read stack").

NaN iterates with the 0.4 um read stack
---------------------------------------

Symptom
   With the 0.4 um read stack, the 1.2 um read foot, the eight-gate replica load and the
   redesigned delay line, the typical macro run stopped with a time step too small at
   0.4014 us, in a calibration access as the last tap rose (``signoff sim`` of the macro
   bench at tt, extracted array). Plain ngspice runs of the deck that ``signoff sim``
   wrote, each changed in one place, stopped as follows. The ``gmin`` and largest-step
   rows and ``reltol`` 1.25e-3 and 8e-4 ran on the deck before the delay line's start
   state was set, which stopped at the same 0.4014 us.

   .. list-table::
      :header-rows: 1

      * - Change
        - Stop
      * - none, again after the delay line's start state was set
        - 0.4014 us
      * - ``gmin=1e-11``, a largest step of 5 ns, or ``rshunt=1e12``
        - 0.4014 us
      * - ``reltol`` 2e-3, 1.5e-3, 1.25e-3
        - 1.302 us, 1.102 us, 0.551 us
      * - ``reltol`` 9e-4, 8e-4, 7e-4
        - 1.302 us, 2.103 us, 1.402 us
      * - ``reltol`` 6e-4, 5e-4
        - 2.553 us, 3.025 us of 4.35 us
      * - ``reltol=1e-4``, the configuration's tolerance
        - none: 0 errors in 512 bits at code 9 after 12 clocks, in 3,983 s of analysis
          against 1,628 s for the landed run at 1e-3 (``signoff sim`` of a copy of the
          branch with the deck's tolerance changed)
      * - ``rshunt=1e10``
        - 0.602 us
      * - the strobe latch set through a NOR2 with the last tap, as first cut
        - 1.202 us
      * - the landed delay line with the new cell, foot and replica load
        - 1.203 us

   Typical macro runs of designs between the landed one and this one, written by
   ``signoff sim``, stopped too: the landed design with the 0.4 um cell alone at
   0.5515 us, with the redesigned delay line alone (0.2 um cell) at 0.5519 us, this design
   with the 0.6 um foot at 0.4014 us, and this design with the four-gate replica load at
   0.6017 us. Every stop of the table but one came 1.3 to 2.7 ns after a falling clock
   edge, about when STROBE closes WLEN in an access, and the decoder's WLEN NOR2 series
   node was the node named in several stops of the model's column block.

   With the PSP terminal voltages clamped during Newton as in ``make corners-standin``
   (``scripts/psp_clamp.c`` preloaded into ``signoff sim``), the branch's typical macro
   run ended with 0 errors in 512 bits, calibrated at code 9 in 12 clocks, with no
   strobe fault and 3.99% of VDD on unselected wordlines (2,034 s of ngspice analysis,
   37,603 of 249.8 million PSP evaluations clamped). Its run at ss, 0.9 V, -40 C ended
   with 0 errors at code 6 in 9 clocks (2,161 s). These are stand-in runs outside the
   sign-off, and they show that the redesigned macro reads and writes where it is
   simulated to the end.

   The model's column block stopped at 0.9 V, -40 C of tt, ff and fs with each of its
   three step settings, and the replica bench's read at ss stopped at 35.6 ns in a copy
   with a stronger keeper, where ``rshunt=1e12`` let it end. The power run, at the
   configuration's ``reltol=1e-4``, ended with 0 errors in 128 read bits at 216.4 uW
   (1,501 s of ngspice analysis), and the calibration run ended at code 9 in 12 clocks.
Cause
   PSP iterates that turn NaN (Design failures, "NaN iterates after the read foot"). The
   landed delay line stops the run as well, and so does the landed design with either
   change alone, so the landed typical run ends by a narrow chance rather than because
   its circuits avoid the stops. Each cell's read-stack middle node floats while its
   stored 0 and its low read wordline hold both devices off, in every cell that stores
   0. That these nodes cause the stops was not shown.

   A watch run (``scripts/psp_clamp.c`` with ``PSP_WATCH=5``, clamping nothing) of the
   same deck cut to 0.45 us recorded Newton passes with a terminal over 5 V: 15 at
   0.2759 us, on the series nodes of the decoder's NAND and WLEN NOR2 (up to 15 V) and on
   a gate of the replica sense (21 V), one at 0.3511 us, and at 0.4014 us the series
   nodes of the last delay-line stage's entry stack at 9 to 11 V. All of these
   converged. A variant that follows each node between Newton passes (outside the
   project) showed the last stage's entry stack still moving by 6.4 V in the eighth pass
   at 0.40140 us, a point accepted after the sixteenth, and no pass raising the PSP's
   limiting flag. In the next step, 0.27 ns long, the fifteenth pass put the gate of
   stage 8's pull-up, which is tap 7, at 8.6 kV, and the retries grew it to 1e7 V before
   the first NaN. ngspice's OSDI load
   evaluates each device at the simulator's last iterate (the ``prev_solve`` it passes is
   the previous right-hand side, ngspice source, ``src/osdi/osdiload.c``), and after a
   failed solve the step is cut by eight and Newton starts again from that iterate, so
   the kit's PSP, which limits no terminal voltage, never sees the last accepted point
   again.
Fix
   Tolerances that only move the stop. Plain ngspice runs of the typical deck that
   ``signoff sim`` wrote, each changed in one place, first over 0.45 us and then whole:

   .. list-table::
      :header-rows: 1

      * - Change
        - 0.45 us window
        - Whole run
      * - none
        - stop at 0.4014 us
        - stop at 0.4014 us
      * - ``abstol`` 1e-13 or 1e-10, or ``itl4=40``
        - stop at 0.4014 us
        - stop at 0.4014 us (``abstol=1e-13``)
      * - ``vntol=1e-7``
        - not run
        - stop at 1.302 us, after calibration at code 9 in 12 clocks
      * - ``vntol=1e-7 abstol=1e-13``
        - passed, 123 s
        - stop at 0.602 us
      * - ``method=trap``
        - passed, 109 s
        - stop at 0.952 us, after calibration at code 9 in 12 clocks
      * - ``method=trap vntol=1e-7 abstol=1e-13``
        - not run
        - stop at 0.953 us, after calibration at code 8 in 11 clocks
      * - ``xtrtol=1``
        - passed, 226 s
        - not run
      * - ``reltol`` 3e-4, 2e-4
        - passed, 181 s and 199 s
        - not run

   On the branch ``strobe-redesign``, the typical run, the only one at 1.2 V, sets its
   ``reltol`` in the macro deck's control block. A ``signoff run`` of the whole
   configuration with 1e-4 there ended the typical run with 0 errors in 512 bits, code 9
   after 12 clocks, no strobe fault and 4.11% of VDD on the unselected wordlines, in
   23,159 timepoints and 4,652 s of analysis with ten simulations on the eight cores. The
   sign-off's rows then took 5,591 s, too long for CI. A plain ngspice run of that deck
   with 3e-4 ended with the same figures (0 errors, code 9, 12 clocks, no strobe fault,
   4.10%) in 14,632 timepoints and 3,152 s beside four to eight other runs, and the
   branch's deck now uses 3e-4. The landed typical run at 1e-3 took 7,859 timepoints. The
   corner runs keep 1e-3, because all 22 at the tighter tolerance would not fit the
   sign-off's time. main keeps the landed circuits and deck, whose typical macro run ends
   at 1e-3.

Column blocks at 0.9 V
----------------------

Symptom
   In the ``signoff run`` of the redesign (0.4 um read stack, typical macro run at
   ``reltol`` 1e-4), the model bench's runs without mismatch stopped at every corner in
   a bitline block at 0.9 V (the column block at -40 C, at ss the one at 85 C), after
   all three of its step settings, and so did both sf samples. model_agreement,
   model_replica_lead_low and _high, model_drift_margin and model_margin_sigma at sf gave
   no figure, and the planted keeper_swapped fault, whose model_point run stopped the same
   way, was not caught.
Cause
   The column block at tt, 0.9 V, -40 C stopped at 1.4504 ns, while the periphery settled
   after its supply ramp, with a time step too small. A library preloaded into ngspice
   that compares each node between Newton passes (outside the project) showed Newton
   passing 100 times at one timepoint after another, with the largest change a pass at
   the stored 0 of the cell in row 5, column 1: 10 to 200 uV at about 0.3 mV, against
   ngspice's tolerance of about 1 uV there. Each cut step started from the last iterate
   until one diverged. No PSP evaluation raised the limiting flag. ``gmin`` of 1e-12 and
   1e-9 stopped at the same 1.4504 ns as 1e-10, so the PSP takes no conductance from it.
Fix
   Plain ngspice runs of that deck, each changed in one place: a supply ramp of 2 ns, the
   supply there from the start, an operating point instead of ``uic``, the unmeasured
   bitlines on the cell supply, ``method=trap``, ``itl4=10``, ``reltol=1e-3``,
   ``vntol`` of 1e-7, 1e-5, 1e-4 or 1e-3, and ``abstol=1e-11`` stopped between 1.17 and
   4.15 ns. ``vntol=1e-5 abstol=1e-10`` together ended the block (622 s of analysis
   beside seven other runs). The branch's bitline blocks now converge to 10 uV and
   100 pA: the smallest current they measure is a leakage of 7 to 18 nA at tt, 1.2 V,
   27 C, and the read currents are tens of uA.

   With that change, ``signoff sim`` of the model bench at the five corners without
   mismatch and with two samples at sf (seven runs at once) ended every block. Model
   figures:

   .. list-table::
      :header-rows: 1

      * - Corner
        - Code
        - Replica lead (taps)
        - Drift margin
        - Model against read bench
        - Run
      * - tt
        - 8
        - 5.95 to 7.10
        - 1.268 ns
        - 19.48%
        - 16.5 min
      * - ss
        - 6
        - 4.54 to 6.77
        - 1.387 ns
        - 12.51%
        - 13.5 min
      * - ff
        - 9
        - 7.06 to 7.57
        - 1.295 ns
        - 11.83%
        - 20.6 min
      * - sf
        - 7
        - 5.50 to 7.09
        - 1.242 ns
        - 9.72%
        - 16.4 min
      * - fs
        - 8
        - 6.03 to 7.08
        - 1.467 ns
        - 19.39%
        - 15.7 min

   The sf samples gave 10.03 and 9.15 sigma in 9.1 and 8.7 min. In the sign-off run above,
   the samples of the other corners had ended: 9.49 and 8.63 sigma at ss, 15.17 and 14.20
   at tt, 16.69 and 15.95 at ff, 12.62 and 11.67 at fs. The planted keeper_swapped fault's
   model_point run at ss, 0.9 V, -40 C then ended and missed model_margin_slow with -6.27
   taps, so it is caught by its figure. Two things keep the redesign off main: the model's
   agreement with the read bench (Design failures, "Model access with the 0.4 um read
   stack"), and the cost. The model bench would cost about 10,400 s of CPU for its 15
   runs, five of about 16.5 min and ten samples of about 9 min, 2.7 times the 3,852 s of
   the CI run of 9659cd0, so the rows' CPU comes to about 41,000 s with the typical macro
   run at 3e-4 (macro 20,400 s, replica 6,100 s, model 10,400 s, the rest 4,300 s), 86
   minutes of eight cores before the planted faults and the build.
   The tolerance change, like the deck changes above, is on the branch
   ``strobe-redesign``, not on main.

Model access with the 0.4 um read stack
---------------------------------------

Symptom
   With the 0.4 um read stack, the model's access is 19.48% short of the read bench's
   at tt (0.375 against 0.466 ns) and 19.39% at fs (0.780 against 0.968 ns), against the
   15% of model_agreement; 12.51% at ss, 11.83% at ff and 9.72% at sf (``signoff sim``
   of the model bench on the branch ``strobe-redesign``, model against extracted). The
   landed design's largest is 5.25%.
Cause
   Not found. At tt the model's access is the wordline onset (102 ps), the discharge of
   23.6 fF over 0.46 V at 67.8 uA (161 ps) and the sense delay (111 ps). The wider stack
   roughly halves the discharge, so the onset and the sense delay, which the model takes
   from block runs rather than from the read path, now set most of the access, and the
   91 ps it lacks is a fifth of it.
Fix
   None yet. The redesign stays on its branch until the model meets model_agreement.

Cost of the sign-off on a faster machine
----------------------------------------

Symptom
   ``bash .ci/run`` on a clean clone of 9659cd0, alone on the machine, took 4,005 s: the
   sign-off's rows 3,552 s and its four planted faults 395 s, all caught. Its circuits
   are those of 371d14e, whose CI run took 6,390 s.
Cause
   The machine is faster. The typical macro run took 1,628 s of ngspice analysis against
   2,381 s, with the same 16 of 20 corner runs stopping on a NaN iterate. CPU of each
   bench in that run (ngspice's analysis time for the decks, each run's elapsed time for
   the command benches):

   .. list-table::
      :header-rows: 1

      * - Bench
        - Runs
        - CPU each
        - CPU in all
      * - macro
        - 22
        - 78 to 1,665 s
        - 15,023 s
      * - replica
        - 35
        - 136 to 210 s
        - 6,124 s
      * - model
        - 15
        - 92 to 850 s
        - 3,852 s
      * - power
        - 1
        - 1,198 s
        - 1,198 s
      * - drift
        - 4
        - 130 to 148 s
        - 560 s
      * - leakage
        - 1
        - 428 s
        - 428 s
      * - read
        - 1
        - 253 s
        - 253 s
      * - calibration
        - 1
        - 126 s
        - 126 s
      * - cell, trip, flow, logic, model_point
        - 453
        - under 70 s
        - 470 s

   The rows' runs add up to about 28,000 s of CPU, 58 minutes of eight cores. The five
   macro runs that ended took 1,418 to 1,665 s, 1,578 s on average. Had all 22 run whole
   at that cost, the macro bench would take about 34,700 s and the rows about 47,700 s,
   99 minutes of eight cores, before the planted faults.
Fix
   None needed for this run, which is inside 90 minutes. The projection with every
   macro run whole still passes 90 minutes, so a cheaper macro run remains the lever
   once more corner runs end.

   ``bash .ci/run`` on a clean clone of c171557, whose circuits, benches and model are
   those of 9659cd0, alone on the machine, exited 0 in 3,583 s: rows 3,208 s, planted
   faults 328 s, all four caught, and the same 29 of 35 items passed. The typical macro
   run took 1,484 s and the 22 macro runs 13,513 s of ngspice analysis. The five that
   ended took 1,265 to 1,489 s, 1,418 s on average, so all 22 whole would take about
   31,200 s.
