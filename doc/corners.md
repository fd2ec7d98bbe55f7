# Crossings and mismatch

div2 is signed off at tt, slow and fast, the corners of the locked limits. Two targets outside CI run it further: at the crossings of the specification's supply, temperature, process and parasitic ranges, and with fixed-seed mismatch at tt. This page holds every result of both, misses too, with the command that made it.

Every run here simulates the extracted div2_core and div2_bias (each run's cells.spice opens them with "extracted by Magic") and the schematics of div2_couple, div2_tank and div2_buf, with lumped coils. The tool's lines read "met on the schematic" for every `signoff sim`; the cells that the runs used are the ones named here.

## What the crossings stress

The five crossings pull the design in different directions:

| name | process | vdd (V) | temp (C) | R and C | what it stresses |
|---|---|---:|---:|---|---|
| ss_hot | ss | 1.62 | 85 | high | the slowest devices and least headroom: lock edges, tail triode, swing |
| ff_cold | ff | 1.98 | -40 | low | the highest swing and supply: device stress, tank peak, power |
| ff_hot_low_supply | ff | 1.62 | 85 | low | fast devices on a low supply: leakage and headroom |
| ss_cold_low_rc | ss | 1.62 | -40 | low | the highest thresholds: the reference switch and the mirror legs |
| ff_hot_high_rc | ff | 1.98 | 85 | high | the largest RC of the bias start and the largest leakage |

They are written in corners/crossings.toml, which includes signoff/div2.toml and adds only the corners, so the locked limits stay as they are.

## Crossings

Command: `make crossings JOBS=4` (3217 s of wall time on the 8-core machine). It runs the divide, start, band, kick and sleep benches at all five crossings and the lock bench at ss_hot and ff_cold, and writes build/crossings/summary.md through benches/corners.py. Rows whose bench has samples (lock_time, kick_decay) ran their mismatch samples at each crossing too; the figures below include them.

| row (limit) | ss_hot | ff_cold | ff_hot_low_supply | ss_cold_low_rc | ff_hot_high_rc |
|---|---:|---:|---:|---:|---:|
| function, drift (max 10 deg) | 0.45 | 0.33 | 0.32 | 0.21 | 0.39 |
| lock_time (max 50 ns) | 11.33 | 9.28 | 11.33 | 10.51 | 10.51 |
| lock_time_low_start (max 50 ns) | 12.97 | 10.10 | 12.15 | 11.33 | 11.33 |
| bias_start_vg (max 10 ns) | 7.03 | 4.82 | 4.48 | 4.11 | 9.25 |
| bias_start_gates (max 10 ns) | 9.35 | 5.70 | 5.20 | 4.59 | **11.99 (missed)** |
| swing, lowest of the band (min 200 mVpp) | 681.8 | 511.0 | 503.7 | 494.9 | 707.1 |
| device_stress (max 1.98 V) | 1.632 | **1.992 (missed)** | 1.633 | 1.633 | **1.994 (missed)** |
| tank peak (V, no row) | 2.496 | 2.779 | 2.354 | 2.466 | 2.773 |
| return loss at 4.6 to 5.0 GHz (dB, no row) | 2.36 to 4.58 | 2.18 to 3.53 | 2.32 to 4.23 | 2.22 to 3.36 | 2.29 to 4.88 |
| kick_decay, 5 samples (max 10 mVpp) | 0.566 | 0.480 | 0.566 | 0.431 | 0.568 |
| pd_current (max 2 uA) | 0.0046 | 0.0009 | 0.243 | 0.0003 | 0.497 |
| power, wide mode (mW, row at tt only) | 5.10 | 6.95 | 5.27 | 4.96 | 7.19 |
| power, low-power mode (mW, row at tt only) | 2.86 | 3.88 | 2.94 | 2.76 | 3.99 |

The lock bench, with the edges that it brackets (GHz) and the step of one tank code:

| crossing | wide low (max 4.6) | wide high (min 5.0) | low-power low (max 4.78) | low-power high (min 4.98) | code step (min 1 %) |
|---|---:|---:|---:|---:|---:|
| ss_hot | 3.114 | 6.197 | 3.847 | 5.674 | 2.601 |
| ff_cold | 2.418 | 5.909 | 3.495 | 6.363 | 2.126 |

The lock bench was not run at the other three crossings. model_agreement reads "not measured" at both, because the model is not written yet (signoff/pending).

The power rows are set at the typical corner only. The mismatch samples at the crossings ran 2 to 4 % above the nominal run in both modes (low-power mode 4.13 mW at ff_hot_high_rc with mismatch against 3.99 mW without); at tt the samples straddle the nominal figure (next section). No row judges power at a crossing.

### Misses

bias_start_gates at ff_hot_high_rc: gp and gn settle 11.99 ns after en (12.06 ns in the worst mismatch sample), against 10 ns. vg itself settles in 9.25 ns there (9.61 ns with mismatch). The replica discharges vg, the coupling MIMs and the gates through its poly drop resistor, and at this crossing the poly is high, the MIMs are high and the M1 copy is hot: the RC of the start is about 1.5 times that at tt. Shortening the gates' 3.4 kohm feed resistors would recover about 1 ns of the 2 ns, and the rest lies in the drawn bias (the replica's resistors and vg's MIM). It is not mended; it stands in signoff/pending as crossing_bias_start_gates with its figure.

device_stress at ff_cold and ff_hot_high_rc: 1.992 and 1.994 V, against 1.98 V, on xbias.xswp from gate to source in power-down before en, the same device and cause as the 1.993 V at fast that signoff/pending already lists (a 1.98 V supply leaves no room for the ripple that the input couples onto nref). It stands in signoff/pending as crossing_device_stress.

Every other row holds at every crossing that ran it.

## Mismatch at tt

Command: `make mismatch JOBS=2`: the divide and band benches with 10 fixed-seed samples and the lock bench with 3 at tt. It writes build/mismatch/summary.md. The summary's mismatch figures are over the samples alone; the nominal run is given beside them.

| figure | nominal | 10 samples | sigma |
|---|---:|---:|---:|
| drift (deg) | 0.31 | 0.17 to 0.33 | 0.070 |
| lock time (ns) | 11.33 | 6.41 to 11.33 | 1.87 |
| vg settle (ns) | 5.96 | 5.61 to 6.11 | 0.13 |
| gate settle (ns) | 7.84 | 7.04 to 8.01 | 0.30 |
| power, wide mode (mW) | 6.03 | 5.55 to 6.32 | 0.23 |
| power, low-power mode (mW) | 3.35 | 3.08 to 3.51 | 0.13 |
| swing, lowest of the band (mVpp) | 602.6 | 542.1 to 678.3 | 25.5 |
| device stress (V) | 1.814 | 1.813 to 1.814 | 0.0002 |
| tank peak (V) | 2.638 | 2.627 to 2.643 | 0.005 |
| return loss (dB) | 2.18 to 4.24 | 2.12 to 4.41 | 0.78 |

The lock bench's nominal run and 3 samples (931 s of wall time for the four runs, LOCK_JOBS=4):

| edge (GHz) | limit | nominal | 3 samples | sigma |
|---|---|---:|---:|---:|
| wide mode, low | at most 4.6 | 2.851 | 2.790 to 2.817 | 0.016 |
| wide mode, high | at least 5.0 | 6.584 | 6.605 to 6.619 | 0.008 |
| low-power mode, low | at most 4.78 | 3.724 | 3.683 to 3.694 | 0.006 |
| low-power mode, high | at least 4.98 | 5.984 | 6.005 to 6.019 | 0.008 |
| code step (%) | at least 1 | 2.366 | 2.366 to 2.368 | 0.001 |

The three samples lie together and all outside the nominal edges, by 20 to 60 MHz, a spread larger than their own. Each search brackets its edge to within 10 MHz, so the step is not the search's resolution alone. Its cause was not looked into; the power figures at the crossings show a like offset between the samples and the nominal run. The lock range is not narrower in any sample.

Every row that these benches judge holds in every sample.

### Failures of the mismatch runs

The first `make mismatch JOBS=2` ran the lock bench's nominal run and its 3 samples beside the divide and band samples. The nominal lock run had not finished after the tool's 30 minutes and was voided ("not measured" for every lock row); the 16 ngspice processes of the lock runs and the other benches' samples shared 8 cores. The lock runs were then made again on their own (`signoff sim signoff/div2.toml lock --corner tt --samples 3 --out build/mismatch/lock`, LOCK_JOBS=4), which gives the table above.
