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

| figure | value | limit | run |
|---|---|---|---|

## Using the lane

Two commands do all the set-up on a fresh machine with the kit and the tools of this project's
machine image (ngspice 45, `signoff`, the IHP SG13G2 PDK under `$PDK_ROOT`):

- `make lane` builds a Python environment in `.venv`, runs the transistor lane at the typical corner
  and writes its eye plot to `doc/eye_tt.png`. `make lane CORNER=slow` runs another corner.
- `make test` runs what CI runs: the unit tests, then `signoff run` on every configuration in
  `signoff/`, then prints `signoff/pending`.

`make lane-stand-ins` runs the same lane with every block replaced by its behavioural stand-in from
`benches/stand_ins/`. Stand-ins are never used by `signoff`.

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
