# Itarix

Itarix is a differential PIN-photodiode preamplifier: hard IP for the receive lane of a short-haul
optical-link chip in IHP SG13G2 at 2.5 V. It turns a 20 uApp photocurrent at 3.5 Gb/s into a
differential eye across a 100 ohm load; a static pin, `rate`, selects a 1.9 Gb/s range with more
transimpedance. Its technique is a DC-control loop: a MOS gm-C integrator on cap_cmim senses the
output buffer and pulls current from the signal input (the mean photocurrent) and from the dummy
input (a trim of either sign in the dark), so the operating point and the duty cycle hold at high
input levels.

Every block is a hand-written ngspice subcircuit on the kit's devices (`spice/`), and every figure
below comes from a plain ngspice bench (`benches/`) run by the sign-off command. All four blocks
are drawn: the core (tia, dummy and sym) by `layout/core.py`, and the cml, dcloop and bias by
`layout/cml.py`, `layout/dcloop.py` and `layout/bias.py`, on drawing helpers they share
(`layout/draw.py`). Each passes DRC and LVS in its own `signoff/NAME.toml`, and every row of
`signoff/itarix.toml` simulates the four extracted blocks, joined by the top's wire estimates in
`spice/itarix.sp`. The Verilog-A model (`model/itarix.va`) takes its parameters at each corner from
block runs (the core alone, the cml alone, the dcloop alone) in the `model` bench, which then
compares it with the whole preamp's transistors; the `sens` bench runs it on 2^15-1 PRBS. The
datasheet is doc/datasheet.md.

## Block diagram

```
  vdd (1 nH bond wire)                                          outp  outn -> 100 ohm differential
                                                                  ^     ^
  PD 250 fF      +--------+  vs                  +----------+ sp,sn +----------+
  1 nH --> in -->|  tia   |--------------------->|   sym    |------>|   cml    |
             ^   | CE Q1, |                      | pmos lift|       | 50 ohm   |
             |   | cascode|   vd  +----------+   | npn pair |       | back-term|
             |   | EF, Rf,|   +-->| RC low   |-->| CM load, |       +----------+
             |   | clamp  |   |   | pass     |   | shunt sw |             | outp, outn
             |   +--------+   |   +----------+   +----------+             v
             |   +--------+   |                                    +------------+
             |   | dummy  |---+                                    |   dcloop   |
             |   | tia +  |<------ idum: trim, +-It .. -It ---------| sense RC,  |
             |   | 250 fF |        (in_d)                          | MOS gm-C   |
             |   +--------+                                        | on 40 pF,  |
             +---------------- isig: signal sink, 0 .. 600 uA -----| start-up   |
                                                                   | boost      |
                                                                   +------------+
  ibias (100 uA), rate --> [ bias: mirrors, vcas, vcc_ef regulator, rate_b, decoupling ] --> all
```

`core` = tia + dummy (with its low pass) + sym, the unit that is drawn common-centroid
(doc/layout.md).

| file | block |
|---|---|
| `spice/tia.sp` | npn13G2 common-emitter input (two Nx 5 halves), cascode with a buffered base, npn floor on X, emitter follower on the 1.5 V vcc_ef rail, rsil Rf with an hv-nmos range switch, antiparallel schottky_nbl1 clamps as unit devices (8 and 1), dark-side catcher (npn follower from X less about 0.3 V into `in`) |
| `spice/dummy.sp` | one tia with a 250 fF cap_cmim on its input and a ~20 MHz rppd/cap_cmim low pass on its output; its dark-side clamp sits idle on its output |
| `spice/sym.sp` | hv-pmos level lift, degenerated npn pair as a cross-quad, load node held by a loop at the lifted dummy level plus a bandgap-referred shift and kept below vdd by a target limit, hv-pmos range shunt |
| `spice/cml.sp` | degenerated npn pair, 10 mA tail, 50 ohm rppd back-terminations |
| `spice/dcloop.sp` | sense RC, two-stage MOS gm-C integrator (40 pF cap_cmim), trim and signal sink, slew-boost start-up aid |
| `spice/bias.sp` | mirrors of the bench's 100 uA, vcas, 1.5 V vcc_ef regulator on a bandgap with a start-up that follows a fast supply ramp, hv inverter for rate_b |
| `spice/core.sp`, `spice/itarix.sp` | the levels above: core, and the top (`in outp outn ibias rate vdd gnd`) |

## Results

Every bench simulates the four drawn blocks (core, cml, dcloop and bias) as extracted from their
layouts by `layout/extract.py`, joined by the top's wire estimates in `spice/itarix.sp`. model_zt
compares the Verilog-A model, whose parameters come from block runs at each corner, with the whole
preamp's transistors, and sensitivity and eye_prbs15 are figures of that model. The figures come
from `signoff run signoff/itarix.toml` on 2026-12-24 in the clean-clone run of `.ci/run` on commit
03ee3e0 (ngspice 45, the five corners of the locked limits, 30 mismatch seeds at tt). The commits
after it change documents, comments and the plots drawn from that run, the loop of
layout/latchup.py, which prints the same lines for the four blocks, and the order of mos()'s two tie
branches in layout/draw.py, after which `make layout` writes the same extracted netlists byte for
byte. The worst corner of each row is given; doc/results.md has every corner, and the datasheet
(doc/datasheet.md) gives each figure as min, typ and max with its source.

| row | limit | worst | corner | state |
|---|---|---|---|---|
| transimpedance, 3.5 Gb/s (zt) | >= 74 dBohm | 76.4 dBohm | ff_hot | met (79.1 at tt) |
| -3 dB bandwidth, 3.5 Gb/s (bw) | >= 2.5 GHz | 2.59 GHz | ss_hot | met (3.74 at tt) |
| transimpedance, 1.9 Gb/s (zt_1g9) | >= 80 dBohm | 84.9 dBohm | ff_hot | met |
| -3 dB bandwidth, 1.9 Gb/s (bw_1g9) | >= 1.4 GHz | 1.460 GHz | ss_hot | met |
| input-referred noise, 100 Hz to 5 GHz (noise) | <= 450 nA | 439.5 nA | ff_cold | met (434.0 at ff_hot, 386.3 at tt) |
| noise, stretch (noise_stretch) | <= 350 nA | 439.5 nA | ff_cold | missed (stretch, gates nothing) |
| eye at 3.5 Gb/s, PRBS7, 20 uApp (eye) | >= 70 mV | 120.1 mV | ff_hot | met (163.6 at tt) |
| bit errors at the eye centre (function_tt, function) | 0 | 0 | all | met |
| duty cycle at 1 mApp (duty) | 47 to 53 % | 52.44 % | ss_cold | met (50.21 to 52.44 % over the five corners, 51.61 at tt) |
| dark offset, mean +- 3 sigma, 30 seeds (offset) | +-1.5 mV | -0.57 / +0.86 mV | tt | met |
| supply power (power) | <= 80 mW | 74.6 mW | tt | met |
| DC-loop low corner (dc_loop_corner) | <= 200 kHz | 93.2 kHz | ff_cold | met |
| largest npn collector-emitter voltage, dark and 1 mApp records (vce), and while the supply ramps from 0 to vdd in 1 us (own row vce_ramp) | <= 1.5 V | 1.475 V | ss_cold | met (in the ramp, the signal tia's catcher XQs, 1.364 V at tt; in operation 1.445 V at ff_cold, the cml's off side) |
| tia loop phase margin, dark and 500 uA, every crossing (tia_stability) | >= 45 deg | 60.9 deg | ff_cold | met |
| DC-loop phase margin (loop_stability) | >= 45 deg | 64.1 deg | ss_hot | met |
| start-up settling from a 1 us ramp (startup) | <= 500 us | 138.8 us | ss_hot | met |
| model against transistors, 10 MHz to the bandwidth (model_zt) | <= 1 dB | 0.64 dB | ff_cold | met (a prediction from block runs; 0.54 at tt) |
| sensitivity at BER 1e-12, PRBS15, from the model (sensitivity) | <= 6 uApp | 6.40 uApp | ff_cold | missed (stretch, gates nothing; 5.61 at tt) |
| own: the model's eye on PRBS15 at 20 uApp (eye_prbs15) | >= 70 mV | 127.8 mV | ff_hot | met (170.9 at tt) |
| own: VCE from the dark start, through the acquisition (vce_dark_start) | <= 1.5 V | 1.445 V | ff_cold | met |
| own: room vdd - X at 1 mApp (x_room) | >= 0.1 V | 0.196 V | ss_cold | met |
| own: start-up settling after a 1 ms ramp (startup_ms) | <= 500 us | 5.7 us | ss_hot | met |
| own: vcc_ef regulator margin (reg_stability) | >= 45 deg | 50.1 deg | ff_cold | met |
| own: bandgap amplifier margin (bg_stability) | >= 45 deg | 89.2 deg | ff_cold | met |
| own: tia loop margin at a 250 uA mean (tia_stability_mid) | >= 45 deg | 60.9 deg | ff_cold | met |
| own: sym common-mode loop margin (symcm_stability) | >= 45 deg | 72.3 deg | ss_cold | met at all five corners |
| own: the same at a 250 uA mean (symcm_stability_mid) | >= 45 deg | 72.4 deg | ss_cold | met at all five corners |

The duty and headroom benches also print the tia's out - in on '0' and '1' bits and the dark-side
clamp D2's current (R16). On the duty record, sampled at the tia's own eye centre, out - in on
'0' bits reaches 0.30 V at ss_cold and 0.38 V at ss_hot, and on '1' bits -0.47 to -0.53 V. D2, one
unit device, carries under 0.01 uA at the operating point at every corner. On '0' bits it carries
up to 0.4 uA at ss_cold, 1.5 uA at ff_cold, 20 uA at tt and 41 to 50 uA at the hot corners, where
the catcher's knee is softest, so the review's aim of under 1 uA holds at ss_cold only.

Each drawn block has its own sign-off configuration, run by `make test` in the same clean-clone
run: DRC 0 errors with the kit's KLayout deck (density and antenna rules not run), LVS match, and
one row on the block alone. The kit's deck keeps an N+Activ shape whole when any point of it lies
within a substrate tie's 20 um, so for its latch-up rule LU.b `make test` also runs `make latchup`
(`layout/latchup.py`), which takes each part of N+Activ outside NWell: the farthest part lies 12.0
um from a tie in the core, 6.5 um in the cml, 14.0 um in the dcloop and 10.0 um in the bias (at most
20). doc/layout.md has the details.

| block | area | own row | worst of tt, ss_hot, ff_cold | verdict |
|---|---|---|---|---|
| core (`signoff/core.toml`) | 0.222 mm2 | core_zt, at least 65 dBohm | 68.5 dBohm | SIGNOFF PASS, layout fault caught by LVS |
| cml (`signoff/cml.toml`) | 0.0152 mm2 | cml_bw, at least 8 GHz | 35.5 GHz | SIGNOFF PASS |
| dcloop (`signoff/dcloop.toml`) | 0.133 mm2 | dcloop_sink, at least 600 uA | 704.5 uA | SIGNOFF PASS |
| bias (`signoff/bias.toml`) | 0.134 mm2 | vcc_ef, 1.45 to 1.55 V | 1.4951 V | SIGNOFF PASS |

The blocks take 0.505 mm2 in all.

The three planted circuit faults are slips in spice/cml.sp, whose sizes and counts layout/cml.py
reads, so `make layout` draws each slip into the extracted cml. In the clean-clone run of 03ee3e0
the tenfold smaller tail was caught by zt at every corner (59.9 to 66.4 dBohm), the tenfold
degeneration by zt at ff_hot (73.0 dBohm), and the back-terminations drawn ten times too wide by
eye_prbs15, the model's eye from block runs (22.4 to 40.8 mV). The model follows any slip whose
response it can describe, so model_zt does not catch such a fault.

The eye at typical (from `make`) and the transimpedance at typical in both ranges and at three input
means (from `make plots`), both on the four extracted blocks, drawn by benches/post.py from the eye
and ac records at tt of the clean-clone run of 03ee3e0. The datasheet's plots (`make datasheet`) are
in doc/datasheet.md.

![eye](doc/eye.png) ![transimpedance](doc/zt.png)

Supply 2.5 V (2.375 to 2.625 V), -40 to 85 C. `.ci/run` on a clean clone of commit 03ee3e0, with an
empty HOME, took 1012 s on 8 cores, used 82.8 core-minutes of CPU time, and ended SIGNOFF PASS for
all five configurations (the three circuit faults and the core's layout fault caught). CPU time also
varies from run to run with the host and with how the benches share the machine: the clean-clone run
of 9c52a2a (before the tie rows, startup_ms at 100 ns) used 141.0 core-minutes, its headroom runs
taking 436 s each against 200 s here. pytest passes with OPENBLAS_CORETYPE set to Haswell and to
Sandybridge, and the model bench at tt prints the same bytes under both as in the CI run (model_zt
0.543403 dB); CI sets no kernel. SkylakeX was not run on this tree: its host's CPU has no AVX-512,
and OpenBLAS stopped on an illegal instruction. It last ran on the tree of b598b35, on a host that
had it, with pytest passing and the model bench's bytes unchanged; the Python code since changes
only the layout scripts (layout/draw.py, layout/latchup.py) and adds the latch-up check's cases and
test, none of which calls numpy.

The time each bench took in the run of 03ee3e0 is listed below (`python3 doc/bench_times.py
build/signoff/itarix`). Each run of a bench is one single-threaded ngspice or Python process at a
time, from its deck to its last file, with up to eight running at once.

| bench | runs | seconds | per run |
|---|---|---|---|
| headroom | 5 | 999 | 200 |
| startup_ms | 5 | 948 | 190 |
| duty | 5 | 485 | 97 |
| stab | 5 | 367 | 73 |
| sens | 5 | 279 | 56 |
| startup | 5 | 221 | 44 |
| eye | 5 | 189 | 38 |
| offset | 30 | 176 | 6 |
| ramp | 5 | 150 | 30 |
| stab_mid | 5 | 106 | 21 |
| model | 5 | 79 | 16 |
| ac | 5 | 75 | 15 |
| noise | 5 | 30 | 6 |
| power | 1 | 7 | 7 |
| all | 91 | 4111 | |

The rest of the 82.8 core-minutes went to the fault copies (194 s of wall time), the five
configurations' DRC, LVS and extraction, `make layout`, `make latchup` and pytest.

## Where the circuit departs from the plan

Each departure from the architecture plan that a simulation forced (doc/failures.md has the runs):
- tia: the follower's collector stays on a stiff rail, vcc_ef, lowered to 1.5 V, rather than a node
  held at out + |Vgs| (that node's 0.8 pF let the follower saturate for 1.2 ns on light-off edges,
  duty 43.5 % at tt) or a 2 Vbe replica with an AGC (its lowest emitter level follows the X floor,
  not Vbe). The cascode base is vcas less 0.07 V through a matched hv-pmos follower pair (240 uA),
  and an npn floor on X (base vcas, collector vcc_ef) keeps the cascode out of saturation. The
  dark-side clamp D2 is one unit device and the light-side D1 eight. Each schottky_nbl1 unit
  carries a substrate pnp whose base is its cathode, and the pnp's modelled flicker noise flows
  into D2's cathode node, so the tia's port `clamp` takes D2's cathode: `in` in the signal stage
  and the stage's own output in the dummy, whose D2 carries nothing. The follower's pull-down is
  4.5 mA.
- sym: the level lift is an hv-pmos source follower with an 8 pF bypass; a series RC across the
  collectors cancels the HBTs' self-heating gain step. A two-stage loop driving a pmos beside a
  190 ohm resistor holds the load node m, where the off collector sits, at the lifted dummy level
  ld plus 1.14 x (1.22 V - Vbe), taken from a divider on vcc_ef through a degenerated npn mirror,
  so rppd's spread cancels (R18); the lift's sources are 175 uA. A target limit (a pmos from m into the
  loop's sense node, gated from a replica below vdd) holds m below the rail while the supply ramps
  up and the target lies above it, so the loop's Miller capacitor does not wind up there. Its knee
  is soft: at the ss corners, where the target sits close below vdd, it also conducts at the
  operating point and holds m somewhat below the target; at tt and the ff corners it carries next
  to nothing. The loop's first stage runs at 160 uA
  with 2 um input devices, for slew without more gain. The sym x cml gain does not follow rsil as
  R10 planned.
- cml and sym tails are hv-nmos unit mirrors, not npn mirrors (beta falls to 312 at ss_hot).
- dcloop: the integrator's input pair is hv nmos (2000 um2 a device), not lv pmos, because the
  sensed common mode (vdd - 0.25 V) leaves no room for a pmos pair. The gain stage's load sinks
  twice the slew boost's current, so the acquisition from the dark has no wrong-way start.
- bias: vcas is two Vbe plus ~0.19 V; vcc_ef is a regulator on a bandgap with a 1.5 mA floor load,
  which holds its margin above 45 deg with the followers' current off the rail. The bandgap's
  start-up node is kicked from vdd through 200 fF and holds the pass device on while the bandgap
  starts, so vcc_ef follows a 1 us supply ramp (without it the bandgap started at 1.47 V in the
  ramp at ss_cold, and the cml pair reached 1.80 V).
- The drawn core's parasitics moved four values (doc/failures.md, Extracted core): a metal finger
  capacitor from in to sw in each stage (15 fF since the catcher) damps the tia loop's 3 GHz peak
  in the 3.5 Gb/s range; the X damping is Rda 330 um and Rdb 114.4 um of rsil, so the 1.9 Gb/s
  range is damped less; the sym common-mode loop's zero resistor is 5 kohm; and the cml's emitter
  resistors are 1.1 ohm, which holds the off side's VCE under 1.5 V at ff_hot.
- tia, dark side at overload: the plan's two candidates were compared on the schematic at ss_cold
  (doc/failures.md, Dark side at overload). The dark-side catcher was taken over the mean-driven
  Rf shunt, which needed a replica, two sink copies, a switched RC on X and new ports. The catcher
  is an npn (Nx 1) from vcc_ef into `in` whose base sits at X less about 0.3 V: a 3.2 kohm rppd
  from X, a 142 fF metal-finger capacitor from X, and a sink of (vcc_ef - Vbe) over 7.7 kohm, so
  the offset grows with temperature and the catcher leaks under 0.2 uA in the dark at 85 C. Rda
  went to 330 um (bw_1g9) and the in-to-sw fingers to 15 fF (bw). The catcher is drawn above the
  clamps in layout/core.py.
- Drawing the blocks changed three schematics without changing their circuits: the bandgap's
  Nx 8 npn is eight Nx 1 units round its Nx 1 partner (a common-centroid cluster), and the kit's
  largest MIM (5625 um2, rule MIM.g) splits the 60 pF vcc_ef capacitor into nine plates and the
  dcloop's 40 pF integrating capacitor into six.
- The 250 uA mean's loop margins are their own rows (tia_stability_mid, symcm_stability_mid) in a
  bench of their own (stab_mid), so that an operating point lost there leaves the other margins
  standing.

## Commands

    make            # the main job: the eye at typical, its figures, and doc/eye.png
    make test       # the test command: pytest, make latchup, then `signoff run` on each configuration in signoff/

| target | what it does | in CI |
|---|---|---|
| `make sim BENCH=ac CORNER=tt` | one bench at one corner, while working | no |
| `make plots` | the eye and the transimpedance at typical, doc/eye.png and doc/zt.png | no |
| `make model` | build/itarix.osdi from model/itarix.va (OpenVAF) | yes, before sign-off |
| `make layout` | each drawn block's build/NAME.gds, build/NAME_extracted.spice and build/NAME_lvs.sp, its picture doc/NAME_layout.png, and the floorplan doc/floorplan.png | yes, before sign-off |
| `make latchup` | the kit's latch-up rule LU.b on each part of every drawn block's N+Activ outside NWell (`layout/latchup.py`); fails where a part lies beyond 20 um of a substrate tie | yes, before sign-off |
| `make corners` | each block's short benches at eight crossed corners, doc/crossed_corners.md's table | no |
| `make ramps` | the ramp bench at supply ramps of 0.5, 0.7 and 10 us at the five corners, its table printed | no |
| `make mismatch` | the offset's 30 seeds at ss_hot and ff_cold, doc/mismatch.md | no |
| `make records` | the model's duty cycle and eye from 5 uApp to 1 mApp on PRBS15 and its BER bathtub at 20 uApp, doc/model_records.md | no |
| `make datasheet` | the datasheet's plots (doc/ds_*.png) from the last sign-off run and doc/model_records.csv | no |

`.ci/run` installs what it uses (the Python packages at the versions pinned in
`requirements.txt`), prints `signoff/pending`, runs `make test`, prints the CPU time it used, and
fails when sign-off ends SIGNOFF FAIL.

## Tools

- `signoff`, the project's sign-off command (on PATH; `signoff help`). It is a tool the project
  needs: it runs the benches at the five corners of `signoff/itarix.limits.toml` and the 30
  mismatch samples, holds each figure to the specification, and runs DRC, LVS and extraction of
  each drawn block (core, cml, dcloop, bias). Only its last line `SIGNOFF PASS` means signed off; `SIGNOFF OPEN` means every
  failure is on the pending list.
- ngspice 45, with the IHP SG13G2 kit in `$PDK_ROOT` (`ihp-sg13g2`).
- KLayout with the kit's PCells, DRC and LVS decks, and Magic for the wiring capacitance
  (`layout/`).
- Python 3 with numpy, scipy, matplotlib and pytest (`itarix/`: raw reader, eye, duty cycle, offset,
  loop margins, settling, worst-of-lanes, plots, the model's fits, BER and sensitivity, clamp
  current). The model's fits use MINPACK's Levenberg-Marquardt through scipy, which calls no BLAS,
  so they give the same result under any OpenBLAS kernel.
- OpenVAF, which compiles the Verilog-A model (`make model`, build/itarix.osdi), loaded by every
  simulation of `signoff/itarix.toml`.

## Pending

`signoff/pending` lists every row not met and every part not built yet, each with its reason; CI
prints it. Now: the two stretch rows, noise and sensitivity, which are missed and gate nothing,
and the specification's later work, which is not built yet: the limiting post-amplifier (`la`)
and the loss-of-signal detector (`los`), with its counter logic (`los_logic`) and that logic's
planted fault (`los_logic_fault`). Every locked row is met at the five corners.

## Documents

- `doc/datasheet.md`: the datasheet, with its plots from `make datasheet`.
- `doc/results.md`: every figure per corner, generated by `doc/results.py` from the CI run.
- `doc/model_records.md`: the model's long records (`make records`), generated by `benches/records.py`.
- `doc/design_review.rst`: the review table, findings R1 to R25 and cases C1 to C5, each with what covers it.
- `doc/failures.md`: each design failure met, its cause and its fix, with every recorded attempt.
- `doc/layout.md`: the four drawn blocks and the floorplan, their matching, DRC, LVS and extraction.
- `doc/crossed_corners.md` and `doc/mismatch.md`: the runs outside CI, the eight crossed corners
  and the mismatch at ss_hot and ff_cold, both on the extracted core.
- Simulation settings that bear on figures: every bench runs with `.option gmin=1e-15` (the kit's
  Schottky model makes flicker noise from ngspice's default gmin leakage), `rshunt=5e10` and
  `abstol=1e-11` (operating-point convergence, every bench alike, set in `signoff/itarix.toml` and
  `signoff/core.toml`), and the tia's X floor npn with `selft=0`; the startup bench holds its
  step to 50 ns, the startup_ms bench to 50 ns and the ramp bench to 1 ns; see doc/failures.md.
