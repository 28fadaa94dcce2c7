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

## 3. Results

The figures below are from `make corners` on the tree of commit fcf80cc (the dark-side catcher and
the sym loop of R18), run as `signoff sim` with four jobs in place of the Makefile's two, which
changes no figure. The core (tia, dummy and sym) is simulated as extracted from its layout, and
the cml, dcloop and bias as schematics. Every row is met at all eight corners, and every bench gave
a figure at every corner. The table is printed by `doc/crossed_corners.py` from the run's logs.

| row | limit | ss_hot_hv | ss_cold_hv | ff_hot_lv | ff_cold_lv | ff_hot_rcw | ff_cold_rcw | ss_hot_rcb | ss_cold_rcb |
|---|---|---|---|---|---|---|---|---|---|
| zt | >= 74 dBohm | 79.36 | 81.47 | 76.31 | 79.12 | 80.73 | 83.52 | 74.97 | 77.09 |
| bw | >= 2.5 GHz | 2.834 | 4.215 | 3.551 | 5.268 | 3.121 | 4.77 | 3.14 | 4.508 |
| power | <= 80 mW | 77.49 | 77.26 | 71.13 | 70.78 | 78.95 | 78.99 | 69.7 | 69.14 |
| zt_1g9 | >= 80 dBohm | 87.79 | 90.17 | 84.82 | 87.83 | 89.36 | 92.38 | 83.23 | 85.57 |
| bw_1g9 | >= 1.4 GHz | 1.611 | 2.415 | 1.987 | 2.947 | 1.8 | 2.721 | 1.742 | 2.561 |
| dc_loop_corner | <= 200 kHz | 36.51 | 81.74 | 36.55 | 84.56 | 41.02 | 101.5 | 31.92 | 68.72 |
| vce | <= 1.5 V | 1.469 | 1.422 | 1.438 | 1.393 | 1.462 | 1.471 | 1.465 | 1.421 |
| tia_stability | >= 45 deg | 72.83 | 67.32 | 71.63 | 67.48 | 66.21 | 68.17 | 69.92 | 65.82 |
| loop_stability | >= 45 deg | 64.82 | 69.71 | 64.3 | 67.86 | 65.35 | 69.71 | 64.18 | 66.95 |
| startup | <= 500 us | 130.8 | 90.95 | 120.2 | 80.79 | 95.08 | 68.86 | 182.3 | 109.9 |
| vce_dark_start | <= 1.5 V | 1.469 | 1.422 | 1.438 | 1.393 | 1.462 | 1.471 | 1.465 | 1.421 |
| x_room | >= 0.1 V | 0.5821 | 0.3948 | 0.4244 | 0.2384 | 0.6274 | 0.462 | 0.3552 | 0.2248 |
| reg_stability | >= 45 deg | 56.91 | 55.17 | 55.89 | 53.33 | 54.3 | 51.85 | 58.48 | 56.63 |
| bg_stability | >= 45 deg | 88.5 | 88.23 | 88.56 | 88.3 | 88.16 | 87.81 | 88.88 | 88.68 |
| symcm_stability | >= 45 deg | 74.77 | 81.08 | 69.55 | 71.71 | 76.53 | 82.74 | 83.04 | 86.8 |

The thinnest margins are zt at ss_hot_rcb (74.97 dBohm against at least 74) and vce at
ff_cold_rcw (1.471 V against at most 1.5 V). At ss_cold_hv and ff_cold_rcw, where the earlier
design read 1.532 and 1.547 V, the largest VCE is now 1.422 and 1.471 V. The headroom bench names the sym pair as the worst
device at seven corners and the cml's off side at the eighth. The sym loop regulates at
ss_cold_rcb, where it railed before, and the start-up record runs through at ff_cold_lv, where
ngspice stopped before. The power row is specified at tt alone; its figures are for information.
The run took 26.8 minutes of wall time and 98 core-minutes.
