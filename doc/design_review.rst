Second review of the plan: cases and how the project answers them
=================================================================

Cases from the second review of the Itarix plan (read from the plan and the specification; nothing
was simulated for the review). Each case that held for the plan is entered here with the bench or
test that now shows it, and its state. Figures are from the schematic, in the run named in
doc/review.md.

1. Start-up settling judged against its own end
-----------------------------------------------

*Held for the plan.* The plan's start-up figure compared the output with its own final value. A
loop that never leaves a rail (for example the signal sink fully on in the dark, so the output sits
flat and limited) ends flat too, and would have read as settled within microseconds; a lock-up
would pass the same way, and the other transient benches start from ``.op`` and never see it.

*Now.* ``benches/startup.sp`` finds the dark ``.op`` at full supply first, in each range, and the
post step (``benches/post.py startup``) measures settling to within 1 mV of that operating point.
A record that does not end within 1 mV of it gives no figure and fails the run. State: fixed.

2. Light arriving from the dark exceeds the collector-emitter limit
-------------------------------------------------------------------

*Held for the plan.* The headroom record of the plan started from the mean's operating point, where
the loop has already removed the mean. Light that arrives from the dark (signal sink off) drives the
whole 1 mA into Rf and the clamp on every '1' until the slow loop acquires, and the emitter
follower's collector-emitter voltage passes 1.5 V.

*Now.* ``benches/headroom.sp`` runs four 30-bit 1 mApp records: from the mean's and from the dark
operating point, in both ranges (``Ilead`` takes the mean off during the lead when
``dark_start=1``). The circuit still misses: the emitter follower reaches more than 1.5 V, most of
all from the dark start. State: still open, listed in signoff/pending (row ``vce``).

3. The duty-cycle formula diluted pulse-width distortion
--------------------------------------------------------

*Held for the plan.* Dividing each run's width by its number of bits before averaging lets long runs
hide a fixed pulse-width error: 54 % on a lone '1' read as 52.8 % on PRBS7.

*Now.* ``itarix/duty.py`` averages each run's width less its sent bits (h for high runs, l for low)
and gives 100 (1 + h) / (2 + h + l); a crossing missing, extra or in the wrong direction against the
sent pattern is an error, and no figure is given. ``tests/test_duty.py`` holds the review's case
(every high run 0.08 UI long reads 54.0 %) and the missing, extra and swapped cases. State: fixed.
