# bigstrobe

bigstrobe is a 16-word by 16-bit synchronous SRAM macro on IHP SG13G2, built from sg13_lv
devices only. Each bit is an 8T cell: a 6T write port and a separate read stack (a
read-access NMOS on the read wordline and a read-driver NMOS whose gate is the storage
node), so a read never disturbs the stored value and read SNM equals hold SNM. Reads are
single-ended on one read bitline per column. The read drivers' sources sit on a read foot
per column, which is held at VDD outside reads, so a precharged read bitline does not leak
into the cells. The sense strobe comes from a 16-tap
current-starved delay line. At start-up a state machine steps the delay code until a
replica read bitline discharges before the strobe, then adds one tap of margin, so the
macro times its own reads from 0.9 to 1.32 V and -40 to 85 C.

## Block diagram

```
 CLK RST_N RE WE A[3:0] D[15:0]                          READY CAL_FAIL CODE[3:0]
   |                                                            ^
 +-v------------------------------------------------------------+-----+
 | ctrl (SystemVerilog, d_cosim in the macro decks): input registers, |
 | reset synchroniser, calibration state machine                      |
 +-+----------------------+-------------------+-----------^-----------+
   | AQ RE_Q WE_Q CAL_Q   | DQ[15:0]          | CODE[3:0] | REP_Q
 +-v-----------------+  +-v------------+  +---v--------+ +-+---------------+
 | row_decoder       |  | write_driver |  | delay_line | | replica_column  |
 | predecode, WLEN,  |  | x16          |  | 16 taps,   | | 4 active stacks,|
 | 33 WL drivers     |  +-+------------+  | strobe     | | dummy load,     |
 +-+----+-------+----+    | WBL/WBLB      | latch      | | rbl_sense       |
   |RWL |WWL    |RWL_REP  |               +-^------+---+ +-^---------------+
 +-v----v-------v---------v--+              |      | STROBE
 | array16x16 (256 bitcell8t)|  RWL_REP ----+------+------+
 +------------+--------------+
              | RBL[15:0]
 +------------v-------------------------------------------+
 | rbl_sense x16: precharge, keeper, skewed inverter,     |
 | flop on STROBE_RD, output buffer          -> Q[15:0]   |
 | read_foot x16: FOOT low while FOOT_EN is high          |
 +--------------------------------------------------------+
```

## Operation

| phase | CLK | what happens |
|---|---|---|
| A | high | ctrl registers the pins. Wordlines are low, every bitline and the replica bitline are precharged, the delay line is cleared and its bias settles when the cycle has an access. |
| B | low | Precharge ends and WLEN opens the selected read or write wordline together with the replica wordline. On a read, FOOT_EN pulls every column's read foot low. The replica wave runs to the selected tap and sets the strobe latch. STROBE clocks the replica flop, STROBE_RD clocks the data flops on a read, and both close WLEN. |
| next rise | | The strobe latch clears with the precharge. Q holds until the next read. |

After RST_N is released, ctrl issues one replica access a cycle with `cal_q` high and no
array row open. A REP_Q of 0 steps the code, a 1 ends the search at the code plus one.
The code saturates at 15, where CAL_FAIL rises with READY. Pin reads and writes are
ignored until READY is high. A stored 1 reads as 1.

## Macro bench

The macro bench (`benches/macro.sp`) runs ctrl and a pattern driver in one Icarus image
through d_cosim, beside the transistor-level core. The driver waits for READY, then writes
the checkerboard to the 16 words and reads them back, and does the same with its
complement, one access per 50 ns cycle. Its pins change on the falling clock edge, half a
period before the edge that registers them. After one idle cycle it raises DONE, which
ends the run. `python3 -m bigstrobe.macro_figures macro` takes the first access from the
READY record and checks all 512 read bits 1 ns before each following rising edge.

## Pins

| pin | direction | function |
|---|---|---|
| CLK | in | clock, rising edge registers the pins |
| RST_N | in | asynchronous reset, released through two flops |
| RE, WE | in | read and write request, WE wins |
| A[3:0] | in | word address |
| D[15:0] | in | write data |
| Q[15:0] | out | read data |
| READY | out | calibration done |
| CAL_FAIL | out | no code with margin was found |
| CODE[3:0] | out | calibrated delay code |
| VDD, VSS | supply | one supply, 0.9 to 1.32 V |

## Results

Each figure names the run that made it. "CI run" is the `signoff run` of each
configuration inside `bash .ci/run` on a clean clone of commit 371d14e, alone on the
machine. Its netlists, benches, model, logic and flow are those described here, but it
also held the row at 0.9 V, -40 C of tt, ff and fs that `make margin-cold` now runs
outside CI. It simulates
the extracted array in every bench that holds it, so "extracted" below means the
extracted array with the periphery on its schematic and estimated control wires.
"Model" figures come from `bigstrobe/model.py`, whose parameters are block simulations of
the same run and corner.

| row | limit | figure | run | source |
|---|---|---|---|---|
| calibration_clocks | <= 64 clocks | 8 clocks (code 5) | CI run, macro bench, tt | extracted |
| pattern_typical | 0 errors | 0 of 512 bits | CI run, macro bench, tt | extracted |
| pattern_corners | 0 errors | 0 of 512 bits at the 4 points whose runs end (ff at 1.32 V, -40 C, 0.9 V, 85 C and 1.32 V, 85 C, tt at 1.32 V, 85 C); 16 runs stop on a NaN iterate (`signoff/pending`) | CI run, macro bench | extracted |
| pattern_0v8 | 0 errors (stretch) | no figure: the run stops at 0.558 us | CI run, macro bench, tt, 0.8 V | extracted |
| read_access | <= 10 ns | 2.04 ns | CI run, read bench, ss, 0.9 V, -40 C | extracted |
| hold_snm | >= 100 mV | 301.0 mV, smallest of 300 samples | CI run, cell bench, 30 samples, 5 corners, -40 and 85 C | schematic |
| write_margin | >= 100 mV | 177.1 mV, smallest of 300 samples | CI run, cell bench, same runs | schematic |
| standby_leakage | <= 1.5 nA/bit | 1.124 nA per bit | CI run, leakage bench, ff, 1.32 V, 85 C | extracted |
| standby_leakage_array | <= 1.5 nA/bit | 1.013 nA per bit | CI run, array bench, ff, 1.32 V, 85 C | extracted |
| power | <= 300 uW | 189.75 uW, every read returning a word written before it (3.90 pJ a read, 3.69 pJ a write) | CI run, power bench, tt | extracted |
| trip_offset_sigma | reported | 6.8 mV at tt, at most 9.2 mV | CI run, trip bench, 30 samples, 5 corners | schematic |
| model_agreement | <= 15% | 5.25% at ff, 4.08% at fs, 1.89% at ss, 1.82% at sf, 0.97% at tt | CI run, model bench against the read bench's circuit in the same run | model against extracted |
| logic_bench | 0 failures | 0 of 152 checks | CI run, logic bench | RTL in Icarus |
| logic_reset | 0 unknown | 0 of 348 output bits | CI run, logic bench | RTL in Icarus |
| flow_setup_slow, flow_hold_slow | >= 0 ns | 1.330 ns, 0.194 ns | CI run, flow bench, 10 ns clock, 5% derate | routed netlist, extracted RC |
| flow_setup_fast, flow_hold_fast | >= 0 ns | 1.895 ns, 0.073 ns | CI run, flow bench, same run | routed netlist, extracted RC |
| flow_route | 0 violations | 0 | CI run, flow bench | routed layout |
| strobe_once (own) | 0 cycles | 0 at tt and at the 4 corner points whose runs end | CI run, macro bench | extracted |
| unselected_wordline (own) | <= 10% of VDD | 4.28% at tt, at most 4.83% (ff, 0.9 V, 85 C) at the corner points whose runs end | CI run, macro bench | extracted |
| cal_fail, cal_code (own) | CAL_FAIL 0, code 3 to 13 | 0 and code 5 at tt, 0 and codes 5 and 6 at the 4 corner points whose runs end; the 16 that stop give no figure (`signoff/pending`) | CI run, macro bench | extracted |
| calibration_fail, calibration_code (own) | CAL_FAIL 0, code 3 to 13 | 0, code 5 in 8 clocks | CI run, calibration bench, tt | extracted |
| power_reads (own) | 0 errors | 0 of 128 bits | CI run, power bench, tt | extracted |
| macro_standby (own, stretch) | <= 540 nA | 1,051 nA, unmet | CI run, leakage bench, ff, 1.32 V, 85 C | extracted |
| read_replica_extracted (own) | >= 1 tap | 6.61 taps at least (fs), code 4 to 7 at the five corners | CI run, replica bench | extracted |
| read_replica_q (own) | 0 errors | 0 at the five corners | CI run, replica bench | extracted |
| read_replica_mismatch (own) | >= 1 tap | 7.02 taps, smallest of 30 samples, code 5 to 8 | CI run, replica bench, ss, 0.9 V, -40 C | extracted |
| drift_reads_cold, drift_reads_hot (own) | 0 errors | 0 at ss and ff, both ways | CI run, drift bench | extracted |
| model_margin_sigma (own) | >= 7 sigma | unmet at ss (5.60 and 5.07) and sf (6.05 and 5.49); 7.33 at fs, 9.59 at tt and 11.01 at ff, smallest of two samples, each uncertain by 0.2 to 0.5 sigma (`signoff/pending`) | CI run, model bench, 2 mismatch samples at each corner | model |
| model_margin_slow (own) | >= 1 tap | 9.16 taps (6.32 ns, code 6) | CI run, model_point bench, ss, 0.9 V, -40 C | model |
| model_drift_margin (own) | >= 0 ns | 0.967 ns at least (ff), 1.10 to 1.50 ns at the other corners | CI run, model bench | model |

The `.ci/run` of these figures took 6,390 s, of which the sign-off's rows took 5,724 s
and its planted faults 592 s. That is over the 90 minutes that CI is allowed. The rows'
runs add up to about 45,100 s of CPU, 94 minutes of eight cores, and the macro runs alone
to 22,320 s. This machine ran the typical macro run in 2,381 s of CPU, where the clean
CI run of 9ea8035 took about 1,300 to 1,500 s for each macro run that ended. The CPU of
each bench is in Design failures, "Cost of the sign-off, bench by bench".

A later `.ci/run` on a clean clone of 9659cd0, whose circuits, benches and model are
those of 371d14e, judged every row of the table above on the same figure and took 4,005 s
on a faster machine (rows 3,552 s, planted faults 395 s). Its CPU of each bench, and the
99 minutes that the rows would need with every macro run whole, are in Design failures,
"Cost of the sign-off on a faster machine".

The margin in sigma is the least mismatch from the nominal design, in sigma of the read
stack's gate offset, the sense trip and the replica's stack offset together, at which a
column's sense output just meets a setup time before STROBE_RD. The sign-off takes it
at each corner's own point. At 0.9 V, -40 C, where the margin is lowest, it was 6.57 and
5.98 sigma at tt, 7.36 and 6.73 at ff and 6.96 and 6.36 at fs (CI run of 371d14e, which
held these points as a row, model figure). Their six sampled runs took 1,019 s
in that run, and the sign-off is already over its time, so these points stay outside
CI (Design failures, "Cost of the sign-off, bench by bench"). `make margin-cold` gave the
same figures. At ss the failing column keeps
21% of its read current, 5.1 to 5.6 sigma of a 40 to 44 mV gate-referred spread, each
figure uncertain by about 0.2 sigma from its 288 read and 128 sense copies. The
linearised figure read 52 to 150 sigma in the same runs.

### Read latency

The replica bench reads row 15 at its calibrated code and times Q15 (a 1) and Q14 (a 0)
from RWL15 and from the falling clock, taking the slower bit (CI run, extracted).

| corner | code | RWL to SO | RWL to Q | CLK fall to Q |
|---|---|---|---|---|
| tt, 1.2 V, 27 C | 5 | 0.518 ns | 2.41 ns | 2.88 ns |
| ss, 0.9 V, -40 C | 6 | 2.030 ns | 9.45 ns | 10.78 ns |
| ff, 1.32 V, 85 C | 5 | 0.348 ns | 1.60 ns | 1.94 ns |
| sf, 0.9 V, -40 C | 7 | 1.467 ns | 6.58 ns | 7.54 ns |
| fs, 0.9 V, 85 C | 4 | 1.057 ns | 4.79 ns | 5.70 ns |

Q follows the calibrated strobe, not the bitline, so RWL to Q is RWL to SO, plus the
strobe's lead over the slowest column, plus the delay from STROBE to STROBE_RD and on to
Q. At ss, 0.9 V, -40 C the model bench's strobe block gives 444 ps from STROBE to
STROBE_RD, and its setup block 794 ps from the flop's strobe to Q (CI run, model). Over the 30 mismatch samples at ss, CLK to Q reached
11.76 ns. `make fast` ran the macro at 100 MHz at typical: calibration ended at code 5,
and the checkerboard read with no error in 256 bits before the run stopped on a NaN
iterate at 0.562 us in the complement's writes (1,626 s of CPU, Design failures, "The
macro at 100 MHz").

### Standby current of the macro

The leakage bench gives the core's standby current (`macro_standby_na`). Its split by
block is a deck of its own outside the sign-off, `benches/standby_split.sp`, which holds
the core in the leakage bench's standby state (clock high, wordlines low, bitlines
precharged, delay-line bias off) beside a copy with each block on a supply of its own.
`make standby-split` runs it at ff, 1.32 V, 85 C in about 155 s of ngspice analysis. The
parts add up to the core's own figure within 1e-5 % (`make standby-split` on the
extracted array). The sense columns draw a quarter of the core's current, and the row
decoder, the replica column, the write drivers and the array together more than half.

| block | standby current |
|---|---|
| row decoder | 216.6 nA |
| array | 150.1 nA |
| read feet | 23.4 nA |
| sense columns (16) | 267.0 nA, 16.7 nA each |
| write drivers | 152.9 nA |
| replica column | 166.5 nA |
| delay line, bias off | 74.7 nA |
| whole core | 1,051.1 nA (4.1 nA per bit) |

The specification's row counts the array and its bitlines alone (1.124 nA per bit). A
longer sense PMOS cut the core to 958.6 nA but moved the typical macro run's NaN stop
into the pattern, so it was not adopted (Design failures, "Standby current of the sense
columns").

The planted faults were caught: the short keeper (`tests/faults/short_keeper.patch`)
failed `read_replica_extracted`, the keeper drawn with width and length swapped
(`tests/faults/keeper_swapped.patch`) failed `model_margin_slow`, the state machine that
forgets its margin tap (`tests/faults/no_margin_tap.patch`) failed `logic_bench`, the
replica sense wired with its clock to ground (`tests/faults/replica_clock_cut.patch`)
ended the calibration at code 1 and failed `calibration_code`, and the substrate ties of
the first row only (`tests/faults/ties_first_row_only.patch`) failed the own LU.b check.

### Calibration and cost of every macro run

The code and CAL_FAIL are those the macro deck printed one clock edge after READY in
each run of the CI run on 371d14e. Every run but ss, 0.9 V, 85 C had finished its
calibration before it ended or stopped, and a run that stops still prints them, although
the sign-off voids every figure of such a run. A stop is "time step too small" after a
NaN iterate (Design failures, "NaN iterates after the read foot"). CPU is ngspice's
analysis time with eight sign-off runs sharing the eight cores. Timepoints and
iterations equal those of the CI run on ecaaae5 run for run, because the macro deck's
circuit is unchanged since.

| corner | VDD | temp | code | CAL_FAIL | end | timepoints | iterations | CPU |
|---|---|---|---|---|---|---|---|---|
| tt | 1.2 V | 27 C | 5 | 0 | end | 7,859 | 60,158 | 2,381 s |
| tt | 0.8 V | 27 C | 6 | 0 | stop at 0.558 us | 907 | 8,297 | 363 s |
| tt | 0.9 V | -40 C | 6 | 0 | stop at 0.754 us | 1,350 | 11,909 | 442 s |
| tt | 1.32 V | -40 C | 6 | 0 | stop at 1.602 us | 3,394 | 27,865 | 1,096 s |
| tt | 0.9 V | 85 C | 5 | 0 | stop at 2.503 us | 4,900 | 44,008 | 1,678 s |
| tt | 1.32 V | 85 C | 5 | 0 | end | 8,117 | 55,566 | 2,226 s |
| ss | 0.9 V | -40 C | 6 | 0 | stop at 0.605 us | 1,070 | 10,485 | 397 s |
| ss | 1.32 V | -40 C | 5 | 0 | stop at 1.052 us | 2,143 | 17,777 | 656 s |
| ss | 0.9 V | 85 C | none | none | stop at 0.254 us, in calibration | 344 | 2,950 | 110 s |
| ss | 1.32 V | 85 C | 5 | 0 | stop at 1.502 us | 3,034 | 23,515 | 925 s |
| ff | 0.9 V | -40 C | 7 | 0 | stop at 0.804 us | 1,456 | 12,385 | 476 s |
| ff | 1.32 V | -40 C | 6 | 0 | end | 8,260 | 60,694 | 2,495 s |
| ff | 0.9 V | 85 C | 5 | 0 | end | 7,201 | 60,969 | 2,502 s |
| ff | 1.32 V | 85 C | 5 | 0 | end | 7,741 | 51,747 | 2,164 s |
| sf | 0.9 V | -40 C | 7 | 0 | stop at 0.756 us | 1,386 | 12,968 | 505 s |
| sf | 1.32 V | -40 C | 6 | 0 | stop at 0.952 us | 1,848 | 14,639 | 561 s |
| sf | 0.9 V | 85 C | 7 | 0 | stop at 0.705 us | 1,213 | 10,640 | 424 s |
| sf | 1.32 V | 85 C | 5 | 0 | stop at 0.852 us | 1,572 | 11,631 | 481 s |
| fs | 0.9 V | -40 C | 5 | 0 | stop at 0.502 us | 810 | 6,577 | 264 s |
| fs | 1.32 V | -40 C | 5 | 0 | stop at 0.652 us | 1,181 | 9,045 | 385 s |
| fs | 0.9 V | 85 C | 5 | 0 | stop at 0.803 us | 1,394 | 11,457 | 493 s |
| fs | 1.32 V | 85 C | 5 | 0 | stop at 2.025 us | 4,117 | 29,043 | 1,298 s |

The 16 corner points and the 0.8 V run that stop were rerun by `make corners-standin`
on the same decks with the PSP terminal voltages clamped during Newton. All 17 ran to
their end with 0 errors of 512 bits, no strobe fault, calibrated codes 5 to 8 and at most
5.16% of VDD on an unselected wordline (`doc/corners_standin.rst`). These are stand-in
figures, not sign-off figures.

The macro core holds 3,524 transistors, 45 more than before the read feet (32 in the
column foot drivers, 8 in the replica's, 2 in the foot enable and 3 replica load gates).
The array holds 2,048 of them and the replica column 171, so no cut in the periphery that
keeps every storage node static would shorten a run by more than a few percent, and none
was made. The counts come from expanding the subcircuits in `cells/` instance by
instance down to the kit's devices.

Rows still open, with their figures and reasons, are listed in `signoff/pending`.

## Array layout

`layout/array.py` draws bitcell8t with gdstk under the kit's logic rules and steps it 16
by 16, with odd rows mirrored to share the supply rails. The cell is 5.06 um by 2.45 um
and the array 80.96 um by 39.20 um. Every cell ties the substrate under its VSS rail and
the N-well under its VDD rail. Wordlines run on Metal2 and bitlines and read feet on
Metal3, and every port is labelled in the top cell. `make layout` writes
`build/layout/array16x16.gds`, which is never committed. `signoff/array.toml` checks it
with the kit's KLayout DRC deck and with LVS, and every bench that holds the array
simulates its extracted netlist (capacitance only).

![bit cell](doc/array_cell.png)

![array](doc/array16x16.png)

| net | wire, extracted | budget with devices |
|---|---|---|
| RBL | 11.3 fF | 20 fF |
| WBL | 13.4 fF | 20 fF |
| WBLB | 10.3 fF | 20 fF |
| RWL | 18.0 fF | 25 fF |
| WWL | 27.8 fF | 40 fF |
| FOOT | 14.9 fF | |

The figures are sums of the coupling capacitors on the worst net of each kind in the
extracted netlist that `signoff extract signoff/array.toml` writes
(`build/extracted/array16x16.spice`). The device load of 16 cells comes on top.
The replica column sits beside the array at the same pitch, so its bitline wire is the
extracted RBL15 (11.3 fF). The replica bench reads that figure from the extraction it
simulates.

`make rules` runs the project's own check of two of the kit's rules on the same GDS:
latch-up tie distance (LU.b, every part of an N+ area outside a well within 20 um of a
substrate tie, measured as a true distance) and the wide-line spacing rules of Metal1 to
Metal5 and TopMetal2. CI runs it before the sign-off.

## Standby leakage

The split below comes from the array bench (`benches/array_leakage.sp`, extracted array,
ff, 1.32 V, 85 C, every cell at 0), which holds each group of lines on a source of its
own, and from the leakage bench for the foot drivers.

| path | per bit |
|---|---|
| cell supply (latch pull-ups and pull-downs) | 0.586 nA |
| write bitlines (pass gates) | 0.426 nA |
| read bitlines (read-access devices) | 0.004 nA |
| read feet | 0.004 nA |
| foot drivers (read_foot, off NMOS) | 0.065 nA |

## Read timing model

`bigstrobe/model.py` predicts a read from a handful of parameters, each measured by a
block simulation in the same run and at the same corner (`bigstrobe/model_blocks.py`).
The read access of a column is

    t_access = t_wl + C_RBL (VDD - V_trip) / (I_read - I_keeper - I_leak) + t_inv

and the strobe at code CODE comes t_fixed + CODE t_tap after the replica wordline. The
calibrated code is the first whose strobe follows the replica's own access (the same
equation with the replica's load and its four stacks), plus one. The strobe margin is the
strobe at that code less the slowest column's access. A bitline that never reaches the
trip counts as a whole low phase late (25 ns).

| parameter | block simulation |
|---|---|
| V_trip, I_keeper | `rbl_sense` alone, its bitline swept: the trip where SO crosses VDD/2, and the keeper's mean current over the swing |
| C_RBL, I_read, I_leak, t_wl | the extracted array with the row decoder, every foot and write driver and the sense of columns 0 and 15, each bitline held by a source through an ammeter: a ramp from VDD to the trip in phase A gives the load, steps through the swing with the wordline shut and open give the idle draw and the read current, and the read current lost while the decoder opens the wordline gives t_wl |
| t_inv | `rbl_sense` driven by a bitline ramp at the column's own slope, from the trip to SO at VDD/2 |
| t_fixed, t_tap, STROBE to STROBE_RD | decoder, replica column, delay line and control wires, one replica access at code 15 with RE high as well, so STROBE_RD fires into the 16 data flops that load it in a read |
| flop setup | 16 copies of `rbl_sense` whose bitlines fall at the replica's slope at staggered times before one strobe edge, then 16 more across the step where capture failed: the least lead of SO's 50% point over the strobe's at which the strobe to Q delay stays within 10% of that of the longest lead |
| replica load and current | `replica_column` with the decoder, as for a column |
| sigma of I_read and V_trip | 288 copies of `bitcell8t` reading and 128 of `rbl_sense` inside one mismatch sample |
| read current against gate offset | one read stack of the cell's sizes without a mismatch draw (`mm_ok=0`), the read driver's gate swept from 0.15 VDD to VDD + 0.15 V with the bitline at the middle of the swing; its current at zero offset is the copies' reference |
| sense delay at the failing slope | `rbl_sense` driven at the slope of the column at its point of failure, repeated with the search until that point settles |

The margin in sigma is not a time margin over a linearised spread, because a column
misses the strobe only when its read current has fallen to about a fifth of nominal. The
model asks instead how far mismatch must go from the nominal design before a column's
sense output rises later than a setup time before STROBE_RD at the calibrated code.
Three spreads are searched together, each in its own sigma: the gate offset of the
column's read stack, its sense trip, and the mean gate offset of the replica's four
stacks, which moves the calibrated code. For each trip and replica draw the column's
failing offset follows from the access equation. The sense delay is then taken again at
the failing bitline slope and the search repeated until the failing read current moves
by less than 1% (four to six passes), and the margin is the smallest length of the three
draws at the point of failure. The Gaussian tail beyond that margin gives the bit-error
rate per read. The rate and the margin in sigma are model figures only.

The point is the nominal design's in every run, a sampled run included: its blocks run
with the kit's nominal model sections in place of the mismatch ones, and only the
spreads come from the sample. The offset's sigma is that of the copies' gate offsets,
each mapped from its current over the nominal stack's through the nominal stack's sweep,
so each spread is counted once. The mismatch of the keeper, the sense delay, the decoder
and the delay line is not searched. A sample sigma of n copies is itself uncertain by
about 1/sqrt(2(n - 1)) of its value, and the bench prints the margin's uncertainty from
that (`margin_sigma_uncertainty`, 0.29 sigma at a margin of 7 with 288 read copies).

The code is found from the replica's crossing alone, as the macro's calibration finds it
(see Design failures, "Setup of the data flops in the model"), and the column's deadline
is STROBE plus the STROBE to STROBE_RD delay less the flop's setup.

In each corner's run without mismatch the bench also runs the read bench's deck
(`benches/read.sp`) and prints the difference as `access_error_pct`, and it finds the
code at each of the four supply and temperature extremes of that process and applies it
at the other three (the drift table, since a die never changes process). With `-D
model_sweep=--sweep` (`make datasheet`) the first mismatch sample at tt and ss also
sweeps the supply from 0.8 to 1.32 V. Each run leaves its points in `model.json` in its
run folder.

## Logic bench and flow

`benches/logic_bench.sv` checks ctrl in Icarus against a replica that passes from a set
code upward: the search stops at the first passing code plus one for passes at codes 0,
1, 6, 13, 14 and 15 and for none, CAL_FAIL rises with READY where no margin tap is left,
the code never wraps and changes only while the clock is high, a REP_Q of 1 or X through
reset never ends a search, pin accesses wait for READY, RE with WE writes, and a reset in
any state starts the search again. `benches/logic_reset.sv` drives every input to X, 0
and 1 through reset and counts the output bits still unknown after it. `make logic` (or
`python3 -m bigstrobe.logic_bench`) runs both.

`flow/run.sh` takes ctrl through the kit's stock OpenROAD flow in `$FLOW_HOME` at a 10 ns
clock, with the slow and fast Liberty corners repaired together, a 5% derate, a clock
tree with clusters of 8, the IHP track pitches and fill cells placed before detailed
routing. It then times the routed netlist with its extracted parasitics one corner at a
time in OpenSTA. The flow's own `make lvs` fails as installed and is not run. `make flow`
runs it, and the sign-off's `flow` bench reads the slacks and the route violations from
its reports. The kit has no Liberty at 0.9 V, so the slow corner is its 1.08 V, 125 C
library.

## Getting started

You need the machine's EDA tools (ngspice 45 with d_cosim, Icarus Verilog, the IHP
SG13G2 kit under `$PDK_ROOT`) and `signoff`, the project's sign-off tool. Only a last
line of `SIGNOFF PASS` from `signoff run` is signed off. `SIGNOFF OPEN` means that every
failure is on the pending list.

Set up a fresh machine and build everything from source (tables, array netlist, test
stimulus, ctrl and the macro bench's logic image):

```
make setup
make all
```

Run the main job, the typical macro bench (calibration, checkerboard and complement), on
the extracted array. It installs and builds what it needs first:

```
make macro
```

Run the tests, which also install the Python packages they import, and the project's own
layout rule check:

```
make test
make rules
```

The whole check, as CI runs it, is `bash .ci/run`. It installs what it uses, builds,
runs the tests and the rule check, then `signoff run` on each configuration in `signoff/`
with one simulation per core, and prints the pending list and its own wall time.

`make logic` runs the logic bench and the reset test of ctrl, and `make flow` takes ctrl
through the stock OpenROAD flow, as the sign-off does.

Six more runs stay outside CI, because they are long. `make fast` runs the macro deck's
pattern at 100 MHz at typical (`benches/fast.sp`, the same circuit as the calibration
deck) and prints its errors, code and CPU. `make crossings` runs each block's
shortest bench at the crossings of process, supply and temperature and writes
`doc/crossings.rst`. `make corners-standin` reruns the macro points whose runs stop on a
NaN iterate, with the PSP terminal voltages clamped during Newton, and writes
`doc/corners_standin.rst`. `make datasheet` runs the model, read and leakage benches at
the points that the datasheet's plots need, the model with its supply sweep, and draws
them (`doc/plot_datasheet.py`), and lists the rows each run missed. `make margin-cold`
runs the model's margin in sigma at 0.9 V, -40 C of tt, ff and fs, and exits 1 while it
misses 7 sigma there. `make standby-split` prints the macro core's standby current by
block (`benches/standby_split.sp`).

The datasheet, `doc/datasheet.rst`, is what you read first to use the macro: pins,
cycle, operating range and electrical characteristics.

## Layout of the tree

| folder | content |
|---|---|
| cells/ | one SPICE subcircuit a block; `array16x16.sp` is typed out by `scripts/array_netlist.py` |
| benches/ | ngspice decks named as the sign-off rows name them, the ctrl co-simulation wrappers, the macro bench's pattern driver (`pattern_driver.sv`, run with ctrl in one Icarus image), and the logic bench and reset test of ctrl |
| layout/ | `array.py`, which draws the array, and `rule_check.py`, the own LU.b and wide-metal check |
| rtl/ | `bigstrobe_ctrl.sv` |
| bigstrobe/ | sizing tables, cell sizing sweep, SNM and write-margin measurements, pattern and macro figures, the replica and drift bench, the read timing model and its block simulations, the logic bench runner and the flow's figures |
| flow/ | the stock OpenROAD flow's configuration for ctrl, its constraints and the script that runs it |
| scripts/ | the array netlist writer, the crossings run, the stand-in run with its clamp library (`psp_clamp.c`) and the datasheet's runs |
| tests/ | pytest tests; `tests/cases/` holds the generated stimulus and test inputs, `tests/faults/` the planted faults |
| signoff/ | the sign-off configurations, the locked limits copies and the pending list |
| doc/ | datasheet, design review, design failures, crossings and stand-in tables, plots and their script, layout pictures |
