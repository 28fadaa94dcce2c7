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

## tia: emitter follower above 1.5 V at 1 mApp (open)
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
Fix: open; listed in signoff/pending (rows vce and vce_dark_start).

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
