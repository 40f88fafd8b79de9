# Interpolator sweeps

The interpolator's phase against its code is measured by one transient that walks the control words
as the logic drives them, one line a word. `catrx/pi_sweep.py` builds that transient and extracts the
phase of each code. Two benches use it: the sign-off bench `benches/pi.py`, which drives the
interpolator from bench clocks, and `tools/pi_spread` (`make pi-spread`), which puts clk_rx and both
interpolators in front, as in the lane, and measures the spacing of the four sampler clocks. The link
model builds its per-code delay table from the same module.

All figures on this page are schematic figures from ngspice 45 with the kit's models.

## The code walk

Code c (0 to 63) maps to (sa, sb, count) as follows, where count is the number of units on bank B:

| quadrant (c / 16) | sa (bank A) | sb (bank B) | count |
|---|---|---|---|
| 0 | 0 (ck0) | 0 (ck90) | c % 16 |
| 1 | 1 (ck180) | 0 (ck90) | 16 - c % 16 |
| 2 | 1 (ck180) | 1 (ck270) | c % 16 |
| 3 | 0 (ck0) | 1 (ck270) | 16 - c % 16 |

A select flips only while its bank has no weight, so crossing into a new quadrant takes a word of its
own. The default walk visits codes 0 to 63 and then code 0 again, which is 69 words with the four
flips. Each word is held for a fixed dwell. The control lines are driven by PWL sources with 50 ps
ramps through 1 kohm onto 10 fF of route, so every line has an edge like a logic cell's.

The phase of a code is that of the last rising output edge of its window, taken against the last
rising crossing of the reference (the ck0 pin for bench clocks, the I pair for clk_rx in front),
modulo 1000 ps. The table is then unwrapped so that each code lies within half a period of one step
past the code before it, which keeps a reversal visible as a step at or below zero.

### Latency and settling

The interpolator's latency from its interpolated input edge to ckd is 0.82 ns at slow, and clk_rx
adds 0.25 ns. The measured edge of a window lands 1 to 2 ns after the word changed with bench clocks
(a 2 ns dwell) and 2 to 3 ns after with clk_rx in front (a 3 ns dwell), so the input edges that made
it came at least 0.18 ns after the change.

The settling was measured at slow by holding each word for 6 ns and printing the phase of every edge
(`build/pi_helper/settle-slow`, 75 CPU s):

```
python3 benches/pi.py --corner slow --order 56,57,58,59,60,61,62,63,0,1,2 --dwell 6e-9 --edges
```

The error is the edge's phase less the phase of the last edge of its window. Code 56 opens the run,
and code 0 follows a flip word whose phase is already that of code 0.

| code | final phase (ps) | first edge (ps after the change) | its error (ps) | second edge (ps after) | its error (ps) | third edge error (ps) |
|---|---|---|---|---|---|---|
| 56 | 695.881 | 796 | -0.004 | 1796 | -0.001 | +0.000 |
| 57 | 714.230 | 815 | +0.196 | 1814 | +0.007 | +0.000 |
| 58 | 732.499 | 833 | +0.218 | 1833 | +0.008 | +0.001 |
| 59 | 750.390 | 851 | +0.258 | 1851 | +0.008 | -0.001 |
| 60 | 767.452 | 868 | +0.309 | 1868 | +0.010 | -0.003 |
| 61 | 783.117 | 884 | +0.357 | 1883 | +0.017 | +0.001 |
| 62 | 796.863 | 898 | +0.401 | 1897 | +0.017 | +0.001 |
| 63 | 808.369 | 909 | +0.428 | 1909 | +0.018 | +0.001 |
| 0 | 817.539 | 918 | -0.012 | 1918 | -0.001 | -0.001 |
| 1 | 830.817 | 931 | +0.162 | 1931 | +0.007 | +0.000 |
| 2 | 845.150 | 946 | +0.140 | 1945 | +0.007 | +0.001 |

An edge that lands 0.8 to 0.9 ns after the change, whose input edges came with the change, is within
0.43 ps of its final phase, and one a period later is within 0.02 ps. The codes whose measured edge
lands earliest in its window were checked the same way (`--order 8,9,10,11,12,13,14,15`,
`build/pi_helper/settle-slow-b`): their edges 1.05 to 1.16 ns after the change are within 0.021 ps.
The sweep's error from settling is therefore about 0.02 ps a code at slow. A latency above about 1 ns
(at a colder corner, for example) would leave part of the previous word in the codes whose edge lands
earliest, so repeat this check before you trust a sweep at such a corner.

## Sign-off bench

`benches/pi.py` is a command bench (`[[bench]] name = "pi"`, cell `pi`). It takes the corner's models
from `$SIGNOFF_HEADER` and the interpolator from `$SIGNOFF_NETLIST`, whose header also carries the
mismatch sample's seed. Run outside signoff, it takes a corner of `catrx/spice.py` and `blocks/pi.sp`:

```
python3 benches/pi.py --corner slow --dir build/pi/slow
```

The four phases come from 50 ohm sources straight into the interpolator. Their levels and edges are
those that clk_rx delivers at slow, measured once with clk_rx and both interpolators in front
(`pi_sweep` front `clk_rx`, 20 ns to 28 ns, code 0 to 3): every phase swings from -15 mV to 1.162 V
on the 1.14 V supply, with 62 to 64 ps 20-80 % rising edges and 58 to 60 ps falling edges. The bench
uses rail-to-rail phases with 62 ps edges at every corner. Each output is loaded by the deser's clock
input stage (1u/2u, then 2u/4u with its 10 fF route) and by a slicer's clock pin, which is 30 fF of
gate at slow. The slicer's clock pin measures 24 fF at either rail and 60 fF at mid-rail at slow
(small signal at 500 MHz, `build/pi_helper/slicer_pin`), so the 30 fF is on the light side.

The bench prints:

| figure | meaning |
|---|---|
| `codes_per_period` | 64 when the 64 codes and one more ideal step span 1000 ps within half a step; otherwise the codes from code 0 whose phase lies less than 1000 ps past it, or, for a short span, 1000 ps over the mean step |
| `reversals` | code steps, the one from code 63 back to code 0 included, whose phase does not advance |
| `inl_deg` | worst distance from the end-point line, in degrees of 1000 ps |
| `dnl_lsb` | worst step error in units of 15.625 ps |
| `span_ps` | delay of code 63 less that of code 0, plus one ideal step |
| `delay_ps` | delay of code 0 from the ck0 pin, modulo 1000 ps |
| `skew_ps` | worst distance between a ckd rise and the ckdb fall, over the codes |
| `pi_mw` | interpolator supply power over the walk |

The INL is taken against the end-point line through code 0 and code 64, which is code 0 one period
later. Because the codes form a ring, that line has exactly the ideal slope of one period per 64 codes,
so a fitted slope could only hide error. The line's offset is code 0's own, which makes the figure up
to twice that against the best offset, and the row's 16 degrees is judged on the larger figure.

Every run also writes `pi_delays.csv` (delay, step and ckdb skew of each code) to its folder.

### Results at slow

`signoff sim signoff/catrx.toml pi --corner slow -j 2 --out build/pi_helper/signoff-slow`, the nominal
corner and ten mismatch samples (seeds 1 to 10):

| run | CPU s | codes_per_period | reversals | inl_deg | dnl_lsb | skew_ps |
|---|---|---|---|---|---|---|
| slow | 115 | 64 | 0 | 4.65 | 0.43 | 1.01 |
| sample 1 | 115 | 64 | 0 | 5.71 | 0.50 | 1.90 |
| sample 2 | 105 | 64 | 0 | 9.59 | 0.47 | 2.51 |
| sample 3 | 108 | 64 | 0 | 6.75 | 0.54 | 1.86 |
| sample 4 | 112 | 64 | 0 | 5.89 | 0.45 | 1.29 |
| sample 5 | 114 | 64 | 0 | 5.26 | 0.46 | 2.14 |
| sample 6 | 114 | 64 | 0 | 5.61 | 0.42 | 2.60 |
| sample 7 | 115 | 64 | 0 | 7.50 | 0.59 | 5.26 |
| sample 8 | 116 | 64 | 0 | 4.28 | 0.47 | 0.07 |
| sample 9 | 114 | 64 | 0 | 5.59 | 0.53 | 3.68 |
| sample 10 | 90 | 64 | 0 | 7.89 | 0.49 | 0.97 |

The rows `pi_codes`, `pi_monotonic` and `pi_inl` are met in every run. The design targets are not:
four samples have a DNL above 0.5 LSB (0.59 at worst), sample 2 has an INL of 9.6 degrees against 8,
and sample 7 has 5.3 ps of ck to ckb skew against 5 ps. At the nominal corner the steps run from
9.0 ps at the quadrant ends to 18.4 ps in the middle of each quadrant.

## Spacing of the sampler clocks (R7)

`make pi-spread` runs `tools/pi_spread` at tt and slow. The lane's I and Q pairs (600 mVppd, 80 ps
edges, 50 ohm per side, faded in at the common mode) drive clk_rx, which drives both interpolators
through `blocks/levels/rx_clk.sp`. The edge interpolator walks 16 codes ahead of the data one, and each
of the four outputs carries the load above. The walk starts at 20 ns, four time constants of the
coupling network, and code 0 at the end of the walk lands within 0.02 ps of code 0 at its start. For
each data code the tool takes the rising edges of ckd, ckdb, cke and ckeb. The spacing from ckd to
ckdb should be 500 ps and that from ckd to cke 250 ps. Each corner takes about 7 minutes; the table is
written to `build/pi_spread/table.md` and the per-code spacing to `build/pi_spread/CORNER/spacing.csv`.

`tools/pi_spread --corners tt,slow --jobs 1 --dir build/pi_helper/pi_spread`:

| figure | tt | slow |
|---|---|---|
| ckd to ckdb spacing, spread over the codes (ps) | 15.2 | 9.3 |
| ckd to ckdb spacing, mean (ps) | 476.9 | 452.5 |
| ckd to cke spacing, spread over the codes (ps) | 3.6 | 4.7 |
| ckd to cke spacing, mean (ps) | 249.9 | 249.9 |
| cke to ckeb spacing, spread over the codes (ps) | 15.4 | 8.8 |
| cke to ckeb spacing, mean (ps) | 476.9 | 452.6 |
| ckd INL from the I pins, end-point line (deg) | 5.33 | 5.05 |
| ckd DNL (LSB) | 0.36 | 0.49 |
| ckd reversals | 0 | 0 |

Both spreads lie within the +-10 ps of R7 at both corners (15.2 ps peak to peak is +-7.6 ps about the
mean). The 28 ps ckdb spread that `benches/unit/pi_phase.sp` gave at tt came from a deck that measures
the first edge 1 ns after each word changes, before the interpolator's latency has passed at every code.

The mean spacing from ckd to ckdb is short of 500 ps by 23 ps at tt and by 47 ps at slow, in both
interpolators, so ckd is high for 45 % of the period at slow. The same shortfall (454 ps) appears on
bench clocks (`python3 benches/pi.py --corner slow --dir build/pi_helper/pi-slow`), so it comes from the interpolator's rising and falling mix edges, not from clk_rx. It is
static, so the scan offset does not follow it: the odd-bit samplers (D1, E1) sit about 47 ps early at
slow against the even ones, and a loop that centres the average leaves each stream about 24 ps off
its centre. This is outside the +-10 ps line of the timing budget and is not mended yet.

## Nonlinearity at fast_hot

At fast_hot (mos_ff, bcs passives, 1.14 V, 125 C) the steps are skewed within each quadrant: they
rise from 13 ps at the quadrant's first code to 25 ps at its fifth, then fall to 7 ps at its last.
`tools/pi_spread --corners fast_hot --jobs 1 --dir build/pi_helper/pi_spread_base` gives a DNL of
0.61 LSB and an INL of 13.8 degrees from the end-point line (the phase sits up to 38 ps late in the
middle of each quadrant), with 17.4 ps of ck to ckdb spread and a 464 ps mean spacing. Bench clocks
give the same DNL (0.60 LSB), so the cause lies inside the interpolator. The row's 16 degrees holds,
but the 0.5 LSB and 8 degree targets do not. The locked fast corner shows the same shape on bench
clocks (`signoff sim signoff/catrx.toml pi --corner tt,fast --samples 0 -j 2`): 0.66 LSB and
11.6 degrees at fast, against 0.31 LSB and 5.1 degrees at tt.

Slowing the bank lines straightens the steps at fast_hot and bends them the other way at slow. In
copies of `pi.sp` run on bench clocks (`build/pi_helper/variants`), a line resistor of 1.5 times the
length gave 0.45 LSB and 10.8 degrees at fast_hot but 0.55 LSB and 6.9 degrees at slow, and twice the
length gave 0.42 LSB and 8.8 degrees at fast_hot. Neither met 0.5 LSB at both corners, so `pi.sp` is
unchanged. Lengths between these, and a larger mix node, were not tried.
