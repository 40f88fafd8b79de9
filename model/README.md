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
| `jtol.py` | JTOL at 2 MHz and 200 ppm with the RTL's loop from `cdr.py`, and the loop's dither |
| `cdr.py` | bit-exact twin of bbpd, cdr_loop and pi_enc |

## Conventions

- `offsets_mv` adds to a slicer's input: a positive offset gives more ones, and a trim of
  `round(offset / LSB)` cancels it. A list of 16 numbers gives one offset per CTLE code.
- A positive `ppm` makes the TX faster than the bench's clocks, so the data move earlier against
  a fixed interpolator code.
- `kick_v` is signed: the shared input moves by `kick_v` when the neighbour's last decision was 1
  and by `-kick_v` when it was 0. D0 is kicked by D1's last decision and D1 by D0's, E0 and E1 alike.
- The half-word a call returns was sampled `deser_latency_words` calls earlier; the first calls
  return zeros.
- `noise=False` removes amplitude noise and random jitter; frequency offset and SJ stay.
- In cal mode the slicer input is the CTLE's offset and noise alone.

## Tables

| key | shape | meaning |
|---|---|---|
| `version` | | 1 |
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
| `deser_latency_words` | | half-words between sampling and the word the logic sees |

`measure` adds `best_code`, `route_check_pct`, `trim_bits` and `slicer_load_f`, which `load`
passes through.

## Measurements

`python3 model/measure_blocks.py --corner tt --jtol` measures the blocks at a corner, writes
`build/model/tt/tables.npz`, prints the key numbers and runs the JTOL search. Beside the tables it
writes the pulse response per code (`pulses.npz`, with a short summary in `pulses.txt`) and the front
end's own response per code from pad to slicer inputs, with its input impedance and impulse response
(`frontend.npz`). Under signoff it takes `$SIGNOFF_HEADER` and `$SIGNOFF_NETLIST`. It runs two
ngspice processes at a time and never uses KLU, which breaks `.noise`.

| table | how it is measured |
|---|---|
| pulse per code | AC of rx_pad, rx_term, the three CTLE stages and bias_gen, loaded by the slicers' input capacitance, times the channel's S21 from the RLGC in `channel/stripline.py` into the front end's input impedance; checked at code 8 against the AC route through `channel/ch14.sp` |
| ctle_buf transfer | DC sweep of ctle_buf loaded by four slicers, up to 800 mV differential at its input |
| CTLE noise and offset | `.noise` and operating point at codes 0, 8 and 15, interpolated between them |
| slicer trim | trip point by bisection at codes 0, +-63 and +-31 |
| kick and slicer noise | a slicer with an antiphase neighbour on a 400 ohm, 60 fF source; the noise is estimated from the input pair's gm integrated over each evaluation, as sqrt(8 kT gamma / (G_inp + G_inn)) with gamma 1, because ngspice devices are silent in transient |
| interpolator delay | the clock path through clk_rx and both interpolators at code 0, plus the stepped 64-code sweep of `catrx/pi_sweep.py` on bench phases |

The clock path's random jitter is taken as 0.5 ps rms until a transient with seeded noise sources
gives a figure.
