# Link model

The link model slices the lane bit by bit, as the transistor lane does, from tables that ngspice
measures on the blocks at one corner. The TX sends the bench's PRBS7 at 2 Gb/s. The slicer input is
the pattern convolved with the pulse response of the channel and CTLE at the chosen code, passed
through ctle_buf's large-signal transfer. Each of the four slicers compares that input, plus CTLE
output noise, its own noise and offset, and the kick of its neighbour's last decision, with its trim
step. Sampling instants follow the interpolator's measured delay for the lines that the logic drives,
on the bench's I clock, with the TX's frequency offset, sinusoidal and random jitter.

Every figure that the model gives is tagged model. A rate from it is an estimate with the noise
and jitter that the tables state, and the model prints the random jitter it assumes
(`model_rj_ps`).

## Stages

| file | stage |
|---|---|
| `tables.py` | table set: `save`, `load` (checks keys, shapes and version), `synthetic` for logic tests |
| `link.py` | `LinkModel.word(controls)`: one clk250 half-word, `dout[8]` and `eout[8]` |
| `measure_blocks.py` | `measure(header, netlist, workdir, vdd)`: ngspice runs at one corner, returns the tables |
| `eye.py` | the model's eye over the lane bench's window, and `model_error_pct` |
| `jtol.py` | JTOL at 2 MHz and 200 ppm at the trained operating point with the RTL's loop from `cdr.py`, and the loop's dither |
| `cdr.py` | bit-exact twin of bbpd, cdr_loop and pi_enc |

## Conventions

- `offsets_mv` adds to a slicer's input: a positive offset gives more ones, and a trim of
  `round(offset / LSB)` cancels it. A list of 16 numbers gives one offset per CTLE code.
- A positive `ppm` makes the TX faster than the bench's clocks, so the data move earlier against
  a fixed interpolator code.
- `kick_v` is signed: the shared input moves by `kick_v` when the neighbour's last decision was 1
  and by `-kick_v` when it was 0. D0 is kicked by D1's last decision and D1 by D0's, E0 and E1 alike.
- A call of `word()` stands for one clk250 edge of the logic. It takes the controls that this edge
  set and returns the half-word that the next edge presents. The edges fall `deser_latency_s` after
  the ckd edge that sampled dout0 of the half-word they present, as the deserialiser's clk250 does.
- New interpolator lines act on the ckd edges made from the I clock edges that follow the logic's
  edge, so a line change reaches the samples after the interpolator's delay of the table. The CTLE
  code, cal and the trims act from the first half-word whose first I clock edge follows it.
- `noise=False` removes amplitude noise and random jitter; frequency offset and SJ stay.
- In cal mode the slicer input is the CTLE's offset and noise alone.

## Tables

| key | shape | meaning |
|---|---|---|
| `version` | | 2 |
| `corner`, `source` | | corner name, and ngspice or synthetic |
| `pulse_v` | 16 x n | slicer input per volt of differential TX EMF for one bit, time from the bit centre |
| `pulse_step_s`, `pulse_start_s` | | time step (a whole fraction of the UI) and time of the first sample |
| `buf_in_v`, `buf_out_v` | m | ctle_buf's DC transfer, input as the linear output, normalised to its small-signal gain |
| `ctle_noise_v`, `ctle_offset_v` | 16 | CTLE output noise (rms) and offset per code |
| `slicer_noise_v`, `slicer_offset_v` | 1, 4 | slicer input noise (rms) and input offset per slicer |
| `trim_step_v`, `lsb_v` | 127, 1 | trip shift for signed trims -63 to 63, and the mean LSB |
| `kick_v` | | signed kick per neighbour decision |
| `pi_delay_s`, `pi_ckb_delay_s` | 64 | rising ck and ckb after the I clock's rising crossing, per code |
| `clock_rj_s`, `tx_rj_s` | | random jitter of the clock path and of the TX (1 ps) |
| `tx_emf_v`, `tx_start_s`, `i_clock_rise_s`, `ui_s` | | bench alignment as in `benches/lane.py` |
| `deser_latency_s` | | from the ckd edge that samples dout0 to the clk250 edge that presents it (4 to 40 ns) |

`measure` adds `best_code`, `route_check_pct`, `trim_bits` and `slicer_load_f`, which `load`
passes through.

## Measurements

`python3 model/measure_blocks.py --corner tt` measures the blocks at a corner, writes
`build/model/tt/tables.npz` and prints the key numbers. Beside the tables it
writes the pulse response per code (`pulses.npz`, with a short summary in `pulses.txt`) and the front
end's own response per code from pad to slicer inputs, with its input impedance and impulse response
(`frontend.npz`). Under signoff it takes `$SIGNOFF_HEADER` and `$SIGNOFF_NETLIST`. It runs four
ngspice processes at a time, or as many as `CATRX_MEASURE_WORKERS` says, and never uses KLU, which
breaks `.noise`.

| table | how it is measured |
|---|---|
| pulse per code | AC of rx_pad, rx_term, the three CTLE stages and bias_gen, loaded by the slicers' input capacitance, times the channel's S21 from the RLGC in `channel/stripline.py` into the front end's input impedance; checked at code 8 against the AC route through `channel/ch14.sp` |
| ctle_buf transfer | DC sweep of ctle_buf loaded by four slicers, each fed by its own bias_gen trim output, up to 800 mV differential at its input |
| CTLE noise and offset | `.noise` and operating point at codes 0, 8 and 15, interpolated between them |
| slicer trim | trip point by bisection at codes 0, +-63 and +-31 |
| kick and slicer noise | a slicer with an antiphase neighbour on a 400 ohm, 60 fF source; the noise is estimated from the input pair's gm integrated over each evaluation, as sqrt(8 kT gamma / (G_inp + G_inn)) with gamma 1, because ngspice devices are silent in transient |
| interpolator delay | the clock path through clk_rx and both interpolators at code 0, plus the stepped 64-code sweep of `catrx/pi_sweep.py` on bench phases |
| deserialiser latency | deser on ideal 1 GHz clocks with the slicer decisions 250 ps after their clocks; each rising clk250 edge reads a half-word, which must follow on in the PRBS7 stream; the median over the half-words |

Every slicer bench drives the slicer as the lane does. The inputs sit at ctle_buf's output common
mode, `vcms` is held by a source at the level ctle_buf gives it, and each slicer's `ibt` takes its own
bench current source of bias_gen's trim output current. All three come from the operating point of
the ctle_buf run at zero input. The front-end runs load ctle_buf with capacitors in place of the
slicers and sink the four trim outputs at mid-rail.

The clock path's random jitter is taken as 0.5 ps rms until a transient with seeded noise sources
gives a figure.

## Jitter tolerance

JTOL runs where training left the lane: the CTLE code, the four trims, the loop code and the data
offset of RUN. The loop starts at the loop code with its lines settled and keeps the data lines at
the loop code plus the offset, as RUN does. Each point injects 200 ppm and sinusoidal jitter at
2 MHz, warms the loop up for 20 000 words and then counts errors over 1e6 bits with seed 1. The
noise that the log and `jtol_ctle_noise_mv` state is the CTLE noise of the code that ran.

The loop's delay follows the hardware. A half-word reaches the logic `deser_latency_s` after its
dout0 was sampled, the logic takes 12 ns (1.5 word clocks) from the edge that presents a word's
last half-word to new interpolator lines, and the lines act from the next I clock edge, which the
interpolator delays by its table entry. The table holds that delay within one clock period, so where
the clock path is slower than a period (clk_rx and the interpolator take about 1.07 ns at slow,
`doc/pi_spread.md`, against 74 ps in the table) the model moves the sampler up to one period early.

The search runs 0.3 and 0.5 UIpp first, the limit and stretch amplitudes. It then scans in steps of
0.05 UIpp upwards from the highest of the two that passed (from 0 when 0.3 fails, between them when
0.5 fails) to the first amplitude with an error, up to 2 UIpp.

| figure | meaning |
|---|---|
| `jtol_uipp` | largest amplitude without errors below the first failing one (0 when none passed) |
| `jtol_first_fail_uipp` | first failing amplitude; not printed when none failed up to 2 UIpp |
| `jtol_data_offset`, `jtol_loop_code`, `jtol_ctle_code` | the operating point from training |
| `jtol_ctle_noise_mv` | CTLE output noise at that code |
| `dither_codes_pp`, `dither_ps_pp` | peak-to-peak wander of the data sampler at 200 ppm without SJ |
| `dither_jtol_codes_pp` | the same at `jtol_uipp` |

The model bench prints no JTOL figure when training does not end in RUN. To repeat a bench's
search on its tables, pass the training record beside them:
`python3 model/jtol.py RUN/model/tables.npz RUN/training.json`.
