==========================================================================
design_review.rst  review findings and what covers each
==========================================================================

1. Findings
===========

The plan was reviewed three times, by reviewers who had only the requirements and the plan (and, in
the third round, the recorded results) and worked concrete cases through it by hand: R1 to R10 on
the first plan, R11 to R15 on the headroom redesign and the drawn core, R16 to R25 on the dark
side, the sym loop, the whole preamp drawn and the receiver front end. Cases C1 to C3 came from a
later reading of the first-cut benches, C4 and C5 from later runs of the drawn preamp, and C6 from
a run of the kit's latch-up rule LU.b, taken on each part, on the drawn blocks. Nothing was
simulated in the reviews. The table below gives, for each finding, the failing case, its severity,
the fix or the reason for none, and the bench, row or test that covers it. Figures in the last
column are from the run named in section 2.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 27 30

   * - #
     - failing case
     - severity
     - fix
     - covered by, and state
   * - R1
     - The kit gives every npn13G2 a 10 % area sigma at any Nx, so a bipolar integrator pair gives
       about 11 mV of output offset at 3 sigma (limit 1.5 mV), and a quarter of the seeds rail a
       +-4 mV bleed.
     - high
     - MOS integrator pair sized by Avt; a steered trim sink on the dummy input of +-27 mV at the
       tia output, both signs.
     - Row offset (30 fixed seeds at tt) and ``make mismatch`` (ss_hot, ff_cold); the offset
       bench prints ``trim_used``. State: see section 2.
   * - R2
     - An integrator feeding the npn sink's base draws its own offset and rails at a 500 uA mean.
     - high
     - The integrator drives MOS gates only.
     - The duty bench prints ``sink_ua`` and ``vint_v`` at the 1 mApp mean. State: see section 2.
   * - R3
     - Start-up takes 0.5 to 1.5 ms at the integrator's slew rate, and the dark corner falls to
       2 kHz.
     - high
     - Slew boost outside a dead zone; the trim path sets the dark corner.
     - Row startup (1 us ramp), own row ``startup_slow`` (1 ms ramp); the ac bench prints
       ``f_low_dark_khz``. State: see section 2.
   * - R4
     - The noise budget added to 440 to 490 nA with the dummy's noise in full.
     - high
     - The dummy's output is low-passed; noise budgeted at ff_cold.
     - Row noise at every corner; the noise bench prints the signal tia's, the dummy's and the
       rest's shares.
   * - R5
     - 22 fF of clamp capacitance across Rf gives 1.5 to 2.3 GHz at ss_hot.
     - high
     - Clamp sized for the current beyond Rf's; at most 10 fF across Rf.
     - Rows bw and bw_1g9 at ss_hot.
   * - R6
     - A loop gain that crosses unity three times is judged at its first crossing only.
     - medium
     - The stab bench sweeps to 200 GHz and takes the worst margin of every crossing.
     - Row tia_stability; ``tests/test_loop.py::test_worst_of_three_crossings``.
   * - R7
     - At 1 mApp the sym pair's off collector rises to vdd and sees 1.9 to 2.2 V.
     - high
     - A common-mode load carries the tail; the differential loads drop 0.16 V.
     - Row vce (the headroom bench names the worst device).
   * - R8
     - vdd - 2 Vbe leaves no room for the tia's up-swing at ss_cold.
     - high
     - Q1 at low density, most of its current from a pmos source; X held below vdd - 0.1 V.
     - Row duty at ss_cold; own row x_room.
   * - R9
     - A 1 mA follower pull-down slews the 120 fF output in 100 ps and gives 41 % duty.
     - high
     - Follower pull-down of at least 3 mA (4.5 mA drawn).
     - Row duty at every corner.
   * - R10
     - gm times rppd stages lose 2.4 dB at ff_hot, so the planned 78 dBohm lands near 74.
     - medium
     - sym and cml gains set by rppd over rsil; 79 dBohm at typical.
     - Row zt at ff_cold and ff_hot.
   * - R11
     - At ss_cold in the 1.9 Gb/s range the clamps need 1.10 V against the follower's 0.80 V
       window, so resized clamps cannot hold Q3 under 1.5 V.
     - high
     - The follower's collector follows its emitter (see doc/failures.md, headroom redesign).
     - Rows vce and vce_dark_start at every corner, both ranges.
   * - R12
     - An AGC driven from the slow sink level leaves acquisition to the clamp, with X at 2.22 V
       and Q2 at 1.48 V.
     - high
     - No AGC from the sink level; the headroom bench follows the acquisition from the dark.
     - The headroom bench's dark-start records; row bw_1g9 at ss_hot.
   * - R13
     - An AGC raises the tia's loop gain by 12 to 19 dB at a 500 uA mean, about 37 deg left.
     - high
     - The tia's margin is read at 0, 250 and 500 uA mean, both ranges, whatever the design.
     - Row tia_stability over the three means and both ranges.
   * - R14
     - The plan's sym fix had the wrong sign, and at ss_cold the collectors already sit at the
       bases.
     - high
     - Sign corrected; the sym collectors' common mode referred to the lifted dummy level.
     - Row vce at ff_hot (sym pair) and duty at ss_cold.
   * - R15
     - The kit's LVS deck extracts schottky_nbl1 as fixed units with m and no Nx, so Nx clamps
       fail to match.
     - medium
     - Clamps written as Nx 1 units with m; Magic's capacitance mapped by net name.
     - LVS of the core in signoff/core.toml; rows bw and bw_1g9 on the extracted core.
   * - R16
     - A triode Rf shunt sized to 500 ohm small-signal does not hold the '0' bits: at the 504 uA
       operating point at ss_cold an hv nmos pinches near 240 uA, and D2 still conducts.
     - high
     - The shunt and a dark-side npn catcher were compared by the shortest benches; the catcher
       was taken (doc/failures.md, Dark side at overload).
     - Rows duty and x_room; the duty and headroom benches print out - in on '0' and '1' bits and
       D2's current at the operating point and on '0' bits.
   * - R17
     - X's matching load cannot be an nmos, and a shunt raises the tia's loop gain at 500 uA.
     - high
     - The catcher adds no small-signal path while it is off; its offset grows with temperature,
       so it leaks under 0.2 uA in the dark at 85 C.
     - Rows tia_stability and tia_stability_mid at every corner, noise at ff_hot.
   * - R18
     - A sym loop that regulates at ss_cold puts the off transistor near 1.53 V.
     - high
     - The loop senses the off collector's node m and holds it at ld plus a bandgap-referred
       shift that cancels rppd's spread; the lift's sources are 175 uA.
     - Rows symcm_stability, symcm_stability_mid and vce at every corner; the headroom bench
       names the worst device.
   * - R19
     - The CI budget passes its own cap once the whole preamp is drawn.
     - high
     - CI within 180 core-minutes; ``.ci/run`` prints the CPU time it used.
     - The landing's clean-clone CI run (README).
   * - R20
     - Drawing the cml leaves its planted circuit faults uncaught.
     - high
     - Faults of a drawn block are slips its layout script draws, built with ``make layout``.
     - Not built yet: the cml, dcloop and bias are not drawn.
   * - R21
     - Stacked npn levels leave hv-nmos tails in triode at ss_cold (limiting amplifier, loss-of-
       signal detector).
     - high
     - The first pair takes the preamp's level directly; every stack is budgeted from the bottom.
     - Not built yet (signoff/pending ``la``, ``los``).
   * - R22
     - No run shows the no-light error rate that the loss-of-signal rule depends on.
     - high
     - A dark record with a seeded noise current scaled to .noise, labelled an estimate.
     - Not built yet (signoff/pending ``los``).
   * - R23
     - The receiver's benches do not fit the CI budget.
     - medium
     - One combined preamp, amplifier and detector record per corner.
     - Not built yet (signoff/pending ``la``, ``los``).
   * - R24
     - Nothing keeps the detector's latches at the eye centre outside the bench.
     - medium
     - The datasheet states the clock-to-data phase window; the bench shows no error at the
       best phase +-0.25 UI.
     - Not built yet (signoff/pending ``los``).
   * - R25
     - The published thresholds make the loss-of-signal flag toggle at a constant input.
     - medium
     - Clear after three windows with fewer than 32 errors; set above 128.
     - Not built yet (signoff/pending ``los_logic``).
   * - C1
     - A start-up figure judged against its own end passes a lock-up.
     - high
     - The startup bench finds the dark operating point first and settles against it; a record
       that does not end within 1 mV of it fails.
     - Rows startup and ``startup_slow``.
   * - C2
     - Light arriving from the dark drives the whole 1 mA into Rf and the clamp, and the follower
       passes 1.5 V.
     - high
     - The headroom bench starts from the dark operating point in both ranges.
     - Own row vce_dark_start.
   * - C3
     - Dividing each run's width by its bits lets long runs dilute pulse-width distortion (54 %
       reads 52.8 %).
     - medium
     - ``itarix/duty.py`` gives 100 (1 + h) / (2 + h + l) and fails on a missing, extra or
       reversed crossing.
     - ``tests/test_duty.py`` (the 54 % case and the crossing faults).
   * - C4
     - 1 us supply ramp: vcc_ef lags the supply, then the sym loop rails; cml pair 1.80 V (ss_cold).
     - high
     - Bandgap start-up kick; faster sym loop with a target limit.
     - Own row vce_ramp (ramp bench).
   * - C5
     - Noise from 1 MHz left out 5 kHz to 1 MHz, where D2's substrate pnp flickers into the inputs.
     - high
     - Noise from 100 Hz; D2 one unit; the dummy's D2 idle on its output.
     - Row noise.
   * - C6
     - The kit's DRC deck passes a long nmos whose far end lies beyond 20 um of every substrate tie
       (LU.b), since it keeps a shape whole when any point of it is in reach; five such devices in
       the core and the dcloop, up to 39 um.
     - medium
     - A row of substrate ties along every nmos whose fingers span more than 15 um.
     - ``make latchup`` (``layout/latchup.py``, LU.b on each part, in ``make test``) and
       ``tests/test_latchup.py``.

2. State
========

The state of each finding after ``signoff run`` on signoff/itarix.toml and on the four blocks'
configurations on 2026-12-24, in the clean-clone run of ``.ci/run`` on commit 03ee3e0, is given
below. Every row simulates the four drawn blocks (core, cml, dcloop and bias) as extracted.

.. list-table::
   :header-rows: 1
   :widths: 6 64 30

   * - #
     - figures
     - state
   * - R1
     - offset -0.57 / +0.86 mV at tt (30 seeds); ``make mismatch`` on the extracted core with the
       other blocks as schematics (an earlier run, not repeated): -0.69 / +0.72 mV at ss_hot,
       -0.68 / +0.76 mV at ff_cold
     - met
   * - R2
     - duty bench at the 1 mApp mean: sink 464 to 465 uA, integrator output 0.53 to 1.06 V over the
       five corners
     - met
   * - R3
     - startup 77.7 to 138.8 us; startup_ms 0 to 5.7 us after the ramp ends
     - met
   * - R4
     - noise 326.6 to 439.5 nA (ff_cold; 434.0 at ff_hot), integrated from 100 Hz to exactly
       5 GHz; the in-to-sw finger capacitors (15 fF) damp the loop's 3 GHz peak
     - met, with 10.5 nA to spare
   * - R5
     - bw 2.59 GHz and bw_1g9 1.460 GHz at ss_hot
     - met
   * - R6
     - tia_stability 60.9 deg worst (ff_cold, worst crossing); the three-crossing test passes
     - met
   * - R7
     - vce 1.339 to 1.445 V; worst at ff_cold (the cml's off side, dark start, 1.9 Gb/s range) and
       1.443 V at ff_hot (the sym pair); vce_ramp 1.289 to 1.475 V (ss_cold, the signal tia's
       catcher) over the 1 us supply ramp
     - met
   * - R8
     - duty 52.4 % at ss_cold; x_room 0.196 V at ss_cold (0.35 to 0.64 V elsewhere)
     - met (the dark-side catcher, R16)
   * - R9
     - duty 51.6 % at tt, 50.5 % at ss_hot, 52.4 % at ss_cold, 50.2 % at ff_hot, 52.1 % at ff_cold
     - met
   * - R10
     - zt 76.4 dBohm at ff_hot, 79.2 at ff_cold
     - met
   * - R11
     - vce and vce_dark_start at most 1.445 V over the acquisition records
     - met (follower on a stiff 1.5 V rail, doc/failures.md)
   * - R12
     - no AGC; headroom records from the dark cover the acquisition; bw_1g9 1.460 GHz at ss_hot
     - met
   * - R13
     - tia_stability 60.9 deg (dark and 500 uA), tia_stability_mid 60.9 deg (250 uA), both ranges
     - met
   * - R14
     - vce at ff_hot 1.443 V (the sym pair); duty at ss_cold 52.4 %; the sym loop regulates at
       every corner, at the slow ones with its target limit conducting (R18)
     - met
   * - R15
     - clamps as Nx 1 units with m; LVS of the core matches (signoff/core.toml), and every row runs
       on the four extracted blocks
     - met
   * - R16
     - the catcher was taken over the Rf shunt (doc/failures.md, Dark side at overload); on the
       duty record out - in on '0' bits reaches 0.30 V (ss_cold) to 0.38 V (ss_hot), D2 (one unit)
       carries under 0.01 uA at the operating point and 0.4 uA (ss_cold) to 50 uA (ff_hot) on
       single '0' bits
     - duty and x_room met; D2 under 1 uA on '0' bits at ss_cold only
   * - R17
     - the catcher leaks under 0.2 uA in the dark at 85 C; zt at ss_hot 79.27 dBohm; tia_stability
       60.9 deg and tia_stability_mid 60.9 deg; noise 434.0 nA at ff_hot
     - met
   * - R18
     - symcm_stability 72.3 to 91.9 deg and symcm_stability_mid 72.4 to 92.1 deg at the five
       corners; the sym pair's largest VCE 1.339 V at ss_cold (named by the headroom bench), 1.391 V
       at ss_hot and 1.443 V at ff_hot
     - met
   * - R19
     - with every block extracted, the clean-clone ``.ci/run`` of commit 03ee3e0 used 82.8
       core-minutes (1012 s on 8 cores); the run of 9c52a2a, on a host where the duty and headroom
       runs took 1.7 and 2.2 times as long, used 141.0 with startup_ms at 100 ns, a step that
       stopped ngspice at ff_cold once the substrate tie rows were drawn. startup_ms at 50 ns took
       190 s a run here against 204 s at 100 ns there, so at that host's pace it would add 10 to 18
       core-minutes to the 141.0 (an estimate from the per-run times, not a run). eye, duty and
       headroom's records from the mean step up to 10 ps, startup and startup_ms up to 50 ns, and
       sens takes the model without the whole preamp's AC at a 20 ps step; a longer step during the
       1 ms ramp or in the headroom records stopped ngspice at the cold corners and was not kept
       (doc/failures.md, Cheaper long benches). The README gives each bench's time.
     - met, with 97 core-minutes to spare in the run of 03ee3e0
   * - R20
     - the three faults patch the lines of spice/cml.sp that layout/cml.py draws from, with
       ``build = "make layout"``, so the extracted cml carries each slip. In the clean-clone run of
       03ee3e0 the tail was caught by zt (59.9 to 66.4 dBohm), the back-terminations by eye_prbs15
       (22.4 to 40.8 mV), and the degeneration by zt (73.0 dBohm at ff_hot)
     - met
   * - R21
     - no limiting amplifier or loss-of-signal detector yet
     - not built yet
   * - R22
     - as R21
     - not built yet
   * - R23
     - as R21
     - not built yet
   * - R24
     - as R21
     - not built yet
   * - R25
     - no loss-of-signal logic yet
     - not built yet
   * - C1
     - startup and startup_ms settle against the dark operating point
     - met
   * - C2
     - vce_dark_start 1.445 V worst
     - met
   * - C3
     - ``tests/test_duty.py`` passes
     - met
   * - C4
     - vce_ramp 1.475 V at ss_cold (the signal tia's catcher), 1.289 to 1.408 V elsewhere
     - met
   * - C5
     - noise from 100 Hz: 439.5 nA at ff_cold, 434.0 nA at ff_hot
     - met
   * - C6
     - farthest part of N+Activ outside NWell from a substrate tie: 14.0 um in the dcloop, 12.0 um
       in the core, 10.0 um in the bias, 6.5 um in the cml (at most 20)
     - met
