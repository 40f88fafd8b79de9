# catrx

catrx is a 2 Gb/s NRZ receiver lane, from the pad to a 16-bit word, in IHP SG13G2 1.2 V CMOS
(sg13_lv, rppd, cap_cmim). It is product IP for board and package teams that link accelerator chips
across a board. The lane equalises a 14 dB channel with an inverter-based three-stage CTLE, samples
at half rate with four latched slicers clocked by CMOS phase interpolators, and deserialises to 8-bit
half words at 250 MHz. SystemVerilog logic on the 125 MHz word clock trains the lane (offset
calibration, CTLE code search by interpolator margin scan) and closes the CDR loop. A bit-by-bit
Python link model, built at each corner from that corner's ngspice runs, is what the logic trains on.
The logic is placed and routed on the kit's stock OpenROAD flow, and an IBIS file describes the pads for
board teams. An IBIS-AMI receiver model in C++ (`ami/`) holds the same CTLE and the logic's clock
recovery; the lane bench does not compare it with the transistors yet (see [Open items](#open-items)).

```
 bench TX 800 mVppd, 50 ohm/side, PRBS7 -> 100 nF couplings, package stubs, stripline (14 dB at 1 GHz)
   RXP/RXN -> rx_pad (ESD, 200 fF) -> rx_term (2 x 30 ohm + strap, vcm replica)
           -> ctle_hf (boost, 16 codes, cal) -> ctle_mf (mid-band shelf) -> ctle_buf    [vinp/vinn]
           -> slicer x4 (D0 ckd, E0 cke, D1 ckdb, E1 ckeb, 7-bit trim each)
           -> deser (retime, 1:4 per stream) -> dout[7:0], eout[7:0], clk250
           -> rx_logic (8:16, phase detector, PI loop, PRBS7 check, sequencer, registers)
              -> CTLE code, cal, trims, interpolator lines; word[15:0] at clk125
 CKI/CKQ 1 GHz -> clk_rx (4 CMOS phases) -> pi x2 (data = loop + offset, edge = loop + 16 codes)
 IBIAS 50 uA -> bias_gen -> CTLE common-mode loops
```

## Results

Each figure is tagged by what made it: extracted (the boost stage `ctle_hf` from its drawn layout, with
the other leaves as schematics and their estimated wire loads), schematic (transistor netlists in
ngspice 45), model (the link model built from the same corner's ngspice runs), RTL (the logic in
Icarus) or routed (the logic from the OpenROAD flow). Every bench that simulates the CTLE uses the
extracted boost stage, and signoff reports these rows as met on the schematic because the other leaves
are not drawn yet. Every figure comes from `signoff run signoff/catrx.toml` inside `.ci/run` on a clean
clone of commit ddd4791, through the bench named in the last column. Blank cells are corners where
signoff does not run that row. In that run the specification's items ended 25 of 27 passed (1772 s), and the two misses (`ami_match`,
`flow_drc`) are on the pending list.

| figure | tt | slow | fast | limit | run, tag |
|---|---|---|---|---|---|
| bit errors, PRBS7 through the 14 dB channel, logic's codes | 0 | 0 | 0 | 0 | `lane`, extracted |
| bits compared after 32 warm-up UI | 128 | 136 | 136 | >= 127 | `lane`, extracted |
| eye height at the slicer inputs (mVppd) | 255 | 191 | 272 | >= 70 at slow | `lane`, extracted |
| eye width at the slicer inputs (UI) | 0.86 | 0.83 | 0.92 | >= 0.40 at slow | `lane`, extracted |
| receiver energy (pJ/bit) | 3.09 | 2.64 | 3.83 | <= 15 at tt | `lane`, extracted |
| mean differential at the slicer inputs (mV) | 1.7 | 1.5 | 1.4 | | `lane`, extracted |
| clock duty of clk_rx (%) | 50.22 | 50.18 | 50.36 | 50 +-0.5 | `lane`, schematic |
| CTLE code the logic found | 3 | 4 | 5 | 4 to 11 (plan) | `lane`, model and RTL |
| data interpolator code the logic found | 62 | 46 | 6 | | `lane`, model and RTL |
| slicer sampling instant after its clock's rising crossing (ps) | 32.5 | 47.5 | 22.5 | | `lane`, schematic |
| data slicers' sampling instant from the eye centre, worse slicer (ps) | 27.6 | 27.3 | 55.0 | | `lane`, extracted |
| timing margin to the early and the late eye edge (UI) | 0.375, 0.444 | 0.359, 0.375 | 0.351, 0.528 | | `lane`, extracted |
| model's sampling instant from its eye centre, worse slicer (ps) | 51.6 | 78.5 | 25.5 | | `lane`, model |
| model eye height on the same codes (mVppd) | 250 | 202 | 281 | | `lane`, model |
| model eye against the transistor lane (%) | 2.1 | 5.7 | 3.2 | <= 20 | `lane`, model and extracted |
| JTOL at 2 MHz, 200 ppm, 1e6 bits a point (UIpp) | 0.60 | 0.55 | 0.65 | >= 0.3 (0.5 stretch) | `model`, model |
| first failing SJ amplitude of the scan (UIpp) | 0.65 | 0.60 | 0.70 | | `model`, model |
| data offset at which JTOL ran (codes) | 0 | 0 | 0 | | `model`, model and RTL |
| CTLE output noise at the trained code (mV rms) | 2.27 | 2.45 | 2.00 | 1.5 (plan) | `model`, schematic |
| deserialiser latency, sample to presenting edge (ns) | 9.10 | 9.34 | 8.94 | | `model`, schematic |
| loop dither at 200 ppm, no SJ (codes pp) | 4.05 | 4.14 | 5.75 | +-2.5 codes (plan) | `model`, model |
| slicer trim LSB measured for the model (mV) | 1.83 | 1.68 | 1.89 | <= 2 (plan) | `model`, schematic |
| differential return loss, 10 MHz to 1 GHz (dB) | -27.2 | -25.6 | -26.1 | <= -10 | `rl`, extracted |
| slicer offset after trim, worst of 30 samples (mV) | 4.5 | 3.5 | 4.5 | <= 12 | `slicer`, schematic |
| slicer offset before trim, sigma of 30 samples (mV) | 10.2 | 10.2 | 10.4 | printed | `slicer`, schematic |
| interpolator codes per period, slow, nominal and 10 samples | | 64 to 64 | | 64 | `pi`, schematic |
| interpolator reversals, slow, worst | | 0 | | 0 | `pi`, schematic |
| interpolator INL, slow, worst (deg) | | 9.7 | | <= 16 | `pi`, schematic |
| CTLE peaking, lowest code (dB) | | -1.4 | | <= 4 at slow | `ctle`, extracted |
| CTLE peaking, highest monotonic code (dB) | | 16.0 | | >= 12 at slow | `ctle`, extracted |
| CTLE monotonic codes | | 16 | | >= 8 at slow | `ctle`, extracted |
| CTLE gain at 1 GHz, lowest over the codes (dB) | | 4.2 | | >= 6 (plan) | `ctle`, extracted |
| IBIS file read by pyibis-ami: errors | 0 | | | 0 | `ibis` |
| shipped C_comp against a fresh sweep (%) | 0.55 | 0.48 | 0.59 | <= 10 | `ibis`, extracted |
| shipped clamp currents against a fresh sweep, worst above 10 uA (%) | 5e-5 | 4e-5 | 4e-5 | <= 10 | `ibis`, extracted |
| shipped differential termination against a fresh sweep (%) | 0.004 | 0.019 | 0.011 | | `ibis`, extracted |
| cocotb tests of the logic: failed / run | 0 / 24 | | | 0 / >= 8 | `logic`, RTL |
| output bits unknown after reset, Icarus | 0 | | | 0 | `logic`, RTL |
| worst setup slack, slow and fast Liberty, 5 % derate (ns) | +0.192 | | | >= 0 | `flow`, routed |
| worst hold slack, slow and fast Liberty, 5 % derate (ns) | +0.122 | | | >= 0 | `flow`, routed |
| detailed router violations | 0 | | | 0 | `flow`, routed |
| kit's KLayout DRC markers | 4 (global density) | | | 0 (listed) | `flow`, routed |

The CTLE and interpolator codes are those that `rx_logic` found when it was trained in Icarus on the
model of the same corner; the lane then ran on them, and JTOL ran at the same operating point (CTLE
code, trims, loop code and data offset). A 127-bit run shows no low error rate, and ngspice's devices
carry no noise in transient. The JTOL figure is therefore an estimate, with the noise that the model
states: the CTLE output noise of the trained code from `.noise` (in the table), slicer noise of 0.3 to
0.4 mV rms (an estimate from the input pair's integrated gm), and random jitter of 0.39 ps rms from the
clock path (`doc/clock_jitter.md`) on top of the transmitter's 1 ps, 1.07 ps in all.

![Eye at the slicer inputs, slow](doc/eye_slow.png)

![Margin scan of the training](doc/margin_scan.png)

![Training at tt](doc/training_tt.png)

The plots come from `make plots` on commit bf5a6b6 (signoff's `lane` bench at each corner, extracted),
whose lane figures equal those above to the last digit. `doc/eye_tt.png` and `doc/eye_fast.png` hold
the other two corners. At tt the margin scan finds the same 23-code span at codes 3, 4 and 5, and a tie
goes to the lower code.

## Drawn boost stage

The boost stage `ctle_hf` is drawn by `layout/ctle_hf.py`, a KLayout script that places the kit's
PCells (sg13_lv_nmos, sg13_lv_pmos, rppd, cap_cmim, ntap1, ptap1) and wires them with plain shapes.
It reads the device list and sizes from `blocks/ctle_hf.sp`, so a resized device needs only `make
layout`, and it labels every port on metal in the top cell. The devices whose drains sit on the
outputs are kept in dedicated rows next to each other, with the output drains strapped on Metal2,
because the outputs' wiring sets the stage's gain at 1 GHz. The GDS is written to `build/` and is
never committed.

![ctle_hf layout](doc/layout_ctle_hf.png)

The figures below come from `signoff run signoff/ctle_hf.toml` inside the same `.ci/run` as the
Results (SIGNOFF PASS: DRC, LVS, extraction, the peaking row at three corners and the layout fault).

| figure | value | run, tag |
|---|---|---|
| area | 123.7 x 453.9 um (56,149 um2) | `signoff run signoff/ctle_hf.toml`, drawn |
| devices | 420 (195 NMOS, 186 PMOS, 22 rppd, 17 cap_cmim) | `make layout` |
| DRC errors, kit deck | 0 | `signoff run signoff/ctle_hf.toml` |
| LVS | match | `signoff run signoff/ctle_hf.toml` |
| wiring capacitance, all nets / each output | 2851 fF / 49 to 50 fF | `signoff run signoff/ctle_hf.toml`, extracted |
| peaking at 1 GHz over DC, top code, tt / slow / fast (dB) | 12.24 / 11.82 / 11.21 | `ctle_hf_peak`, extracted (>= 11) |

The extracted stage gives 1.3 to 2.5 dB less peaking than its schematic (14.1, 14.4 and 12.4 dB at tt,
slow and fast), and the fast corner holds its 11 dB row by about 0.2 dB, so any resize of
`blocks/ctle_hf.sp` needs `make layout` and `signoff run signoff/ctle_hf.toml` again.

## IBIS model

`ibis/catrx.ibs` describes the receiver's pads for board and package teams. It holds one component
(`catrx`) with pins RXP, RXN, VDD and VSS, a `[Diff Pin]` pairing RXP with RXN (Vdiff 35 mV, no skew),
an `Input` model `catrx_rx` with C_comp and the `[GND Clamp]` and `[POWER Clamp]` tables, and a `Series`
model `catrx_term` that joins RXP and RXN under `[Series Pin Mapping]`. The model sits at the die pads
and includes no package. The typ, min and max columns are tt, slow and fast, except C_comp, where IBIS
puts the smallest value in min and the largest in max (min holds fast, max holds slow, as a comment in
the file says).

The termination is given as its exact DC pi-equivalent. `catrx_term` joins the pads with R_ab, and each
pad's own path to the rails, R_pin, is in that pad's clamp tables. R_ab in parallel with 2 R_pin equals
the differential resistance measured at the operating point, so a tool that drives `[Diff Pin]` sees the
die's differential termination at every frequency. The common mode above a few megahertz, where the
tap's 23 pF holds vcm, is not represented: the model gives the DC common-mode resistance (R_pin / 2) at
every frequency. The clamp tables hold each pad's single-ended sweep (the other pad held at its
operating point) minus the current through R_ab, so a single-ended sweep of the model returns the sweep.

`make ibis` runs ngspice at the three corners on the pads, the termination and the biased CTLE input in
normal mode (code 8, cal off), with the drawn boost stage extracted and the other leaves schematic. Each
pad is swept from -1.26 V to vdd + 1.26 V, and C_comp is each pad's capacitance at 1 GHz under a
differential drive, averaged over the two pads. The sweep data stays in `build/ibis/`, and `make ibis`
is the only target that rewrites `ibis/catrx.ibs`.

| corner | C_comp (fF) | R_diff (ohm) | R_ab (ohm) | R_pin (ohm) |
|---|---|---|---|---|
| tt | 280 | 100.3 | 105.8 | 968 |
| slow | 295 | 105.8 | 110.0 | 1395 |
| fast | 263 | 94.8 | 102.1 | 663 |

The figures are from `make ibis` on commit cdb6aa8 (extracted boost stage, other leaves schematic).
You load the file with pyibis-ami:

    from pyibisami.ibis.file import IBISModel
    ibis = IBISModel("ibis/catrx.ibs")
    print(ibis.ibis_parsing_errors)           # "Success!" on the shipped file
    receiver = ibis.model_dict["models"]["catrx_rx"]

The receiver model names its `[Algorithmic Model]`: `libcatrx_rx.so` for 64-bit Linux with the
parameter file `ibis/catrx_rx.ami`, which must sit in the IBIS file's folder. `make kit` builds the
library and puts the three files side by side in `build/kit/catrx/`, the folder that a board team
receives, then loads it through pyibis-ami and runs `AMI_Init`. The `ibis` bench reads the AMI
parameter file with the IBIS file (a missing or garbled one counts in `parse_errors`), and loads such a
folder in its own run folder. `tests/test_kit.py` loads the folder as a simulator does and shows the
error for a missing library, a garbled parameter file, another platform and an unknown code.

## IBIS-AMI model

`ami/` holds the receiver's IBIS-AMI model in C++ (`AMI_Init`, `AMI_GetWave`, `AMI_Close`) with its
parameter file `ibis/catrx_rx.ami`. It filters the pad voltage through the CTLE of the chosen corner and
code (step responses from the same ngspice runs as the link model), applies ctle_buf's large-signal
transfer and recovers the clock with a copy of the logic's loop, which `logic/tests/test_cdr_ami.py`
compares with the RTL word by word. `make ami` builds `build/ami/libcatrx_rx.so`, and
`make ami-tables` regenerates the tables from model runs. `ami/README.md` lists its parameters and
shows how to load it with pyibis-ami. Bad parameters make `AMI_Init` return 0 with a message that names
the parameter (`tests/test_ami.py`).

## Logic layout

The logic is placed and routed on the kit's stock OpenROAD flow for ihp-sg13g2. Yosys reads the
SystemVerilog through slang, so the flow always builds the RTL as it stands. The settings are in
`flow/config.mk` and the constraints in `flow/constraint.sdc`. clk125 is generated on a buffer behind
the divider flop, and three delay cells ahead of its tree give the logic behind the word registers the
time that its 4 ns half word lacks at the slow corner. The words change only at clk125's falling edge,
so a hold multicycle from the word registers replaces the same-edge check. The platform's metal fill
runs after routing.

    make flow         # build/flow/, about 10 minutes on 4 cores (FLOW_CORES)
    make flow-plot    # doc/layout_rx_logic.png from build/flow

The `flow` bench builds the block from the RTL in its own folder, then times the routed database with
the flow's extracted parasitics at the slow and the fast Liberty corner, one corner at a time, with
5 % derates, and runs the kit's KLayout DRC deck (every rule, density included) on the final GDS. If
openroad itself aborts in a step, the bench runs that step once more and says so.

| figure | value | run, tag |
|---|---|---|
| worst setup slack, 5 % derate | +0.192 ns (slow Liberty) | `flow` bench, routed |
| worst hold slack, 5 % derate | +0.122 ns (fast Liberty) | `flow` bench, routed |
| detailed router violations | 0 | `flow` bench, routed |
| kit's KLayout DRC markers | 4, all global density (AFil.g, M1.j to M3.j), listed as `flow_drc` | `flow` bench, routed |
| cells, area | 7847, 112,975 um2 (die 487 um square) | `flow` bench, routed |
| power | 20.3 mW at typical, data inputs at 0.5 toggles a clk250 cycle, bus and reset static, activity propagated by OpenSTA | `flow` bench, routed |

The figures come from the `flow` bench in `.ci/run` on a clean clone of commit ddd4791, where the flow
took 9.3 minutes on 8 cores beside the three lanes and the DRC 12.3 minutes. The flow's own reports
time the block worse than this, because with both corners in one session OpenSTA takes clk125's
latency up to its gate from the fast corner; the bench times one Liberty corner at a time, and the
flow's repairs are cut back accordingly (`flow/config.mk`). Metal fill after routing uses
`flow/fill.json`, the platform's fill with smaller shapes added. The power is a vectorless estimate
and was not checked against a simulation. Beside the lane's 3.1 pJ/bit at tt it would add
10.2 pJ/bit, so it needs an activity from a simulation of the trained logic before you plan with it.

![rx_logic routed](doc/layout_rx_logic.png)

## Training the lane by hand

`make lane` builds a Python environment in `.venv`, then does what the sign-off `lane` bench does at
one corner (`CORNER=tt` unless you give another):

1. It measures the blocks at the corner in ngspice (the front end's response for the 16 CTLE codes
   with the channel, ctle_buf's large-signal transfer, the CTLE's output noise, the slicer's trim
   steps, noise and kickback, and the interpolator's delay for the 64 codes), and writes the model's
   tables to `build/lane/ch14-CORNER/model/`.
2. It trains `rx_logic` in Icarus on the link model built from those tables, from reset to RUN, and
   prints the CTLE code, the four trims and the interpolator lines that the logic found. The WAIT
   state is cut to 16 words through its register, because the model's couplings start charged.
3. It runs the corner's whole transistor lane on those codes, compares the deserialised bits with
   those sent, and writes the eye plot to `build/lane/eye_CORNER.png`.

The training's `training.json` (in `build/lane/ch14-CORNER/`) also holds the error-free span found at
each CTLE code and a trace of the training every 16 words. `make model CORNER=slow` stops after the
training and runs the JTOL search on the model at the operating point that the training left (CTLE
code, trims, loop code and data offset). `python3 logic/train.py TABLES.npz` trains the logic on any
saved table set, and `python3 model/jtol.py RUN/model/tables.npz RUN/training.json` repeats a run's
JTOL search; it takes only a training that ended in RUN. `make lane-scan` runs the lane on codes
that the bench picks by its own AC and clock-path scan, without the logic.

`make test` runs what CI runs: the unit tests, the logic's lint (Yosys with `read_slang` and Verilator,
no warning allowed), `signoff run` on every configuration in `signoff/`, then it prints
`signoff/pending`.

## Registers

The register bus of `rx_logic` is synchronous to `clk125_o`. A write takes `reg_addr_i`,
`reg_wdata_i` and `reg_we_i` on a clk125 rising edge, and `reg_rdata_o` shows the register addressed
at the previous rising edge. Wait four clk125 edges after reset before the first write. The sequence,
its state timing and the status bits are described in `logic/README.md`.

| address | name | bits | reset | access | meaning |
|---|---|---|---|---|---|
| 0x00 | ID | 15:0 | 0xca01 | RO | block identifier |
| 0x01 | CTRL | 0 | 0 | W1 | `RESTART` (reads 0) |
| | | 1 | 0 | RW | `CTLE_FIXED_EN`, skip the CTLE search |
| | | 2 | 0 | RW | `TRIM_FIXED_EN`, skip offset calibration |
| | | 3 | 0 | RW | `LOOP_FREEZE` |
| | | 4 | 0 | RW | `PHASE_OVERRIDE_EN` |
| | | 5 | 0 | RW | `OFFSET_OVERRIDE_EN` |
| 0x02 | CTLE_FIXED | 3:0 | 0 | RW | CTLE code in WAIT and with `CTLE_FIXED_EN` |
| 0x03 | LOOP_GAIN | 1:0 | 2 | RW | KP_SHIFT, Kp = 2^-KP_SHIFT codes (0 to 2) |
| | | 11:8 | 9 | RW | KI_SHIFT, Ki = 2^-KI_SHIFT codes a word (6 to 12) |
| 0x04 | PHASE_OVERRIDE | 5:0 | 0 | RW | loop code while `PHASE_OVERRIDE_EN` is set |
| 0x05 | OFFSET_OVERRIDE | 5:0 | 0 | RW | data offset (two's complement) while `OFFSET_OVERRIDE_EN` is set |
| 0x06 | WAIT_LENGTH | 15:0 | 7813 | RW | wait before training, in units of 16 words (1.000 ms at reset) |
| 0x07 | SCAN_DWELL | 15:0 | 64 | RW | words counted at each margin-scan offset |
| 0x08 | LOCK_TIMEOUT | 15:0 | 4096 | RW | words allowed for lock, per code in the search and in CDR_LOCK |
| 0x09 | FLAGS | 5:0 | 0 | RO | `CAL_RANGE`, `CAL_TIMEOUT`, `SEARCH_FAIL`, `SEARCH_TIMEOUT`, `LOCK_TIMEOUT`, `LOCK_LOST` |
| | | 11:8 | 0 | RO | slicers beyond trim range at any calibration since RESET (D0, D1, E0, E1) |
| 0x0a | STATUS | 5:0 | 0 | RO | state, PRBS lock, loop settled, CTLE cal mode |
| 0x0b | ERROR_COUNT | 15:0 | 0 | RO | saturating PRBS mismatch count, any write clears |
| 0x0c | PHASE_CODE | 5:0 | 0 | RO | recovered loop code |
| 0x0d | FREQUENCY | 15:0 | 0 | RO | loop frequency term, 12 fraction bits |
| 0x0e | CTLE_CODE | 3:0 | 0 | RO | CTLE code in use |
| 0x0f | MARGIN | 4:0, 13:8 | 0 | RO | error-free span at the chosen code and its centre |
| 0x10 to 0x13 | TRIM_FIXED_D0 to E1 | 6:0 | 0 | RW | trims for `TRIM_FIXED_EN`, sign-magnitude |
| 0x14 to 0x17 | TRIM_D0 to E1 | 6:0 | 0 | RO | trims in use, sign-magnitude |
| 0x18 | DATA_OFFSET | 5:0 | 0 | RO | data offset in use |
| 0x19 | RANGE_CODES | 15:0 | 0 | RO | CTLE codes at which a calibration found a slicer beyond range, bit n for code n |
| 0x20 to 0x2f | SPAN_0 to SPAN_15 | 4:0 | 0 | RO | error-free span found at each CTLE code |

## Other make targets

`make crossed-corners` runs each block's shortest unit testbench at tt and at four crossings of the
specified supply, temperature and passive ranges that the locked corners leave out, then the trained
lane at slow_cold and fast_hot, and writes a table to `build/crossed/` (`CROSSED_FLAGS=--no-lane`
skips the lanes). The last runs are recorded in `doc/crossed_corners.md`.

`make layout` draws the boost stage into `build/layout/ctle_hf.gds` (see [Drawn boost stage](#drawn-boost-stage)).

`make pi-spread` prints the spread of the interpolators' ck-to-ckb and data-to-edge spacing over the
64 codes with clk_rx in front (`doc/pi_spread.md`), and `make clock-jitter` measures the random jitter
that clk_rx and the interpolator add, from seeded noise sources (`doc/clock_jitter.md`).

`make ibis` rewrites `ibis/catrx.ibs` from the pad sweeps (see [IBIS model](#ibis-model)), and
`make flow` places and routes the logic under `build/flow/` (see [Logic layout](#logic-layout)).

`make plots` runs signoff's `lane` bench at tt, slow and fast into `build/plots/` and writes the eyes of
the trained lane (`doc/eye_tt.png`, `doc/eye_slow.png`, `doc/eye_fast.png`), the margin scan of the
training at the three corners (`doc/margin_scan.png`) and the training trace at tt
(`doc/training_tt.png`); each plot names the commit it came from. `python3 tools/plots DIR --reuse
--label TEXT` draws the same plots from the lane runs of an earlier `signoff run` (DIR is its
`build/signoff/catrx`). `make flow-plot` draws the routed logic into `doc/layout_rx_logic.png`. These
are the only targets that rewrite committed plots.

`make lane-stand-ins` runs the lane with every block replaced by its behavioural stand-in from
`benches/stand_ins/`, and `make lane-swaps` swaps the stand-ins for the transistor blocks one at a
time (`doc/lane_bringup.md`). Both take the bench's own scan codes. Stand-ins are never used by
`signoff`.

## Sign-off

`signoff` is the project's sign-off tool, and the project needs it. It judges the rows of the
specification's locked limits (`signoff/catrx.limits.toml`) through the benches that
`signoff/catrx.toml` lists. Only a run whose last line reads `SIGNOFF PASS` is signed off. A run that
ends `SIGNOFF OPEN` has failed only on items listed in `signoff/pending`, each with its reason.

| bench | what it runs | corners |
|---|---|---|
| `lane` | model tables, training in Icarus, then the transistor lane on the logic's codes | tt, slow, fast |
| `model` | model tables, training in Icarus, then JTOL and loop dither on the model | tt, slow, fast |
| `logic` | the cocotb bench of `rx_logic` around the link model and the Icarus reset test | none |
| `slicer` | untrimmed and trimmed offset of one slicer, 30 fixed-seed mismatch samples | tt, slow, fast |
| `pi` | the 64 interpolator codes on bench clocks, 10 mismatch samples | slow |
| `ctle` | whole-CTLE peaking per code | slow |
| `rl` | differential return loss with pad, ESD, termination and CTLE input | tt, slow, fast |
| `ibis` | the shipped IBIS file read by pyibis-ami, and its corner column against a fresh sweep | tt, slow, fast |
| `flow` | the logic placed and routed from its RTL, timed at the slow and fast Liberty corners, the kit's DRC | none |

The boost stage is drawn, so `signoff/catrx.toml` gives `ctle_hf` its layout with `parasitics = "c"`,
and every bench above simulates its extracted netlist (Magic, capacitance only). The other leaves are
still schematics with their estimated wire loads. `signoff/ctle_hf.toml` signs off the drawn stage on
its own: DRC in the kit's KLayout deck, LVS against `blocks/ctle_hf.sp`, and one row, the stage's
peaking at 1 GHz over DC at the top code (at least 11 dB at tt, slow and fast, extracted), from
`benches/ctle_hf_peak.sp`. Its corners and row come from the locked `signoff/ctle_hf.limits.toml`.
`make signoff` runs both configurations, after `make layout`.

Each planted fault is a patch that signoff applies to a copy of the project, whose first lines say
that it is a deliberate test bug. `tests/faults/cdr_sign.patch` inverts the loop's vote and must fail
`logic_failures`. `tests/faults/ctle_buf_load.patch` draws ctle_buf's load gate resistors a hundred
times too long and must fail `jtol` on the `model` bench: with it the slow corner's training ends
in SEARCH_FAIL and prints no `jtol_uipp`, and the other corners train but tolerate too little jitter. `tests/faults/slicer_trim_sign.patch`
feeds every trim cell its sign pair in the wrong order and must fail `offset_trimmed` on the `slicer`
bench. `tests/faults/ctle_hf_layout.patch` lets the layout script's track packer put two tracks too
close, and must fail DRC in `signoff/ctle_hf.toml`. No fault reruns the lane.

## Repository

| folder | contents |
|---|---|
| `blocks/` | one SPICE subcircuit per leaf block, with the reason for each size beside the device |
| `blocks/levels/` | `ctle`, `rx_afe`, `rx_clk` and `rx_lane`, which only connect leaves |
| `channel/` | `stripline.py`, which writes the channel netlists `ch14.sp` and `ch17.sp` (generated) |
| `logic/` | `rtl/` (SystemVerilog), `tests/` (cocotb bench, reset testbench), `train.py`, register table |
| `model/` | the link model: block measurement, tables, bit-by-bit link, eye and JTOL |
| `flow/` | the logic's OpenROAD flow settings, constraints and hooks, `flow.mk` |
| `ibis/` | `catrx.ibs` (generated) and its generator: pad sweeps, writer, loader and comparison |
| `benches/` | signoff benches (`lane.py`, `logic.py`, `pi.py`, `slicer.sp`, `ctle.sp`, `rl.sp`, `ibis.py`, `flow.py`), unit decks in `unit/`, stand-ins in `stand_ins/` |
| `catrx/` | measurement code (eye, bits, energy, PRBS, pulse check, interpolator sweep), bench conditions and ngspice helpers |
| `layout/` | `ctle_hf.py`, the boost stage drawn with the kit's PCells in KLayout, and `snapshot.py` for its plot |
| `tools/` | crossed corners, interpolator spread, clock jitter, plots, `ngrun` |
| `tests/` | unit tests and the planted faults in `faults/` |
| `doc/` | design review, design failures, records of the longer runs, plots |

## Open items

`signoff/pending` lists every row and part of the specification that is not met or not built yet,
with its reason, and CI prints it. In short: the IBIS-AMI receiver is built and tested on its own, but
the lane does not compare its eye with the transistors in CI yet and the IBIS file does not name it;
the datasheet and the 17 dB lane bench are not built yet. The routed logic meets setup, hold and
routing, and the kit's DRC deck finds only its global density rules on the bare block (four recorded
fill attempts). The boost stage's input
is 155 to 166 fF a side on the schematic (204 to 221 fF extracted) against its 100 fF budget, and its
cal switch's R_on x C is 21 to 30 ps against 10 ps; three recorded attempts at each
(`doc/design_failures.md`) showed that the DC path's series cal switch can't meet both with the drawn
stage's gain, short of a new topology. With the drawn stage extracted the whole CTLE's lowest 1 GHz gain
is 4.2 dB at slow against the +6 dB budget, and the logic trains to CTLE code 3 at tt, one below the
plan's range, because codes 3 to 5 give the same margin there.
The slicer is still a double-tail latch, because three recorded StrongARM attempts missed, and it
misses its 300 ps resolution time at slow. Its 7-bit trim folds back at the +-31/32 step and spans
only +-35 mV at slow_cold. The interpolator's output is high for 45 % of the period at slow, and its
DNL misses 0.5 LSB at the fast corners. The loop dithers 5.75 codes peak to peak at fast against the
+-2.5 booked. Every locked row of both blocks is met. The review findings that later steps cover
(T7 to T15) are listed with their step in `doc/design_review.rst`.

`.ci/run` took 47 minutes on a clean clone of commit ddd4791: the specification's phase 29.5 minutes,
the faults 15 and the boost stage's own sign-off under 2. The last lane ended 27 minutes into
that phase, and the `flow` bench, which started 8 minutes in, 2.3 minutes after it (9.3 minutes of
flow and 12.3 of the kit's DRC).

Design notes live in `doc/`: `design_review.rst` (the reviews' failing cases and what covers them),
`design_failures.md` (what did not work while the lane was built, with cause and fix) and
`channel.png` (the channel's loss and pulse response).
