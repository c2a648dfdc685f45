Design review
=============

The plan was reviewed before design work by readers who had only the requirements and
the plan. Each row below is a fault they showed with a concrete case, the fix that went
into the design, and the test or run that covers it. Where that run needs the corners,
the layout or the model, the row says so and the item stands in ``signoff/pending``.

Review of the plan
------------------

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 30 22

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - A delay-line bias of one resistor between an NMOS and a PMOS diode needs about
       1.13 V of headroom at ss, 0.9 V, -40 C, so a tap grows to about 8 ns.
     - high
     - Bias from a replica read stack (RA on RD) under one PMOS diode, mirrored into an
       NMOS diode, one gate-source drop per branch, no resistor (``cells/delay_line.sp``).
     - Read bench prints ``tap_ns`` and ``code_estimate``, and the replica bench the code it
       calibrates. The code must lie in 3 to 13 at every corner: the replica bench
       calibrated to codes 4 to 7 at the five corners and 5 to 8 over 30 samples at ss,
       0.9 V, -40 C (design runs on the extracted array, README).
   * - R2
     - A replica 1.25 times slower than a column covers about 2 sigma of read current.
     - high
     - Four active replica stacks on a replica bitline loaded by twelve leaking idle
       ports and NMOS gate load (``cells/replica_column.sp``), then one tap of margin.
     - Read bench prints ``replica_ratio`` (3.3 to 3.6 at the five corners). The replica
       bench's smallest SO-to-STROBE lead over 30 samples at ss, 0.9 V, -40 C was 7.0 taps
       (row ``read_replica_mismatch``). Model bench rows ``model_margin_sigma`` (at least 7
       sigma in two mismatch samples at every corner) and ``model_margin_slow``.
   * - R3
     - An all-minimum cell leaks 1.0 to 1.5 nA at ff, 1.32 V, 85 C, and a longer L
       leaks more.
     - high
     - Every leaking device sized from the off-current sweep of ``bigstrobe/cell_sizing.py``
       (NMOS at W = 0.20 um, PU at L = 0.50 um).
     - Leakage bench, both data values, on the extracted array: 1.124 nA per bit at ff,
       1.32 V, 85 C (design run, README).
   * - R4
     - An always-on bias of up to 20 uA costs 78 nA per bit in standby.
     - high
     - ``BIAS_EN`` is high only in cycles with an access, and pulls both bias nodes to
       their off rails otherwise.
     - Read bench starts from the bias off. The leakage bench prints the macro core's
       standby VDD current, 1,085 nA at ff, 1.32 V, 85 C with the clock high (design run).
   * - R5
     - After reset ctrl judges a REP_Q left over from power-up or an earlier read.
     - high
     - ``cal_q`` is registered with each replica access and doubles as its valid bit.
     - The calibration bench starts the replica flop at 1 with every latch node set
       (rows ``calibration_fail`` and ``calibration_code``). The logic bench holds REP_Q at
       1 and at X through reset and release (row ``logic_bench``).
   * - R6
     - A pass at CODE = 15 wraps the code to 0 with READY high and CAL_FAIL low.
     - medium
     - The code saturates at 15 and CAL_FAIL rises with READY.
     - Logic bench passes at codes 0, 1, 6, 13, 14 and 15 and none (row ``logic_bench``).
   * - R7
     - A code found cold no longer clears the column when the die heats, if the tap does
       not track the read current.
     - high
     - The starving current is mirrored from a replica read stack.
     - The model's drift table at every process corner (row ``model_drift_margin``) and
       the drift bench's reads at ss and ff (rows ``drift_reads_cold`` and
       ``drift_reads_hot``).
   * - R8
     - A delay line whose wave runs through all taps makes the macro run about 20,000
       timepoints.
     - high
     - Thermometer-enabled stages stop the wave at the selected tap and clear together
       at precharge.
     - Macro bench prints ``timepoints`` and its CPU seconds, and ``.ci/run`` its wall
       time. The run is over its CPU budget (see ``doc/failures.rst``).
   * - R9
     - A 0.15 um PG gives no write margin at sf, 0.9 V, -40 C, and a 0.4 um PG leaks too
       much.
     - medium
     - Write strength comes from a weak PU (0.15/0.50 um) with a 0.20 um PG.
     - Cell bench, 30 samples at every corner, -40 and 85 C, and the leakage bench on the
       same sizes.
   * - R10
     - Default 1 ns bridge and d_cosim delays hide the race between the closing wordline
       and the next address.
     - medium
     - Wordlines and WEN close at STROBE. Bridge delays are set to 1 ps and the d_cosim
       delay to 0.12 ns.
     - Macro bench row ``unselected_wordline`` (below 10% of VDD).
   * - R11
     - If WEN falls before WWL, the write precharge pulls the low WBL up under an open
       wordline.
     - medium
     - WBL and WBLB precharge only while CLK is high, and WWL closes at STROBE in phase B.
     - Macro bench at ss, sf and ff (the WWL against WBL order is not measured yet).

Second review of the plan
-------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 30 22

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - S1
     - STROBE closes WLEN, so the delay line's input falls and STROBE falls again. The
       wordline reopens and a second strobe follows in the same cycle.
     - high
     - STROBE comes from a latch that the selected tap sets and only precharge resets, and
       every stage clears at precharge (``PCH_B`` input of ``delay_line``).
     - Macro bench rows ``strobe_once`` (the 20 corner points) and
       ``strobe_once_typical``: every read and write has exactly one strobe and no cycle
       has two.
   * - S2
     - The calibrated strobe is never checked against the extracted read bitline, so a
       heavier real column eats the whole mismatch allowance.
     - high
     - The replica's bitline wire is set from the extracted array's RBL15 (11.3 fF), and
       the replica bench calibrates its own code against it before reading row 15.
     - Rows ``read_replica_extracted``, ``read_replica_q`` (five corners) and
       ``read_replica_mismatch`` (30 samples at ss), replica bench.
   * - S3
     - A code found at 0.9 V may be too early at 1.32 V, because the bias stack's drain
       sits one PMOS gate-source drop below VDD.
     - medium
     - None needed if the reads pass: the tap current is mirrored from a read stack.
     - Rows ``drift_reads_cold`` and ``drift_reads_hot`` at ss and ff, drift bench.
   * - S4
     - With only RE, WE and A, the decoder cannot tell a replica access from idle, so
       calibration makes no access and judges a stale REP_Q.
     - high
     - ctrl drives ``cal_q``, and the decoder's ``CAL`` input enables RWL_REP, BIAS_EN and
       the strobe while blocking every RWL, WWL and WEN.
     - Macro bench: ``cal_clocks`` and ``strobe_once`` during calibration.

Review of the first landing
---------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 30 22

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - T1
     - Macro runs stop with "timestep too small". A Newton iterate jumps to kilovolts on a
       small node (the replica flop's inverted clock, 3.06 kV at 451.55 ns at tt, 1.2 V,
       27 C on the extracted array), the kit's PSP model has no voltage limiting, and
       ngspice retries every smaller step from that iterate until it turns NaN.
     - high
     - Wire estimates on the tap tree, strobe latch and flop nodes, and the leakage bench
       started with ``uic``. The stops move with small netlist changes but do not go (Design
       failures, "Macro stops at 0.9 V, -40 C" and "NaN iterates after the read foot").
       The points that still stop stand in ``signoff/pending`` as ``tool:`` rows, and
       ``make corners-standin`` reruns them with clamped PSP terminal voltages.
     - Macro bench, every point (CI run); ``make corners-standin``.
   * - T2
     - The plan gave a macro run 6 minutes of CPU. Measured runs cost about 15 to 20, so
       22 macro runs need about an hour of an eight-core machine.
     - high
     - CI runs eight simulations at once (throughput in Design failures, "Time of the
       whole sign-off"). No transistor cut pays: the array holds 2,048 of the macro's
       3,524 transistors.
     - ``.ci/run`` prints its wall time.
   * - T3
     - The calibrated code landed at 1 or 2 at every point, so the search could never move
       down and the margin tap was half of the adjustable strobe.
     - medium
     - The replica's dummy load grew so that the replica is about four times slower than a
       column (Design failures, "Calibrated code at the bottom of its range").
     - Read bench ``code_estimate``, replica bench ``code``, macro bench ``code`` (README).
   * - T4
     - Standby leakage was 1.457 nA per bit against 1.5 nA on the schematic, a 3% margin
       before layout.
     - high
     - Per-column read foot held at VDD outside reads (``cells/read_foot.sp``).
     - Leakage bench, ``standby_leakage`` on the extracted array; array bench
       ``standby_leakage_array``.

Review of the landed design
---------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 30 22

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - D1
     - A failed calibration passes every row. With REP_Q stuck at 0 ctrl raises READY with
       CAL_FAIL at code 15 within 64 clocks, and reads still pass at any code, because the
       fixed strobe path alone is about twice a column's access. With the replica flop's
       clock cut, its slave flipped numerically and the search ended at code 7.
     - high
     - Rows hold CAL_FAIL at 0 and the code in 3 to 13 at every macro point. A short
       calibration bench at typical starts the replica flop at 1 with every latch node set
       (Design failures, "Replica flop start state"). The strobe that makes code 0 read
       wrongly is not built yet.
     - Rows ``cal_fail``, ``cal_code`` and their typical rows (macro bench),
       ``calibration_fail`` and ``calibration_code`` (calibration bench). The planted fault
       ``replica_clock_cut`` ends the search at code 1 and fails ``calibration_code``.
   * - D2
     - The power bench read only rows it had never written, so every read returned 0 and
       no read bitline moved.
     - medium
     - Each write of 0xAAAA or 0x5555 is read back in the next cycle, and the post script
       checks every read and splits the energy per read and per write.
     - Row ``power`` and the own row ``power_reads`` (power bench).
   * - D3
     - Read access stops at SO, an internal node, and no figure gives clock to Q.
     - medium
     - The replica bench times RWL15 to Q and the falling clock to Q at the calibrated code.
     - Replica bench figures ``rwl_to_q_ns`` and ``clk_to_q_ns`` at the five corners,
       printed in the README and the datasheet.
   * - D4
     - The per-bit standby figure counts the array alone. The whole core draws about
       1.1 uA at ff, 1.32 V, 85 C: 267 nA in the sense columns, 217 nA in the decoder and
       the rest in the array, write drivers, replica column, delay line and feet.
     - medium
     - The leakage bench prints the core's standby current with its split by block, and
       a stretch row aims at half of it.
     - Leakage bench ``macro_standby_na`` and the stretch row ``macro_standby``.

Review of the plan for the strobe redesign
------------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 30 22

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - P1
     - Targets set in column accesses (fixed path, replica, tap) leave code 15 strobing
       before the replica, so every die would end with CAL_FAIL.
     - high
     - The replica's lead over the fixed path is budgeted directly, 4 to 10 taps at all 20
       supply and temperature points (model), and the tap is derived from it. Not built yet.
     - The model's lead table, with the redesign.
   * - P2
     - The model's margin in sigma is linearised and reads 64 sigma at ss, where the
       read-current shortfall that misses the strobe is about 5 to 6 sigma.
     - high
     - The margin is the least distance, in sigma of the read stack's gate offset, the
       trip and the replica's stack offset, to a draw that just misses the strobe (Design
       failures, "Margin in sigma from the read-current shortfall").
     - Row ``model_margin_sigma`` (model bench, two samples at each corner), unmet at ss
       and sf and listed in ``signoff/pending``.
   * - P3
     - The listed ways to shorten the fixed path cannot reach its target, and a strobe
       from the replica bitline ends every search at code 1.
     - high
     - The wave enters the delay line at stage 15 - CODE and STROBE comes from the last
       stage, so no transmission-gate tree sits in the path. The target is held at
       STROBE_RD. Not built yet.
     - Replica bench, a row of the project's own with the redesign.
   * - P4
     - Taps shorter than an unstarved stage's own delay stop tracking the read current.
     - medium
     - At least 70% of a tap is starved delay at ff, 1.32 V, 85 C. Not built yet.
     - A short delay-line bench with the starving gate forced to VDD, with the redesign.
   * - P5
     - With every macro run whole the sign-off needs 90 to 113 minutes, and extraction of
       the periphery, a 100 MHz run and a calibration bench would pass the 120-minute stop.
     - high
     - A CPU table of each bench from a CI run, with the stand-in runs' CPU for the runs
       that stop. The 100 MHz run (``make fast``) and the model's supply sweep
       (``make datasheet``) run outside CI.
     - Design failures, "Cost of the sign-off, bench by bench".

Review of the margin model
--------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 30 22

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - M1
     - A sampled run started the margin from its own draw of the column, the replica, the
       sense delay and the code, and then searched the column's and the replica's spreads
       again. The offset map summed eight mismatched stacks, 10% off in current at
       -200 mV at ss, about 0.2 sigma of offset.
     - high
     - Every block of the point runs on the kit's nominal model sections, the offset map
       is one stack with ``mm_ok=0``, and each copy's current is referred to that stack's.
     - Model bench at the five corners, margins before and after side by side (Design
       failures, "Margin from the nominal design").
   * - M2
     - The tests around the margin could not catch a factor of 2: the replica's sigma
       divided by the stack count in place of its root still passed.
     - high
     - Known answers worked by hand: the replica's code boundary (9.46 sigma), a trip
       spread on a linear map (the failure line's distance from the origin), a stub run
       whose sense delay follows the slope (four passes), a canned offset sweep and
       garbled ones, the setup's pick in both orders, and the copies' uncertainty.
     - ``tests/test_model.py``. Dividing by the stack count fails the replica and slope
       tests, and a doubled trip spread fails the trip test.
   * - M3
     - The failing-slope sense delay was taken once, at the first pass's slope.
     - medium
     - The sense delay and the search repeat until the failing read current moves by
       less than 1%, and the passes are printed (``slope_passes``). A search that does
       not settle in eight passes stops the bench.
     - Model bench: 4 to 6 passes at the five corners.
   * - M4
     - The sigma of 64 copies is uncertain by about 9%, so 7 sigma was known to about
       0.6 sigma.
     - high
     - 288 read copies and 128 sense copies, and the bench prints the margin's
       uncertainty from the copy counts (``margin_sigma_uncertainty``).
     - Model bench, sampled rows: 0.21 to 0.47 sigma, 0.29 at a margin of 7.
   * - M5
     - CI time was quoted from a run that shared the machine, with a projected saving, and
       the leakage bench's second core for the split by block gated nothing.
     - medium
     - The split is ``benches/standby_split.sp`` behind ``make standby-split``, outside
       CI, and CI times are those of a clean clone alone on the machine.
     - CPU table in Design failures, "Cost of the sign-off, bench by bench".
   * - M6
     - The standby text gave most of the core's current to the sense PMOS (the sense
       columns draw 267 of 1,051 nA), RWL to Q left out STROBE_RD to Q, the datasheet's
       1 pJ of recharge named no run, and the pass edge ignored the flop's setup.
     - low
     - The texts follow the split and the read path. The 1 pJ sentence is withdrawn.
       The model's deadline is STROBE plus its delay to STROBE_RD less the flop's setup,
       both from block runs.
     - README and datasheet, and the model bench's ``read_strobe_ps`` and ``setup_ps``.
   * - M7
     - ``make datasheet`` stopped before its plots whenever a run missed a row, because
       ``signoff sim`` exits 1 then.
     - medium
     - A run counts by what it wrote (its row table and row lines, every row with a
       value), and each run's missed rows are printed beside it.
     - ``tests/test_datasheet_runs.py``.
