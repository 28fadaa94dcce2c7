# Itarix review table

For each finding of the design review of the plan (R1 to R10), the bench figure or test that shows
it handled, its value and its state. Every value is from the transistor-level schematic, in the run
of `.ci/run` named in the README (the same figures as doc/results.md); the extra figures that a
bench prints beside its row are read from that run's logs under build/signoff/itarix/spec/.

| # | finding | shown by | value (schematic) | state |
|---|---|---|---|---|
| R1 | offset built on bipolar matching the kit lacks | offset row, 30 fixed seeds at tt; offset bench prints `trim_used`, the share of the trim's range in use | mean +- 3 sigma from -0.92 to +0.81 mV (row +-1.5); trim used at most 66 % of its range, worst seed | met |
| R2 | the integrator would have to feed the sink's base | duty bench prints `sink_ua` and `vint_v` at the 1 mApp mean's operating point | sink 464 uA of the record's 485 uA mean at every corner, the trim at its end (20 uA) the rest; integrator output 0.53 to 1.06 V, inside its 0.3 V to vdd - 0.2 V range | met (the plan's ">= 500 uA" assumed a 500 uA mean and no trim share) |
| R3 | start-up and the dark corner | startup row (dark op comparison, both ranges); ac prints `f_low_dark_khz` | settle 80 to 139 us (row 500); dark corner 4.9 kHz at ss_hot and ff_hot, 7.5 kHz at tt, 13.6 kHz at ff_cold | startup met; dark corner 0.1 kHz under the plan's 5 kHz at ss_hot and ff_hot (a plan figure, no row) |
| R4 | the noise budget did not close | noise row at every corner; noise bench prints the shares `in_tia_na`, `in_dummy_na`, `in_rest_na` | 324 to 424 nA (row 450); at ff_cold 357 nA: tia 340, dummy 66, rest 88; worst ff_hot 424 nA: tia 400, dummy 115, rest 86 | met (stretch 350 missed, pending) |
| R5 | clamp capacitance across Rf | bw and bw_1g9 rows at ss_hot | 3.34 GHz (row 2.5) and 1.63 GHz (row 1.4) at ss_hot | met |
| R6 | stability figure could miss a later crossing | stab sweeps to 200 GHz and takes the worst margin over every unity crossing; tests/test_loop.py::test_worst_of_three_crossings | tia_stability 60.6 deg worst (ff_cold); test passes (reads 27.7 deg on the third of three crossings) | met |
| R7 | symmetry pair above 1.5 V at overload | vce row (1 mApp records, both ranges) | vce row 1.63 to 1.75 V, set by the tia's cascode and emitter follower; behind them the sym pair's vs-side transistor reaches 1.52 V at ff_hot on the low tia output level (1.518 V in the 1.9 Gb/s record from the mean, read from the ff_hot headroom records of the sign-off run) | open: vce row missed (pending), the sym pair 20 mV over too |
| R8 | no room for the tia's up-swing at ss_cold | duty row at ss_cold; headroom prints `x_room_min_v` (own row x_room) | duty 43.9 % at ss_cold (row 47 to 53); least vdd - X 0.154 V at ss_cold (own row >= 0.1) | open: duty missed at ss_cold (pending) |
| R9 | emitter-follower slew breaks the duty cycle | duty row at every corner | 49.1 / 49.7 / 43.9 / 48.7 / 49.3 % (tt, ss_hot, ss_cold, ff_cold, ff_hot); the follower's pull-down is 4.5 mA | met but at ss_cold, where the cause is R8's, not slew |
| R10 | transimpedance margin and temperature | zt row at ff_cold and ff_hot | 78.7 dBohm at ff_cold, 75.9 at ff_hot (row 74; plan >= 76 at the worst corner) | met; the plan's 76 dBohm aim missed by 0.1 dB at ff_hot (the sym x cml gain does not track rsil, doc/failures.md) |
