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

## tia: emitter follower above 1.5 V at 1 mApp (fixed by the headroom redesign)
Seen: the tia's emitter follower Q3 at 1.52 to 1.66 V collector-emitter at ff_hot in the standalone
tia bench (1 mApp, with and without the mean removed); 1.71 to 1.77 V over the corners in the whole
chip's headroom bench (first full sign-off run); 1.70 V at ff_hot after the overload changes below.
Cause: the schottky_nbl1 clamp across Rf (Nx 4, 340 ohm series) lets `out` fall 0.55 to 0.7 V
below `in`, so the follower's emitter nears 0.1 to 0.2 V while its collector sits on vcc_ef.
Attempts: (1) clamp at Nx 10 on both sides: fewer glitches, but bw at ss_hot 4.06 -> 2.62 GHz and
bw_1g9 2.06 -> 1.24 GHz (row 1.4): rejected; (2) an npn floor clamp from `in` to `out` with its base
below vcas: Q3 1.43 to 1.53 V in the standalone bench, but its base-collector junction is forward
biased once the real vcas (1.6 to 1.8 V) replaces the bench's 1.58 V: rejected; (3) an npn follower
onto X from vcas: the whole chip's operating point failed at ff_cold and ss_cold: removed;
(4) vcc_ef lowered from 1.75 to ~1.48 V (1.43 x the bandgap) in bias: Q3 at most 1.47 V at ff_hot
and vce_dark_start met at ff_hot and ss_cold, but the row moved to other devices (the cascode Q2 at
1.75 V at ss_cold, the sym pair at 1.52 V at ff_hot) and the 1.9 Gb/s record from the mean stopped
converging at ff_cold: not taken (its files are kept outside the project; a fifth try starts there).
Also seen: after the cascode-base shift below, Q2 itself reaches 1.75 V at ss_cold in the 1.9 Gb/s
record from the mean: its 16 kohm / 1 pF base shift sags by up to 0.3 V each time Q2 saturates on a
'1' and takes ~10 ns to recover, while X is high on the '0' bits.
Attempt 5, each with its figures (signoff sim and one whole sign-off run on a clone): (a) an hv
nmos floor on X, gate on vcas: X still fell to 0.27 V at ss_cold, vce 1.71 V: reverted; (b) an npn
floor on X, base on vcas, collector on vcc_ef: X's least level at ff_hot 0.25 -> 0.66 V and the
cascode-base sag 0.32 -> 0.04 V at no ac cost, but Q3 stayed at 1.66 V and the 1.9 Gb/s operating
point at the mean did not converge at ss_cold; (c) with D1 Nx 8 too: bw_1g9 1.386 GHz at ss_hot
(row 1.4): rejected; (d) the floor with a 2 kohm base feed and vcc_ef 1.58 V: vce 1.514 V at ss_cold,
vce_dark_start 1.43 V, duty 44.5 % at ss_cold, but the 3.5 Gb/s operating point at the mean did not
converge at ff_cold; (e) that, a stiffer cascode-base shift (8 kohm, 30 uA, 2 pF), D1 Nx 5 and
vcc_ef 1.55 V: vce 1.45 to 1.52 V at four corners, vce_dark_start 1.46 V, bw 3.23 GHz and bw_1g9
1.57 GHz at ss_hot, but no operating point at ss_cold in ac, headroom and startup, so the whole
sign-off failed: not taken. Where a sixth try starts: keep the X floor (the only change that stopped
Q2's saturation) and work on its convergence at ss_cold.
Also seen in attempt 5: the sym pair's vs-side transistor (xsym.xqs) reaches 1.52 V at ff_hot on
the low tia output level (1.518 V in the 1.9 Gb/s record from the mean, read from the current
design's ff_hot headroom records too), hidden behind the tia's devices in the row's figure; listed with vce.
Fix: the headroom redesign below, with the follower's collector on a 1.5 V rail, the cascode base
buffered and an npn floor on X. vce and vce_dark_start are met at the five corners.

## tia: overload glitches made extra crossings (fixed)
Seen: at 1 mApp the whole chip's output crossed zero 187 times against 127 sent transitions at tt
(duty bench), ~70 ps false pulses about one unit interval after each light-on edge.
Cause: the clamped light level puts X about 0.1 V above the cascode's emitter (vcas - Vbe), so the
cascode Q2 saturates, the loop opens, the follower cuts off and the output and `in` overshoot; the
stage then relaxes in one jump. Q2's base current also pulled vcas from 1.83 to 1.57 V.
Fix: Q2's base taken ~0.3 V below vcas inside tia (16 kohm rppd, 15 uA sink, 1 pF); no extra
crossing at any corner since.

## tia: late light-on edges at 1 mApp (partly fixed)
Seen: duty 47 % at tt; light-on crossings ~15 ps late.
Cause: on light-on edges the follower cuts off and the output, which carries ~0.35 pF through sym's
8 pF lift bypass, falls only at the 3 mA pull-down current.
Fix: pull-down 3 -> 4.5 mA and the dark-side clamp D2 Nx 4 -> 8: duty 49.1 % at tt, 48.6 to 49.7 %
at ss_hot, ff_cold and ff_hot; 7 mW more, bw at ss_hot 4.06 -> 3.34 GHz. Open at ss_cold (43.9 %):
in '0' runs X sits ~0.2 V below vdd, the pmos load source goes into triode and Q1 is short of
current, so light-on edges are 30 to 50 ps later than light-off ones. Attempts at ss_cold, each with
the duty it gave: (1) pull-down 4.5 mA and D2 Nx 8 (above): 43.9 %; (2) a 3.7 kohm feed from vdd
into Q1's collector with the pmos source cut to ~0.35 mA, and vcc_ef 1.55 V: 32.8 % (Q1 could not
take the fed current, its collector rose to 2.2 V and Q2 cut off): reverted; (3) vcc_ef 1.55 V and
1.48 V alone: 43.9 %. Still open: only a lower '0'-side clamp voltage buys Q1 current on '0' bits
(D2 Nx 16 would add ~10 fF across Rf against bw_1g9's 0.2 GHz of margin; not simulated); (4) the
X floor and lower vcc_ef of the emitter follower's attempt 5 (below): 44.6 %.

## sym: gain and bandwidth
- Gain 1.7 instead of 3.4 with an Nx 2 pair. Cause: npn13G2's ohmic emitter resistance is 7.13 ohm x
  4/Nx and its knee current 2.25 mA x Nx. Fix: Nx 10 in sym and two Nx 10 a side in cml, with the
  rsil degeneration cut to 1.6 and 2.2 ohm.
- Gain 10 to 25 % low below ~30 MHz. Cause: the kit's self-heating network (rth x cth ~5.5 ns). Fix:
  larger Nx, and a series 363 ohm + 7 pF + 363 ohm across the sym collectors.
- npn tail mirrors lost 14 to 20 % of their current at ss_hot. Cause: beta 312 against 780 at tt,
  and the delta-Vbe of the density ratio. Fix: hv nmos unit mirrors, the tails as m copies of the
  reference unit.
- Lift noise 142 uV input-referred. Cause: each follower and source leaves ~kT/C on a 3 pF node, and
  single-finger gates add gate-resistance noise. Fix: 8 pF, ng=8, 1 pF on the source-bias gate: 90 uV.
- The hv pmos lift follower needed 1.7 V of Vgs at 40 uA/um. Fix: ~3 uA/um (96 um at 300 uA), 0.89 V.
- The follower's low-frequency gain was 0.86 against the pair's ~10 kohm base load at 100 uA. Fix:
  300 uA, gm 1.8 mS.
- The npn leg feeding the pmos diode saw 1.58 V collector-emitter at ff_hot. Fix: an hv nmos leg.
- A Schottky from base to collector against quasi-saturation at ss_cold overload grew the edge
  asymmetry from 6.6 to 24 ps. Fix: removed.
- With a 0.44 V common-mode drop the ff_hot collector-emitter margin was 35 mV. Fix: Rcm 106 ohm
  (0.47 V): 1.438 V, 62 mV margin.
- Open: the sym x cml gain moves -2.9 to +3.3 dB around tt (R10's aim not met: re = Vt/Ic sets
  over 90 % of the gain with only 0.16 V on each differential load). Zt still holds its row: 75.9
  dBohm at ff_hot in the first full run.

## dcloop and bias
- A five-transistor integrator's output range (vdd - 0.85 to vdd - 0.15 V) could not drive the pmos
  trim or the V-to-I. Fix: a two-stage Miller integrator.
- The dead-zone pull-down was too weak: the sink gate sat at 0.1 V in the dark and leaked 5 nA. Fix:
  the pull-down is 4x the trim's other-side current.
- The trim cascode (gate on ibn, W 4 um) starved the trim at ss corners and the loop railed. Fix:
  its gate on a 0.35 to 0.45 V lv diode, width 10 um.
- The sink V-to-I could not reach 600 uA at ss_hot (Rv 13 kohm, dead zone 30 uA). Fix: Rv 21 kohm,
  dead zone 15 uA, V-to-I pmos W/L 80.
- The bandgap amplifier's tail was mirrored into a second diode and carried no current. Fix: fed
  straight from the input mirror. Its inputs were swapped (positive feedback). Fix: gates swapped.
- A sink width of 8 um put 13 fF on `in` at 500 uA. Fix: 6 um, 9.6 fF.

## Whole chip: operating points that do not converge
Seen: `.op` failed at ss_cold (gmin and source stepping), and ngspice's transient fallback landed on
a wrong state; later, the 1.9 Gb/s operating point at the headroom records' 333 uA mean failed at
ss_cold even with rshunt=1e10.
Cause: nodes of the weak-inversion integrator and the dead-zone boost carry nearly no current.
Also seen: ngspice starts each new operating point from the state the last analysis ended in; the
1.9 Gb/s operating point after a 3.5 Gb/s record did not converge at ss_cold from there, and did
from a fresh start. And the offset figure moves with rshunt: 1e9 (2.5 nA a node) shifted the mean
offset by ~1 mV through the integrator's high-impedance first-stage node and failed the row.
Fix so far (simulator settings, not a circuit fix): every bench runs with rshunt=1e11 ([spice]
options; 25 pA a node at 2.5 V: the offset row reads -0.917 mV against -0.927 mV with 1e12,
signoff sim at tt, 30 samples), each point and record of a deck
starts from a fresh operating point (`reset`), and every post step fails a run whose log shows a
fallback to ngspice's transient start-up.
Later attempt, on a clone: with rshunt removed, every bench converges but two: headroom at ss_cold
(its first operating point, 3.5 Gb/s range at the records' 333 uA mean, fails every ngspice method
and still fails at rshunt 1e12 and 1e13) and startup at tt (the 1.9 Gb/s record stops at 13.5 us,
"timestep too small" in the signal tia's Q1). Comparing every node with and without rshunt at
ss_cold, only two nodes are set by leakage alone: the dead-zone diode `bd` (0.20 V against 0 V) and
the trim reference `ntb` (0.35 against 0.19 V). 0.1 uA keepers on both fixed neither case and broke
ac and stab at ss_cold and startup at ff_cold even with rshunt 1e11: reverted. The solution is well
defined; the solver's path to it is not. Open: rshunt=1e11 stays; the next try steps rshunt one
decade at a time and reads which block changes state.
On the extracted core (commit 503d50b, clean-clone CI run) the first operating point of the eye
bench at ss_cold and of the headroom bench at ss_hot failed every ngspice method, after the cml's
emitter resistors changed; before that change both had converged. ngspice names the X floor
(xtia_xqfl, off, with its collector below its emitter) as the device in trouble, here and in every
later failure. Bisected on scratch copies of the two decks: the schematic tia and dummy in place of
their extraction converge, and so does swapping in only their MOS, only their resistors, or only
their npn and Schottky devices, so Newton is marginal there and any small change moves it across.
Settings tried on the failing decks, then in full sign-off runs:
- gmin 1e-12 or 1e-13, itl1=500, 100 gmin or source steps, pivrel 1e-2, vntol 1e-5: fail both.
- rshunt=1e10: converges both; the full run lost stab at ff_hot, stab_mid at ff_hot and the
  headroom record at tt.
- abstol=1e-11 (10 pA in place of 1 pA): converges both; the full run lost the start-up record at
  ss_cold ('timestep too small' 17 us in, at the X floor). selft=0 on the X floor (no
  self-heating) mends that record; the next full run lost the headroom operating point at ff_hot.
- abstol=1e-11 with noopiter, or with rshunt=3e10: each full run lost one case (stab at ff_hot,
  start-up at ff_cold).
- abstol=1e-11 with rshunt=5e10 converged all seven decks that had failed in any run.
Fix: every bench runs with abstol=1e-11 and rshunt=5e10 (50 pA a node at 2.5 V), and the X floor
has no self-heating (it conducts only on overload edges). The smallest branch current that a
figure rests on is the integrator's 96 nA tail. Open: the X floor, normally off with its collector
below its emitter, is where Newton stalls; an hv nmos floor would avoid the bipolar junctions there.

## Loop margins and operating points at the added stab cases

### vcc_ef regulator: margin at light load (fixed)
Seen: 15.6 to 23 deg at the five corners with no load on vcc_ef but its divider (bias block alone,
stab bench), against 67 to 70 deg in the chip with the two followers' ~9 mA, and 70 to 72 deg at
12 mA. At tt the margin is 17.7, 23.7, 32.9, 49.2 and 60.8 deg at 0, 50 uA, 200 uA, 1 mA and 3 mA
(first-cut circuit, signoff sim at tt).
Cause: the Miller capacitor across the pass device splits the poles only while the pass device
has gm. With ~43 uA in it, the output pole on the 60 pF decoupling falls to a few MHz, below the
5 MHz crossing.
Fix: a 1.5 mA floor load on vcc_ef inside bias (XRbl, about 1 kohm at 1.5 V): 53.2 to 57.0 deg at the five
corners with nothing else on vcc_ef (stab bench on the circuits of 05:29, schematic).

### sym common-mode loop: margin at ff_cold (partly fixed)
Seen: 33.7 to 36.6 deg at ff_cold, and 43.2 deg at tt in the 1.9 Gb/s range at 500 uA mean
(stab bench on the redesigned sym of 04:06); at ss_cold the loop is railed in every case (|T| at
most -52 dB), so it has no margin to read there.
Fix: the Miller capacitor XCcm 2 -> 4 pF: 51.5 deg at ff_cold and 61.9 deg at tt (sym of 05:07).
Open: at ss_cold the loop is still railed in every case, and at ss_hot the 3.5 Gb/s dark case peaks
at -17.5 dB without crossing unity; under the first railing rule (-20 dB) that case left the row
without a figure. The rule is now -6 dB (a gain margin of 6 dB or more with no crossing), which
leaves ss_cold alone without a figure.
On the extracted core the margin at ff_cold fell to 41.96 deg (stab bench, flat core). The layout
puts about 46 fF to vdd, 36 fF to gnd and 11 fF to the load node m on cmg, which lowers the output
pole. Fix: XRz 3 -> 5 kohm, so the Miller zero sits near that pole: 63.45 deg at ff_cold on the
extracted netlist (scratch configuration with XRz alone changed; XCcm 4 -> 6 pF instead gave
53.05 deg and a slower loop).

### sym common-mode loop out of reach at ss_cold (R18)
Seen: the loop held the collectors' mean 0.44 V above ld, which at ss_cold (and in the dark at
ss_hot) lay above what the collectors can reach below vdd, so it railed there and symcm_stability
had no figure (stab bench, schematic, ss_cold: every case railed, |T| at most -52 dB). Held in
regulation, the off transistor would sit at 0.61 V + Vbe, about 1.53 V at ss_cold.
Cause: the loop sensed the collectors' mean, so the off collector sat one load drop (rppd) above
the target, and the 0.39 V shift came from a fixed 5 uA in rppd. Both grow at wcs, where Vbe and
the lift are largest and vdd is lowest.
Fix: the loop senses the load node m, which the off collector sits at, and shifts it down by
1.14 x (1.22 V - Vbe). The shift current comes from a divider on vcc_ef through a degenerated npn
mirror (Qkx, Qky, Nx 2), so it is a ratio of rppd and rppd's spread cancels. Because the shift
falls as Vbe rises, the off transistor's VCE at the operating point (m - ld + Vbe) stays between
1.35 and 1.41 V at the five corners. The lift's sources went from 300 to 175 uA a side, which
lowers ld by 0.07 V at ss_cold, so the target (ld + 0.48 V, vdd - 0.11 V) lies within the load's
range. At ff_hot the target is ld + 0.64 V, which keeps m above its old level (2.09 against
2.055 V in the dark), because the cml's off side follows m there. A trial with a 150 uA lift
lowered m at ff_hot by 0.05 V and the cml's xqa2 read 1.565 V (schematic) and 1.503 V
(extracted).
A 20 kohm resistor in series with Qky's collector was added after Qky itself read 1.498 V at
ss_cold on the extracted core (40 us records), 0.08 V above its DC level.
Figures (signoff sim, operating points from a scratch deck on the schematic, the rest on the
extracted core):

| figure | ss_cold | ff_hot |
|---|---|---|
| m - ld at the operating point, dark to 500 uA (schematic) | 0.480 V | 0.639 V |
| symcm_stability, both ranges, dark and 500 uA | 88.9 deg | 73.2 deg |
| symcm_stability_mid | 88.9 deg | not run |
| vce (worst device) | 1.419 V (sym pair) | 1.479 V (cml xqa2) |
| sym pair's largest VCE | 1.419 V | 1.461 V |
| sym signal transistor's largest VBC, 1.9 / 3.5 Gb/s | 0.393 / 0.272 V | 0.471 / 0.233 V |
| zt, bw | 81.38 dBohm, 4.079 GHz | 76.47 dBohm, 4.300 GHz |
| zt_1g9, bw_1g9 | 90.05 dBohm, 2.305 GHz | 85.01 dBohm, 2.422 GHz |

On the schematic, symcm_stability read 90.5 deg at ss_cold and 84.6 deg at ff_cold with the
150 uA lift and no Qky resistor; noise at ff_hot read 444.3 nA on the extracted core with the
150 uA lift. tt and ss_hot were not run on this circuit. At ss_hot the operating point puts m
0.64 V above ld (0.62 before), so the sym pair's VCE there, 1.467 V before, may rise by about
0.02 V.
Open: VBC of the signal transistor on '0' bits at ss_cold (0.39 V in the 1.9 Gb/s range against
0.3 V). The largest VCE of the off transistor plus the largest VBC of the on one is set by the
swing at ls, not by the loop (about 1.8 V at ss_cold in the 1.9 Gb/s dark-start record), so both
cannot stay within 1.45 and 0.3 V. The loop takes VCE first.

### tia at a 250 uA mean: no operating point at ff_cold and ss_cold (converges on the redesign)
Seen: with the tia also read at a 250 uA mean (R13), the 1.9 Gb/s operating point did not converge
at ss_cold and ff_cold (first cut), and at ff_cold on the redesigned circuits as they stood near 04:20 (it
converged at ff_cold on those of 04:50, and at all five corners on those of 05:29); ngspice fell back to
its transient start-up, which failed. Because a command bench fails whole, every stab row lost its
figure at those corners. At ss_cold on the first cut, from a fresh start each: 100 uA failed, 150
and 200 uA converged, 225 to 250 uA failed, 260 uA and up converged.
Attempts: (1) stepping the mean down from 300 uA without a reset: failed at 270 and 255 uA;
(2) itl1=1000 with 100 gmin and 100 source steps: failed at every failing mean; (3) a 300 us
transient from the 300 uA operating point with the mean ramped to 250 uA, then `op`: the op did
not start from the transient's end and failed.
Fix so far: the 250 uA cases run as their own bench (stab_mid, rows tia_stability_mid and
symcm_stability_mid), so that the locked rows keep their figures should it fail again.

### Crossed corners: operating points that do not converge (open)
Seen on the first cut (doc/crossed_corners.md): no operating point in ac, headroom and stab at
ff_cold_rcw (ff devices, wcs resistors and capacitors, 2.625 V, -40 C), and 'timestep too small' in
the signal tia's follower 14.8 us into the startup record; no operating point in ac at ss_cold_rcb
and 'timestep too small' in the tia's input transistor in startup there. On the headroom redesign
every bench converges at every crossed corner but startup at ff_cold_lv and ff_cold_rcw, which stops
with 'timestep too small' 12 to 15 us into the record (sym pair, tia input transistor).
Fix: open; kept in the crossed-corner table.

## Core layout
Figures from the drawn core (layout/core.py, `make layout`), by `signoff run` on a scratch
configuration whose schematic is spice/ as frozen at 04:07 without its wire estimates, and by
`signoff sim build/handoff/itarix.core.toml BENCH --corner tt` on the extracted core.

A closed substrate tap ring joined every net. The kit's KLayout LVS deck gave one net for all the
labels. Cause: the deck takes a Schottky's substrate terminal from the extent of the p+ tap polygon
that covers it; a closed ring is one polygon whose extent covers the whole core, so every contact
inside landed on that terminal. Fix: the ring's four sides are separate tap diffusions, joined in
Metal1 only.

DRC at the npn13G2 bases: 16 M2.b and 3 M1.b. Cause: the via pads on the 0.24 um base bar came within
0.16 um of the emitter's Metal1 and Metal2. Fix: the base via sits on the bar alone and the pads above
it are moved 0.1 um away from the emitter.

DRC latch-up and spacing rules: LU.d1 at the clamps, LU.b at the small nmos, LU.a at the 600 um
common-mode load pmos, TGO.e between clamps, NBL.b between two well taps, and off-grid bars.
Cause: the Schottky PCell contacts its tap ring on two sides only, so at Nx 4 and 8 the other sides
reach past 6 um from a contact; the small nmos had no substrate tie within 20 um, and the 25 um
fingers of the load pmos had one well tie at a corner; clamps 0.76 um apart (0.86 um asked); two
ntap1 cells 1.0 um apart (their nBuLay asks 1.5 um); 143/3 um bars off the 5 nm grid. Fix: contacts
and Metal1 along the Schottky ring's long sides, a tie beside every MOS (two at mid-height for a well
over 15 um wide), wider spacing, bar lengths rounded to the grid.

LVS found vdd joined to gnd through a pmos well. Cause: in the mirrored signal stage the cascode-shift
resistor's end lay inside the well of the pmos beside it (the well ties are always drawn on the
left, so the mirror image is not symmetric). Fix: the resistor starts 3 um further out.

Magic joined vdd, gnd and the follower wells. Cause: the ntap1 and ptap1 PCells carry text labels,
and Magic joins like-named labels. Fix: layout/extract.py clears the PCells' labels before Magic
reads the flattened layout.

The first floorplan cost 1.6 GHz of bandwidth (ac at tt on the first-cut circuit: 3.61 GHz extracted
against 5.23 GHz on the schematic), with 56 fF on X, 47 fF on in and 270 fF on vs. Cause: a track
order by stage rather than by row, so the X stubs ran beside the vdd stubs across the channel, X's
track crossed the damping block, and the two X tracks lay side by side (26 fF). Fix: tracks ordered
by the row that holds their pins, X at the inner end of each stage's damping chain, resistor blocks
folded so that their joints sit at one end, and quiet tracks between the two X tracks and between in
and in_d. The same circuit then gave 4.72 GHz.

The 1.9 Gb/s bandwidth fell to 1.11 GHz on the frozen topology (schematic 2.47 GHz). Cause: the range
switch Msw sat in row B far from the feedback block, and its source and drain stubs ran side by side
across the channel (31 fF from sw to out); with the switch open, Rf2 then lies across Rf1 above
about 2 GHz. Fix: Msw above the feedback block next to the bars' sw ends, and sources and drains of
every multi-finger MOS joined on Metal2 straps with a stub at every fourth finger (sw to out 6 fF).
With X's tracks moved to the channel's edge next to row B and the clamps placed right above Q1,
X came to 21 fF and in to 28 fF.

Noise on the extracted core stays above its limit (open). At tt, with the values of spice/ at 05:00,
noise is 468 nA on the extracted core, 393 nA with the same devices and no wiring capacitance, and
372 nA on the schematic. Spreading the feedback bars from 1.6 to 3 um raised it to 488 nA, and
taking the 5.8 fF between in and out out of the netlist raised it too, so it follows the loop's
response above the band rather than one capacitance; the tia's damping was set against the
schematic's wire estimates.

The first planted layout fault was not caught: it wired the second Rf1 bars of the two stages into
each other's chains, but the bars are equal, so the netlist did not change. Fix: the planted fault
trades only the bars' right-hand wires, which joins each feedback resistor to the other stage's
output.

## Headroom redesign

The first cut missed vce (1.75 V, the cascode at ss_cold), vce_dark_start (1.74 V, the follower on
light from the dark) and duty (43.9 % at ss_cold), and the sym pair sat at 1.52 V at ff_hot. Three
attempts followed, each on the whole chip. Attempt 1 and the sizing sweeps inside attempts 2 and 3
ran the project's bench decks on scratch copies of the cells with the sign-off settings; the
figures marked (signoff sim) come from `signoff sim build/h1.toml BENCH --corner C`. The headroom
bench's dark-start records now run 40 us, so they cover the DC loop's acquisition (see below).

### Attempt 1: follower collector held at out + |Vgs| (rejected)
Q3's collector on its own node, fed by a 6 mA hv pmos source and held at `out` + |Vgs| by a 400 um
hv pmos follower whose gate is `out`; the cascode base buffered, the X floor added, the clamps as
unit devices, Q1 in halves. The tia's devices then stayed at or below 1.47 V at tt, ss_cold and
ff_hot (30-bit records), but duty fell to 43.5 % at tt and the 1 mApp eye closed at ss_cold.
Cause: the collector node carries about 0.8 pF, mostly the follower's junctions, and the source
only 1.5 mA more than the follower's standing current. On light-off edges Q3 drains the node and
saturates (VBC 0.87 V) for about 1.2 ns, which loads X and sags the cascode base. The follower's
gate also slowed the light-on edges by 13 ps by itself. Variants, duty at tt: follower bulk on vdd
44.4 %, 10 mA source 44.3 %, pull-down 3.5 mA 41.1 %, 150 ohm pull-up in place of the source
45.8 %, a 40 um follower with a x10 nmos mirror broke the eye. Sources large enough to track
(about 9 mA a stage) do not fit the 80 mW row.

### Attempt 2: stiff 1.5 V collector rail, buffered cascode base, X floor, sym loop
With Q3's collector on a stiff rail, its saturation on '0' bits costs no duty: vcc_ef at 1.5 V gave
49.05 / 44.5 / 49.4 % at tt / ss_cold / ff_hot against 49.1 / 43.9 / 49.7 % at 1.75 V. So vcc_ef
became 1.5 V (1.44 x Vbg). A 2 Vbe replica at X - 0.15 V was not taken: the follower's lowest
emitter level is set by the X floor, 0.11 to 0.18 V at every corner, not by Vbe, and the replica
would sit at 1.64 V at ss_cold (VCE 1.46 V) against 1.33 V for the fixed rail. The cascode base is
vcas less a resistor drop, buffered by a matched hv pmos follower pair (240 uA), and an npn floor
(base vcas, collector vcc_ef) holds X up on light-on edges. In sym, a two-stage loop sets the
collectors' mean 0.41 V above the lifted dummy level through a pmos load beside the common-mode
resistor. It rails on purpose at ss_cold, where the collectors cannot reach that level below vdd.
Below about 0.3 V the cml's off side at ff_hot exceeds 1.45 V; above about 0.5 V the sym pair's does.
Figures (scratch decks, 30-bit records): largest VCE 1.43 V over the five corners, the operating
points converged at all five, duty as above, power 71.0 mW at tt, zt 78.5 dBohm and bw
5.15 GHz at tt, 3.33 GHz at ss_hot.
Failed: noise, 539 nA at ff_hot and 461 nA at ff_cold. Cause: each schottky_nbl1 unit brings its
own substrate pnp, and the kit's flicker model for it adds per unit. With the same dark-side clamp
as one Nx 8 device the total is 426 nA at ff_hot. As eight Nx 1 units it is 539 nA, whether they
are written with m=8 or as eight instances. gmin 1e-18 only moves it to 508 nA, and nulling the
input's dark offset with a test current did not lower it.

### Attempt 3: clamp counts for noise, acquisition headroom (the design now)
Values only, the topology as in attempt 2. D2 went to 2 units and D1 to 8. The dark-side count
sets the noise and the light-side count lowers it (D1 4, D2 2: 447.7 nA at ff_hot; D1 8, D2 2:
424 nA). The duty at ss_hot falls as D2 shrinks (D1 8 with D2 2, 3 and 4: 46.0, 46.4 and
47.6 %), but D2 4 gives 459.8 nA, and 449.98 nA even with the dummy's low pass moved to 5 MHz. No count meets both rows.
The 40 us dark-start records found the largest VCE during the DC loop's acquisition, not in the
first bits. From the dark the loop's integrator first moves the wrong way for about 2 us (vint
1.51 to 1.81 V at tt). It then slews down, turns the sink on 10 to 16 us after the light starts
and overshoots the mean. The output sits at its negative limit for 2 to 4 us, and it settles 20 to 30
us after the start (DC-mean steps at tt, ss_cold and ff_cold). During the overshoot the '0' bits
ride on D2 with more than the mean's current, and X rises toward vdd. Found there (signoff sim):
Q2 at 1.53 V (tt) and 1.51 V (ss_cold), the cml's xqa2 at 1.516 V at ff_hot, and x_room 0.057 V
at ss_cold. Steps, each with the bench that showed it: the cascode base's drop 0.24 to 0.15 V
(Rs 16 to 10 kohm), which gave Q2 1.42 V at ss_cold but still 1.56 V at ff_cold. Then 0.08 V
(5 kohm) gave 1.4986 V at ff_cold, but startup at ss_cold stopped on 'timestep too small' in Q1 at
17 us. 6.5 kohm restored startup (98.9 us) but gave 1.519 V at ff_cold. 4.5 kohm (0.07 V) gave
startup 98.9 us and 1.492 V. The sym loop's offset went from 0.41 to 0.44 V for the cml at ff_hot
(1.488 V). With it the loop rails in the dark at ss_hot as well as at ss_cold. The regulator got a
1.5 mA floor load (reg_stability 53 to 57 deg from 16 to 23), and the sym loop's Miller capacitor
went from 2 to 4 pF (symcm_stability 59.7 deg at tt from 43.2).

Where it stands (signoff sim, schematic, tt / ss_hot / ss_cold / ff_cold / ff_hot): vce and
vce_dark_start 1.431 / 1.467 / 1.411 / 1.492 / 1.488 V, met, the largest in every case during the
dark-start records. The worst devices are the sym pair at tt, ss_hot and ss_cold, Q2 at ff_cold
and the cml's xqa2 at ff_hot. Noise is 374.6 / 351.4 / 337.4 / 377.9 / 424.5 nA and power 74.7 mW
at tt. Still open: duty 46.03 % at ss_hot and 42.62 % at ss_cold (47.07 / 47.87 / 47.27 % elsewhere),
and x_room 0.057 V at ss_cold during the loop's overshoot (0.17 V or more elsewhere). Both follow
from the dark-side clamp's 2 units, which the noise row sets. The DC loop's overshoot from the dark
is the other half of x_room. It belongs to dcloop, whose integrator and slew boost set how far the
sink passes the mean. The sym loop rails in the dark at ss_hot and ss_cold, where the stab bench
reports it undecided or railed and prints no symcm figure.

## DC loop acquisition

The headroom bench's records from the dark missed x_room at ss_cold (0.057 V against at least
0.1 V), which the headroom redesign had put down to the DC loop's overshoot. The figures below
come from `signoff sim build/h4.toml BENCH --corner C` on the schematic, or from the same command
on a scratch copy of the project that holds one change.

### Attempt 1: gain-stage load above the slew boost (reverted)
Seen: from the dark, vint first rose 0.52 V (1.25 to 1.77 V at ss_cold) and then fell at only
60 mV/us. When the output crossed, vint dropped 0.53 V in under 1 us (0.55 to 0.02 V at 22 us),
which was the sink's overshoot, and the loop settled 33 us after the light started.
Cause: the gain stage's load XN2 sank 2.5 uA, half of the 5 uA that the slew boost drives into x.
While the boost was on, x rose to vdd and turned P2 off, so vint slewed at 2.5 uA over 40 pF, and
the 0.5 V step of x coupled through Ci onto vint, once when the boost turned on and once, reversed,
when the output crossed.
Fix: XN2 m 1 to 4 (10 uA), XP2 m 20 to 80 (x stays at the diode level), Rz 26 to 6.5 um (about
3.5 kohm, 1/gm of P2 at 10 uA). At ss_cold vint now falls at 110 mV/us from the first microsecond,
the output crosses at 6.5 us with a 100 mV undershoot (1.9 Gb/s), and it is within 1 mV by 12 us.
x_room at ss_cold did not move (0.058 V). Its minimum is in the seventh burst (28.016 us), 16 us
after the loop has settled. The bursts after the settling read the same before and after the fix
(0.058, 0.085, 0.106 and 0.088 V from 28 to 40 us), and the settled bursts span 0.058 to 0.131 V.
The 30-bit record from the mean reads 0.112 V because it holds no run of six '0' bits. In the
seventh burst such a run, with the sink at the mean (504 uA), pulls `in` down to 0.74 V, Q1 turns
off, and X climbs toward vdd (2.295 V at vdd 2.353 V) until the run ends. Only the 1.9 Gb/s range
falls below 0.1 V. The 3.5 Gb/s range, with half the feedback resistance, reads 0.125 V in the
same burst. The overshoot was the worst case only at tt (0.186 V, now 0.213 V).

### Attempt 2: Rf1 at 2.0 kohm (rejected)
Rf1 199 to 147.1 um and Rf2 177 to 284.9 um keep Rf1 || (Rf2 + Msw) at 1.35 kohm in the 3.5 Gb/s
range and move part of the 504 uA off the dark-side clamp in the 1.9 Gb/s range. With attempt 1,
x_room at ss_cold rose to 0.070 V (0.140 V from the mean), and zt_1g9 was 81.86 dBohm at ff_hot.
Rejected: the stab bench's 1.9 Gb/s operating point at a 500 uA mean did not converge at ff_cold
('timestep too small'), while it converges without the change, and 12 mV leaves the row missed.

### Attempt 3: dark-side clamp at 3 units (rejected)
With attempt 1 and D2 at 3 units, x_room at ss_cold was 0.075 V (0.131 V from the mean) and noise
442.5 nA at ff_hot, 18 nA above the design's 424.5 nA, which the extracted core's wiring raises
further. Rejected: the row stays missed and the noise margin is spent.

Reverted after the whole sign-off run on a clean clone of 526501f (`.ci/run`, 816 s): with
attempt 1 the operating point of the duty bench at tt and that of the stab_mid bench (250 uA mean,
1.9 Gb/s range) at ff_cold stopped on 'timestep too small', and neither bench had been run there
with the change. The values of the headroom redesign are back (XN2 m 1, XP2 m 20, Rz 26 um). The
next try starts from attempt 1 with those two operating points in its checks.

### Where it stands
While a run of six '0' bits lasts, Q1 stays on only if the feedback
carries the sink's 504 uA with out - in at most about 0.43 V at ss_cold (X at vdd - 0.1 V, Q3's
Vbe 0.96 V, Q1's 0.86 V). Rf1 carries 160 uA at that drop, and the two-unit D2 carries about
300 uA only at 0.56 V, so Q1 turns off and X rails for the rest of the run whatever the loop does.
The third clamp unit gained 17 mV and cost 18 nA of noise at ff_hot, and Rf1 at 2.0 kohm gained
12 mV, so no value change tried meets both rows. x_room stays missed at 0.058 V (ss_cold).
Closed later by the dark-side catcher (Dark side at overload, below): x_room 0.201 V at ss_cold.
The design is back on the loop values of the headroom redesign, whose x_room at ss_cold is
0.057 V. Figures with attempt 1 (signoff sim, schematic, tt / ss_hot / ss_cold / ff_cold / ff_hot):
x_room 0.213 / 0.172 / 0.058 / 0.267 / 0.406 V, vce and vce_dark_start 1.433 / 1.475 / 1.412 /
1.444 / 1.478 V, loop_stability 68.3 / 67.8 / 68.9 / 68.5 / 68.0 deg, dc_loop_corner 51.2 / 33.9
/ 72.2 / 83.3 / 37.0 kHz, startup 96.1 / 143.6 / 80.0 / 65.1 / 121.9 us. Against the same
benches on the design before attempt 1, these moved by less than 0.03 of their unit: zt, bw,
zt_1g9 and bw_1g9 at ff_hot, eye (111.4 mV at ff_hot, 0 bit errors), noise (424.5 nA at ff_hot),
offset (-0.69 / +0.69 mV, 30 seeds at tt), power (74.7 mW at tt), duty (42.61 % at ss_cold) and
tia_stability at ff_cold (55.3 deg). dc_loop_corner at ff_hot went from 36.3 to 37.0 kHz.

## Extracted core
Noise on the extracted core missed its row (signoff sim on the core as drawn at commit 68900b1):
468.3 nA at tt and 528.5 nA at ff_hot, against 371.9 and 421.6 nA on the schematic without wire
estimates. Cause: the tia's closed-loop response peaks by 2.5 dB at 3.0 GHz on the extracted core
and is flat on the schematic, so the input-referred density at 3 GHz rises from 6.0 to 9.0 pA/rtHz
while it stays at 5.5 pA/rtHz at 100 MHz. The peak is the loop's own pole pair, far below the bond
wire and photodiode resonance. The capacitance of in, X, c1 and vs all add to it, and no single net
carries it. Taking X's wiring out gives 457.7 nA, less capacitance on vs gives more noise (482.7 nA),
and taking the 5.7 fF of wiring between in and vs out gives 532.3 nA.
Fix: a metal finger capacitor from in to sw in each stage (Metal1 to Metal3, 5 x 4 um, 17.5 fF as
Magic extracts it, `Cm_sw` in the tia schematic), beside the range switch. It lies across Rf2 and
the switch, so it damps the peak in the 3.5 Gb/s range only. cap_cmim is not valid below 7 um sides.

bw_1g9 at ss_hot was 1.356 GHz on the extracted core (at least 1.4; 1.804 on the schematic). Cause:
in the 1.9 Gb/s range the 5.7 fF from in to vs and the 6.1 fF from vs to sw (Rf2 and the open
switch) form a feedback capacitance across Rf1; taking both out of the extracted netlist gives
1.731 GHz. Fix: the X damping retuned so the 1.9 Gb/s range is damped less and the 3.5 Gb/s range
as before: Rda 171.8 to 257.7 um (drawn in seven bars), Rdb 143 to 114.4 um. On the extracted
netlist at ss_hot, bw_1g9 1.536 GHz and bw 2.745 GHz, noise of the signal tia at ff_hot 395.5 nA
against 391.8 nA before (scratch runs of the ac and noise decks with the lengths scaled).

Operating points at a 500 uA mean (ac) did not converge on the extracted core, at tt and at both
cold corners, while the schematic converged everywhere. Bisected on a scratch copy at ss_cold in the
1.9 Gb/s range: the extracted sym with the schematic tia and dummy converges in 3 s, and merging
only the 45 fingers of each follower pull-down (XMpd), or only the 16 of each cascode-base follower
(XMf2), back into one device converges too. The extraction wrote every MOS finger as a device of its
own. Nodesets did not serve: a good guess at one corner failed at another, and a full nodeset from
the schematic's solution at ss_cold still failed. Fix: layout/extract.py merges the fingers of one
MOS (same model, size, gate, body and channel nets) into one device with m, its diffusion areas and
perimeters averaged on each net. After it, every ac point converged at the five corners.

duty at 1 mApp fell on the extracted core to 44.8 % at tt and 39.3 % at ss_cold (47.1 and 42.6 % on
the schematic; signoff run on the extracted core, 2026-12-20). With the in-to-sw finger capacitors
taken out of the extracted netlist it reads 43.2 % at tt, so they help. Not fixed: duty stays
pending with the headroom redesign's three attempts.

Drawing the seven-bar damping chains moved an emitter stub of the sym pair onto a half grid point
and KLayout's deck flagged two Via2 of 0.185 um (V2.a). Fix: via squares are centred on the 5 nm
grid before they are drawn.

On the extracted core vce and vce_dark_start read 1.5034 V at ff_hot (at most 1.5; 1.488 V on the
schematic), at the cml's xqa2 12 us into the 1.9 Gb/s dark-start record, while the loop acquires.
The off side's emitter sits at the tail node, so its VCE is vdd less the tail node. Fix: the cml's
emitter resistors 2.2 -> 1.1 ohm, which lifts the tail node by the on side's 10 mA times 1.1 ohm:
1.4985 V at ff_hot and 1.4969 V at ff_cold (the tia's cascode there), signoff sim headroom on the
extracted core. zt rose 0.45 dB and bw at ss_hot fell from 2.746 to 2.738 GHz. The margin to the row
is under 5 mV.


## Verilog-A model
- Operating point at tt: the first cut had an unbounded linear sink and a plain gm-C state, and
  ngspice reported a singular matrix at in and the state, then settled at in = 2.3 V with the state
  at -11 kV. Cause: the integrator's row loses its entries once the CML limits, and an unbounded
  sink then has a false solution. Fix: the sink is limited by a tanh (+-1 mA), and the state
  equation is scaled by gm_loop with a DC gain of 1e6.
- Clamp law at tt: a pure diode law across Rf fitted only with n of 2.1 (light) and 4.0 (dark),
  about 10 % off. Fix: a series resistance in each diode branch, 0.2 % rms at tt.
- Loop-open DC deck at ss_hot: with both the signal sink and the trim moved onto 0.8 V holds,
  ngspice found no operating point (trouble at xtia_xqfl); holding the integrator output at its
  dark value, with or without a nodeset of every node, failed the same way. Fix: only the signal
  sink is held, at the dark v(in), and the loop stays closed through the trim, which rails past a
  few tens of uA.
- Dark-side clamp record at ff_cold: a +-700 uA sweep never reached the dark-side knee, so the fit
  refused it. Fix: the sweep reaches +-1 mA.
- CML transfer at ss_cold: a 2 uA sweep of the whole chip lost its operating point at 14 uA, where
  the trim rails inside the buffer's linear range. Fix: the CML's tanh is read from the cml cell
  alone.
- Agreement at ff_cold: the staged fits gave zt_err_db 0.62 dB, with the tia off by up to 0.8 dB
  between 6 and 8 GHz. Fix: cf across Rf and a joint refinement on Zt's magnitude over the row's
  band (0.22 dB). The figure is therefore a fit residual over the judged band, not a prediction.

## Noise band ended at 4.47 GHz (fixed)
The noise bench swept `dec 20 1e6 5e9`, and ngspice ends a dec sweep at the last
grid point below its stop frequency, 4.47 GHz, so the band from 4.47 to 5 GHz was missing from
every noise figure (422.8 nA at ff_hot). The model bench's noise record had the same sweep. Fix:
the noise bench's grid is anchored at 5 GHz (it starts at 997.6 kHz), and the model bench sweeps
to 10 GHz and integrates from exactly 1 MHz to exactly 5 GHz. The noise row reads 443.0 nA at
ff_hot and 390.6 nA at tt (`signoff sim signoff/itarix.toml noise --corner tt,ff_hot`).

## Planted fault of the model
The specification asks for a circuit fault that moves a figure of the model. The model bench
refits the model at every corner, so a slip that leaves a response the model can describe moves
its parameters but not model_zt. Each candidate below was run through the model bench with
`signoff sim signoff/itarix.toml model` on a patched copy.
- Rf1 at half its length (99.5 um): layout/core.py stopped with two stub clashes, so the core could
  not be drawn and nothing was simulated.
- sym series RC at ten times its resistance (25.4 um bars), and its capacitor at a tenth of its side
  (6.83 um): layout/core.py stopped again (a stub clash, and no free place for a plate stub).
- sym level-lift bypass at a tenth of its side (7.3 um): drawn and simulated. The bandwidth fell to
  1.18 GHz at tt, and the refit followed it with zt_err_db 0.42 dB at tt and 0.31 dB at ff_cold, so
  model_zt cannot catch it.
- cml back-terminations 100 um wide in place of 10 um: the transimpedance fell from 79.1 to
  64.3 dBohm at tt and the refit followed (zt_err_db 0.12 dB). This slip is kept as the fault
  (tests/faults/cml_termination_width.patch). It is caught by the project's own row eye_prbs15,
  the model's eye on 2^15-1 PRBS at 20 uApp in the sens bench, which fell from 170.6 to 31.1 mV at
  tt and from 128.6 to 22.6 mV at ff_hot.
The layout script's stub placement does not follow every change of a resistor's length or a
capacitor's side. That is a limit of layout/core.py, and it is left open.

## Dark side at overload: the catcher
Duty at 1 mApp missed at four corners on the extracted core (39.3 % at ss_cold, 44.8 % at tt) and
x_room at ss_cold (0.051 V). On '0' runs at the 504 uA operating point the sink's current had to come
through Rf and the two-unit D2 (1360 ohm a unit), `in` fell to 0.65 V, Q1 cut off and X climbed to
2.22 V, so the tia output crossed the dummy level on a slow tail one way and a fast edge the other.
The values inside that topology had been tried three times (DC loop acquisition, above).

### Two candidates on the schematic
Both were judged at ss_cold with the duty bench (1 mApp, 3.5 Gb/s range, from the op for the mean)
on the schematic, where today's circuit read 43.21 % (and 42.78 % in the 1.9 Gb/s range).
- Mean-driven Rf shunt (on a branch, schematic only, not drawn): an sg13_lv_pmos 8/0.13 um across
  Rf with its well on `out`, its gate from a replica pmos on the dummy's output fed by a tenth of
  the sink's current, and a second tenth switching an RC onto X. Duty 50.99 % (52.80 % in the
  1.9 Gb/s range), out - in on '0' runs +0.21 V, x_room 0.225 V at ss_cold, noise 456.4 nA at
  ff_hot on the schematic (458.4 before). With the shunt alone the tia's margin at 500 uA and
  ff_cold was 42.3 deg (at least 45); the switched RC on X brought it to 53.9 deg. It cost 0.14 GHz
  of bw and 0.10 GHz of bw_1g9 at ss_hot, and two new ports through dummy, core and itarix.
- Dark-side catcher: an npn13G2 (Nx 1) with its collector on vcc_ef, its emitter on `in` and its
  base at X less an offset across a resistor. Duty 47.56 % with 5 kohm and a 50 uA sink, 52.11 %
  with 3.5 kohm; Nx 2 gave 53.25 %.
The catcher was taken: four devices a stage, no port, and no change to the small-signal loop while
it is off.

### Attempt 1: catcher from X, no base capacitor (rejected)
Drawn above the clamps (base resistor rppd 14.4 um, about 4 kohm, 50 uA sink). On the extracted core
duty read 53.0 % at tt and 46.4 % at ss_cold. '0' bits overshot to out - in = 0.44 V at tt with D2
at 121 uA, because the base followed X only through the resistor and its own capacitance.
Variants at tt (the same extraction, one line changed): a 150 ohm emitter resistor 51.4 % (0.445 V
peak), 37.5 fF across the base resistor 51.5 % (0.356 V), 150 fF 52.2 % (0.270 V, D2 6 uA).

### Attempt 2: X-to-base capacitor (rejected)
A 150 fF cap_cmim, then 142 fF of metal fingers above the catcher (Cm_cc), with the 50 uA sink:
duty 49.6 to 52.4 % at the five corners, but noise read 450.2 nA at ff_hot and bw 2.53 GHz at
ss_hot (2.44 GHz while the base's stub ran beside the emitter's; the collector's stub now runs
between them). Cause, from the same extraction with the catcher's emitter left open: with a 0.2 V
offset the catcher leaked about 2 uA at 85 C, which took 0.56 dB off zt at ss_hot (79.28 to
78.72 dBohm) and raised the noise, and the base network's stub from the upper row to X's track
added 16 fF to X (22.7 to 38.8 fF of wiring).
Also tried and rejected: the capacitor from `out` instead of X (duty 46.0 % at ss_cold); a base
referred to `out` through a diode-connected npn at 20 and at 200 uA (duty 44.8 % at tt, 41.4 % at
ss_cold: Qc saturates, its collector on the 1.5 V rail, and the diode's source cannot give the base
current); the in-to-sw fingers narrowed from 17.5 to 11 fF (bw 2.71 GHz, noise 476.9 nA); no base
capacitor with 2 kohm and 100 uA (noise 464.7 nA, duty 53.3 % at tt).

### Attempt 3: offset that follows temperature (the design)
A larger sink stops the leakage (65 uA from the bias mirror: zt 79.19 dBohm at ss_hot, noise 431.9
nA at ff_hot), but the offset then spread with the corner (0.34 V at ss_cold, 0.25 V at ff_hot,
from rppd and the short mirror's drain voltage), and duty read 45.7 % at ss_cold. A mirror 2 um long
held the current at tt, ss_cold and ff_hot but gave 85 uA at ss_hot and 51 uA at ff_cold (duty
53.2 % at ff_cold). The sink is now an npn13G2 whose base is on vcc_ef, with (vcc_ef - Vbe) across a
7.7 kohm rppd, so the offset grows with temperature as the leakage would, and rppd's spread cancels
in the ratio of the two resistors: 0.267 V at the cold corners, 0.292 V at tt, 0.314 V at the hot
ones. Rda went from 257.7 to 330 um of rsil (bw_1g9) and the in-to-sw fingers from eight rows to
seven (15 fF, bw). With the sym loop of R18 merged, on the extracted core (signoff sim, one bench
at one corner): duty 50.3 to 52.5 % at the five corners, noise 447.4 nA at ff_hot, bw 2.56 GHz and
bw_1g9 1.42 GHz at ss_hot; and with a 65 uA mirror sink, x_room 0.169 V at ss_cold.
The catcher's figures in the whole sign-off run are in the README.

### Start-up record stalled at ff_cold
With the catcher, the startup bench's 1.9 Gb/s record at ff_cold stopped on 'timestep too small' at
11.9 us, at the X floor npn (xtia_xqfl), with the record's largest step at 50 ns; at 40 ns it
stopped at the same time. With the largest step at 25 ns it ran through: settle 76.8 us at ff_cold.
The bench now holds the step to 25 ns at every corner, which costs CPU time.

### Core alone: operating point at ff_cold and ss_hot
With the catcher, the core's own bench (layout/core_zt.sp, ideal bias) found no operating point at
ff_cold, and with a nodeset of 0.75 V on in and in_d none at ss_hot; from 0.70, 0.78 and 0.80 V it
converged at tt, ss_hot and ff_cold to the same figures (70.34, 71.89 and 68.53 dBohm). The bench
now sets 0.78 V, and its follower rail is 1.5 V, the chip's (it was 1.75 V, from before the
headroom redesign).

## Bias layout

### One MIM of 200 um
The schematic's 60 pF XCef was one cap_cmim of 200 x 200 um. The kit's DRC deck allows at most
5625 um2 a MIM (MIM.g), so the first drawn block failed DRC on it. XCef is now nine MIMs of 66.7 um
(m=9 in the schematic, 60.16 pF against 60.03 pF in a one-line AC check at tt), drawn as a 3 x 3
grid whose top plates join on TopMetal1 and bottom plates on Metal5. The row figures did not move.

### Via arrays on the rail stubs
The first run also failed M4.c1, M5.c1, V3.c1, V4.b and a notch on Metal2 to Metal5: the wide
stubs' via arrays at the tracks reached past the Metal3 stub and the Metal4 track ends, an even
array set its cuts 0.25 um from the single via that finish() adds in a stub's middle, and XRbl's
array box stood 0.02 um from the resistor's own pad stack. The helper now covers the array with
Metal3 (or Metal5) and Metal4, uses odd counts so that one cut lies on the middle, and XRbl's box
keeps 0.27 um from the pad stack. The second run had no violation.

## Drawn cml

### make layout removed the GDS
With the pattern rules for drawn blocks, make treated build/NAME.gds as an intermediate file and
deleted it once the extracted netlist was written, so DRC, LVS and every bench of a configuration
with a layout key found no GDS ("there is no file build/core.gds"). The Makefile now lists each
drawn block's GDS as secondary, and make keeps it.

### The cml's faults as layout slips are refused before they are simulated
The three cml faults were redrawn as slips of layout/cml.py (10 tail units in place of 100, 6 um
emitter resistors in place of 0.6 um, 100 um back-terminations in place of 10 um). On a copy of
the tree with one patch applied and `make layout`, `signoff sim signoff/itarix.toml ac` gave no
figure: signoff compares the extracted netlist's device sizes with the schematic before it
simulates ("build/cml_extracted.spice is not an extraction of this cell: XMt is sg13_hv_nmos W=500
L=1 in the schematic and W=50 L=1 in the layout"), so every row of the fault run is unmeasured.
With spice/cml.sp changed alike in the copy, so that the drawing matches its schematic, the
extracted preamp's zt falls below the row's 74 dBohm in each case:

| slip | corner | zt |
|---|---|---|
| tail of 10 units | ff_hot | 59.87 dBohm |
| emitter resistors 6 um long | ff_hot | 73.02 dBohm |
| back-terminations 100 um wide | tt | 64.28 dBohm |

The design at tt gives 79.10 dBohm in the same run. Fix: each fault patches the line of
spice/cml.sp that layout/cml.py reads its size or count from, with `build = "make layout"`, so
the script draws the slip and the drawing still matches its schematic; the rows then see it.

## dcloop layout
- The first drawing failed DRC MIM.g twice: a 115 um plate of the integrating capacitor is 13225
  um2, and the kit allows 5625 um2 a MIM. Fix: six 66.4 um plates (the same area), the schematic
  cut alike (XCi1 to XCi6).
- The lv sink (l 0.13 um) put its source and drain stubs 0.51 um apart, under the stubs' 0.6 um
  pitch. Fix: the sources of XNs and XNd join their body taps on Metal1 (draw.py, mos_tied).
- The pair arrays in two rows failed TGO.e (86 places) and then NW.e1 once: each unit's thick oxide
  stood 0.5 um from the next row's, and the shared well came 0.5 um past the first tap. Fix: one
  thick-oxide shape over both rows, the well 0.9 um past the first tap.

## Model from block runs

The model bench takes every parameter from block runs at the corner (the core alone with the cml
as its load, the cml alone, the dcloop alone) and only compares the whole preamp's AC.
- The first cut read the cml's tanh from its DC sweep and fitted only a pole to its AC, and the
  fit stopped at an rms residual of 0.113 (limit 0.1). Cause: the DC sweep's slope at balance
  (2.98 at tt) carries the npns' self-heating, while the AC gain above 100 MHz is 2.78, and the
  tanh fitted to the whole sweep gave 3.24. Fix: the tanh's slope and the cml's own pole are
  fitted to its AC (v_cml 90.5 mV at tt), and the DC sweep gives the swing and the termination.
- With the cml's pole, model_zt on the schematic cml, dcloop and bias read 0.41 to 0.57 dB at
  the five corners as a prediction (it read 0.12 to 0.26 dB as a fit residual before).

## Cheaper long benches

The plan's way to cut the long benches' CPU time was a longer step where the record is slow.
- headroom, the dark records' step outside the bursts from 20 to 100 ns: at ss_cold on the whole
  preamp extracted ngspice stopped 22.7 us into the 1.9 Gb/s record with 'timestep too small' on
  the tia's X floor npn. The 20 ns step stays.
- startup_ms, the 1 ms ramp's step from 50 to 250 ns and then 100 ns: ngspice stopped on the same
  npn during the ramp (672 us at ff_cold, 764 us at ss_cold). At tt the 250 ns record gave the
  same settling in a quarter of the time. The 50 ns step stays.
- eye and duty, the step from 5 to 10 ps: the figures moved by 0.05 mV (eye at ff_hot) and under
  0.01 % (duty at ss_cold), for 36 % and 12 % less time. Kept.
- headroom, the two 30-bit records from the mean's operating point from 2 to 10 ps: at ss_cold
  the rows' figures (from the dark records) were unchanged, and the mean records' own room and VCE
  moved by under 1.5 mV, for 15 % less time. Kept.
- Grounding the extracted couplings under 1 fF on both nets: in the core it raised bw at ss_hot
  from 2.548 to 2.612 GHz and the noise at ff_cold to 455.5 nA (limit 450), since together they
  shape the tia loop's peaking; in the cml, dcloop and bias alone it left the figures unchanged
  and saved no time that a run on an idle machine could show. Not kept.
- With the ramp bench added, the clean-clone `.ci/run` of 761733e used 205.7 core-minutes, over
  the 180. Shorter start-up records (300 us, and 200 us past the 1 ms ramp) and sens at 10 ps
  brought the run of 840cbd6 to 193.1, still over. With the start-up kick of the supply-ramp fix
  (vcc_ef follows the supply), the startup bench's step went from 25 to 50 ns, and it did not
  stall at the five corners (settle_us 138.83 us at ss_hot against 138.79 us). startup_ms at
  100 ns passed the run of 9c52a2a (5.61 against 5.67 us), but with the substrate tie rows of
  f21dc26 (see Latch-up below) its 1.9 Gb/s record at ff_cold stopped 672.7 us into the ramp (the
  X floor npn, in the clean-clone run of f21dc26), so startup_ms stays at 50 ns (5.67 us at ss_hot,
  all five corners run). The headroom bench's dark records at 50 ns outside the bursts still
  stopped at ss_cold (22.9 us, the X floor npn), so they stay at 20 ns. The model's PRBS15
  records in sens went to 20 ps: sensitivity moved by 0.003 uApp at most (tt, ff_cold).

## Latch-up: long nmos beyond a substrate tie's reach

Seen: the kit's rule LU.b, read on each part of N+Activ outside NWell, found five parts beyond
20 um of a substrate tie: in the core the follower pull-downs XMpd of both tia stages (37.7 um
long) and the sym tail XMt (61.0 um), in the dcloop the two halves of the OTA tail diode XNx
(62.6 and 73.0 um), up to 39 um from a tie. Cause: each MOS had one body tap, at its left end;
the kit's DRC deck, which the sign-off runs, keeps a shape whole when any point of it lies within
a tie's 20 um, so it passed them. Fix: a row of substrate ties along the far side of every nmos
whose fingers span more than 15 um (layout/draw.py), which also lands along the cml's two tail
halves, and layout/latchup.py, which checks each part in `make test` (farthest part 14.0 um, in
the dcloop).

## Fault builds side by side

The first clean-clone CI run with every block drawn failed the faults check: the build of
cml_degeneration_decimal stopped in the kit's PCell library with "No such file or directory:
'/tmp/bondpad_code_pre.py'". signoff builds the fault copies side by side, and the library writes
each preprocessed PCell module to one fixed name in the temporary folder and removes it after
loading, so one copy's KLayout removed the file that another was loading. Fix: each KLayout run of
`make layout` gets a temporary folder of its own under the copy's build/ (TMPDIR). The other two
faults were caught in that run: the tail by zt (59.9 to 66.4 dBohm at the five corners) and the
back-terminations by eye_prbs15 (22.4 to 40.7 mV).

## Supply ramp: VCE above 1.5 V while the supply comes up

The ramp bench runs the first microseconds of the startup row's 0 to vdd ramp in 1 us and reads
the VCE of every npn13G2 (four extracted blocks). Its first run read 1.801 V at ss_cold: the cml's
pair at 781 ns, with the vdd pin at 1.84 V and the 100 uA bias present from the start, its
emitters at 0.02 V and its collectors at the supply. The other corners read 1.538 to 1.660 V. With
the bias current ramping with the supply, the catcher's sink XQs in both stages read 1.59 to
1.60 V (ss_cold, ff_cold), its collector on cb, which followed X to the supply, while its base
vcc_ef was below 0.8 V.

Cause, from the records: vcc_ef lagged the supply. The bandgap's start-up node su is lifted only by
XPo7 from the pmos mirror, which does not run below about 1.3 V at ss_cold, and XCgg holds the
bandgap's pmos gates at the supply as it rises, so the bandgap started at 1.47 V during the ramp
(near 0.6 V in a DC sweep of the supply). Until vcc_ef came up, the tia outputs, and with them the
sym loop's reference ld, sat near 0 V, so the loop turned XMcm off. When the sym pair then began to
conduct, m fell by the tail's 0.84 V across Rcm, and the cml's bases with it.

Attempts, each on scratch copies of the extracted netlists (ramp records, then the stab bench):
1. Start-up kick alone: 200 fF from vdd to su, XMsu 4 um wide, and XMpu holding the pass device on
   while su is high. The bandgap started near 1.2 V and ss_cold read 1.461 V, but the sym pair
   read 1.684 V at ff_hot and 1.63 V at ff_cold at the end of the ramp. With ld up early, the
   loop's target ld + shift lies above the supply until vdd reaches about 2.1 V (ff_hot), so the
   loop railed with XMcm's gate at 0 V and its 4 pF Miller capacitor charged by 2 V. Unwinding at
   the first stage's 20 uA took about 400 ns, while m followed the supply. The unchanged design
   shows the same windup at a slower ramp: 1.708 V at 3 us and 1.510 V at 10 us (ff_hot, 1.9 Gb/s).
2. A faster loop with the kick: the second stage doubled, 1.679 V (ff_hot); the first stage's tail
   four times larger, 1.608 V; a 1.5 to 2.5 pF capacitor from vdd to the loop's output, 1.686 V.
3. A target limit: the loop held at m = vdd - 80 mV (an ideal source in the scratch copy) read
   1.57 V at ff_hot in the 1.9 Gb/s range, and 1.474 V with the first stage at eight times its
   tail. Built with a pmos from m into kms gated from a replica 40 mV below vdd, the stab bench's
   operating point at a 500 uA mean did not converge at tt. A 2.5 kohm source resistor on that
   pmos made it converge and left m at tt unchanged, but the first stage's fourfold gm moved the
   loop's crossing from 4.5 to 49 MHz and its margin to 49.3 deg at ss_cold. Larger source
   resistors made it worse (22.8 deg with 10 kohm). An input pair of half the width (2 um) gave
   the tail's slew without its gm: symcm_stability 72.3 to 91.9 deg.

Fix: the kick, the sym loop's first stage at 160 uA with 2 um input devices and eight-unit loads,
its second stage doubled, and the target limit with its source resistor. The design's own runs
of the ramp, stab and stab_mid benches are in the README.

## Noise below 1 MHz from the dark-side clamps

The noise bench integrated from 997.6 kHz, so the band from the DC loop's dark corner (5.1 kHz at
ff_hot) to 1 MHz, which the loop passes, was left out. Integrated from 100 Hz the row read 487.6 nA
at ff_hot and 466.3 nA at ff_cold (at most 450 nA; 445.4 and 445.1 nA from 1 MHz).

Cause: per-device integrals over the bands, from a scratch copy of each corner's noise deck,
put 221 nA at ff_hot on the signal tia's two-unit D2 and 171 nA on the dummy's, 128 nA of each in
the decade pair from 10 kHz to 1 MHz. The kit's schottky_nbl1 carries a substrate pnp whose base
is the cathode and whose flicker noise (AF 0.53) follows its leakage base current, the junction
leakage when hot and the gmin current when cold. D2's cathode is `in` in the signal tia and
`in_d` in the dummy, so both currents flow into an input. The dummy's output low pass passes this
band. D1's cathode is the stage's output, where its pnp's current does no harm.

Attempts (scratch copies, ff_hot and ff_cold, 20 points a decade):
1. D2 at one unit in both stages: 451.5 nA at ff_hot, 448.2 nA at ff_cold. Missed at ff_hot.
2. The dummy's D2 with both ends on its output, two units in the signal tia: 457.0 nA at ff_hot,
   450.1 nA at ff_cold. Missed.
3. Both: 435.2 nA at ff_hot, 439.9 nA at ff_cold. Kept. The duty records at ss_cold, ss_hot and tt
   moved by under 0.07 % (52.62 % at ss_cold).

Fix: D2 is one unit, and the tia has a port `clamp` for D2's cathode: `in` in the signal stage and
the stage's own output in the dummy, whose D2 stays drawn for the match but carries nothing. The
dummy never sees more than the trim's current, so its clamps never conduct. The model bench
integrates the model's noise over the same band.
