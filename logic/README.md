# Receiver logic

The lane's logic takes the deserialiser's 8-bit half-words at 250 MHz, builds 16-bit words at
125 MHz, recovers the sampling phase with a bang-bang loop and drives the data and edge
interpolators, the CTLE code, the calibration switch and the four slicer trims. A sequencer trains
the lane from reset, and a register bus gives software control and visibility. The top is `rx_logic`
in `rtl/rx_logic.sv`, with one module a file:

| module | function |
|---|---|
| `deser16` | clk125 divider, 8:16 word assembly |
| `bbpd` | Alexander phase detector, one vote a word |
| `cdr_loop` | second-order loop filter in 6.12 fixed point |
| `pi_enc`, `pi_walk` | loop code to interpolator lines, one line step a word |
| `prbs7_chk` | self-synchronising PRBS7 checker |
| `seq`, `offset_cal` | training sequencer and slicer offset calibration |
| `regs` | register bank |

`model/cdr.py` is a bit-exact Python twin of `bbpd`, `cdr_loop` and `pi_enc`.

## Clocks and reset

Everything except `deser16` runs on clk125, which is clk250 divided by two in a flop. It is a
generated clock and must be constrained as one (`clk125_o` is the divider flop's output). The words
load on the clk250 edge where clk125 falls, so they are stable for 4 ns on either side of every
clk125 rising edge.

`rst_ni` resets every output asynchronously. Its release is synchronised by two flops in each clock
domain, so the clk125 logic leaves reset on the third clk125 rising edge after clk250 starts
counting. Wait four clk125 rising edges after `rst_ni` rises before the first register write.

| output | reset value |
|---|---|
| `pi_d_sa_o`, `pi_d_sb_o`, `pi_d_w_o` | 0, 0, 0 (data code 0) |
| `pi_e_sa_o`, `pi_e_sb_o`, `pi_e_w_o` | 1, 0, 0xffff (edge code 16) |
| `ctle_en_o`, `ctle_cal_o` | 0, 0 |
| `trim_*_o` | 0 |
| `word_o`, `phase_code_o`, `status_o`, `reg_rdata_o` | 0 |

## Data path and timing

A word is the half-word sampled on the clk250 edge where clk125 rises (bits 7:0) followed by the
next one (bits 15:8), so bit 0 is the earliest. `word_o` is registered on clk125 and trails the
internal word by one word clock.

The phase detector and the loop form one register stage. A word's vote changes the loop phase on the
first clk125 rising edge after the word loads, and the interpolator lines take their step on the
next one. From the clk250 edge that samples a word's last half-word to the new interpolator lines is
therefore 12 ns (1.5 word clocks).

## Phase detector

Each edge sample `e[k]` lies between data bits `d[k]` and `d[k+1]`. Where the two data bits differ,
the sample votes early (+1) if it equals `d[k]`, because the clock sampled before the transition,
and late (-1) if it equals `d[k+1]`. The word's vote is early minus late (-16 to +16). The sample
after bit 15 needs the next word's bit 0, so it is voted with the next word. Every edge sample is
used exactly once.

## Loop filter

The phase is 18 bits, 6 integer bits (the interpolator code) and 12 fraction bits. The frequency
term `f` is a signed 16-bit value with 12 fraction bits (codes a word), saturating at ±0.5 code a
word (±2048). A 200 ppm offset needs 0.1 code a word, so the limit leaves a margin of five while a
loop that runs away on a closed eye cannot wind `f` far off. With s = sign(vote), where
sign(0) = 0, each word does

```
phase = (phase + Kp * s + f) mod 64
f     = saturate(f + Ki * s)
```

in that order, so the phase update uses the old `f`. A positive vote moves the code up, which
samples later. Kp is 2^-KP_SHIFT codes (KP_SHIFT 0 to 2, reset 2) and Ki is 2^-KI_SHIFT codes a word
(KI_SHIFT 6 to 12, reset 9). The loop code is the integer part of the phase, truncated.

A freeze (from the sequencer or the `LOOP_FREEZE` bit) forces s to 0, so `f` holds and the phase keeps
moving at the rate `f`. The sequencer clears `f` and leaves the phase alone in RESET, on every change
of the CTLE code and on entering CDR_LOCK, so each lock starts from zero frequency. The cleared word
still moves the phase by its old `f`. The phase override loads the code from `PHASE_OVERRIDE` with
zero fraction and clears `f` on every word while it is set.

## Interpolator control

Code c (0 to 63) delays the sampling clock by c x 15.625 ps. With q = c / 16 and s = c % 16:

| q | sa (bank A) | sb (bank B) | bank B count |
|---|---|---|---|
| 0 | 0 (ck0) | 0 (ck90) | s |
| 1 | 1 (ck180) | 0 (ck90) | 16 - s |
| 2 | 1 (ck180) | 1 (ck270) | s |
| 3 | 0 (ck0) | 1 (ck270) | 16 - s |

`w` is the thermometer of the count (w[i] = 1 for i < count). The edge target is the loop code + 16
and the data target is the loop code + the data offset, both modulo 64. Each walker changes exactly
one line a word towards its target, taking the shorter way round (up on a tie at 32 codes). A select
flips only while its bank has zero weight (count 16 for sa, count 0 for sb), as a step of its own, so
crossing a quadrant boundary takes one extra word. At a boundary code the walker first completes the
count and then flips the select, for example code 15 (0, 0, 15), then (0, 0, 16), then (1, 0, 16),
which is code 16, then (1, 0, 15), which is code 17. Every combination of lines decodes to a code, so a
walker recovers from any state.

## PRBS checker

Each bit is predicted as the XOR of the bits six and seven places earlier (x^7 + x^6 + 1), across
word boundaries, so the checker needs no seed. An all-zero word satisfies the recurrence but never
occurs in PRBS7, so it counts 16 errors. One wrong bit makes three mismatches (at the bit and at each
of the two taps that later use it), so it adds 3 to `ERROR_COUNT`. The checker locks after 32
consecutive clean words and loses lock on a word with more than 3 mismatches. `ERROR_COUNT`
saturates at 0xffff and is cleared by any write to its address. It counts from reset, training
included, so clear it once the sequencer reaches RUN.

## Training sequence

After reset the sequencer runs through the states below without software help. The state is
`status_o[2:0]`.

| code | state | what happens | length in word clocks (8 ns) |
|---|---|---|---|
| 0 | RESET | clears results and flags | 1 |
| 1 | WAIT | lets the board couplings charge, loop frozen | `WAIT_LENGTH` x 16 (reset 125 008, 1.000 ms) |
| 2 | OFFSET_CAL | calibrates the four slicers at the `CTLE_FIXED` code, only with `CTLE_FIXED_EN` set | 363 |
| 3 | CTLE_SEARCH | calibrates at every CTLE code and scores it by its error-free span | per code, about 700 + (`SCAN_DWELL` + 9) x span if it locks, 380 + `LOCK_TIMEOUT` if not, 380 if a slicer is beyond range |
| 4 | RECAL | calibrates again at the chosen code | 363 |
| 5 | CDR_LOCK | waits for PRBS lock and a settled loop | 256 to `LOCK_TIMEOUT` |
| 6 | RUN | normal operation | |
| 7 | FAIL | stops training and any calibration, loop keeps running | until restart |

WAIT goes straight to CTLE_SEARCH, which calibrates the slicers at each code it scores, so OFFSET_CAL
runs only when the search is skipped. With `CTLE_FIXED_EN` set, the sequence is WAIT, OFFSET_CAL and
CDR_LOCK, and the lane runs at the `CTLE_FIXED` code with a data offset of 0. With `TRIM_FIXED_EN` set,
every calibration is skipped and the trims come from the `TRIM_FIXED_*` registers. Writing 1 to
`RESTART` returns to RESET from any state, FAIL included.

**Offset calibration.** The CTLE is put in cal mode and the four slicers are searched in parallel. Each
measurement sets the trims, waits 8 words and counts the ones among 256 decisions of each slicer (32
words). The first two measurements are at trims -63 and +63. If a slicer gives the same majority at
both ends, its offset is beyond the trim range, and its trim is left at the end whose ones count is
nearer 128. Otherwise the search halves the interval while keeping its ends on opposite majorities
(ones majority means more than 128 ones) until they are adjacent, and keeps the end whose ones count is
nearer 128, the lower trim on a tie. The whole calibration takes 363 words.

A slicer beyond range sets its bit in `FLAGS[11:8]` and the bit of the CTLE code in `RANGE_CODES`.
What follows depends on the state:

| state | slicer beyond range |
|---|---|
| OFFSET_CAL | FAIL with `CAL_RANGE` |
| CTLE_SEARCH | the code scores a span of 0 and the search goes on to the next code; FAIL with `CAL_RANGE` at the end of the search only if no code calibrated |
| RECAL | FAIL with `CAL_RANGE` |

The chosen code calibrated during the search, so a slicer beyond range in RECAL means that an offset
moved since then. The sequencer stops there rather than run on trims that no longer fit. Write
`RESTART` to train again.

**CTLE search.** For each code from 0 to 15 the sequencer sets the code, waits 16 words, calibrates the
offsets at that code, and releases the loop. A code with a slicer beyond range is not scored further.
Once the loop is locked (as in CDR_LOCK) it scans the data offset with the loop running, outwards from
0. It steps up from 0 towards +15 and stops at the first offset with a mismatch, walks the offset back
to 0 one code a word, and then steps down from -1 towards -15 in the same way. At each offset it waits
(32 words at the first offset of a side, 8 at the others) and then sums the checker's mismatches over
`SCAN_DWELL` words, ending the count at the first mismatch. The data samples also feed the phase
detector, so the scan never goes past an offset with errors, because wrong data there would pull the
loop away. The code's span is the run of error-free offsets that contains 0. It is 0 if offset 0 has
errors (the lower side is then skipped), if the code does not lock within `LOCK_TIMEOUT` words, or if a
slicer is beyond range at that code. The code with the widest span wins, and a tie goes to the lower
code. If every code had a slicer beyond range, the sequencer goes to FAIL with `CAL_RANGE`. Otherwise,
if every span is 0, it goes to FAIL with `SEARCH_FAIL`. The centre of the winning run (rounded towards
the lower offset) becomes the data offset in CDR_LOCK and RUN.

**Lock.** The loop counts as settled when the sum of its applied vote signs over a 256-word window
lies within ±32. The window restarts when the loop is released. Lock needs the PRBS checker locked
and the last full window settled.

**Time-outs.** Every state has a counter of the words spent in it. OFFSET_CAL and RECAL go to FAIL
with `CAL_TIMEOUT` after 2048 words, CTLE_SEARCH with `SEARCH_TIMEOUT` after 2^23 words on one code,
and CDR_LOCK with `LOCK_TIMEOUT` after `LOCK_TIMEOUT` words. RESET lasts one word and WAIT ends on its
own count, so neither can time out. RUN sets the sticky `LOCK_LOST` flag when the checker loses lock,
and stays in RUN. FAIL stops any calibration and keeps the loop running.

Calibration has a fixed length, and no code of the search can take 2^23 words (the longest, at the
largest `SCAN_DWELL` and `LOCK_TIMEOUT`, takes about 2.1 million), so `CAL_TIMEOUT` and
`SEARCH_TIMEOUT` are watchdogs that normal operation never reaches.

## Registers

The bus is synchronous to `clk125_o`. A write takes `reg_addr_i`, `reg_wdata_i` and `reg_we_i` on a
clk125 rising edge. `reg_rdata_o` shows the register addressed at the previous clk125 rising edge.
Unlisted addresses read 0, and writes to read-only registers are ignored. Because clk125 is divided
from clk250 in a flop, drive the bus from the falling edge of `clk125_o`.

| address | name | bits | reset | access | meaning |
|---|---|---|---|---|---|
| 0x00 | ID | 15:0 | 0xca01 | RO | block identifier |
| 0x01 | CTRL | 0 | 0 | W1 | `RESTART`, reads 0 |
| | | 1 | 0 | RW | `CTLE_FIXED_EN`, skip the CTLE search |
| | | 2 | 0 | RW | `TRIM_FIXED_EN`, skip offset calibration |
| | | 3 | 0 | RW | `LOOP_FREEZE` |
| | | 4 | 0 | RW | `PHASE_OVERRIDE_EN` |
| | | 5 | 0 | RW | `OFFSET_OVERRIDE_EN` |
| 0x02 | CTLE_FIXED | 3:0 | 0 | RW | CTLE code in WAIT and with `CTLE_FIXED_EN` |
| 0x03 | LOOP_GAIN | 1:0 | 2 | RW | KP_SHIFT, Kp = 2^-KP_SHIFT, written values above 2 store 2 |
| | | 11:8 | 9 | RW | KI_SHIFT, Ki = 2^-KI_SHIFT, written values are limited to 6..12 |
| 0x04 | PHASE_OVERRIDE | 5:0 | 0 | RW | loop code while `PHASE_OVERRIDE_EN` is set |
| 0x05 | OFFSET_OVERRIDE | 5:0 | 0 | RW | data offset (two's complement) while `OFFSET_OVERRIDE_EN` is set |
| 0x06 | WAIT_LENGTH | 15:0 | 7813 | RW | WAIT length in units of 16 words |
| 0x07 | SCAN_DWELL | 15:0 | 64 | RW | words counted at each scan offset, 0 counts 1 |
| 0x08 | LOCK_TIMEOUT | 15:0 | 4096 | RW | words allowed for lock, per code in the search and in CDR_LOCK |
| 0x09 | FLAGS | 0 | 0 | RO | `CAL_RANGE`, training stopped on an offset beyond the trim range |
| | | 1 | 0 | RO | `CAL_TIMEOUT` |
| | | 2 | 0 | RO | `SEARCH_FAIL`, no code had an error-free offset |
| | | 3 | 0 | RO | `SEARCH_TIMEOUT` |
| | | 4 | 0 | RO | `LOCK_TIMEOUT` |
| | | 5 | 0 | RO | `LOCK_LOST`, PRBS lock dropped in RUN |
| | | 11:8 | 0 | RO | slicers beyond range at any calibration since RESET (D0, D1, E0, E1) |
| 0x0a | STATUS | 2:0 | 0 | RO | state |
| | | 3 | 0 | RO | PRBS lock |
| | | 4 | 0 | RO | loop settled |
| | | 5 | 0 | RO | CTLE cal mode |
| 0x0b | ERROR_COUNT | 15:0 | 0 | RO | saturating mismatch count, any write clears |
| 0x0c | PHASE_CODE | 5:0 | 0 | RO | loop code |
| 0x0d | FREQUENCY | 15:0 | 0 | RO | loop `f`, two's complement with 12 fraction bits, -2048 to 2048 |
| 0x0e | CTLE_CODE | 3:0 | 0 | RO | CTLE code on `ctle_en_o` |
| 0x0f | MARGIN | 4:0 | 0 | RO | error-free span around offset 0 at the chosen code, in interpolator codes |
| | | 13:8 | 0 | RO | centre of that span (two's complement) |
| 0x10 to 0x13 | TRIM_FIXED_D0, D1, E0, E1 | 6:0 | 0 | RW | trims for `TRIM_FIXED_EN`, sign-magnitude |
| 0x14 to 0x17 | TRIM_D0, D1, E0, E1 | 6:0 | 0 | RO | trims on the outputs, sign-magnitude |
| 0x18 | DATA_OFFSET | 5:0 | 0 | RO | data offset in use (two's complement) |
| 0x19 | RANGE_CODES | 15:0 | 0 | RO | CTLE codes at which a calibration found a slicer beyond range, bit n for code n |
| 0x20 to 0x2f | SPAN_0 to SPAN_15 | 4:0 | 0 | RO | error-free span found at each CTLE code |

All flags are sticky and are cleared in RESET, as are `RANGE_CODES` and `SPAN_0` to `SPAN_15`. A lane
that ends in RUN with `FLAGS[11:8]` set skipped the codes in `RANGE_CODES` during the search, and its
trims come from the chosen code, where every slicer calibrated. The state machine's time-outs count in
word clocks, so every register length is in units of 8 ns (clk125 is a generated clock).

`status_o` carries a summary of the same information:

| bits | meaning |
|---|---|
| 2:0 | state |
| 3 | PRBS lock |
| 4 | `CAL_RANGE` |
| 5 | `SEARCH_FAIL` |
| 6 | any time-out (`CAL_TIMEOUT`, `SEARCH_TIMEOUT` or `LOCK_TIMEOUT`) |
| 7 | `LOCK_LOST` |

## Python twin

`model/cdr.py` reproduces `bbpd`, `cdr_loop` and `pi_enc` word by word. Its core functions take and
return plain ints and are compiled with numba, so they can be called from other numba code.

| function | returns |
|---|---|
| `votes(data_word, edge_word, prev_data, prev_edge)` | the word's vote, using bit 15 of the previous data and edge words |
| `loop_step(phase, freq, vote, kp_shift, ki_shift, freeze, clear=False)` | new `(phase, freq)` |
| `step(state, vote, kp_shift=2, ki_shift=9, freeze=False, clear=False)` | new `LoopState(phase, freq)` |
| `encode(code)` | canonical `(sa, sb, count)` |
| `decode(sa, sb, count)` | the code those lines give |
| `walk(sa, sb, count, target)` | the lines after one step |
| `cdr_word(*state, data_word, edge_word, kp_shift, ki_shift, data_offset, freeze, clear=False)` | the ten `CdrState` fields after one clk125 edge |
| `reset_state(code=0, data_offset=0)` | a `CdrState` with settled lines |
| `run(data_words, edge_words, state=None, ...)` | final `CdrState` and a trace of it a word |

`cdr_word` steps both walkers towards the targets of the old phase and then applies the word's vote
to the loop, exactly as the registers do on one clk125 edge. `clear` is the sequencer's frequency
clear, which zeroes the new `f`. `run` takes `data_offset`, `freeze` and `clear` as scalars or as
arrays with one value a word.

## Lint and tests

The make fragment `logic.mk` holds the targets. The commands are:

```
yosys -p "read_slang logic/rtl/*.sv --top rx_logic; hierarchy -check -top rx_logic; proc; check -assert"
verilator --lint-only -Wall --top-module rx_logic logic/rtl/*.sv
iverilog -g2012 -s reset_tb -o build/logic_rtl/reset_tb.vvp logic/rtl/*.sv logic/tests/reset_tb.sv
vvp -n build/logic_rtl/reset_tb.vvp
.venv/bin/python -m pytest -q logic/tests/test_cdr_exact.py
```

`reset_tb` prints `reset_unknown_outputs = N`, the number of output bits that were x or z at any
check with reset asserted and no clock, with reset held on a running clock, and over 400 clk250
cycles after release. `test_cdr_exact.py` feeds a seeded word sequence to the RTL and to
`model/cdr.py` and compares the phase, `f` and both sets of interpolator lines on every word, and
checks the walk rule on every step. One of its runs restarts the training halfway, so the freeze and
the frequency clear are compared as well, and another holds the votes early until `f` saturates.

The cocotb suite `tests/test_rx_logic.py` runs the logic in Icarus against the link model of
`model/link.py` and is the logic bench of sign-off (`benches/logic.py`). It reaches every flag:
`CAL_RANGE` in OFFSET_CAL, in the search (a slicer beyond range at every code) and in RECAL,
`SEARCH_FAIL` and `LOCK_TIMEOUT` on a closed eye, `LOCK_LOST` on a burst of errors in RUN, and a
restart out of FAIL. The two watchdogs can't be reached by stimulus, so their cases deposit a word
count just short of the limit in the sequencer's timer (`u_seq.timer_q`) and check that FAIL follows
on exactly the right word.

`train.py TABLES.npz` trains the logic from reset on a saved table set and writes `training.json`
under `build/logic/train/` (or `--dir`). Besides the final codes and flags it holds `spans`, the
error-free span found at each CTLE code, and `trace`, one entry every 16 words with the word count,
state, CTLE code, loop code and data interpolator code, for plots of the training.

Icarus prints "sorry: constant selects in always_* processes are not fully supported" for several
blocks. The message only means the process wakes on every bit of the vector, and it does not change
the result.

Loops over the bits of a word inside `always_comb` slowed Icarus down by a factor of three, so the
phase detector, the PRBS checker, the ones counts of the offset calibration and the thermometers are
written as vector expressions and `$countones`. Keep new per-bit logic in that form, because the
cocotb training runs spend much of their time in the simulator.
