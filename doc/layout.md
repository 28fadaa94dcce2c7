# Itarix layout

The preamp is drawn as four blocks, each by a short KLayout script from the kit's PCells (library
SG13_dev) at hand-written coordinates, wired by straight segments to a channel of Metal4 tracks:
`layout/core.py` (the signal tia, the dummy tia with its low pass, and the symmetry stage),
`layout/cml.py`, `layout/dcloop.py` and `layout/bias.py`. The helpers they share (PCell placement,
stubs, tracks, the substrate ring and the picture) are in `layout/draw.py`. `make layout` writes
each block's GDS, its extracted netlist (`layout/extract.py`) and its picture, and the floorplan
below; `signoff run signoff/NAME.toml` checks each block with DRC, LVS, extraction and one row on
the block alone. Every row of signoff/itarix.toml simulates the four extracted blocks, joined by the
top's wire estimates in spice/itarix.sp.

Every MOS has its own body tap at its left end. Where its fingers span more than 15 um, a pmos gets
a second well tie at its right end, and an nmos a row of substrate ties along its far side, 1.5 um
off the fingers and joined to the tap on Metal1 (`mos()` in `layout/draw.py`), so that every part of
N+Activ outside NWell lies within 20 um of a substrate tie, the kit's latch-up rule LU.b. The kit's
DRC deck keeps an N+Activ shape whole when any point of it lies within a tie's 20 um, so it would
pass a long device whose far end is out of reach; `layout/latchup.py` (`make latchup`, which `make
test` runs before the sign-off) checks each part instead. In the clean-clone run of 03ee3e0 the
farthest part of N+Activ lies 12.0 um from a substrate tie in the core, 6.5 um in the cml, 14.0 um
in the dcloop and 10.0 um in the bias (to the check's 0.5 um step).

The floorplan shows the four blocks placed as they would be assembled, with the pads
(`layout/floorplan.py`). The input pad sits beside the core's input end, and the cml beside the
output pads. The blocks take 0.505 mm2 in all.

![floorplan](floorplan.png)

## 1. Core

![core layout](core_layout.png)

### 1.1 Floorplan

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
| clamps | T, above Q1 | schottky_nbl1 D1 (eight units) and D2 (one unit) of both stages, A B then A B, the dummy's D2 with both ends on its output; the dummy's 250 fF input capacitor above them |
| catchers | T, above the clamps and beyond the end dummies | each stage's catcher npn between the D1 and Q1 stubs, its base resistor and X-to-base finger capacitor above it, and its sink npn with the emitter resistor beyond the input pair's end dummy |
| feedback | T, left | Rf1 and Rf2 of both stages, each cut into four rsil bars, A B A B on alternate rows; the range switches above them, and right of the switches the in-to-sw finger capacitors |
| symmetry stage | T, right | the dummy's low pass resistor, followers, lift sources, the pair as a cross-quad with its four degeneration halves, loads, shunt, thermal RC, the common-mode loop's amplifier a finger a unit, its sense resistors and npn mirror |
| cascodes, followers | B, middle | Q3 Q2 of the signal stage, mirrored by Q2 Q3 of the dummy |
| each stage | B, outward | X floor, RL, the X load mirror, the damping chains of seven and three rsil bars (X at their inner end), pull-down, bias, the cascode-base buffer and Rs |
| sym tail | B, right | the tail mirror and its bias, then the common-mode loop's target limit (replica, sink, limiting pmos and their resistors) |
| capacitors | beyond T and B | the 1 pF tia capacitors, the 3 pF low pass, the sym's 8 pF, 7 pF, 4 pF and 1 pF capacitors |

### 1.2 Matching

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

Each stage has a metal finger capacitor from in to sw (Metal1 to Metal3, 5 x 3.6 um, horizontal
fingers at 0.42 um pitch, each layer opposite the one below), which damps the tia loop's peak in
the 3.5 Gb/s range. It is not a kit device, so LVS does not see it; Magic's extraction gives
15.1 fF between the two nets, and the schematic carries the same value as `Cm_sw`. The two
capacitors sit side by side and their stubs drop between the feedback bars' end stubs. A second
pair of finger capacitors, 15.4 x 8 um, joins each stage's X to its catcher's base (142 fF,
`Cm_cc`); its buses sit over the base resistor's ends, so they share its stubs. The catcher's
collector stub runs between its base and emitter stubs, which keeps the base-to-in coupling small.
The base network's stub from row T to X's track adds about 16 fF to X.

### 1.3 Verification

DRC uses the kit's KLayout deck and LVS the kit's KLayout LVS deck (`run_lvs.py`, deep mode), since
Magic cannot extract schottky_nbl1. The simulated netlist is the project's own: the devices come
from the same KLayout deck, and the wiring capacitance from Magic's extraction of the flattened
layout, mapped onto those devices' nets by the labels that both tools read. Magic's capacitance on
unlabelled nodes (the bodies of the resistor bars and the emitters it leaves open) is not carried
over, since the kit's device models hold it. Devices keep their schematic names (Xtia_xq2,
Xsym_xqsa), and inner nets the schematic's path joined by `_` (xtia_x). The fingers of one MOS are
written as one device with m, since ngspice found no operating point at a 500 uA mean with 45
pull-down fingers apart (doc/failures.md, Extracted core).

The results below come from `make layout` and `signoff run signoff/core.toml` on 2026-12-24 in the
clean-clone run of `.ci/run` on commit 03ee3e0. The
layout is compared with build/core_lvs.sp, the schematic of core, tia, dummy and sym less its
finger capacitors (`Cm_*`), which are wiring to the extraction and ideal capacitors in the
schematic (LVS refuses ideal elements). The core's schematic carries no wire estimates.
Capacitances are the extracted netlist's, summed by net.

| item | result | run |
|---|---|---|
| DRC, kit KLayout deck | 0 errors (density rules not run, no antenna check) | signoff run, drc |
| LU.b on each part of N+Activ outside NWell | farthest 12.0 um from a substrate tie (at most 20) | make latchup |
| LVS, kit KLayout deck | 118 devices and 13 ports match | signoff run, lvs |
| wiring capacitance | 2974 fF (Magic finds 3366 fF, the rest on device bodies) | signoff run, pex |
| core area | 680.5 x 326.3 um, 0.222 mm2, tap ring included | signoff run |
| in, in_d | 50.9 fF and 59.5 fF, of which 15.1 and 14.9 fF are the finger capacitors to sw | layout/extract.py |
| X, signal and dummy | 181.0 fF and 186.1 fF, of which 142 fF each is the finger capacitor to the catcher's base | layout/extract.py |
| out (vs), signal | 194 fF | layout/extract.py |
| core_zt at tt, ss_hot, ff_cold | 68.5 to 72.0 dBohm (at least 65) | signoff run, spec |
| planted fault layout_rf_swap | caught by lvs | signoff run, faults |

The in and in_d tracks are each 94.3 um long. About 60 fF of vs is the Metal5 bottom plate of the
8 pF lift bypass.

## 2. Output buffer

The cml is drawn by `layout/cml.py` in the same manner, about a channel of ten Metal4 tracks.
`make layout` writes build/cml.gds, build/cml_extracted.spice and the picture below, and
`signoff run signoff/cml.toml` checks the drawing with one row on the buffer alone.

![cml layout](cml_layout.png)

Each side's two Nx 10 halves form a cross-quad about the channel: the inp-side halves (XQa1,
XQa2) sit at upper left and lower right, the inn-side halves (XQb1, XQb2) across, so both sides
share one centroid on the channel's centre line. The emitter resistors and back-terminations sit
beside the upper halves, mirrored about the pair (Rla Rea, pair, Reb Rlb). They are single bars a
side in the schematic, so they are not split. The tail lies in one row right of the lower halves:
an end dummy, 50 units, the reference unit XMr, 50 units and an end dummy, all of one orientation,
so the reference sees the array's mean gradient. The inputs run between the quiet ibn and t
tracks, away from the outputs.

Tracks and stubs are sized from the kit's tech LEF averages (2 mA/um on Metal2 to Metal5, 0.4 mA
a via), which the DRC deck does not check. vdd, gnd and t are 5 um wide, and outp, outn, ea and eb
2.5 um. Each npn half leaves by eight collector and eight emitter stubs (0.31 mA each), and every
tail strip has its own stub (0.2 mA). The resistor ends carry 5 mA on six (rsil) or seven and
eight (rppd) single-via stubs, 0.63 to 0.83 mA a stub, which is above the LEF average.

The kit's KLayout deck extracts the tail as 100 separate fingers (its device combining is off by
default), and `layout/extract.py` writes them as XMt with m=100. signoff's LVS merges parallel
devices, so XMt's m=100 in spice/cml.sp matches as written. The end dummies have every terminal
on gnd and are dropped by the comparison.

The results below come from `make layout`, `signoff run signoff/cml.toml` and the ac bench of
`signoff run signoff/itarix.toml`, on 2026-12-24 in the clean-clone run of `.ci/run` on commit
03ee3e0. The wire estimates to the pads (Cw_op, Cw_on, 15 fF each) are in spice/itarix.sp.

| item | result | run |
|---|---|---|
| DRC, kit KLayout deck | 0 errors (density rules not run, no antenna check) | signoff run, drc |
| LU.b on each part of N+Activ outside NWell | farthest 6.5 um from a substrate tie (at most 20) | make latchup |
| LVS | 10 devices and 7 ports match | signoff run, lvs |
| wiring capacitance | 608 fF (Magic finds 615 fF) | signoff run, pex |
| cml area | 244.1 x 61.8 um, tap ring included; 15194 um2 by signoff | signoff run, goals |
| outp, outn | 105 fF and 107 fF, of which 46 and 39 fF to the own side's emitter | layout/extract.py |
| inp, inn | 17 fF and 18 fF | layout/extract.py |
| cml_bw at tt, ss_hot, ff_cold | 38.4, 35.5 and 41.6 GHz (at least 8), midband gain 2.78, 2.39 and 3.44 | signoff run, spec |
| zt and bw of the preamp at tt, every block extracted | 79.10 dBohm and 3.74 GHz | signoff run, ac |

The cml_gain bench drives the buffer from an ideal source at vdd - 0.472 V, the common mode of
sp and sn in the extracted core's own bench at tt (2.028 V), with 100 uA into ibn and 50 ohm from
each output to vdd.

## 3. DC-control loop

The DC-control loop is drawn by `layout/dcloop.py` on the same helpers and the same scheme: one
Metal4 channel with a track a net, nmos devices in row T above it, pmos devices in row B below it,
and the MIM plates beyond row T. The block measures 858.2 x 154.9 um (0.133 mm2) with its tap ring.

![dcloop layout](dcloop_layout.png)

The regions are placed as follows.

| region | row | contents |
|---|---|---|
| input pair | T, middle | XM1a and XM1b, 20 w10/l10 units a side in two rows, A B B A over B A A B, a grounded dummy at each row's ends |
| mirror load | B, middle | XP1a and XP1b under the pair in the same pattern, dummies tied to vdd |
| integrating capacitor | beyond T, beside the pair | six 66.4 um plates, three each side, over the small devices and never over the pair |
| left | T | the sense resistors Rsp and Rsn as two equal bars one stub pitch apart, the w4/l2 bias array on ibn with the diode in two halves about the middle |
| left | B | the trim cascode, the trim pair XPta and XPtb as 2-finger units in A B B A with dummies, the w10/l2 mirror on p0 with the diode in the middle of the trim tail's units |
| right | T | the second nmos mirror (Ntb in the middle of Npd), the slew-boost devices, the OTA tail array (Nt in the middle of Nx), the lv devices, the sink last |
| right | B | the gain stage P2, the trim reference, the V-to-I, the small pmos, the three rppd bars nested so that every stub passes clear |
| sense capacitors | beyond T, right | Csp and Csn side by side |

Both pair arrays have a common centroid in both axes, and the far row of each is shifted by half a
unit, so its stubs pass between the near row's terminals over the gates. The sink XNs sits at the
right end of row T, and isig is the top track with a free pitch under it, so its track is one stub
wide and the top's wire to `in` leaves the block to the right. The lv sink and its diode have
their sources tied to their body taps on Metal1, since a 0.13 um channel leaves no room for two
stubs.

The following figures come from `make layout` and `signoff run signoff/dcloop.toml` on 2026-12-24
in the clean-clone run of `.ci/run` on commit 03ee3e0.

| item | result |
|---|---|
| DRC, kit KLayout deck | 0 errors (density rules not run, no antenna check) |
| LU.b on each part of N+Activ outside NWell, make latchup | farthest 14.0 um from a substrate tie (at most 20) |
| LVS | 51 devices and 7 ports match |
| wiring capacitance | 3271 fF (Magic finds 3300 fF) |
| isig | 1.95 fF (1.25 fF to gnd, 0.70 fF to dsk), within the 10 fF on `in` |
| idum | 11.0 fF, of which 4.7 fF to gnd and 1.7 fF to vcg |
| spf, snf | 497 fF and 447 fF, beside the 1.35 pF sense capacitors |
| da, x | 740 fF and 403 fF |
| dcloop_sink at tt, ss_hot, ff_cold | 870.0, 704.5 and 1048.7 uA (at least 600) |

The spf and snf tracks span the whole block, since the slew-boost pair sits right of the input pair,
so their 50 fF difference moves the two sense corners apart by under 3 % (against the sense
capacitor and wiring alone; the pair's gates add to both).

## 4. Bias block

The bias block is drawn by `layout/bias.py` in the same manner as the core, about its own Metal4
channel, and `signoff run signoff/bias.toml` checks it. The picture below is written by
`make layout`.

![bias layout](bias_layout.png)

Row T holds the pmos devices. The pass device XPps (80 fingers of 10/0.4 um) sits at the left end,
where vcc_ef leaves the block, and the 60 pF XCef lies above it as a 3 x 3 grid of 66.7 um MIMs,
because the kit allows at most 5625 um2 a MIM (MIM.g). The regulator loads, the bandgap sources
and amplifier loads, the start-up pull-up and the inverter follow, then the pmos mirror as one row
of 40 units of 10/2 um with a dummy at each end. Row B holds the resistors as single rppd bars
stacked below the channel, the bandgap's npn cluster, the two amplifiers' nmos pairs side by side,
and the nmos mirror as one row of 16 units of 4/2 um with end dummies. The start-up devices (XMsi,
XMsu and XMpu) sit beside the amplifiers' pairs. The other MIMs (XCc, XCcas, XCbg, XCgg and the
start-up kick XCsu) are placed in a row beyond row T.

The bandgap's 8:1 ratio is a 3 x 3 cluster of Nx 1 npn13G2 units, XQg1 in the middle and the eight
XQg2 units round it, so a linear gradient in either direction moves both sides alike. The schematic
writes XQg2 as eight Nx 1 units (XQg2a to XQg2h) to match. In each mirror row the units of every
device are placed in pairs mirrored about the middle and spread evenly along each half, and the
odd unit of each device sits next to the middle, the reference's nearest. The amplifier pairs
(XMga and XMgb, XMfa and XMfb) are placed side by side, not interleaved.

vcc_ef and vdd carry the followers' 12 mA. The kit's DRC deck checks no current density, so the
path was sized to about half the figures in the kit's technology LEF (1 mA/um on Metal1, 2 mA/um
on Metal2 to Metal5, 0.4 mA a via cut). Each source and drain strip of XPps is doubled on Metal1
and Metal2 along its length, the drains join on a 2 um Metal2 strap below the fingers and the
sources on one above them, and each strap reaches its track by eight 1.4 um Metal3 stubs with
via arrays at both ends (720 cuts in all). The vcc_ef and vdd tracks are 8 um wide. The 1.5 mA
floor load XRbl has a via array and a 1.2 um stub at each end.

Multi-unit devices are compared as follows. Magic and the kit's KLayout deck both extract every
finger and unit as its own device. The sign-off's netgen merges parallel devices of equal size, so
units drawn apart match the schematic's m, and the shorted end dummies are dropped. `layout/extract.py`
merges them into one device with m for the simulated netlist.

The results below come from `make layout` and `signoff run signoff/bias.toml` on 2026-12-24 in the
clean-clone run of `.ci/run` on commit 03ee3e0. The row's figure is the operating point of the
extracted block in layout/bias_ref.sp (100 uA into ibias, mirror outputs held at 0.9 V, 30 uA drawn
from vcas as the two tia stages' cascode-base dividers draw it, 12 mA from vcc_ef).

| item | result | run |
|---|---|---|
| DRC, kit KLayout deck | 0 errors (density rules not run, no antenna check) | signoff run, drc |
| LU.b on each part of N+Activ outside NWell | farthest 10.0 um from a substrate tie (at most 20) | make latchup |
| LVS | 53 devices and 12 ports match | signoff run, lvs |
| wiring capacitance | 1728 fF (Magic finds 1789 fF, the rest on device bodies) | signoff run, pex |
| bias area | 431.8 x 310.2 um, 0.134 mm2, tap ring included | signoff run |
| vcc_ef at tt, ss_hot, ff_cold | 1.4981, 1.5046, 1.4951 V (1.45 to 1.55 V) | signoff run, spec |
| vcas at tt, ss_hot, ff_cold | 1.795, 1.723, 1.886 V | signoff run, spec |
| bandgap at tt, ss_hot, ff_cold | 1.0384, 1.0438, 1.0356 V | signoff run, spec |

The row is a DC figure, so the extracted block and the schematic give the same values to four
digits. On the sensitive nets the extraction adds 84 fF to vbg (32 fF of it to gg, 11 fF to
ibias), 35 fF to the regulator's feedback node fb (16 fF to ld), 41 fF to ga and 38 fF to gb, which
are small beside the 9 pF on vbg and 60 pF on vcc_ef. pb0, the gate line of the 42-unit pmos row,
carries 376 fF.
