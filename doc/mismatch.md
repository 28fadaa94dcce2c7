# Itarix offset under mismatch at the process corners

## 1. Scope

The dark output offset with the DC loop closed is set by the integrator's input pair and its sense
network, since the loop removes the offset of every stage inside it. The offset row is judged in CI
over 30 fixed mismatch seeds at the typical corner. `make mismatch` runs the same offset bench over
the same 30 seeds at ss_hot and ff_cold, the corners where the integrator's devices and the trim
range are furthest from typical. It is not part of CI.

    make mismatch    # signoff sim signoff/itarix.toml offset --corner ss_hot,ff_cold --samples 30 -j 2

Each table gives the mean and three sigma (sample standard deviation) of the 30 offsets at each
corner, the row's two bounds mean - 3 sigma and mean + 3 sigma, and the largest share of the
trim's range in use at the end of any sample (`trim_used`, R1). The limit is +-1.5 mV on both
bounds. Every figure is from the transistor-level schematic.

## 2. First cut

The figures below are from the first cut (commit 885cd47, before the headroom redesign of tia, sym
and bias): `signoff sim signoff/itarix.toml offset --corner ss_hot,ff_cold --samples 30 -j 2 --out
build/signoff/mismatch` on 2026-12-20, and the same bench at tt (the trim share was not read
there).

| corner | samples | mean (mV) | 3 sigma (mV) | mean - 3 sigma (mV) | mean + 3 sigma (mV) | largest trim_used | state |
|---|---|---|---|---|---|---|---|
| tt      | 30 | -0.055 | 0.862 | -0.917 | +0.807 | | met |
| ss_hot  | 30 | -0.072 | 0.859 | -0.930 | +0.787 | 0.587 | met |
| ff_cold | 30 | -0.042 | 0.865 | -0.908 | +0.823 | 0.752 | met |

Every sample converged and gave a figure. The spread barely moves with the corner (sigma 0.286 to
0.288 mV at the two corners). The trim is never at its end, and at ff_cold one seed uses three
quarters of its range.

## 3. Headroom redesign, in progress

The figures below are from the headroom redesign as it stood at 04:54 UTC on 2026-12-20 (tia.sp of
04:50, sym.sp and bias.sp of 04:06, not yet final), on a copy of the project taken then: `signoff
sim signoff/itarix.toml offset --corner tt,ss_hot,ff_cold --samples 30 -j 2`.

| corner | samples | mean (mV) | 3 sigma (mV) | mean - 3 sigma (mV) | mean + 3 sigma (mV) | largest trim_used | state |
|---|---|---|---|---|---|---|---|
| tt      | 30 | +0.001 | 0.693 | -0.693 | +0.694 | 0.539 | met |
| ss_hot  | 30 | -0.016 | 0.696 | -0.711 | +0.680 | 0.461 | met |
| ff_cold | 30 | +0.013 | 0.690 | -0.677 | +0.703 | 0.690 | met |

Every sample converged and gave a figure. Sigma is 0.230 to 0.232 mV at all three corners, a fifth
below the first cut's.

## 4. Headroom redesign, finished

The figures below are from `make mismatch` on main at commit 172fade (the finished headroom
redesign with the first cut's dcloop.sp), schematic, 2026-12-20. The offset row at tt over the same
30 seeds is in the README, from the CI run.

| corner | samples | mean - 3 sigma (mV) | mean + 3 sigma (mV) | vos range over the seeds (mV) | largest trim_used | state |
|---|---|---|---|---|---|---|
| ss_hot  | 30 | -0.711 | +0.680 | -0.500 to +0.506 | 0.461 | met |
| ff_cold | 30 | -0.677 | +0.703 | -0.468 to +0.534 | 0.689 | met |

Every sample converged and gave a figure. The figures equal those of section 3 to the third
decimal, because the changes after 04:54 did not touch the integrator or its sense network.
