# Crossed corners

The three locked corners move process, passives, supply and temperature together. At tt everything is
typical. The slow corner pairs mos_ss and the worst-case passives with 1.14 V and 125 C, and the fast
corner pairs mos_ff and the best-case passives with 1.26 V and -40 C. The specification allows any
supply from 1.14 to 1.26 V and any temperature from -40 to 125 C, so four crossings inside those ranges
are kept beside the locked corners in `catrx/spice.py` (`CROSSED`):

- `slow_cold`: mos_ss, res, cap and hbt wcs, dio_ss, 1.14 V, -40 C
- `fast_hot`: mos_ff, res, cap and hbt bcs, dio_ff, 1.14 V, 125 C
- `ss_bcs`: mos_ss with res, cap and hbt bcs, dio_ss, 1.14 V, 125 C
- `ff_wcs`: mos_ff with res, cap and hbt wcs, dio_ff, 1.26 V, -40 C

The latest record is the run of commit 66e9dc4 below. The older records further down predate the
termination change of commit cdb6aa8 (rx_term's legs cut to 30 ohm so that with rx_pad's 20 ohm strap
each side is 50 ohm) and the sequencer change that skips codes beyond trim range, so their crossing
lanes and front-end figures were made with the 141 ohm termination.

The rppd sheet resistance is 260 ohm/sq typical, 234 at bcs and 286 at wcs. The crossings are for unit
testbenches only. The lane bench takes `CORNERS`, which still holds the three locked corners, signoff
keeps its own corners from the limits file, and `corner_header` writes the locked corners exactly as
before.

## Run of commit 66e9dc4

`make crossed-corners` ran on commit 66e9dc4 on 2026-12-21 (schematic leaves in the unit decks, ngspice
45, no mismatch, while a release run of signoff shared the machine). 76 of its 77 runs gave every
figure. The table below is the script's own (`build/crossed/table.md`), and bold cells miss their
limit.

| block | bench | figure | tt | slow_cold | fast_hot | ss_bcs | ff_wcs | limit or budget | works |
|---|---|---|---|---|---|---|---|---|---|
| ctle | `ctle_stages` | ctle_hf supply current, code 0 (uA), ratio to tt | 582 (x1.00) | 517 (x0.89) | 628 (x1.08) | 529 (x0.91) | 657 (x1.13) | tt +-20 % | yes |
| ctle | `ctle_stages` | ctle_hf supply current, code 15 (uA), ratio to tt | 798 (x1.00) | 713 (x0.89) | 847 (x1.06) | 726 (x0.91) | 879 (x1.10) | tt +-20 % | yes |
| ctle | `ctle_stages` | ctle_mf supply current (uA), ratio to tt | 600 (x1.00) | 565 (x0.94) | 614 (x1.02) | 562 (x0.94) | 652 (x1.09) | tt +-20 % | yes |
| ctle | `ctle_stages` | ctle_buf supply current (uA), ratio to tt | 649 (x1.00) | 602 (x0.93) | 663 (x1.02) | 600 (x0.93) | 703 (x1.08) | tt +-20 % | yes |
| ctle | `ctle_stages` | whole CTLE supply current, code 0 (uA) | 1830 | 1684 | 1906 | 1691 | 2012 | <= 3500 | yes |
| ctle | `ctle_stages` | gain at 1 GHz, lowest over the 16 codes (dB) | 10.6 | 10.7 | 8.42 | 7.68 | 12.3 | >= 6 | yes |
| ctle | `ctle_stages` | peaking at code 0 (dB) | 4.44 | 4.42 | 2.88 | 2.34 | 5.75 |  | printed |
| ctle | `ctle_stages` | peaking at code 15 (dB) | 18.8 | 19.7 | 16.4 | 16.5 | 19.3 |  | printed |
| ctle | `ctle_stages` | ctle_buf -3 dB, 4 slicers + 120 fF a side (GHz) | 3.57 | 3.6 | 3.22 | 2.87 | 3.99 | >= 2.5 | yes |
| ctle | `ctle_stages` | CTLE output CM against vcm (mV) | -0.16 | -2.33 | 1.5 | -2.47 | 2.01 | <= 20 | yes |
| rx_pad | `rx_pad_cap` | pad capacitance at 1 GHz, 0.6 V (fF) | 201 | 213 | 189 | 189 | 213 | 200 +-10 % | yes |
| rx_term | `ctle_hf_term` | leg resistance (ohm) | 30.2 | 32.6 | 27.6 | 27.6 | 32.6 | untrimmed, judged by rl_db | printed |
| rx_term | `ctle_hf_term` | vcm at the tap (V) | 0.603 | 0.568 | 0.584 | 0.569 | 0.641 | 0.5 to 0.7 | yes |
| rx_term | `ctle_hf_term` | tap resistance at 1 kHz (ohm) | 461 | 1062 | 379 | 673 | 309 |  | printed |
| rx_pad, rx_term | `rl_whole` | differential return loss to 1 GHz (dB) | -27.8 | -25 | -24.7 | -24.7 | -24.7 | <= -10 | yes |
| ctle_hf | `ctle_hf_cmfb` | CM error, worst of codes 0 and 15 (mV) | 3.81 | 0.442 | 7.48 | 2.91 | 5.39 | <= 20 | yes |
| ctle_hf | `ctle_hf_cmfb` | CM loop gain, lower of codes 0 and 15 (dB) | 40.8 | 40.8 | 36.2 | 39.5 | 43 | >= 20 | yes |
| ctle_hf | `ctle_hf_cmfb` | CM loop crossover, lower of codes 0 and 15 (MHz) | 43 | 42.9 | 36.1 | 38.7 | 51.9 |  | printed |
| ctle_hf | `ctle_hf_cmfb` | CM phase margin, lower of codes 0 and 15 (deg) | 58.2 | 47.3 | 62.3 | 60.9 | 54 | >= 45 | yes |
| ctle_mf | `ctle_mf_cmfb` | CM error, worst of input CM at vcm and +-20 mV (mV) | -0.469 | -2.79 | 2.01 | -3.16 | 2.38 | <= 20 | yes |
| ctle_mf | `ctle_mf_cmfb` | CM loop gain (dB) | 35.2 | 33.9 | 31.8 | 32.6 | 36.3 | >= 20 | yes |
| ctle_mf | `ctle_mf_cmfb` | CM loop crossover (MHz) | 37.1 | 35.9 | 32 | 27.9 | 44.5 |  | printed |
| ctle_mf | `ctle_mf_cmfb` | CM phase margin (deg) | 72.2 | 57.3 | 75.9 | 74.1 | 68.6 | >= 45 | yes |
| ctle_mf | `ctle_mf_cmfb` | settling to 1 mV after a 20 mV input CM step (ns) | 9.23 | 11 | 10.8 | 12.3 | 6.01 | <= 50 | yes |
| ctle_buf | `ctle_buf_cmfb` | CM error, worst of input CM at vcm and +-20 mV (mV) | -0.49 | -2.86 | 2.06 | -3.25 | 2.4 | <= 20 | yes |
| ctle_buf | `ctle_buf_cmfb` | CM loop gain (dB) | 35.1 | 33.4 | 31.8 | 32.3 | 36.2 | >= 20 | yes |
| ctle_buf | `ctle_buf_cmfb` | CM loop crossover (MHz) | 36.8 | 34.6 | 32.2 | 27.5 | 43.9 |  | printed |
| ctle_buf | `ctle_buf_cmfb` | CM phase margin (deg) | 70.4 | 55.6 | 74.6 | 72.7 | 66.7 | >= 45 | yes |
| ctle_buf | `ctle_buf_cmfb` | settling to 1 mV after a 20 mV input CM step (ns) | 8.84 | 14.9 | 10.5 | 12.1 | 6.31 | <= 50 | yes |
| ctle | `ctle_hf_whole` | peaking at code 0 (dB) | **4.16** | **4.13** | 2.55 | 1.91 | **5.55** | <= 4 at slow | misses at tt, slow_cold, ff_wcs |
| ctle | `ctle_hf_whole` | peaking at the top monotonic code (dB) | 18.5 | 19.4 | 16.1 | 16.1 | 19.1 | >= 12 at slow | yes |
| ctle | `ctle_hf_whole` | monotonic codes | 16 | 16 | 16 | 16 | 16 | >= 8 at slow | yes |
| ctle | `ctle_hf_whole` | gain at 1 GHz, lowest code (dB) | 10.3 | 10.4 | 8.1 | 7.26 | 12.1 | >= 6 | yes |
| ctle_mf | `ctle_mf_ac` | shelf height (dB) | 3.1 | 3.21 | 2.84 | 2.86 | 3.23 | 3 +-1 | yes |
| ctle_mf | `ctle_mf_ac` | shelf zero (MHz) | 33.1 | 27.9 | 39.2 | 39 | 28.2 | 20 to 80 | yes |
| ctle_mf | `ctle_mf_ac` | shelf pole (MHz) | 47.3 | 40.3 | 54.4 | 54.3 | 40.9 | 20 to 80 | yes |
| ctle_mf | `ctle_mf_ac` | output CM error (mV) | -0.118 | -2.36 | 1.52 | -2.69 | 2.06 | <= 20 | yes |
| ctle_buf | `ctle_buf_ac` | -3 dB bandwidth into 120 fF (GHz) | 4.11 | 4.07 | 3.75 | 3.25 | 4.63 | >= 2.5 | yes |
| ctle_buf | `ctle_buf_ac` | peaking over DC (dB) | 1.12 | 1.44 | 0.554 | 0.301 | 1.88 |  | printed |
| ctle_buf | `ctle_buf_ac` | output CM error (mV) | -0.145 | -2.43 | 1.58 | -2.78 | 2.1 | <= 20 | yes |
| bias_gen | `bias_gen_dc` | output current with 50 uA in (uA) | 20 | 19.2 | 20.3 | 19.3 | 21 | 20 | printed |
| bias_gen | `bias_gen_dc` | output current with ibias at zero (nA) | 0.966 | 0.00629 | 101 | 14.8 | 0.164 |  | printed |
| clk_rx | `clk_rx_duty` | duty error, worse of ck0 and ck90 (%) | 0.181 | -0.036 | 0.413 | 0.073 | 0.31 | <= 0.5 | yes |
| clk_rx | `clk_rx_duty` | quadrature error, worst of four (ps) | -0.15 | -0.12 | 0.18 | 0.19 | -0.09 | <= 5 | yes |
| clk_rx | `clk_rx_duty` | receiver power (mW) | 0.638 | 0.465 | 0.743 | 0.533 | 0.795 |  | printed |
| pi | `pi_phase` | codes without a ckd edge | 0 | 0 | 0 | 0 | 0 | 0 | yes |
| pi | `pi_phase` | codes in one period | 64 | 64 | 64 | 64 | 64 | 64 at slow | yes |
| pi | `pi_phase` | reversals | 0 | 0 | 0 | 0 | 0 | 0 at slow | yes |
| pi | `pi_phase` | INL (deg) | 4.17 | 5.52 | 8.1 | 3.7 | 5.96 | <= 16 at slow | yes |
| pi | `pi_phase` | DNL (LSB) | 0.366 | 0.379 | **0.613** | 0.43 | 0.433 | <= 0.5 | misses at fast_hot |
| pi | `pi_phase` | ck to ckb skew (ps) | 2 | 1.3 | 4.4 | 0.9 | 1 | <= 5 | yes |
| pi | `pi_phase` | data interpolator power (mW) | 0.838 | 0.679 | 0.822 | 0.702 | 1.01 | <= 1.5 | yes |
| slicer | `slicer_cin` | input capacitance, clk low (fF) | 4.08 | 4.03 | 4.15 | 3.98 | 4.18 | <= 15 | yes |
| slicer | `slicer_cin` | input capacitance, clk high (fF) | 6.22 | 5.81 | 6.39 | 5.81 | 6.72 | <= 15 | yes |
| deser | `deser_flop` | bracket ends pass and fail | 1 | 1 | 1 | 1 | 1 | 1 | yes |
| deser | `deser_flop` | setup, worst of eight flops (ps) | 85 | 125 | 73 | 122 | 59 |  | printed |
| deser | `deser_flop` | hold, worst of eight flops (ps) | -26 | -35 | -21 | -37 | -17 |  | printed |
| deser | `deser_flop` | clk-to-q, slowest (ps) | 191 | 275 | 161 | 264 | 135 |  | printed |

The three bold cells are the whole CTLE's code-0 peaking with ctle_hf's schematic, which carries no
wiring since the stage was drawn. The specification holds this row at the slow corner alone, where
the extracted stage gives -1.4 dB (`ctle` bench in the release run of the same commit), so these are
not misses of the row. The interpolator's DNL at fast_hot is listed as `crossed_fast_hot_pi_dnl`.
Every other figure holds its limit or budget at every crossing.

The trained lanes ran on the extracted boost stage with the other leaves as schematics. The lane at
fast_hot ran inside the script. The lane at slow_cold stopped in the block measurement: the
deserialiser's operating point did not converge there (gmin and source stepping and the transient
operating point all failed), so no figure came out. The measurement now solves that operating point
again with a 10 Gohm shunt on every node when the plain solve fails, and the deck itself then runs
without the shunt from those node voltages. This gave a latency of 9.32 ns at slow_cold. The lane at
slow_cold was then run again by hand on the same netlist, with
`python3 benches/lane.py --stage lane --corner slow_cold --netlist build/cross_lane/cells-slow_cold.spice`
on the tree of commit 66e9dc4 with that change.

| figure | slow_cold | fast_hot | limit or budget | works |
|---|---|---|---|---|
| CTLE code the logic found | 4 | 4 | 4 to 11 | yes, at the low end |
| data interpolator code | 39 | 3 | | printed |
| bit errors / bits compared | 0 / 128 | 0 / 136 | 0 | yes |
| eye height at the slicer inputs (mVppd) | 210 | 190 | >= 70 | yes |
| eye width (UI) | 0.81 | 0.86 | >= 0.40 | yes |
| model eye against the lane (%) | 2.6 | 4.5 | <= 20 | yes |
| receiver energy (pJ/bit) | 2.57 | 3.19 | <= 15 | yes |
| worse data slicer from the eye centre (ps) | 25.9 | 74.3 | | printed |
| margin to the early / late eye edge (UI) | 0.354 / 0.385 | 0.281 / 0.498 | | printed |
| slicer trim LSB, model measurement (mV) | 0.148 | 2.44 | <= 2 | no at either |
| slicer trim span, codes -63 to +63 (mV) | -9.6 to +9.0 | -154.6 to +152.3 | >= +-90 | no at slow_cold |

The lanes print no AMI figure at the crossings, because the AMI model holds the three locked corners
only. Without mismatch the offsets that calibration meets are about 1 mV, so the trim found them
within its range at both crossings. With mismatch a trim of +-9 mV at slow_cold can't cancel the
CTLE's and the slicer's offsets (listed as `slicer_trim`).

## Slicer, ctle_buf and ctle_mf after the trim and common-mode change

`make crossed-corners` has not been rerun since the slicer's ladder trim, ctle_buf's output at `vcms`
and the replicas of unit devices went in, so the table above still shows the earlier blocks, and the
crossing lanes at slow_cold and fast_hot have not been rerun. The three changed blocks' own unit decks
were run at the crossings with `tools/ngrun` (schematic, no mismatch) on the committed blocks:

| deck | figure | tt | slow | fast | slow_cold | fast_hot | ss_bcs | ff_wcs | target |
|---|---|---|---|---|---|---|---|---|---|
| `slicer_trim` | LSB (mV) | 1.720 | 1.581 | 1.890 | 1.668 | 1.593 | 1.581 | 1.875 | <= 2 |
| `slicer_trim` | range (mV) | +-108 | +-99 | +118/-120 | +-105 | +100/-101 | +-99 | +118/-118 | >= +-90 |
| `slicer_trim` | monotonic over 128 codes | yes | yes | yes | yes | yes | yes | yes | yes |
| `slicer_tcq` | 5 mV at code 0 / at +-63 (ps) | 257 / 262 | 355 / 362 | 192 / 195 | 327 / 335 | 247 / 251 | 356 / 364 | 192 / 195 | 300 |
| `slicer_cin` | input, evaluating (fF) | 12.7 | 11.7 | 13.5 | 12.3 | 12.7 | | | <= 15 |
| `slicer_kick` | kickback (mV) | 1.73 | 1.46 | 2.06 | 1.79 | 1.66 | | | <= 3 |
| `ctle_buf_ac` | -3 dB with four slicers' load (GHz) | 3.86 | 3.23 | 4.37 | 3.92 | 3.26 | 3.13 | 4.40 | >= 2.5 |
| `ctle_buf_cmfb` | CM error (mV), loop gain (dB), margin (deg) | -0.7, 34, 69 | -4.3, 31, 73 | 2.3, 35, 65 | -3.4, 32, 52 | 1.6, 29, 72 | -4.3, 31, 72 | 2.3, 36, 66 | 20, 20, 45 |
| `ctle_buf_cmfb` | vcms (V) | 0.751 | 0.715 | 0.788 | 0.713 | 0.715 | 0.715 | 0.789 | 0.62 vdd |
| `ctle_buf_drive` | stage current against tt | 1.00 | 0.91 | 1.11 | 0.94 | 0.98 | 0.93 | 1.09 | +-20 % |
| `ctle_mf_*` | stage current against tt | 1.00 | 0.92 | 1.10 | 0.93 | 1.04 | | | +-20 % |
| `ctle_mf_ac` | shelf (dB) | 3.09 | 3.13 | 2.97 | 3.20 | 2.83 | | | 3 +-1 |

The trim deck runs on a 10 ps largest step; on 40 ps two of its transients stopped at ff_wcs. The
ctle_buf figures at ss_bcs and ff_wcs come from the unit decks with 60 fF a side for four slicers;
with four real slicers in `benches/unit/ctle_stages.sp` the bandwidth is 2.72 GHz at ss_bcs, the
lowest. Blank cells were not run.

## Running the crossings

`make crossed-corners` runs each deck of the tables below at tt and at the four crossings through
`tools/ngrun`, then the trained lane at slow_cold and fast_hot (`benches/lane.py --stage lane`, which
measures the blocks at that crossing, trains the logic on the model and runs the transistor lane on
the codes it found). The lanes simulate the drawn boost stage: the target first runs
`signoff run signoff/ctle_hf.toml` (`make ctle-hf-extracted`), and the script hands the lane a netlist
of the leaves' schematics with ctle_hf's extracted netlist in place of its own (`--netlist`,
`build/cross_lane/cells-CORNER.spice`). Without that extraction the lanes stop with an error that
names the step. Each ngspice run is a single process with `num_threads=1` in its own folder
(`build/crossed/DECK-CORNER`, lanes in `build/cross_lane/CORNER` with an eye plot beside them), four at
once by default, and no run has a time-out. The script prints a line as each run starts and ends,
then writes `build/crossed/figures.json` and `build/crossed/table.md`. A missing figure, a crash or an
ngspice error shows as "error" in the table, and the script then exits with status 1. The whole
target takes about 1.5 hours, because the two lanes take 25 to 30 minutes each and the five
`pi_phase` runs 18 to 27 minutes each.

`make crossed-corners CROSSED_FLAGS=--no-lane` skips the lanes and says so in the table, and
`tools/crossed_corners --decks ctle_stages,ctle_hf_cmfb --corners slow_cold` runs a subset. You can
run one deck at one crossing by hand:

```
tools/ngrun benches/unit/ctle_buf_ac.sp --corner slow_cold --dir build/crossed/ctle_buf_ac-slow_cold
python3 benches/lane.py --stage lane --corner slow_cold --dir build/cross_lane/slow_cold \
    --netlist build/cross_lane/cells-slow_cold.spice
```

## Decks

Each block is run with its quickest unit testbench among those that print their figures at tt. The tt
times below were taken while other simulations shared the machine, so they are only a guide:

- rx_pad: `rx_pad_cap.sp` (under 1 s)
- rx_term: `ctle_hf_term.sp` (under 1 s, against 3 s for `vcm_startup.sp`)
- the whole CTLE: `ctle_stages.sp` (about 2.5 min), each stage on its own supply, into four slicers
  and 60 fF of route a side beside ctle_buf's own 60 fF
- ctle_hf: `ctle_hf_cmfb.sp` (13 s, against 69 to 159 s for the other ctle_hf testbenches)
- ctle_mf: `ctle_mf_ac.sp` and `ctle_mf_cmfb.sp`, ctle_buf: `ctle_buf_ac.sp` and `ctle_buf_cmfb.sp`,
  bias_gen: `bias_gen_dc.sp` (about 1 s to 1 min each)
- clk_rx: `clk_rx_duty.sp` (about 5.5 min), because `clk_rx_noise.sp` fails at tt
- pi: `pi_phase.sp` (23 min), because `pi_random.sp` fails at tt
- slicer: `slicer_cin.sp` (about 1 s)
- deser: `deser_flop.sp` (3 min), while `deser_words.sp` and `deser_margin.sp` were stopped
  unfinished after 8 min

The return loss of rx_pad and rx_term is run with `benches/unit/rl_whole.sp`, and the whole CTLE with
`benches/unit/ctle_hf_whole.sp`. Both only include the leaf blocks and then `benches/rl.sp` or
`benches/ctle.sp`, because signoff supplies the leaves to those two benches and `tools/ngrun` does not.

## The CTLE over the whole range

Each CTLE stage now holds its current with one replica loop. A scaled replica of the stage's NMOS,
with its own level shifter off vcm and its own source switch, is compared with a copy of the stage's
20 uA from bias_gen. The loop's control current sets the on-level of every NMOS source switch and the
current of the level shifters that lift every NMOS gate and lower every PMOS gate about its signal
node. At fast and hot the shift sits near its small standing value and the switches limit the
current, while at slow and cold the switches are fully on and the shift grows (49 mV a side at tt,
137 to 178 mV at slow_cold, 9 to 18 mV at fast_hot). The PMOS switches follow from a replica inverter
held at vcm, and each stage's CMFB keeps all common-mode control.

The figures below are schematic, from `tools/crossed_corners --decks
ctle_stages,ctle_hf_cmfb,ctle_mf_cmfb,ctle_buf_cmfb --no-lane` on 2026-12-20 (ngspice 45, no
mismatch). ctle_hf is simulated here without wiring: its schematic lost its estimated wire loads when
it was drawn, and its extracted netlist is judged at the locked corners by signoff (README).

| figure | tt | slow_cold | fast_hot | ss_bcs | ff_wcs | budget | works |
|---|---|---|---|---|---|---|---|
| ctle_hf current, code 0 (uA) | 582 | 517 (x0.89) | 628 (x1.08) | 529 (x0.91) | 657 (x1.13) | tt +-20 % | yes |
| ctle_hf current, code 15 (uA) | 798 | 713 (x0.89) | 847 (x1.06) | 726 (x0.91) | 879 (x1.10) | tt +-20 % | yes |
| ctle_mf current (uA) | 600 | 565 (x0.94) | 614 (x1.02) | 562 (x0.94) | 652 (x1.09) | tt +-20 % | yes |
| ctle_buf current (uA) | 649 | 602 (x0.93) | 663 (x1.02) | 600 (x0.93) | 703 (x1.08) | tt +-20 % | yes |
| whole CTLE current, code 0 (uA) | 1830 | 1684 | 1906 | 1691 | 2012 | <= 3500 | yes |
| whole-CTLE gain at 1 GHz, lowest code (dB) | 10.6 | 10.7 | 8.42 | 7.68 | 12.3 | >= 6 | yes |
| whole-CTLE peaking, code 0 / code 15 (dB) | 4.44 / 18.8 | 4.42 / 19.7 | 2.88 / 16.4 | 2.34 / 16.5 | 5.75 / 19.3 | | printed |
| ctle_buf -3 dB into four slicers (GHz) | 3.57 | 3.60 | 3.22 | 2.87 | 3.99 | >= 2.5 | yes |
| CTLE output CM against vcm (mV) | -0.16 | -2.33 | 1.50 | -2.47 | 2.01 | <= 20 | yes |
| ctle_hf CM phase margin, codes 0 and 15 (deg) | 58.2 | 47.3 | 62.3 | 60.9 | 54.0 | >= 45 | yes |
| ctle_mf CM phase margin (deg) | 72.2 | 57.3 | 75.9 | 74.1 | 68.6 | >= 45 | yes |
| ctle_buf CM phase margin (deg) | 70.4 | 55.6 | 74.6 | 72.7 | 66.7 | >= 45 | yes |
| ctle_hf / mf / buf CM loop gain (dB) | 40.8 / 35.2 / 35.1 | 40.8 / 33.9 / 33.4 | 36.2 / 31.8 / 31.8 | 39.5 / 32.6 / 32.3 | 43.0 / 36.3 / 36.2 | >= 20 | yes |

The stage unit decks agree at the locked corners too (`ctle_hf_ac`, `ctle_mf_ac`, `ctle_buf_ac`,
schematic): ctle_hf -7 to +9 % of tt, ctle_mf -9 to +8 %, ctle_buf -10 to +8 %. ctle_hf stays within
0.25 to 0.43 dB of linear at code 15 with 800 mVppd at every corner (`ctle_hf_thd.sp` and a DC sweep),
and ctle_mf within 0.11 to 0.22 dB (`ctle_compression.sp`).

The trained lane ran at both crossings with `python3 benches/lane.py --stage lane --corner C` on
2026-12-20 (schematic, ctle_hf without wiring as above, no mismatch). At each crossing the blocks were
measured, the logic trained in Icarus on that crossing's model, and the transistor lane ran PRBS7
through the 14 dB channel on the codes it found:

| figure | slow_cold | fast_hot | limit or budget | works |
|---|---|---|---|---|
| CTLE code the logic found | 7 | 9 | 4 to 11 | yes |
| data interpolator code | 61 | 56 | | printed |
| bit errors / bits compared | 0 / 136 | 0 / 136 | 0 | yes |
| eye height at the slicer inputs (mVppd) | 514 | 358 | >= 70 | yes |
| eye width (UI) | 0.875 | 0.906 | >= 0.40 | yes |
| model eye against the lane (%) | 5.1 | 1.7 | <= 20 | yes |
| receiver energy (pJ/bit) | 2.62 | 3.30 | <= 15 | yes |

The same two lanes were run again with the drawn boost stage, through the script's own path (its
netlist extracted by signoff from `make layout`, Magic, capacitance only, in place of its schematic, the
other leaves as schematics): `tools/crossed_corners --decks ctle_stages --corners slow_cold,fast_hot`
on 2026-12-20, with the lane's KLU node shunt and 32 warm-up UI, while the last fault of `.ci/run`
shared the machine. The same lanes run by hand through `SIGNOFF_NETLIST` before those two lane changes
gave the same codes and eyes within 1 mVppd, and `ctle_stages` in the same call printed the figures of
the first table again at tt, slow_cold and fast_hot.

| figure | slow_cold | fast_hot | limit or budget | works |
|---|---|---|---|---|
| CTLE code the logic found | 4 | 4 | 4 to 11 | yes, at the low end |
| data interpolator code | 40 | 4 | | printed |
| bit errors / bits compared | 0 / 128 | 0 / 128 | 0 | yes |
| eye height at the slicer inputs (mVppd) | 289 | 248 | >= 70 | yes |
| eye width (UI) | 0.81 | 0.81 | >= 0.40 | yes |
| model eye against the lane (%) | 4.0 | 10.9 | <= 20 | yes |
| receiver energy (pJ/bit) | 2.62 | 3.23 | <= 15 | yes |

![Eye at the slicer inputs, slow_cold, extracted boost stage](eye_slow_cold.png)

With the extracted stage the logic trains to code 4 or 5 at every corner and crossing, the low end of
the 4 to 11 range, because the drawn outputs' wiring takes about 2 dB of the boost at 1 GHz. The
whole CTLE's lowest gain at 1 GHz is 4.2 dB at slow extracted (`ctle` bench), against the +6 dB budget,
which the schematic meets at every crossing (listed as `ctle_gain_1g`). Of three recorded attempts on
ctle_mf, the one that reached 7.1 dB trained tt to code 3 and took the fast model error to 19 %, so it
was not adopted (`doc/design_failures.md`).


## Results of the first CTLE

The table below was made before the CTLE rework, so its CTLE rows (`ctle_hf_cmfb`, `ctle_hf_whole`,
`ctle_mf_ac`, `ctle_buf_ac`) describe the first CTLE; the section above replaces them. The other
blocks are unchanged since, apart from the slicer (its section below).

These are schematic figures from `make crossed-corners` on 2026-12-20 in ngspice 45. Each figure was
made by the deck named beside it, run with `tools/ngrun` at the corner of its column. A limit marked
(spec) is a row of the specification, which holds the peaking and interpolator rows at the slow corner
alone and the return loss at every corner. The other limits are the block budgets of the catrx
architecture (sections Blocks and Budgets). A value marked (error) comes from a run that ngspice ended
with an error, explained below.

| block | bench | figure | tt | slow_cold | fast_hot | ss_bcs | ff_wcs | limit or budget | works |
|---|---|---|---|---|---|---|---|---|---|
| rx_pad | `rx_pad_cap` | pad capacitance at 1 GHz, 0.6 V (fF) | 201 | 213 | 189 | 189 | 213 | 200 +-10 % | yes |
| rx_term | `ctle_hf_term` | leg resistance (ohm) | 50.3 | 54.6 | 46.1 | 46.1 | 54.6 | untrimmed, held by the return loss | printed |
| rx_term | `ctle_hf_term` | vcm at the tap (V) | 0.603 | 0.568 | 0.584 | 0.569 | 0.641 | 0.5 to 0.7 | yes |
| rx_term | `ctle_hf_term` | tap resistance at 1 kHz (ohm) | 461 | 1062 | 379 | 673 | 309 | | printed |
| rx_pad, rx_term | `rl_whole` | differential return loss to 1 GHz (dB) | -15.5 | -13.7 | -18.0 | -18.0 | -13.7 | <= -10 (spec) | yes |
| ctle_hf | `ctle_hf_cmfb` | CM error, worse of codes 0 and 15 (mV) | 3.26 | -0.024 | 6.77 | 2.58 | 5.13 | <= 20 | yes |
| ctle_hf | `ctle_hf_cmfb` | CM loop gain, lower of codes 0 and 15 (dB) | 42.4 | 45.8 | 37.9 | 40.5 | 42.9 | >= 20 | yes |
| ctle_hf | `ctle_hf_cmfb` | CM loop crossover, lower of codes 0 and 15 (MHz) | 52.6 | 64.9 | 42.1 | 40.6 | 59.4 | | printed |
| ctle_hf | `ctle_hf_cmfb` | CM phase margin, lower of codes 0 and 15 (deg) | 59.8 | 16.0 | 68.0 | 61.1 | 62.2 | >= 45 | no at slow_cold |
| ctle | `ctle_hf_whole` | peaking at code 0 (dB) | 6.03 | -11.5 | 7.67 | 1.89 | 9.15 | <= 4 at slow (spec) | above 4 at tt, fast_hot, ff_wcs |
| ctle | `ctle_hf_whole` | peaking at the top monotonic code (dB) | 17.0 | 3.83 | 18.0 | 12.7 | 20.1 | >= 12 at slow (spec) | no at slow_cold |
| ctle | `ctle_hf_whole` | monotonic codes | 16 | 16 | 16 | 16 | 16 | >= 8 at slow (spec) | yes |
| ctle | `ctle_hf_whole` | gain at 1 GHz, lowest over the codes (dB) | 11.8 | -6.41 | 11.8 | 6.84 | 15.0 | >= 6 | no at slow_cold |
| ctle_mf | `ctle_mf_ac` | shelf height (dB) | 2.91 | 2.54 | 2.84 | 2.67 | 3.07 | 3 +-1 | yes |
| ctle_mf | `ctle_mf_ac` | shelf zero (MHz) | 29.4 | 24.4 | 34.9 | 34.9 | 24.9 | 20 to 80 | yes |
| ctle_mf | `ctle_mf_ac` | shelf pole (MHz) | 41.1 | 32.8 | 48.5 | 47.5 | 35.4 | 20 to 80 | yes |
| ctle_mf | `ctle_mf_ac` | output CM error (mV) | -0.23 | -2.48 | 1.60 | -2.48 | 2.29 | <= 20 | yes |
| ctle_buf | `ctle_buf_ac` | -3 dB bandwidth into 120 fF (GHz) | 4.42 | 1.27 | 6.16 | 2.70 | 6.94 | >= 2.5 | no at slow_cold |
| ctle_buf | `ctle_buf_ac` | peaking over DC (dB) | 0.39 | 0 | 1.02 | 0 | 2.07 | | printed |
| ctle_buf | `ctle_buf_ac` | output CM error (mV) | -0.23 | -2.49 | 1.57 | -2.49 | 2.28 | <= 20 | yes |
| bias_gen | `bias_gen_dc` | output current with 50 uA in (uA) | 20.0 | 19.2 | 20.3 | 19.3 | 21.0 | 20 | printed |
| bias_gen | `bias_gen_dc` | output current with ibias at zero (nA) | 0.97 | 0.0063 | 101 | 14.8 | 0.16 | | printed |
| clk_rx | `clk_rx_duty` | duty error, worse of ck0 and ck90 (%) | 0.18 | -0.04 | 0.41 | 0.07 | 0.31 | <= 0.5 | yes |
| clk_rx | `clk_rx_duty` | quadrature error, worst of four (ps) | -0.15 | -0.12 | 0.18 | 0.19 | -0.09 | <= 5 | yes |
| clk_rx | `clk_rx_duty` | receiver power (mW) | 0.64 | 0.47 | 0.74 | 0.53 | 0.80 | | printed |
| pi | `pi_phase` | codes without a ckd edge | 0 (error) | 0 | 0 (error) | 0 | 0 (error) | 0 | yes |
| pi | `pi_phase` | codes in one period | 64 (error) | 64 | 64 (error) | 64 | 64 (error) | 64 at slow (spec) | yes |
| pi | `pi_phase` | reversals | 0 (error) | 0 | 0 (error) | 0 | 0 (error) | 0 at slow (spec) | yes |
| pi | `pi_phase` | INL (deg) | 4.17 (error) | 5.52 | 8.10 (error) | 3.70 | 5.96 (error) | <= 16 at slow (spec) | yes |
| pi | `pi_phase` | DNL (LSB) | 0.37 (error) | 0.38 | 0.61 (error) | 0.43 | 0.43 (error) | <= 0.5 | no at fast_hot |
| pi | `pi_phase` | ck to ckb skew (ps) | 2.0 (error) | 1.3 | 4.4 (error) | 0.9 | 1.0 (error) | <= 5 | yes |
| pi | `pi_phase` | data interpolator power (mW) | 0.84 (error) | 0.68 | 0.82 (error) | 0.70 | 1.01 (error) | <= 1.5 | yes |
| slicer | `slicer_cin` | input capacitance, clk low (fF) | 4.02 | 3.97 | 4.09 | 3.93 | 4.12 | <= 15 | yes |
| slicer | `slicer_cin` | input capacitance, clk high (fF) | 6.22 | 5.82 | 6.39 | 5.82 | 6.72 | <= 15 | yes |
| deser | `deser_flop` | bracket ends pass and fail | 1 | 1 | 1 | 1 | 1 | 1 | yes |
| deser | `deser_flop` | setup, worst of eight flops (ps) | 85 | 125 | 73 | 122 | 59 | | printed |
| deser | `deser_flop` | hold, worst of eight flops (ps) | -26 | -35 | -21 | -37 | -17 | | printed |
| deser | `deser_flop` | clk-to-q, slowest (ps) | 191 | 275 | 161 | 264 | 135 | | printed |

Every block works at ss_bcs and ff_wcs, where the passives are set against the transistors. The
return loss is set by the termination legs, so it follows the resistor corner alone (-13.7 dB at wcs,
-18.0 dB at bcs). At ff_wcs `ctle_buf` peaks by 2.1 dB, likely because the rppd gate resistor of its
active-inductor load is highest at wcs while the devices are fastest. This is the over-peaking at fast
that the Design failures page (CTLE) lists as open.

## Misses

The first two misses below belong to the first CTLE and are mended by the rework above.

**The first CTLE stopped equalising at slow_cold.** The whole CTLE has -6.4 dB of gain at 1 GHz at code 0
and 3.8 dB of peaking at code 15, against 11.8 dB and 17.0 dB at tt, and `ctle_buf` alone reaches only
1.27 GHz. The likely cause is that at mos_ss, -40 C and 1.14 V the inverter stages, biased at the
replica's trip point (0.57 V), sit near threshold and draw about a fifth of their tt current (whole
CTLE 0.41 mA against 1.61 mA, `ctle_buf` 132 uW against 670 uW). The DC gain is a ratio of like
devices and holds, but the gain at 1 GHz follows gm and falls. The README gives 7.6 dB and 13.5 dB
for the locked slow corner (125 C) on the same bench, so that corner is not the worst case for the
CTLE.

The whole lane fails there too. `python3 benches/lane.py --corner slow_cold` (schematic, 14 dB
channel, PRBS7) found a closed peak-distortion eye at every CTLE code in its AC scan (-551 mV at code
0, -159 mV at code 11, the best), then ran the transient at code 11 and gave 2 bit errors in 136 bits
with an eye height of -21 mV at the slicer inputs. At the locked corners the same bench gives no
error (README).

**The first ctle_hf common-mode loop had 16 deg of phase margin at slow_cold** (18 deg at code 15). The loop
gain rises to 46 dB and the crossover to 65 MHz, where the phase has reached -164 deg. The likely cause
is the same starved stage, whose output pole falls with its current while the loop gain rises.

**The interpolator DNL is 0.61 LSB at fast_hot** against 0.5. The long steps are about 25 ps,
against 15.6 ps, from codes 4, 20, 36 and 52 to the next code, early in each quadrant. The likely
cause is that mos_ff drivers with bcs rppd and MIM give the fastest bank-line edges, so the blend is
least linear. The INL at fast_hot is 8.1 deg, inside the specification's 16 deg but just above the
8 deg design target.

**The code-0 peaking is above 4 dB at tt, fast_hot and ff_wcs.** The specification holds this row at
the slow corner alone and tt already reads 6.0 dB, so these are not misses of the row. At slow_cold
the figure of -11.5 dB is below 4 dB only because the CTLE attenuates at 1 GHz.

**`pi_phase` ended with an ngspice error at tt, fast_hot and ff_wcs.** At those corners the ckdb
rise after code 63 (and at tt the cke edge as well) came after the 136 ns stop time, so those measures
failed. This was a limit of the testbench, not of the block. The run went on and printed the figures
in the table, but `ckb_spread_ps` in those logs, and `edge_spread_ps` at tt, are not valid. The stop
time is now 137 ns, and a rerun at tt ended with no error; fast_hot and ff_wcs were not rerun.

The deserialiser flop is slowest at slow_cold (125 ps setup, 275 ps clock-to-q, against 85 ps and
191 ps at tt). Whether the 100 ps retiming margins still hold there is checked by `deser_margin.sp`,
which was not run.

## Not run

- The locked slow and fast corners. Signoff runs `rl` and `ctle` there, and the README lists them.
- The PDK's skewed MOS corners, mos_sf and mos_fs, which are not in `CROSSED`.
- The transistor lane at ss_bcs and ff_wcs, and with mismatch samples.
- The longer unit testbenches of each block, so the following budgets are not checked at the
  crossings: CM settling within 50 ns of a code change (`ctle_hf_settle`), vcm
  start-up (`vcm_startup`), slicer resolution of 5 mV within 300 ps, kickback, power and trim
  (`slicer_tcq`, `slicer_kick`, `slicer_power`, `slicer_trim`), the slicer offset bench
  (`benches/slicer.sp`), and the deserialiser's word order and retiming margins (`deser_words`,
  `deser_margin`).
- `pi_random.sp` and `clk_rx_noise.sp` at the crossings. Both failed at tt when the table was made,
  and both run at tt now. `pi_random.sp` read `(e2 < t2)` as an input redirection and asked for two
  rising edges in a 1.8 ns window, which a running 1 GHz clock does not always give; it now uses `lt`
  and `gt` and asks for one edge, and reports 8 of 8 windows running at tt. `clk_rx_noise.sp` used
  `deriv` in `meas`, which ngspice 45 does not support; it now takes the slopes from `deriv()`
  vectors. The 3.7 ps rms it first reported came from a square root taken of `onoise_total`, which
  is already an rms voltage; it now reports 0.13 ps at the first stage at tt, and the seeded-noise
  transient of `make clock-jitter` gives 0.21 ps at tt and 0.39 ps at slow at ckd
  (`doc/clock_jitter.md`).
- Mismatch. Every run uses the corner libraries without mismatch samples.

## Slicer with the 7-bit trim

The slicer was rebuilt with a 7-bit sign-magnitude trim after the table above was made, so its rows
there describe the 6-bit design. Its unit testbenches were run again through `tools/ngrun` at the
locked corners and at slow_cold (schematic, no mismatch):

| figure (budget) | tt | slow | fast | slow_cold |
|---|---|---|---|---|
| clock-to-q at 5 mV, ps (<= 300), `slicer_tcq.sp` | 247 | 345 | 179 | 355 |
| input capacitance, clock low / high, fF (<= 15), `slicer_cin.sp` | 4.1 / 6.2 | 4.0 / 5.8 | 4.2 / 6.7 | 4.0 / 5.8 |
| kickback, mV (<= 3), `slicer_kick.sp` | 1.16 | 0.82 | not run | 0.87 |
| average trim LSB, mV (<= 2), `slicer_trim.sp` | 2.00 | 1.67 | 1.95 | 0.56 |
| trim at +-63 codes, mV (>= 90) | +-125 | +-104 | +-122 | +-35 |
| largest / smallest trim step, mV | 3.45 / -3.8 | 2.7 / -3.3 | 3.95 / -4.05 | 2.7 / -0.8 |

The slicer misses its resolution time at slow and slow_cold, and its trim range at slow_cold, and the
trim folds back at the +-31/32 step at every corner (`slicer_tcq`, `slicer_trim` in
`signoff/pending`). fast_hot, ss_bcs and ff_wcs were not run for the slicer.

## Interpolator with two mixing paths (not adopted)

An interpolator with two mixing paths on opposite phases was tried to set the ck-to-ckb spacing to
500 ps. `benches/pi.py` ran it by hand on bench clocks at each corner and crossing (schematic, no
mismatch, 10 ps largest step):

| corner | ck-to-ckb spacing (ps) | ck/ckb skew (ps) | DNL (LSB) | INL (deg) | power (mW) |
|---|---|---|---|---|---|
| tt | 499.92 to 500.08 | 3.77 | 0.28 | 3.80 | 1.30 |
| fast | 499.96 to 500.04 | 1.06 | 0.47 | 9.37 | 1.60 |
| slow_cold | 499.84 to 500.16 | 3.96 | 0.44 | 6.99 | 1.03 |
| fast_hot | 499.95 to 500.05 | 1.58 | 0.48 | 11.88 | 1.30 |
| ss_bcs | 499.89 to 500.11 | 3.67 | 0.39 | 4.51 | 1.08 |
| ff_wcs | 499.93 to 500.07 | 1.04 | 0.33 | 6.78 | 1.58 |

It made the whole lane's operating point fail at tt (`doc/design_failures.md`), so the single-path
interpolator of the table above stays, with its DNL of 0.61 LSB at fast_hot (`crossed_fast_hot_pi_dnl`)
and its 45 % duty at slow (`pi_duty`).
