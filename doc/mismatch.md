# Itarix offset under mismatch at the process corners

## 1. Scope

The dark output offset with the DC loop closed is set by the integrator's input pair and its sense
network, since the loop removes the offset of every stage inside it. The offset row is judged in CI
over 30 fixed mismatch seeds at the typical corner. `make mismatch` runs the same offset bench over
the same 30 seeds at ss_hot and ff_cold, the corners where the integrator's devices and the trim
range are furthest from typical. It is not part of CI.

    make mismatch    # signoff sim signoff/itarix.toml offset --corner ss_hot,ff_cold --samples 30 -j 2

Each table gives the mean and three sigma of the 30 offsets at each corner, the row's two bounds
mean - 3 sigma and mean + 3 sigma, and the largest share of the trim's range in use at the end of
any sample (`trim_used`, R1). The limit is +-1.5 mV on both bounds.

## 2. Results

The figures below are from `make mismatch` on 2026-12-20, on the tree of commit 21f121c (the
dark-side catcher and the sym loop of R18). The core (tia, dummy and sym) is simulated as extracted
from its layout, and the cml, dcloop and bias as schematics, which signoff's table calls
"schematic".

| corner | samples | mean (mV) | 3 sigma (mV) | mean - 3 sigma (mV) | mean + 3 sigma (mV) | largest trim_used | state |
|---|---|---|---|---|---|---|---|
| ss_hot  | 30 | +0.016 | 0.708 | -0.693 | +0.724 | 0.447 | met |
| ff_cold | 30 | +0.042 | 0.718 | -0.676 | +0.760 | 0.662 | met |

Every sample converged and gave a figure. Single offsets span -0.401 to +0.446 mV at ss_hot and
-0.385 to +0.482 mV at ff_cold. The trim is never at its end; at ff_cold one seed uses two thirds of
its range. The typical corner's 30 seeds are part of every CI run (README, row offset).
