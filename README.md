# catrx

catrx is a 2 Gb/s NRZ receiver lane, from the pad to a 16-bit word, in IHP SG13G2 1.2 V CMOS
(sg13_lv, rppd, cap_cmim). It is product IP for board and package teams that link accelerator chips
across a board. The lane equalises a 14 dB channel with an inverter-based three-stage CTLE, samples
at half rate with StrongARM slicers clocked by CMOS phase interpolators, and deserialises to 8-bit
half words at 250 MHz. The training and CDR logic, the link model and the IBIS and IBIS-AMI views are
not built yet (see [Open items](#open-items)).

```
 bench TX 800 mVppd, 50 ohm/side, PRBS7 -> 100 nF couplings, package stubs, stripline (14 dB at 1 GHz)
   RXP/RXN -> rx_pad (ESD, 200 fF) -> rx_term (2 x 50 ohm, vcm replica)
           -> ctle_hf (boost, 16 codes, cal) -> ctle_mf (mid-band shelf) -> ctle_buf    [vinp/vinn]
           -> slicer x4 (D0 ckd, E0 cke, D1 ckdb, E1 ckeb, 6-bit trim each)
           -> deser (retime, 1:4 per stream) -> dout[7:0], eout[7:0], clk250
 CKI/CKQ 1 GHz -> clk_rx (4 CMOS phases) -> pi x2 (data, edge = data + 16 codes)
 IBIAS 50 uA -> bias_gen -> CTLE common-mode loops
```

## Results

Every figure below is from a transistor schematic in ngspice 45 (tag: schematic). None is extracted
yet, and none comes from a model. The run that made each figure is named beside it.

| figure | tt | slow | fast | limit | run |
|---|---|---|---|---|---|
| bit errors, PRBS7 through the 14 dB channel | 0 | 0 | 0 | 0 | `lane` |
| bits compared after 64 warm-up UI | 136 | 136 | 136 | >= 127 | `lane` |
| eye height at the slicer inputs (mVppd) | 587 | 378 | 710 | >= 70 at slow | `lane` |
| eye width at the slicer inputs (UI) | 0.94 | 0.84 | 0.97 | >= 0.40 at slow | `lane` |
| receiver energy (pJ/bit) | 3.26 | 2.40 | 4.83 | <= 15 at tt | `lane` |
| mean differential at the slicer inputs (mV) | 2.8 | 2.8 | 2.7 | | `lane` |
| clock duty of clk_rx (%) | 50.12 | 50.11 | 50.34 | 50 +-0.5 | `lane` |
| CTLE peaking, lowest code (dB) | 6.0 | 2.4 | 8.5 | <= 4 at slow | `ctle` |
| CTLE peaking, highest monotonic code (dB) | 17.0 | 13.5 | 19.1 | >= 12 at slow | `ctle` |
| CTLE monotonic codes | 16 | 16 | 16 | >= 8 at slow | `ctle` |
| CTLE gain at 1 GHz, lowest over the codes (dB) | 11.8 | 7.6 | 14.0 | >= 6 (plan) | `ctle` |
| differential return loss, 10 MHz to 1 GHz (dB) | -15.5 | -13.9 | -17.5 | <= -10 | `rl` |

The `lane` figures come from `signoff run signoff/catrx.toml` inside `.ci/run` on a clean clone of
commit dcf0e43 (bench `lane`, all three corners, with the solver settings now in the bench). The tt and
slow figures equal those of the earlier standalone runs of `python3 benches/lane.py`, which drew the
eye plots in `doc/`. The `rl` figures and the `ctle` figures at slow come from the same run. Signoff
runs the peaking rows at slow alone, so the `ctle` figures at tt and fast come from
`signoff sim signoff/catrx.toml ctle --corner C`. The locked rows judge the eye and peaking at the slow corner on extracted
netlists; these figures are schematic, because the boost stage is not drawn yet. Until the training
logic exists, the lane picks its CTLE code by an AC scan of the channel and front end and its
interpolator code by two clock-path runs, and it prints so. A 127-bit run shows no low error rate, and
ngspice's devices carry no noise in transient.

![Eye at the slicer inputs, tt](doc/eye_tt.png)

## Using the lane

Two commands do all the set-up on a fresh machine with the kit and the tools of this project's
machine image (ngspice 45, `signoff`, the IHP SG13G2 PDK under `$PDK_ROOT`):

- `make lane` builds a Python environment in `.venv`, runs the transistor lane at the typical corner
  and writes its eye plot to `doc/eye_tt.png`. `make lane CORNER=slow` runs another corner.
- `make test` runs what CI runs: the unit tests, then `signoff run` on every configuration in
  `signoff/`, then prints `signoff/pending`.

`make crossed-corners` runs each block's shortest unit testbench at tt and at four crossings of the
specified supply, temperature and passive ranges that the locked corners leave out, and writes a table
to `build/crossed/`. The last run is recorded in `doc/crossed_corners.md`. At mos_ss, 1.14 V and
-40 C the CTLE stops equalising, and at mos_ff, 1.14 V and 125 C the interpolator's DNL exceeds its
budget. Both are listed in `signoff/pending`.

`make lane-stand-ins` runs the same lane with every block replaced by its behavioural stand-in from
`benches/stand_ins/`. Stand-ins are never used by `signoff`.

`make lane-swaps` starts from that lane and swaps the stand-ins for the transistor blocks one at a
time, rerunning the lane after each swap. Its last run at tt, all eleven steps with no bit error, is
in `doc/lane_bringup.md`.

## Sign-off

`signoff` is the project's sign-off tool, and the project needs it. It judges the rows of the
specification's locked limits (`signoff/catrx.limits.toml`) through the benches that
`signoff/catrx.toml` lists. Only a run whose last line reads `SIGNOFF PASS` is signed off. A run that
ends `SIGNOFF OPEN` has failed only on items listed in `signoff/pending`, each with its reason.

## Repository

| folder | contents |
|---|---|
| `blocks/` | one SPICE subcircuit per leaf block, with the reason for each size beside the device |
| `blocks/levels/` | `ctle`, `rx_afe`, `rx_clk` and `rx_lane`, which only connect leaves |
| `channel/` | `stripline.py`, which writes the channel netlists `ch14.sp` and `ch17.sp` (generated) |
| `benches/` | signoff benches (`lane.py`, `ctle.sp`, `rl.sp`), unit decks in `unit/`, stand-ins in `stand_ins/` |
| `catrx/` | measurement code (eye, bits, energy, PRBS, pulse check) and ngspice helpers |
| `tests/` | unit tests and the planted faults in `faults/` |
| `doc/` | design review, design failures, plots |

## Open items

`signoff/pending` lists every row and part of the specification that is not met or not built yet,
with its reason, and CI prints it. In short: the training and CDR logic, the link model, the IBIS and
IBIS-AMI views, the drawn boost stage, the logic's flow, the datasheet, the slicer-offset and
interpolator benches, and three of the four planted faults are not built yet. The fourth fault
(`tests/faults/slicer_polarity.patch`, the odd-bit data slicer wired with its inputs swapped) must fail
the typical-corner PRBS row.

Design notes live in `doc/`: `design_review.rst` (the review's failing cases and what covers them),
`design_failures.md` (what did not work while the lane was built, with cause and fix) and
`channel.png` (the channel's loss and pulse response).
