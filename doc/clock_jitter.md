# Clock path random jitter

The random jitter that clk_rx and the data interpolator add to the sampling clock ckd is measured in
a transient with seeded noise sources. ngspice devices are silent in a transient, so each switching
device of the path gets a current source across it whose density is that of the device where its
stage switches, taken from `.noise`. The link model adds this figure to the bench's 1 ps of TX jitter.

| corner | added RJ at ck0 (clk_rx alone, ps rms) | added RJ at ckd (clk_rx and interpolator, ps rms) | edges |
|---|---|---|---|
| tt | 0.16 | 0.21 | 100 |
| slow | 0.26 | 0.39 | 100 |

These are schematic figures from `tools/clock_jitter --corners tt,slow --dir build/pi_helper/clock_jitter`
(ngspice 45, data interpolator at code 8). Both corners lie inside the 0.5 ps budget of clk_rx.

## Running it

```
make clock-jitter
```

runs `tools/clock_jitter` at tt and slow. It is kept out of CI because each corner takes 8 to
16 minutes (two transients of 120 ns, at once or one after the other). Results go to `build/clock_jitter/CORNER/`, with the
device densities in `densities.csv`.

## Method

1. The trip point of a 1u/2u inverter with its input tied to its output is found with `.op`. Every
   stage of clk_rx and of the interpolator has that 2:1 ratio.
2. Each class of device (model, geometry and bias) is placed alone in a deck with its terminals held
   by DC sources at the bias where its stage switches, and its drain current is read through a
   1 ohm transresistance. A `.noise` run over 1 to 4 GHz gives the mean density there. Clock devices
   and drivers sit with gate and drain at the trip point. Unit switches and mux enables sit on, with
   the gate at the rail and both ends at the trip point. Resistors carry no DC. The run uses the
   sparse solver, because KLU breaks `.noise` in ngspice 45.
3. Every MOSFET and rppd resistor of clk_rx (48 devices) and every switching MOSFET and rppd of the
   interpolator (180; the select and weight buffers are static and left out) gets a current source
   across its drain and source, `trrandom(2 20p 0 sigma 0)`, with sigma = sqrt(S / (2 x 20 ps)). A
   Gaussian sample held for 20 ps has a flat one-sided density of 2 sigma^2 x 20 ps up to a few GHz.
   The seed is the corner header's (`.option seed=1`), so a run repeats exactly.
4. The lane's I and Q pairs drive clk_rx and both interpolators through `blocks/levels/rx_clk.sp`,
   each output loaded as in the sign-off bench, the data interpolator at code 8 (the middle of
   quadrant 0, where the mix node is slowest) and the edge one at code 24. One run has the sources at
   their sigma and one at zero, with the same time steps, since the sources' breakpoints are the same.
5. The rising edges of ck0 and ckd after 20 ns are paired between the two runs, and the rms of their
   difference is the added jitter. Everything deterministic cancels in the difference.

## Limits

- The noise is stationary at the density of the switching bias. A device far from its trip point is
  given more noise than it has, which errs on the high side, while the unit switches that are off
  are given the noise of an on switch. The always-on pass gate of the interpolator is sized as a
  trip-point device.
- Only the white part is modelled. Flicker noise below about 10 MHz is left out, which a 100 ns
  record could not resolve in any case. A 20 ps hold rolls the density off by 2.4 dB at 20 GHz, so
  the fastest nodes of the path receive a little less noise than they have.
- The bench sources (50 ohm, bias and supply) are noiseless, so supply noise is not in the figure.
- With 100 edges the rms is known to about 7 % (one sigma).
- The earlier estimate of 3.7 ps rms at clk_rx's first stage (`benches/unit/clk_rx_noise.sp`) took
  the square root of ngspice's `onoise_total`, which is already an rms voltage. The deck now takes it
  as it is and gives 0.13 ps at tt (`tools/ngrun benches/unit/clk_rx_noise.sp --corner tt`,
  `build/pi_helper/clk_rx_noise-tt`), near the transient's 0.16 ps at ck0. Its 1.1 ps at ck0 itself
  integrates the linear gain of the whole chain to 100 GHz and is not a jitter figure.
