# Itarix core layout

The core (the signal tia, the dummy tia with its low pass, and the symmetry stage) is drawn by one
KLayout script, `layout/core.py`, from the kit's PCells (library SG13_dev) at hand-written
coordinates, and wired by straight segments. `make layout` writes build/core.gds, the extracted
netlist build/core_extracted.spice (`layout/extract.py`) and the picture below, and
`signoff run signoff/core.toml` checks the drawing.

![core layout](core_layout.png)

## 1. Floorplan

A horizontal wiring channel runs through the middle of the core. Every net has one Metal4 track in
it, and every device terminal reaches its net's track by one vertical stub. Devices above the
channel (row T) rise to Metal3 and drop their stubs on Metal3; devices below it (row B) rise to
Metal5, so the stubs of the two rows never meet. A net's track lies at the edge of the channel
nearest the row that holds most of its pins: X and out next to row B, in and the Q1 collectors
next to row T. The MIM capacitors sit in a row beyond each device row, and both of their plates
reach the channel on TopMetal1. One substrate tap ring surrounds the core.

The regions are placed as follows.

| region | row | contents |
|---|---|---|
| input pair | T, middle | Q1 of both stages, Nx 5 halves in A B B A, a grounded Nx 5 end dummy each side |
| clamps | T, above Q1 | schottky_nbl1 D1 and D2 of both stages, A B then A B; the dummy's 250 fF input capacitor above them |
| feedback | T, left | Rf1 and Rf2 of both stages, each cut into four rsil bars, A B A B on alternate rows; the range switches above them |
| symmetry stage | T, right | the dummy's low pass resistor, followers, lift sources, the pair as a cross-quad with its four degeneration halves, loads, shunt, thermal RC, common-mode loop |
| cascodes, followers | B, middle | Q3 Q2 of the signal stage, mirrored by Q2 Q3 of the dummy |
| each stage | B, outward | X floor, RL, the X load mirror, the damping chains (X at their inner end), pull-down, bias, the cascode-base buffer and Rs |
| sym tail | B, right | the tail mirror and its bias |
| capacitors | beyond T and B | the 1 pF tia capacitors, the 3 pF low pass, the sym's 8 pF, 7 pF, 4 pF and 1 pF capacitors |

## 2. Matching

The signal and dummy input transistors form one common-centroid group along the row (A B B A, with
end dummies), and their feedback resistors are interleaved bar by bar, so a gradient along either
axis moves both stages alike. The sym pair is a cross-quad: the Qs halves sit at lower left and
upper right, the Qd halves across. Each resistor block is folded so that its bars' joints sit at
one end, and in, out and sw of both stages leave the feedback block at the end next to Q1.

The in and in_d tracks have the static rate_b track between them, each has its stage's Q1
collector track on its other side, and both pairs of tracks span the same length. The cascodes and
followers are mirrored about the middle of row B rather than interleaved, since each is one device
in the schematic. Multi-finger MOS join their sources and drains on Metal2 straps and leave by a
stub at every fourth finger, which keeps a device's source and drain stubs from running side by
side across the channel.

## 3. Verification

DRC uses the kit's KLayout deck and LVS the kit's KLayout LVS deck (`run_lvs.py`, deep mode), since
Magic cannot extract schottky_nbl1. The simulated netlist is the project's own: the devices come
from the same KLayout deck, and the wiring capacitance from Magic's extraction of the flattened
layout, mapped onto those devices' nets by the labels that both tools read. Magic's capacitance on
unlabelled nodes (the bodies of the resistor bars and the emitters it leaves open) is not carried
over, since the kit's device models hold it. Devices keep their schematic names (Xtia_xq2,
Xsym_xqsa), and inner nets the schematic's path joined by `_` (xtia_x).

The results below come from `make layout` and `signoff run signoff/core.toml` in the run of
`.ci/run` on a clean clone of main at commit 172fade (2026-12-20). The layout is compared with
build/core_lvs.sp, the schematic of core, tia, dummy and sym less its wire estimates, which stand
in for wiring only in the schematic's simulations (LVS refuses ideal elements). Capacitances are
the extracted netlist's, summed by net.

| item | result | run |
|---|---|---|
| DRC, kit KLayout deck | 0 errors (density rules not run, no antenna check) | signoff run, drc |
| LVS, kit KLayout deck | 101 devices and 13 ports match | signoff run, lvs |
| wiring capacitance | 2161 fF (Magic finds 2469 fF, the rest on device bodies) | signoff run, pex |
| core area | 597.7 x 315.1 um, 0.189 mm2, tap ring included | signoff run |
| in, in_d | 28.3 fF and 34.8 fF | layout/extract.py |
| X, signal and dummy | 21.1 fF and 26.0 fF | layout/extract.py |
| out (vs), signal | 185 fF | layout/extract.py |
| core_zt at tt, ss_hot, ff_cold | 70.3, 71.9 and 68.5 dBohm (at least 65) | signoff run, spec |
| planted fault layout_rf_swap | caught by lvs | signoff run, faults |

The in and in_d tracks are each 100.3 um long. Of in_d's 34.8 fF, 7.9 fF belongs to the plate and
lead of the dummy's 250 fF cap_cmim: extracted with that capacitor left out of the drawing, in and
in_d carry 28.1 fF and 26.9 fF. About 60 fF of vs is the Metal5 bottom plate of the 8 pF lift bypass.

On the extracted core, the chip's benches at tt give the figures below (`signoff sim
build/handoff/itarix.core.toml BENCH --corner tt`, a configuration that lists the core with its
layout in place of tia and sym), beside the same circuit's schematic without wire estimates. The ac
figures are from the values of 05:00 (the clamp and Rs values changed after); with the final values
the ac bench's two operating points at 500 uA mean, and the headroom bench's, do not converge on the
extracted core, while the schematic's do.

| row | extracted core | schematic |
|---|---|---|
| zt | 78.63 dBohm | 78.49 dBohm |
| bw | 5.00 GHz | 5.58 GHz |
| zt_1g9 | 87.32 dBohm | 87.20 dBohm |
| bw_1g9 | 2.06 GHz | 2.74 GHz |
| eye | 156.6 mV, no bit errors | |
| noise | 468 nA (tia 445, dummy 117, rest 86) | 372 nA (357, 67, 78) |

The same extracted devices with no wiring capacitance give 393 nA, so about 75 nA of the noise comes
with the wiring, most of it in the two tias' own shares; taking single nets' wiring out moves it
both ways, so it follows the loop's response above the band (Design failures, section Core layout).

## 4. Limits of this drawing

The cascodes and followers are mirrored, not interleaved. The core is long and thin (one channel
for all nets), and its area is not optimised. Wire resistance is not extracted
(`parasitics = "c"`), and neither antenna rules nor metal current density are checked; the 4.5 mA
pull-downs and the sym tail leave through Metal2 straps 0.4 um wide. The clamp PCells hold
capacitance between their anode metal and their cathode well (1.7 fF for a bare Nx 4 cell in
Magic), which lies across Rf. Device sizes (resistor w and l, capacitor sides, clamp unit counts,
MOS w, l and m) are read from spice/; the finger counts, npn13G2 Nx and every placement are written
in `layout/core.py`, so a device that grows may need a new place there, and a changed Nx must be
changed there too.
