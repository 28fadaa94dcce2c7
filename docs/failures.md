# Design failures

Each failure met while building Itarix: what was seen, its cause, and its fix (or that it is open).
Figures are from the schematic, in the run named.

## tia: peaking from the bond wire and photodiode
Seen: 2 to 4 dB of peaking near 5 GHz in the standalone tia bench (schematic, tt and ff_cold).
Cause: with a resistor load the open-loop gain is fixed near (vdd - X)/Vt, about 30; the 1 nH bond
wire and the 250 fF photodiode resonate against the stage's low input resistance.
Fix: rsil + 1 pF cap_cmim branches on X lower the loop gain above ~150 MHz; a second branch is
switched in by `rate` for the 3.5 Gb/s range, where Rf is half. rsil so the damping tracks Rf.

## tia: noise of the load mirror
Seen: the hv pmos source on X carried its reference's noise, times 9.6, onto X.
Cause: the mirror copies the noise of its nmos and pmos reference with its ratio.
Fix: a 1 pF cap_cmim from the pmos gate to vdd filters it above ~50 MHz.

## tia: clamp noise from the Schottky model at default gmin
Seen: 470 to 600 nA rms input-referred from the clamp alone (standalone .noise, tt and ff_cold).
Cause: schottky_nbl1's substrate pnp has flicker noise with AF 0.53, driven by the femtoamp to
picoamp currents that ngspice's default gmin (1e-12 S across every junction) pushes through it. A
simulator artefact, not a property of the device at zero bias.
Fix: every Itarix simulation runs with `.option gmin=1e-15` ([spice] options in
signoff/itarix.toml), which leaves 75 to 97 nA from the clamp.
