# Offset, current and noise under mismatch

These records back the trim range, the replicas of unit devices and the noise line of the receive path.
Each comes from a make target outside CI, run on the committed blocks of commit 6fc472a (the runs
themselves were made on its parent commits, whose blocks are the same), with ngspice 45 and the kit's
mismatch sections where a seed is given. Where a record names ctle_hf as extracted, it is the netlist
that `make ctle-hf-extracted` leaves in `build/signoff/ctle_hf/netlists/`.

## Combined offset at the slicer and its calibration

The `offset` bench puts the CTLE in cal (its gm gates tied to vcm), solves the chain's operating point
at CTLE codes 0, 8 and 15, and drives one slicer of the same mismatch sample from those levels through
the CTLE's own output resistance. It then runs the logic's calibration (the two end trims, the
beyond-range test, bisection) with one noiseless decision standing for each majority, and keeps the
final end whose trip point lies nearer the offset, as the graded majority of a noisy slicer does. CI
runs it over 30 samples at tt, slow and fast with the rows `offset_beyond_range` (no sample) and
`offset_residual` (at most 2 mV). Outside signoff, on seeds 1 to 30 with the schematic boost stage,
it gave:

| corner | beyond range | worst residual (mV) | worst residual (steps) | largest combined offset (mV) | LSB (mV) | least margin to a range end (mV) |
|---|---|---|---|---|---|---|
| tt | 0 of 30 | 0.94 | 0.50 | 53.4 | 1.62 to 1.89 | 47.6 |
| slow | 0 of 30 | 0.88 | 0.50 | 49.7 | 1.55 to 1.81 | 44.8 |
| fast | 0 of 30 | 0.88 | 0.50 | 59.1 | 1.71 to 2.00 | 47.8 |

`make offset-slow-cold` ran the same bench at slow_cold with the boost stage extracted. No sample is
beyond range, and the closest (seed 29, 90.3 mV at code 0) keeps 20.7 mV to the end of its range:

| seed | offset at code 0 / 8 / 15 (mV) | trim at code 0 / 8 / 15 | residual (mV) | residual (step) | beyond range | trip at trim -63 / +63 (mV) | LSB (mV) | range margin (mV) | CPU (s) |
|---|---|---|---|---|---|---|---|---|---|
| 1 | 35.54 / 6.85 / 4.50 | 21 / 4 / 2 | 0.38 | 0.21 | 0 | -124.81 / 111.66 | 1.877 | 83.4 | 18.4 |
| 2 | -0.25 / -19.53 / -27.11 | 0 / -12 / -16 | 0.75 | 0.50 | 0 | -98.50 / 135.11 | 1.854 | 87.6 | 17.8 |
| 3 | 3.43 / -5.02 / -6.37 | 2 / -3 / -4 | 0.25 | 0.14 | 0 | -103.58 / 121.46 | 1.786 | 103.3 | 17.7 |
| 4 | -20.73 / -12.75 / -17.59 | -13 / -8 / -11 | 0.75 | 0.50 | 0 | -99.22 / 120.46 | 1.744 | 87.3 | 20.0 |
| 5 | 17.14 / 12.85 / 3.50 | 12 / 9 / 2 | 0.75 | 0.46 | 0 | -100.53 / 109.11 | 1.664 | 86.9 | 17.2 |
| 6 | 33.84 / -5.18 / -8.44 | 24 / -4 / -6 | 0.62 | 0.36 | 0 | -86.53 / 109.76 | 1.558 | 66.2 | 18.7 |
| 7 | -32.50 / -35.88 / -39.59 | -21 / -23 / -26 | 0.88 | 0.50 | 0 | -101.84 / 112.11 | 1.698 | 66.8 | 19.8 |
| 8 | 12.32 / -6.54 / -2.28 | 7 / -3 / -1 | 0.75 | 0.50 | 0 | -121.95 / 128.85 | 1.990 | 113.5 | 17.7 |
| 9 | 10.77 / -3.02 / -9.56 | 7 / -2 / -6 | 0.62 | 0.42 | 0 | -101.19 / 118.26 | 1.742 | 98.5 | 20.8 |
| 10 | 9.50 / 20.21 / 15.20 | 7 / 15 / 11 | 0.53 | 0.46 | 0 | -88.65 / 92.58 | 1.438 | 72.6 | 18.7 |
| 11 | 28.03 / 23.55 / 11.50 | 18 / 15 / 7 | 0.38 | 0.25 | 0 | -117.12 / 106.75 | 1.777 | 80.0 | 18.8 |
| 12 | 24.80 / 0.28 / -8.72 | 15 / 0 / -5 | 0.42 | 0.25 | 0 | -113.83 / 120.97 | 1.863 | 91.9 | 18.0 |
| 13 | -1.50 / -12.69 / -11.78 | -1 / -8 / -8 | 0.69 | 0.44 | 0 | -117.03 / 102.37 | 1.741 | 101.0 | 16.8 |
| 14 | -71.68 / -40.88 / -22.50 | -43 / -25 / -14 | 0.38 | 0.25 | 0 | -108.15 / 122.06 | 1.827 | 40.0 | 20.4 |
| 15 | 7.40 / 6.50 / 9.66 | 5 / 5 / 7 | 0.67 | 0.35 | 0 | -112.92 / 93.16 | 1.636 | 91.3 | 15.8 |
| 16 | -11.65 / 9.86 / 0.38 | -7 / 6 / 0 | 0.56 | 0.31 | 0 | -109.23 / 117.71 | 1.801 | 100.9 | 16.6 |
| 17 | -29.50 / -32.94 / -32.44 | -21 / -23 / -23 | 0.38 | 0.29 | 0 | -87.15 / 112.81 | 1.587 | 65.6 | 20.6 |
| 18 | -27.17 / 4.45 / 10.63 | -17 / 3 / 6 | 0.88 | 0.50 | 0 | -108.47 / 117.66 | 1.795 | 82.8 | 18.8 |
| 19 | -39.92 / -21.50 / -23.27 | -24 / -13 / -14 | 0.38 | 0.25 | 0 | -112.31 / 121.19 | 1.853 | 75.7 | 17.3 |
| 20 | 18.19 / -3.32 / -2.23 | 13 / -1 / -1 | 0.75 | 0.50 | 0 | -95.27 / 108.40 | 1.617 | 84.7 | 15.9 |
| 21 | -36.29 / -39.16 / -32.50 | -24 / -26 / -22 | 0.38 | 0.25 | 0 | -96.86 / 117.10 | 1.698 | 65.6 | 20.2 |
| 22 | 50.07 / 30.07 / 27.50 | 30 / 18 / 17 | 0.88 | 0.44 | 0 | -110.46 / 121.53 | 1.841 | 68.6 | 19.6 |
| 23 | 4.07 / -0.27 / 9.55 | 3 / 0 / 6 | 0.51 | 0.29 | 0 | -108.33 / 108.30 | 1.719 | 98.7 | 19.4 |
| 24 | -0.99 / -3.03 / 0.33 | -1 / -2 / 0 | 0.62 | 0.35 | 0 | -131.75 / 88.12 | 1.745 | 104.9 | 17.2 |
| 25 | -22.38 / -15.57 / -10.50 | -13 / -9 / -6 | 0.12 | 0.07 | 0 | -114.63 / 119.51 | 1.858 | 94.9 | 19.3 |
| 26 | 2.99 / -2.33 / -7.03 | 2 / -1 / -4 | 0.12 | 0.08 | 0 | -94.98 / 127.73 | 1.768 | 103.6 | 17.4 |
| 27 | 10.91 / 8.10 / 0.25 | 8 / 6 / 0 | 0.38 | 0.30 | 0 | -89.63 / 109.76 | 1.583 | 88.1 | 16.2 |
| 28 | 69.73 / 34.06 / 15.75 | 48 / 24 / 11 | 0.25 | 0.17 | 0 | -121.11 / 79.46 | 1.592 | 25.5 | 18.1 |
| 29 | 90.34 / 54.95 / 37.75 | 53 / 34 / 23 | 0.88 | 0.44 | 0 | -136.78 / 93.73 | 1.829 | 20.7 | 18.4 |
| 30 | -22.85 / -2.97 / 10.61 | -15 / -2 / 7 | 0.88 | 0.50 | 0 | -111.67 / 109.19 | 1.753 | 89.1 | 18.4 |

## Stage currents

`make stage-currents` solves the three stages' operating point with each stage on its own supply, at
slow_cold over seeds 1 to 30, and compares each current with the same stage's nominal tt current.
ctle_mf and ctle_buf take their current from replicas of four unit devices and stay within 15 and 17 %.
ctle_hf still has its single 0.65u replica, so 6 samples fall outside 20 % (listed as
`ctle_hf_replica`). Seed 5 needed the second solver setting (gmin stepping with a 10 Gohm shunt).

| sample | ctle_hf | ctle_mf | ctle_buf | all within +-20 % |
|---|---|---|---|---|
| nominal tt | 582 | 821 | 806 | |
| nominal slow_cold | 517 (x0.89) | 766 (x0.93) | 758 (x0.94) | yes |
| seed 1 | 477 (x0.82) | 776 (x0.94) | 805 (x1.00) | yes |
| seed 2 | 557 (x0.96) | 848 (x1.03) | 771 (x0.96) | yes |
| seed 3 | 478 (x0.82) | 821 (x1.00) | 790 (x0.98) | yes |
| seed 4 | 659 (x1.13) | 748 (x0.91) | 738 (x0.92) | yes |
| seed 5 | **441 (x0.76)** | 779 (x0.95) | 727 (x0.90) | no |
| seed 6 | 560 (x0.96) | 780 (x0.95) | 834 (x1.03) | yes |
| seed 7 | 524 (x0.90) | 787 (x0.96) | 785 (x0.97) | yes |
| seed 8 | 517 (x0.89) | 769 (x0.94) | 714 (x0.89) | yes |
| seed 9 | 491 (x0.84) | 752 (x0.92) | 730 (x0.91) | yes |
| seed 10 | 526 (x0.90) | 800 (x0.97) | 678 (x0.84) | yes |
| seed 11 | **432 (x0.74)** | 808 (x0.98) | 739 (x0.92) | no |
| seed 12 | 501 (x0.86) | 752 (x0.92) | 766 (x0.95) | yes |
| seed 13 | **403 (x0.69)** | 777 (x0.95) | 787 (x0.98) | no |
| seed 14 | **428 (x0.74)** | 770 (x0.94) | 737 (x0.91) | no |
| seed 15 | 568 (x0.98) | 819 (x1.00) | 790 (x0.98) | yes |
| seed 16 | 541 (x0.93) | 738 (x0.90) | 810 (x1.00) | yes |
| seed 17 | **442 (x0.76)** | 700 (x0.85) | 666 (x0.83) | no |
| seed 18 | 559 (x0.96) | 765 (x0.93) | 756 (x0.94) | yes |
| seed 19 | 478 (x0.82) | 779 (x0.95) | 754 (x0.94) | yes |
| seed 20 | 486 (x0.84) | 751 (x0.91) | 731 (x0.91) | yes |
| seed 21 | 482 (x0.83) | 795 (x0.97) | 838 (x1.04) | yes |
| seed 22 | 516 (x0.89) | 747 (x0.91) | 793 (x0.98) | yes |
| seed 23 | 509 (x0.87) | 817 (x0.99) | 710 (x0.88) | yes |
| seed 24 | 470 (x0.81) | 836 (x1.02) | 745 (x0.92) | yes |
| seed 25 | 469 (x0.81) | 703 (x0.86) | 806 (x1.00) | yes |
| seed 26 | 466 (x0.80) | 758 (x0.92) | 764 (x0.95) | yes |
| seed 27 | **462 (x0.79)** | 884 (x1.08) | 773 (x0.96) | no |
| seed 28 | 554 (x0.95) | 804 (x0.98) | 677 (x0.84) | yes |
| seed 29 | 598 (x1.03) | 740 (x0.90) | 793 (x0.98) | yes |
| seed 30 | 507 (x0.87) | 762 (x0.93) | 729 (x0.90) | yes |
| outside, of 30 run | 6 | 0 | 0 | |
| sigma of the ratio (%) | 9.5 | 4.9 | 5.5 | |
| farthest sample | seed 13 (x0.69) | seed 17 (x0.85) | seed 17 (x0.83) | |

## CTLE output noise

`make ctle-noise` integrates `.noise` from the 50 ohm source through pads, termination and the three
stages to the slicer inputs (1 MHz to 20 GHz, the four slicers as their measured load) and lists every
device's share. With the boost stage extracted (this run) the total is:

| corner | slicer load (fF a side) | code 0 (mV rms) | code 15 (mV rms) | ctle_hf / ctle_mf / ctle_buf share of the power at code 0 |
|---|---|---|---|---|
| slow_cold | 42.1 | 2.38 | 2.21 | 75 / 15 / 10 % |
| slow | 41.1 | 2.44 | 2.39 | 71 / 16 / 13 % |

The extracted netlist renumbers the boost stage's devices, so the ranking by name comes from the same
tool on the schematic boost stage, which gave 2.81 mV at code 0 at both corners (21 fF of slicer load
a side). Its largest contributors, each per side, are all in ctle_hf: the DC-path shifter sources
(0.80 mV), the cal switches (0.71 mV), the load shifter sources (0.71 mV), the shifter sinks (0.48 mV),
the active-inductor device (0.44 mV) and the 40 kohm feedback resistors (0.39 to 0.43 mV). ctle_mf's
largest are its load resistors (0.27 mV) and load shifter sources (0.26 mV). A noiseless ctle_mf would
leave 2.64 mV, and removing every shifter, cal-switch and load-shifter term in ctle_hf would still
leave 1.79 mV. Halving a shifter's resistor at the same shift halves its noise power but doubles its
current and bypass capacitor, which sets the DC path's roll-off and the code-0 peaking, and a smaller
cal switch adds input capacitance against its own budget. No cut was made, the noise line is booked
at the measured figure (the link model takes the measured noise of each code at each corner), and it
stays listed as `ctle_noise`.

## Deserialiser retiming margins

`make deser-margins` measures the interpolator's ckd-to-ckdb and cke-to-ckeb spacing over its 64 codes
at slow and slow_cold (`tools/pi_spread`), takes the shortest, measures the slicer's clock-to-q at trim
0 with 300 mV and at +-63 with 5 mV beyond the trimmed trip point (`benches/unit/slicer_tcq.sp`, its 50
ps clock edge), and runs `benches/unit/deser_margin.sp` with those edges. Every stream keeps at least
100 ps of setup and hold at every stage:

| figure | slow | slow_cold |
|---|---|---|
| ckd to ckdb spacing, worst code (ps) | 447.9 | 447.3 |
| cke to ckeb spacing, worst code (ps) | 448.3 | 447.7 |
| ckd to cke spacing, mean (ps) | 249.9 | 249.9 |
| ckd rise, 20-80 %, used (ps) | 115.0 | 102.7 |
| ckd rise, 20-80 %, in the spacing run (ps) | 109.8 | 98.1 |
| spacing measured at | slow | slow_cold |
| slicer clock-to-q, slowest (ps) | 362.0 | 334.9 |
| slicer clock-to-q, fastest (ps) | 228.7 | 208.0 |
| bare flop setup time (ps) | 74.2 | 74.2 |
| bare flop hold time (ps) | -36.7 | -36.7 |
| first-stage resolution (ps) | 2.9 | 2.9 |

| stage | stream | slow setup | slow hold | slow_cold setup | slow_cold hold |
|---|---|---|---|---|---|
| first retime from the slicers | d0 | 110.6 | 723.9 | 126.0 | 706.1 |
| first retime from the slicers | e0 | 412.4 | 418.1 | 427.8 | 397.4 |
| first retime from the slicers | d1 | 213.2 | 617.0 | 228.5 | 596.3 |
| first retime from the slicers | e1 | 412.4 | 421.1 | 427.8 | 403.3 |
| b_d0 on ckd | d0 | 276.8 | 656.8 | 276.1 | 655.4 |
| c flops on ckd | d0 | 581.3 | 322.3 | 593.0 | 301.8 |
| c flops on ckd | e0 | 603.7 | 346.1 | 625.2 | 322.4 |
| c flops on ckd | d1 | 603.9 | 346.2 | 625.2 | 322.4 |
| c flops on ckd | e1 | 276.4 | 656.3 | 275.8 | 655.1 |
| e flops on c500 | d0 | 539.1 | 422.9 | 519.9 | 441.8 |
| e flops on c500 | e0 | 538.7 | 384.4 | 519.5 | 394.6 |
| e flops on c500 | d1 | 539.2 | 384.7 | 520.0 | 395.1 |
| e flops on c500 | e1 | 539.7 | 383.9 | 520.7 | 394.4 |
| o flops on c500b | d0 | 540.5 | 382.3 | 536.8 | 377.3 |
| o flops on c500b | e0 | 578.6 | 382.8 | 583.6 | 377.7 |
| o flops on c500b | d1 | 577.5 | 383.2 | 582.1 | 378.0 |
| o flops on c500b | e1 | 577.3 | 419.8 | 581.9 | 423.5 |
| f flops on c500b | d0 | 730.3 | 1210.3 | 737.6 | 1198.9 |
| f flops on c500b | e0 | 732.8 | 1207.9 | 741.0 | 1195.9 |
| f flops on c500b | d1 | 730.6 | 1210.8 | 738.3 | 1199.0 |
| f flops on c500b | e1 | 732.9 | 1212.2 | 741.3 | 1200.9 |
| pf and po flops on c250 | d0 | 1131.0 | 830.8 | 1092.2 | 869.4 |
| pf and po flops on c250 | e0 | 1209.9 | 830.6 | 1178.1 | 869.3 |
| pf and po flops on c250 | d1 | 1130.3 | 754.9 | 1091.5 | 786.8 |
| pf and po flops on c250 | e1 | 3131.2 | 755.5 | 3092.7 | 787.3 |
| output register on c250b | d0 | 1095.6 | 787.6 | 1069.9 | 806.4 |
| output register on c250b | e0 | 1093.5 | 786.7 | 1067.8 | 805.3 |
| output register on c250b | d1 | 1169.9 | 864.8 | 1151.0 | 890.4 |
| output register on c250b | e1 | 1095.0 | 2281.3 | 1069.5 | 2277.6 |
| div2 | - | 609.9 | 291.9 | 597.9 | 289.5 |
| div4 | - | 1587.7 | 330.2 | 1579.3 | 328.1 |

The lane's ckd rises more slowly (115 ps 20-80 % at slow) than the slicer deck's clock, and the slicer
then takes 31 to 35 ps longer. `tools/deser_margins --slicer-edge lane`, run on the slicer before its
last resize (367 ps against 362 at +63), left d0's first retime 74.4 ps of setup at slow and 89.8 ps at
slow_cold, the other streams at least 177 ps. A copy of the deserialiser with d0's first flop clocked
through two inverters a phase (about 160 ps) gave 235.5 and 233.3 ps there, but left its next stage
107.9 ps at slow; a delay of about 100 ps is the aim, listed as `deser_d0_setup`.
