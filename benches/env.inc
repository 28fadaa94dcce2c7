* Itarix bench environment, included by every bench deck. The deck adds the photocurrent source
* into node pd (Ipd, or Gpd in the model's PRBS15 decks) and its analyses.
* Supply through a bond wire like the input's; the deck sets startup_ramp (1: from 0 V in 1 us).
Vsup vsup 0 DC {vdd} PWL(0 {vdd*(1-startup_ramp)} 1u {vdd})
Lsup vsup vsup_w 1n
Rsup vsup_w vdd 0.785
* Photodiode: 250 fF, then a 1 nH bond wire of Q 20 at 2.5 GHz, and a 40 fF pad on the input.
Cpd pd 0 250f
Lbw pd pd_w 1n
Rbw pd_w in 0.785
Cpad_in in 0 40f
* 100 ohm differential load and the output pads.
Rload outp outn 100
Cpad_p outp 0 40f
Cpad_n outn 0 40f
* 100 uA into ibias from a 1 Mohm source.
Ib 0 ibias 100u
Rb ibias 0 1Meg
* rate: a static pin driven through 100 ohm; vdd selects 3.5 Gb/s. Benches alter vrate to 0 for the 1.9 Gb/s range.
Vrate rate_s 0 DC {vdd}
Rrate rate_s rate 100
Xdut in outp outn ibias rate vdd 0 itarix
