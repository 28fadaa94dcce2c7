# Itarix at crossed corners

## 1. Corners

The five locked corners pair slow devices with wcs resistors and capacitors at the low supply, and
fast devices with bcs at the high supply. The eight corners below cross those pairings within the
specification's ranges (2.375 to 2.625 V, -40 to 85 C). They are defined in
`signoff/extra/corners.toml`, which includes the project's configuration, so every row is judged
there too. CI does not run them.

| corner | devices (mos, hbt) | res, cap | vdd (V) | temp (C) |
|---|---|---|---|---|
| ss_hot_hv   | ss, wcs | wcs | 2.625 | 85 |
| ss_cold_hv  | ss, wcs | wcs | 2.625 | -40 |
| ff_hot_lv   | ff, bcs | bcs | 2.375 | 85 |
| ff_cold_lv  | ff, bcs | bcs | 2.375 | -40 |
| ff_hot_rcw  | ff, bcs | wcs | 2.625 | 85 |
| ff_cold_rcw | ff, bcs | wcs | 2.625 | -40 |
| ss_hot_rcb  | ss, wcs | bcs | 2.375 | 85 |
| ss_cold_rcb | ss, wcs | bcs | 2.375 | -40 |

## 2. Benches

Each block is shown working by the shortest bench that exercises it. `make corners` runs these five
benches at the eight corners and prints the table of section 3 (`doc/crossed_corners.py`).

| block | bench | what shows it working |
|---|---|---|
| tia    | ac, headroom, stab | zt, bw, zt_1g9, bw_1g9; vce, x_room; tia_stability |
| dummy  | stab               | the dummy tia's margin inside tia_stability |
| sym    | ac, headroom       | its gain inside zt; its pair's vce |
| cml    | ac, power          | its gain inside zt; supply current |
| dcloop | ac, stab, startup  | dc_loop_corner, loop_stability, settling from a 1 us supply ramp |
| bias   | power, stab, startup | operating point, reg_stability and bg_stability, start-up |

The power row is specified at tt alone; its figure is printed here for information.

## 3. First cut

The figures are from the transistor-level schematic of the first cut (commit 885cd47, before the
headroom redesign of tia, sym and bias), run `signoff sim signoff/extra/corners.toml ac power stab
headroom startup --corner ... -j 2 --out build/signoff/corners1` on 2026-12-20. A bold figure
misses its row; 'none' is a bench that gave no figure. stab did not yet read the sym common-mode
loop then.

| row | limit | ss_hot_hv | ss_cold_hv | ff_hot_lv | ff_cold_lv | ff_hot_rcw | ff_cold_rcw | ss_hot_rcb | ss_cold_rcb |
|---|---|---|---|---|---|---|---|---|---|
| zt | >= 74 dBohm | 78.83 | 80.94 | 75.87 | 78.66 | 80.1 | none | 74.6 | none |
| bw | >= 2.5 GHz | 3.917 | 6.008 | 4.824 | 7.468 | 4.516 | none | 4.065 | none |
| power | <= 80 mW | 72.99 | 72.62 | 66.41 | 65.88 | 74.63 | 74.45 | 64.82 | 64.15 |
| zt_1g9 | >= 80 dBohm | 87.27 | 89.57 | 84.32 | 87.26 | 88.81 | none | 82.74 | none |
| bw_1g9 | >= 1.4 GHz | 1.855 | 2.903 | 2.268 | 3.537 | 2.042 | none | 2.014 | none |
| dc_loop_corner | <= 200 kHz | 34.79 | 77.3 | 35.38 | 80.47 | 39.88 | none | 30.56 | none |
| vce | <= 1.5 V | **1.741** | **1.88** | **1.699** | **1.611** | **1.71** | none | **1.731** | **1.659** |
| tia_stability | >= 45 deg | 65.94 | 59.57 | none | none | 63.79 | none | 70.76 | 63.95 |
| loop_stability | >= 45 deg | 64.85 | 69.88 | none | none | 65.34 | none | 64.25 | 66.85 |
| startup | <= 500 us | 133.2 | 93.25 | 127.1 | 83.19 | 98.76 | none | 184.4 | none |
| vce_dark_start | <= 1.5 V | **1.741** | **1.641** | **1.699** | **1.611** | **1.71** | none | **1.731** | **1.624** |
| x_room | >= 0.1 V | 0.5252 | 0.2695 | 0.4452 | 0.21 | 0.6167 | none | 0.391 | 0.1876 |
| reg_stability | >= 45 deg | **18.59** | **17.67** | none | none | **26.16** | none | **19.56** | **18.89** |
| bg_stability | >= 45 deg | 88.53 | 88.26 | none | none | 88.18 | none | 88.9 | 88.69 |

What stops working, and why:
- ff_cold_rcw: no operating point in ac, headroom and stab, and the startup record stops with
  'timestep too small' in the signal tia's follower (xtia.xq3) at 14.8 us. Only power, a short
  transient, gives a figure.
- ss_cold_rcb: no operating point in ac; startup stops with 'timestep too small' in xtia.xq1 at
  13.6 us. Headroom and stab converge there.
- ff_hot_lv and ff_cold_lv: stab has no operating point for the 1.9 Gb/s range at a 250 uA mean,
  so none of its four rows has a figure. The same case fails at the locked ss_cold and ff_cold.
- vce and vce_dark_start miss at every corner, as at the locked ones (signoff/pending).
- reg_stability misses at every corner that converged: the vcc_ef regulator has 18 to 26 deg with no
  load on vcc_ef (it has 70 deg at the two followers' 9 mA). The locked corners give the same.
- zt at ss_hot_rcb (74.6 dBohm) keeps 0.6 dB of margin, the least of any corner.

## 4. Headroom redesign

The figures below are from the transistor-level schematic of the headroom redesign as finished on
2026-12-20 (bias.sp, sym.sp and tia.sp as of 05:40 UTC, commit 59262ff, with the first cut's
dcloop.sp, which main holds again after a later change to it was reverted), on a copy of the project taken at 05:46: `signoff sim signoff/extra/corners.toml ac power stab headroom startup --corner ... -j 2`
(the commands of `make corners`). The stab bench now also reads the sym collectors' common-mode
loop (symcm_stability).

| row | limit | ss_hot_hv | ss_cold_hv | ff_hot_lv | ff_cold_lv | ff_hot_rcw | ff_cold_rcw | ss_hot_rcb | ss_cold_rcb |
|---|---|---|---|---|---|---|---|---|---|
| zt | >= 74 dBohm | 78.73 | 80.8 | 75.8 | 78.53 | 80.06 | 82.8 | 74.47 | 76.56 |
| bw | >= 2.5 GHz | 4.232 | 6.189 | 5.159 | 7.57 | 4.891 | 7.422 | 4.355 | 6.139 |
| power | <= 80 mW | 78.01 | 77.86 | 71.46 | 71.19 | 79.51 | 79.61 | 70.02 | 69.37 |
| zt_1g9 | >= 80 dBohm | 87.33 | 89.62 | 84.34 | 87.3 | 88.83 | 91.79 | 82.8 | 85.07 |
| bw_1g9 | >= 1.4 GHz | 2.075 | 3.178 | 2.523 | 3.839 | 2.303 | 3.602 | 2.218 | 3.286 |
| dc_loop_corner | <= 200 kHz | 34.65 | 77.49 | 35.06 | 80.62 | 39.08 | 95.63 | 30.55 | 65.77 |
| vce | <= 1.5 V | 1.46 | **1.53** | 1.325 | 1.405 | 1.468 | **1.54** | 1.359 | 1.404 |
| tia_stability | >= 45 deg | 66.52 | 56.61 | 63.82 | 59.57 | 61.83 | 58.23 | 72.31 | 60.52 |
| loop_stability | >= 45 deg | 64.85 | 69.93 | 64.34 | 68.06 | 65.33 | 69.79 | 64.25 | 66.86 |
| startup | <= 500 us | 134.6 | 94.35 | 128.8 | none | 99.31 | none | 189.1 | 113.9 |
| vce_dark_start | <= 1.5 V | 1.46 | **1.53** | 1.325 | 1.405 | 1.468 | **1.54** | 1.359 | 1.404 |
| x_room | >= 0.1 V | 0.3477 | 0.209 | 0.2244 | **0.03776** | 0.3248 | 0.2281 | 0.124 | **0.06057** |
| reg_stability | >= 45 deg | 56.91 | 55.17 | 55.89 | 53.33 | 54.3 | 51.85 | 58.48 | 56.63 |
| bg_stability | >= 45 deg | 88.51 | 88.24 | 88.57 | 88.31 | 88.17 | 87.83 | 88.88 | 88.68 |
| symcm_stability | >= 45 deg | 60.86 | 76.74 | 58.38 | 69.96 | 57.56 | 55.99 | 74.25 | none |

Against the first cut, every bench has an operating point at every crossed corner, and the stab
rows hold everywhere they have a figure. The power row (specified at tt) reaches 79.6 mW at the ff
corners at 2.625 V with wcs resistors. What still stops working or misses, and why:
- startup at ff_cold_lv and ff_cold_rcw (ff devices, -40 C): the 1 us ramp's record stops with
  'timestep too small' at 12.1 us in the sym pair (xsym.xqsa), and at 14.7 us in the tia's input
  transistor (xtia.xq1a), so the start-up is not shown there.
- symcm_stability at ss_cold_rcb: the loop is railed in all four cases (|T| at most -45 dB), as at
  the locked ss_cold, so it has no margin to read.
- vce and vce_dark_start miss at the two cold corners at 2.625 V (1.53 and 1.54 V), and x_room at
  the two cold corners at 2.375 V (0.038 and 0.061 V against 0.1 V).
- zt at ss_hot_rcb (74.47 dBohm) keeps less than 0.5 dB of margin.

## 5. Extracted core

The figures below are from the extracted core of commit 5e6b064 (every row of signoff/itarix.toml
on it, with the schematics of cml, dcloop and bias), run by `make corners` on 2026-12-20, whose
table doc/crossed_corners.py printed.

| row | limit | ss_hot_hv | ss_cold_hv | ff_hot_lv | ff_cold_lv | ff_hot_rcw | ff_cold_rcw | ss_hot_rcb | ss_cold_rcb |
|---|---|---|---|---|---|---|---|---|---|
| zt | >= 74 dBohm | 79.4 | 81.42 | 76.4 | 79.11 | 80.77 | 83.48 | 75.04 | 77.08 |
| bw | >= 2.5 GHz | 3.034 | 4.573 | 3.821 | 5.822 | 3.273 | 5.119 | 3.433 | 4.979 |
| power | <= 80 mW | 78.13 | 78 | 71.59 | 71.32 | 79.66 | 79.78 | 70.12 | 69.47 |
| zt_1g9 | >= 80 dBohm | 87.95 | 90.21 | 84.91 | 87.87 | 89.5 | 92.43 | 83.32 | 85.58 |
| bw_1g9 | >= 1.4 GHz | 1.755 | 2.631 | 2.139 | 3.168 | 1.94 | 2.927 | 1.9 | 2.783 |
| dc_loop_corner | <= 200 kHz | 36.46 | 81.7 | 36.7 | 84.77 | 41.28 | 101.9 | 31.84 | 68.67 |
| vce | <= 1.5 V | 1.465 | **1.532** | 1.329 | 1.405 | 1.471 | **1.547** | 1.377 | 1.403 |
| tia_stability | >= 45 deg | 59.67 | 58.33 | 62.92 | 66.2 | 53.47 | 57.73 | 72.88 | 68.68 |
| loop_stability | >= 45 deg | 64.79 | 69.67 | 64.29 | 67.84 | 65.36 | 69.71 | 64.1 | 66.98 |
| startup | <= 500 us | 128.3 | 90.89 | 111.3 | none | 94.53 | 69.1 | 174.8 | 109.5 |
| vce_dark_start | <= 1.5 V | 1.465 | **1.532** | 1.329 | 1.405 | 1.471 | **1.547** | 1.377 | 1.403 |
| x_room | >= 0.1 V | 0.334 | 0.2066 | 0.2117 | **0.03337** | 0.3184 | 0.2257 | 0.1125 | **0.06112** |
| reg_stability | >= 45 deg | 56.91 | 55.17 | 55.89 | 53.33 | 54.3 | 51.85 | 58.48 | 56.63 |
| bg_stability | >= 45 deg | 88.51 | 88.24 | 88.57 | 88.31 | 88.17 | 87.83 | 88.88 | 88.68 |
| symcm_stability | >= 45 deg | 70.95 | 83.82 | 64.88 | 75.79 | 69.71 | 72.37 | 77.05 | none |

Every block works at every crossed corner but one case, and the small-signal, loop and power rows
hold everywhere. The power row (specified at tt) reaches 79.8 mW at ff_cold_rcw. The list below is
what stops working or misses; none of it is mended, and none is a row of signoff/itarix.toml,
whose corners are the locked ones.
- startup at ff_cold_lv: the 1 us ramp's record stops with 'timestep too small' 12.2 us in, at the
  tia's X floor (xtia_xqfl), so the start-up is not shown there. The X floor is also where the
  locked corners' operating points stalled (doc/failures.md, Whole chip).
- vce and vce_dark_start at the two cold corners at 2.625 V: 1.532 V (ss_cold_hv) and 1.547 V
  (ff_cold_rcw), against 1.497 V at the locked ff_cold.
- x_room at the two cold corners at 2.375 V: 0.033 V (ff_cold_lv) and 0.061 V (ss_cold_rcb), the
  same dark-side headroom that misses at the locked ss_cold (pending).
- symcm_stability at ss_cold_rcb: the sym common-mode loop is railed in every case, as at the
  locked ss_cold, so it has no margin to read.

