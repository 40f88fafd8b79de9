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

These settling figures were taken on the earlier single-path interpolator. The two-path design below
has about the same latency at slow (code 0 at 815 ps from the ck0 pin, against 818 ps), and the check
was not repeated on it. Its code 0 at the end of a clk_rx sweep lands within 0.02 ps of code 0 at the
start.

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

`signoff sim signoff/catrx.toml pi --corner slow -j 2 --out build/pi_fix/signoff-slow`, the nominal
corner and ten mismatch samples (seeds 1 to 10). The last column is the spacing from a ckd rise to the
next ckdb rise over the 64 codes, taken from each run's `pi.txt` with `pi_sweep.phases`, because the
bench does not print it.

| run | CPU s | codes_per_period | reversals | inl_deg | dnl_lsb | skew_ps | ckd to ckdb (ps) |
|---|---|---|---|---|---|---|---|
| slow | 209 | 64 | 0 | 6.17 | 0.51 | 3.89 | 499.86 to 500.14 |
| sample 1 | 205 | 64 | 0 | 5.82 | 0.59 | 2.93 | 507.40 to 522.15 |
| sample 2 | 211 | 64 | 0 | 11.69 | 0.55 | 5.73 | 495.81 to 509.07 |
| sample 3 | 204 | 64 | 0 | 8.04 | 0.65 | 2.06 | 497.82 to 511.63 |
| sample 4 | 179 | 64 | 0 | 8.05 | 0.54 | 4.39 | 489.23 to 512.39 |
| sample 5 | 187 | 64 | 0 | 7.35 | 0.57 | 6.55 | 494.13 to 510.81 |
| sample 6 | 202 | 64 | 0 | 7.34 | 0.51 | 4.69 | 491.52 to 508.01 |
| sample 7 | 208 | 64 | 0 | 7.86 | 0.70 | 6.17 | 478.85 to 515.24 |
| sample 8 | 201 | 64 | 0 | 5.73 | 0.58 | 6.92 | 495.80 to 520.60 |
| sample 9 | 198 | 64 | 0 | 7.46 | 0.64 | 10.11 | 488.91 to 498.99 |
| sample 10 | 192 | 64 | 0 | 8.60 | 0.56 | 5.46 | 485.34 to 509.42 |

The rows `pi_codes`, `pi_monotonic` and `pi_inl` are met in every run. At the nominal corner the
spacing is 500 ps within 0.14 ps and the skew is 3.9 ps, but the DNL is 0.51 LSB against 0.5, with
steps from 7.6 ps at the quadrant ends to 19.3 ps in the middle. The samples miss several targets:
every one has a DNL above 0.5 LSB (0.70 at worst), four have an INL above 8 degrees (11.7 at worst),
six have more than 5 ps of skew (10.1 at worst), and the spacing ranges from 478.9 ps to 522.2 ps. The
spread of the spacing comes from mismatch between the two mixing paths, whose unit NMOS (0.4 um by
0.13 um) have about 17 mV of threshold sigma each.

## Output duty

The interpolator contains two identical mixing paths (`pi_path`). Path one takes the phases that the
code selects, and path two takes the opposite phase on each bank (ck180 in place of ck0, ck270 in place
of ck90, and the reverse) with the same weights, so its mix is that of path one 500 ps later. ck rises
on the falling mix edge of path one and falls on the falling mix edge of path two, and ckb does the
reverse. The spacing from ck to ckb therefore does not depend on how the rising and falling mix edges
differ. With one path, ck took its fall from the rising mix edge and was high for 477 ps at tt and
453 ps at slow.

Each output has its PMOS driven by one path and its NMOS by the other. Each path drives for about half
a period or less (ib stays high for 475 to 504 ps at fast and at most 482 ps at slow), so the two
devices on one output overlap by 4 ps at most, and the cross-coupled keepers hold both outputs in the
gap. The ib inverter of each path is 0.7/1.4 um, because ib drives a 2 um NMOS where pb drives a 4 um
PMOS. With 1/2 um, ckdb fell 6.6 ps before ckd rose at slow.

`python3 benches/pi.py --corner CORNER --dir build/pi_fix/pi-CORNER` on bench clocks, with the spacing
taken from `pi.txt` as above:

| corner | ckd to ckdb (ps) | skew_ps | dnl_lsb | inl_deg | reversals | pi_mw |
|---|---|---|---|---|---|---|
| tt | 499.92 to 500.08 | 3.77 | 0.28 | 3.80 | 0 | 1.30 |
| slow | 499.86 to 500.14 | 3.89 | 0.51 | 6.17 | 0 | 1.06 |
| fast | 499.96 to 500.04 | 1.06 | 0.47 | 9.37 | 0 | 1.60 |
| slow_cold | 499.84 to 500.16 | 3.96 | 0.44 | 6.99 | 0 | 1.03 |
| fast_hot | 499.95 to 500.05 | 1.58 | 0.48 | 11.88 | 0 | 1.30 |
| ss_bcs | 499.89 to 500.11 | 3.67 | 0.39 | 4.51 | 0 | 1.08 |
| ff_wcs | 499.93 to 500.07 | 1.04 | 0.33 | 6.78 | 0 | 1.58 |

The slow row is the sign-off run above. At every corner and crossing the spacing holds 500 ps within
0.2 ps and the skew stays under 5 ps. The DNL meets 0.5 LSB everywhere except at slow (0.51 LSB), and
the INL meets 8 degrees except at fast (9.4 degrees) and fast_hot (11.9 degrees). The power is
1.30 mW at tt and 1.60 mW at fast, against 0.79 mW and 0.96 mW for the single-path design.

## Spacing of the sampler clocks (R7)

`make pi-spread` runs `tools/pi_spread` at tt and slow. The lane's I and Q pairs (600 mVppd, 80 ps
edges, 50 ohm per side, faded in at the common mode) drive clk_rx, which drives both interpolators
through `blocks/levels/rx_clk.sp`. The edge interpolator walks 16 codes ahead of the data one, and each
of the four outputs carries the load above. The walk starts at 20 ns, four time constants of the
coupling network, and code 0 at the end of the walk lands within 0.02 ps of code 0 at its start. For
each data code the tool takes the rising edges of ckd, ckdb, cke and ckeb. The spacing from ckd to
ckdb should be 500 ps and that from ckd to cke 250 ps. Each corner takes 11 to 14 minutes; the table is
written to `build/pi_spread/table.md` and the per-code spacing to `build/pi_spread/CORNER/spacing.csv`.

`tools/pi_spread --corners tt,slow --jobs 2 --dir build/pi_fix/pi_spread`:

| figure | tt | slow |
|---|---|---|
| ckd to ckdb spacing, spread over the codes (ps) | 0.01 | 0.14 |
| ckd to ckdb spacing, mean (ps) | 500.00 | 500.00 |
| ckd to cke spacing, spread over the codes (ps) | 0.59 | 0.99 |
| ckd to cke spacing, mean (ps) | 250.00 | 250.00 |
| cke to ckeb spacing, spread over the codes (ps) | 0.01 | 0.11 |
| cke to ckeb spacing, mean (ps) | 500.00 | 500.00 |
| ckd INL from the I pins, end-point line (deg) | 3.78 | 6.50 |
| ckd DNL (LSB) | 0.28 | 0.53 |
| ckd reversals | 0.00 | 0.00 |
| ckd delay from the I pins at code 0, modulo 1000 ps (ps) | 791.82 | 83.34 |
| code 0 at the end less code 0 at the start (ps) | 0.02 | -0.01 |

Every spacing lies within 1 ps of its ideal value over the 64 codes, inside the +-10 ps of R7. The
single-path interpolator gave a mean ckd to ckdb spacing of 476.9 ps at tt and 452.5 ps at slow, which
put the odd-bit samplers (D1, E1) 47 ps early at slow. These runs have no mismatch, and the sign-off
samples above show that mismatch between the two paths moves the spacing by up to 22 ps.

## Linearity at the fast corners

The steps within each quadrant are skewed at the fast corners: they rise to a peak of about 23 ps at the
fifth code of the quadrant and fall to 8 to 9 ps at its last code. Slower bank lines straighten the
steps at fast and fast_hot but bend them the other way at slow, so the line resistor (6.5 um, 1.8 kohm)
is a compromise between the two. The three design attempts ran on bench clocks through `pi_sweep` as
the sign-off bench runs it (`build/pi_fix/variants`):

| attempt | design | slow dnl / inl | fast_hot dnl / inl | fast dnl / inl |
|---|---|---|---|---|
| 1 (`n0`) | two paths, 5.2 um line resistor, ib 1/2 um | 0.44 / 5.1 | not run | not run |
| 2 (`n2`) | two paths, 7.8 um line resistor, units 0.6/1.2 um, ib 0.7/1.4 um | 0.65 / 9.0 | 0.40 / 8.3 | not run |
| 3 (`n1f`, kept) | two paths, 6.5 um line resistor, units 0.4/0.8 um, ib 0.7/1.4 um | 0.51 / 6.2 | 0.48 / 11.9 | 0.47 / 9.4 |

Before these, variants of the single-path design were run at slow and fast_hot the same way. A
22 fF MIM capacitor on the mix node gave 0.64 and 0.50 LSB, a 44 fF one 0.91 and 0.49 LSB, and a 6.5 um
line resistor 0.49 and 0.50 LSB. A unit PMOS of 0.6 um in place of 0.8 um gave 0.30 LSB at slow but
0.65 LSB at fast_hot. No variant met 0.5 LSB at both corners, and the INL target of 8 degrees is not
met at fast or fast_hot by any design tried.
