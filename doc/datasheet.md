# Itarix datasheet

Differential PIN-photodiode preamplifier, 3.5 and 1.9 Gb/s, IHP SG13G2, 2.5 V

## 1. Design

Itarix is a differential preamplifier for a PIN photodiode. It is hard IP for the receive lane of a
short-haul optical-link chip in IHP SG13G2. It turns a 20 uApp photocurrent at 3.5 Gb/s into a
differential eye of at least 120 mV across a 100 ohm load at every corner. A static pin, `rate`,
selects a 1.9 Gb/s range with about 9 dB more transimpedance.

The photocurrent enters a shunt-feedback transimpedance stage (tia). A matched dummy stage, with
250 fF on its input in place of the photodiode, sets the reference level, and a symmetry stage
(sym) turns the two stage outputs into a differential signal for the CML output buffer with its
50 ohm back-terminations. A DC-control loop, a MOS gm-C integrator on a 40 pF cap_cmim, senses the
buffer outputs. It pulls the mean photocurrent from the signal input and trims the dummy input in
either direction in the dark, so the operating point holds from the dark up to a 1 mApp input.
On '0' bits at a large mean, a dark-side catcher in the tia (an npn follower from the tia's
collector node less about 0.3 V into `in`) carries the sink's current, so the input transistor
stays on and the duty cycle holds. A bias block mirrors the 100 uA bias current to every tail and
makes the cascode and follower rails.

The block diagram shows the signal path and the DC-control loop.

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

The core (tia, dummy with its low pass, and sym) is drawn as one common-centroid block, and the
cml, dcloop and bias as blocks of their own. Every figure of section 4 comes from the four blocks
as extracted from their layouts.

## 2. Pins

The pins of the top cell `itarix` are listed below. The levels are dark operating points with
100 uA into ibias, typical first and then the range over the five corners, read by
doc/datasheet.py from the model bench's transistor operating points in the run of section 4
(four extracted blocks). In the output row, vdd is the voltage at the vdd pin, after the bond wire.

| pin   | direction      | level in the dark                            | function                                                                             |
|-------|----------------|----------------------------------------------|--------------------------------------------------------------------------------------|
| in    | input, current | 0.800 V (0.742 to 0.862 V)                   | photodiode anode, into which the photocurrent flows. The signal sink takes its mean. |
| outp  | output         | vdd - 0.248 V (vdd - 0.229 to vdd - 0.266 V) | differential output, 50 ohm back-terminated to vdd. outp - outn rises with light.    |
| outn  | output         | as outp                                      | complementary output                                                                 |
| ibias | input, current | 1.051 V (0.991 to 1.111 V)                   | 100 uA bias current into a diode-connected hv nmos, mirrored to every tail           |
| rate  | input, static  | vdd or gnd                                   | vdd selects the 3.5 Gb/s range, gnd the 1.9 Gb/s range                               |
| vdd   | supply         | 2.375 to 2.625 V                             | 29.8 mA (28.8 to 30.9 mA) in the dark                                                |
| gnd   | ground         | 0 V                                          | ground and substrate                                                                 |

At a 2.5 V supply the vdd pin sits at 2.477 V and the outputs at 2.229 V.

## 3. Operating conditions

Every figure of this datasheet was simulated under the conditions below, which are those of the
testbenches.

| parameter    | condition                                                                                 |
|--------------|-------------------------------------------------------------------------------------------|
| supply       | 2.375 to 2.625 V (2.5 V typical), from a source behind a 1 nH bond wire of 0.785 ohm      |
| temperature  | -40 to 85 C (27 C typical)                                                                |
| bias         | 100 uA into ibias from a high-impedance source (1 Mohm in parallel in the testbenches)    |
| rate         | static, at vdd or at gnd, driven through 100 ohm                                          |
| photodiode   | 250 fF behind a 1 nH bond wire of Q 20 at 2.5 GHz (0.785 ohm), 40 fF pad on in            |
| load         | 100 ohm differential between outp and outn, 40 fF pad on each                             |
| input signal | photocurrent with 60 ps 10 to 90 % edges, from the DC loop's operating point for its mean |

The five corners combine process, supply and temperature as follows.

| corner  | devices, resistors, capacitors | supply  | temperature |
|---------|--------------------------------|---------|-------------|
| tt      | typical                        | 2.5 V   | 27 C        |
| ss_hot  | slow, worst case               | 2.375 V | 85 C        |
| ss_cold | slow, worst case               | 2.375 V | -40 C       |
| ff_cold | fast, best case                | 2.625 V | -40 C       |
| ff_hot  | fast, best case                | 2.625 V | 85 C        |

## 4. Electrical characteristics

The figures come from `signoff run signoff/itarix.toml` on 2026-12-24, the run that `.ci/run` made
on a clean clone of commit 03ee3e0, whose netlists, benches and model this datasheet's commit
carries with the same figures (README, Results). Typ is tt, and min and max are taken over the five
corners, with the corner in parentheses. In the source column, extracted means the four drawn blocks
(core, cml, dcloop and bias) as extracted from their layouts, joined by the top's wire estimates,
and model means the Verilog-A model. The last column gives the row of doc/results.md, which has
every corner.

### 4.1 3.5 Gb/s range

The 3.5 Gb/s range (rate at vdd) is the main one. Its figures are listed below.

| parameter                        | condition                               | min            | typ   | max             | limit                       | source           | row                   |
|----------------------------------|-----------------------------------------|----------------|-------|-----------------|-----------------------------|------------------|-----------------------|
| transimpedance (dBohm)           | dark, at 100 MHz                        | 76.4 (ff_hot)  | 79.1  | 81.4 (ss_cold)  | at least 74                 | extracted        | zt                    |
| -3 dB bandwidth (GHz)            | dark                                    | 2.59 (ss_hot)  | 3.74  | 5.91 (ff_cold)  | at least 2.5                | extracted        | bw                    |
| input-referred noise (nA rms)    | dark, 100 Hz to 5 GHz                   | 326.6 (ss_hot) | 386.3 | 439.5 (ff_cold) | at most 450 (stretch 350)   | extracted        | noise, noise_stretch  |
| vertical eye opening (mV)        | PRBS7 at 20 uApp                        | 120.1 (ff_hot) | 163.6 | 211.1 (ss_cold) | at least 70                 | extracted        | eye                   |
| bit errors at the eye centre     | PRBS7 at 20 uApp, 254 bits              | 0              | 0     | 0               | 0                           | extracted        | function_tt, function |
| duty cycle (%)                   | PRBS7 at 1 mApp                         | 50.2 (ff_hot)  | 51.6  | 52.4 (ss_cold)  | 47 to 53                    | extracted        | duty                  |
| vertical eye opening (mV)        | PRBS7 at 1 mApp                         | 465.3 (ff_hot) | 490.4 | 508.0 (ss_cold) | none                        | extracted        | duty bench, eye_1m_mv |
| vertical eye opening (mV)        | PRBS15 at 20 uApp, 32767 bits           | 127.8 (ff_hot) | 170.9 | 216.4 (ss_cold) | at least 70 (own row)       | model            | eye_prbs15            |
| sensitivity for BER 1e-12 (uApp) | PRBS15, Q of 7.03                       | 4.78 (ss_hot)  | 5.61  | 6.40 (ff_cold)  | at most 6 (stretch), missed | model            | sensitivity           |
| model against transistors (dB)   | transimpedance, 10 MHz to the bandwidth | 0.43 (ss_hot)  | 0.54  | 0.64 (ff_cold)  | at most 1                   | model, extracted | model_zt              |

The noise figure is the .noise output noise integrated from 100 Hz to 5 GHz (20 points a decade)
over the transimpedance at 100 MHz. 100 Hz lies a decade below the DC loop's lowest dark corner
(5.13 kHz at ff_hot), so the integral takes the flicker noise that the loop passes. Eye, bit errors
and duty cycle on transistors are judged on 254 bits after 20 settling bits. The PRBS15 eye and the
sensitivity come from the sens bench, which takes the Verilog-A model from block runs at each corner
and runs it on 32767 bits. The sensitivity is 2 x 7.03 times the model's input-referred noise over
k, the ratio of its eye at 6 uApp to the ideal opening (0.98 to 0.99 at every corner), so the noise
sets it. The model's agreement is a prediction from block runs, since no parameter is fitted to the
whole preamp's transimpedance (section 10).

### 4.2 1.9 Gb/s range

In the 1.9 Gb/s range (rate at gnd) the run judges transimpedance and bandwidth. Noise, eye and duty
cycle were not simulated in this range.

| parameter              | condition        | min           | typ  | max            | limit        | source    | row    |
|------------------------|------------------|---------------|------|----------------|--------------|-----------|--------|
| transimpedance (dBohm) | dark, at 100 MHz | 84.9 (ff_hot) | 87.7 | 90.0 (ss_cold) | at least 80  | extracted | zt_1g9 |
| -3 dB bandwidth (GHz)  | dark             | 1.46 (ss_hot) | 2.16 | 3.38 (ff_cold) | at least 1.4 | extracted | bw_1g9 |

### 4.3 Both ranges

The figures below cover both ranges and, for the DC loop, input means of 0, 10 and 500 uA. Each is
the worse of the cases it covers.

| parameter                                     | condition                                                                                         | min             | typ   | max             | limit             | source    | row                           |
|-----------------------------------------------|---------------------------------------------------------------------------------------------------|-----------------|-------|-----------------|-------------------|-----------|-------------------------------|
| supply power (mW)                             | dark transient                                                                                    |                 | 74.6  |                 | at most 80, at tt | extracted | power                         |
| supply current (mA)                           | dark operating point                                                                              | 28.8 (ss_cold)  | 29.8  | 30.9 (ff_cold)  | none              | extracted | read by doc/datasheet.py      |
| DC loop low-frequency corner, highest (kHz)   | every mean, both ranges                                                                           | 34.6 (ss_hot)   | 53.7  | 93.2 (ff_cold)  | at most 200       | extracted | dc_loop_corner                |
| DC loop low-frequency corner, dark (kHz)      | lower of the two ranges                                                                           | 5.13 (ff_hot)   | 7.78  | 13.9 (ff_cold)  | none              | extracted | ac bench, f_low_dark_khz      |
| largest npn13G2 collector-emitter voltage (V) | dark; 1 mApp records from the dark and from the mean; the supply ramp from 0 to vdd in 1 us, dark | 1.391 (ss_hot)  | 1.433 | 1.475 (ss_cold) | at most 1.5       | extracted | vce, vce_dark_start, vce_ramp |
| room from vdd to the tia collector node (V)   | 1 mApp records                                                                                    | 0.196 (ss_cold) | 0.392 | 0.635 (ff_hot)  | at least 0.1      | extracted | x_room                        |

At every corner the highest low-frequency corner occurs at a 500 uA mean in the 1.9 Gb/s range. The
room row and the vce_ramp row are the project's own. The VCE figure is the largest of the three rows
at each corner. In operation (vce, vce_dark_start) it is 1.339 V (ss_cold) to 1.445 V (ff_cold, the
cml's off side), and while the supply ramps (vce_ramp) 1.289 V (ss_hot) to 1.475 V (ss_cold, the
signal tia's catcher XQs, with the vdd pin at 1.48 V). The ramp records start from an unpowered
chip, in both ranges, once with the 100 uA bias current present from the start of the ramp and once
ramping with the supply. The fastest supply ramp shown within 1.5 V is 1 us: `make ramps` on
2026-12-24, on the tree of commit 03ee3e0 (extracted), read at most 1.359 V for a 10 us ramp
(ff_hot), but 1.548 V for 0.7 us and 1.601 V for 0.5 us (both at ss_cold; ff_cold 1.517 V at 0.5
us). Ramps between 1 and 10 us and the 1 ms ramp of startup_ms were not read for VCE. At 1 mApp the
catcher holds the tia's out - in on '0' bits at 0.30 V (ss_cold) to 0.38 V (ss_hot), against -0.47
to -0.53 V on '1' bits.

## 5. Offset and mismatch

The dark output offset with the DC loop closed and no trim was simulated over 30 fixed mismatch
seeds at tt, in the run and on the netlist of section 4. The figures below were read by
doc/datasheet.py from each sample's log, and their bounds equal those of the run's offset row.

| figure                    | value                |
|---------------------------|----------------------|
| mean                      | +0.144 mV            |
| 3 sigma (sample)          | 0.718 mV             |
| mean - 3 sigma            | -0.574 mV            |
| mean + 3 sigma            | +0.862 mV            |
| least and greatest sample | -0.271 and +0.604 mV |
| limit, both bounds        | -1.5 to +1.5 mV      |

doc/mismatch.md gives the same bench over the same 30 seeds at ss_hot and ff_cold (`make mismatch`).
That run, on the extracted core of commit 21f121c, gave -0.693 to +0.724 mV at ss_hot and -0.676
to +0.760 mV at ff_cold.

## 6. Stability and start-up

Each feedback loop's phase margin is read by loop-gain injection as the smallest over every unity
crossing, in both ranges, in the run of section 4. The margins are listed below.

| loop                       | cases                                       | min            | typ  | max            | limit       | row                 |
|----------------------------|---------------------------------------------|----------------|------|----------------|-------------|---------------------|
| signal and dummy tia (deg) | dark and 500 uA mean                        | 60.9 (ff_cold) | 64.7 | 68.3 (ss_hot)  | at least 45 | tia_stability       |
| signal and dummy tia (deg) | 250 uA mean                                 | 60.9 (ff_cold) | 64.8 | 68.4 (ss_hot)  | at least 45 | tia_stability_mid   |
| DC-control loop (deg)      | 0, 10 and 500 uA mean                       | 64.1 (ss_hot)  | 65.7 | 68.3 (ss_cold) | at least 45 | loop_stability      |
| vcc_ef regulator (deg)     | in the chip, and alone at no load and 12 mA | 50.1 (ff_cold) | 52.2 | 54.4 (ss_hot)  | at least 45 | reg_stability       |
| bandgap amplifier (deg)    | as the regulator                            | 89.2 (ff_cold) | 89.3 | 89.6 (ss_hot)  | at least 45 | bg_stability        |
| sym common-mode loop (deg) | dark and 500 uA mean                        | 72.3 (ss_cold) | 86.6 | 91.9 (ff_hot)  | at least 45 | symcm_stability     |
| sym common-mode loop (deg) | 250 uA mean                                 | 72.4 (ss_cold) | 90.1 | 92.1 (ff_hot)  | at least 45 | symcm_stability_mid |

Every case of the sym common-mode loop's rows has a unity crossing to judge. At ss_hot and ss_cold,
where the loop's target for the load node sits close below the supply, its target limit conducts
at the operating point and holds the node somewhat below the target, and the loop is judged there.

Start-up is timed in the dark from a supply ramp, with the 100 uA bias current present from the
start of the ramp, until outp - outn stays within 1 mV of its dark operating point. The slower of
the two ranges is given below.

| supply ramp                           | min                              | typ   | max            | limit       | row        |
|---------------------------------------|----------------------------------|-------|----------------|-------------|------------|
| 0 to vdd in 1 us, from its start (us) | 77.7 (ff_cold)                   | 106.3 | 138.8 (ss_hot) | at most 500 | startup    |
| 0 to vdd in 1 ms, from its end (us)   | 0 (tt, ss_cold, ff_cold, ff_hot) | 0     | 5.7 (ss_hot)   | at most 500 | startup_ms |

## 7. Area

Every block is drawn, as doc/layout.md describes, and each passes the kit's KLayout DRC deck
(density and antenna rules not run) and LVS in its own sign-off configuration. Every part of
N+Activ outside NWell lies within 20 um of a substrate tie (the kit's latch-up rule LU.b, taken on
each part by `make latchup`; at most 14.0 um, in the dcloop). The sizes below are those of `make
layout`, each block with its substrate ring.

| block                                                   | size                | area       |
|---------------------------------------------------------|---------------------|------------|
| core: tia, dummy with its low pass, sym                 | 680.5 um x 326.3 um | 0.222 mm2  |
| cml: output buffer                                      | 244.1 um x 61.8 um  | 0.0151 mm2 |
| dcloop: DC-control loop with its 40 pF                  | 858.2 um x 154.9 um | 0.133 mm2  |
| bias: mirrors, vcas, bandgap and the vcc_ef regulator   | 431.8 um x 310.2 um | 0.134 mm2  |
| total of the blocks                                     |                     | 0.505 mm2  |

The floorplan below places the four blocks as they would be assembled, with the pads. The input
pad sits beside the core's input end and the cml beside the output pads. The wires between the
blocks are not drawn, and the simulations carry them as the estimates in spice/itarix.sp.

![floorplan](floorplan.png)

![core layout](core_layout.png) ![cml layout](cml_layout.png)

![dcloop layout](dcloop_layout.png) ![bias layout](bias_layout.png)

## 8. Rows not met

Every locked row is met at the five corners. The stretch rows below are not, and gate nothing. Each
stands in signoff/pending with its reason.

| figure                        | result                                                                   | limit          | state                                 |
|-------------------------------|--------------------------------------------------------------------------|----------------|---------------------------------------|
| input-referred noise, stretch | 386.3 nA (tt), 353.1 nA (ss_cold), 439.5 nA (ff_cold), 434.0 nA (ff_hot) | at most 350 nA | missed at four corners, gates nothing |
| sensitivity, stretch (model)  | 6.40 uApp (ff_cold), 6.29 uApp (ff_hot)                                  | at most 6 uApp | missed at two corners, gates nothing  |

The noise row itself, integrated from 100 Hz to 5 GHz, is met with 10.5 nA to spare: 439.5 nA at
ff_cold against at most 450 nA. The dark-side catcher costs bandwidth at ss_hot and noise at the
fast corners (doc/failures.md, Dark side at overload).

## 9. Integration

The points below follow from the testbenches. Conditions outside them were not simulated.

- Bias. Drive 100 uA into ibias from a high-impedance current source that stays in compliance above
  1.11 V, the highest pin voltage over the corners. Every tail current is mirrored from it, and
  only 100 uA was simulated.
- Range. Tie rate to vdd for the 3.5 Gb/s range or to gnd for the 1.9 Gb/s range, or drive it from
  a static CMOS level on the same supply. It drives only MOS gates. A change of range while data is
  received was not simulated.
- Supply. The IP contains 7.3 pF of decoupling between vdd and gnd. The testbenches feed it through
  a 1 nH bond wire of 0.785 ohm from a stiff source, which drops 23 mV at the typical 29.8 mA. A
  shared or more inductive supply needs its own simulation. Ramp the supply from 0 to vdd in 1 us
  or more: a 0.7 us ramp takes an npn13G2 to 1.548 V collector-emitter at ss_cold (section 4.3).
- Input. Connect the photodiode's anode to in through a bond wire of at most 1 nH, and hold its
  cathode at a low-impedance AC ground. In the dark, in sits at 0.74 to 0.86 V, so the cathode
  voltage less this level is the photodiode's reverse bias. Only a 250 fF photodiode was simulated.
  The DC loop's signal sink takes the mean photocurrent from in, up to 600 uA.
- Output. Place the 100 ohm termination differentially between outp and outn, with no DC path to
  another voltage. The outputs sit 0.23 to 0.27 V below the vdd pin in the dark, because each 50 ohm
  back-termination carries half of the buffer's 10 mA tail. The next stage must accept this common
  mode. The DC loop senses outp and outn at the pins.

## 10. Behavioural model

model/itarix.va is a Verilog-A model of Itarix with the same pins, for simulating the receive lane
around it. It is compiled by OpenVAF (`make model`, build/itarix.osdi) and is loaded in ngspice as
an OSDI device. It contains the input node, the tia's open-loop gain with its shelf and pole inside
Rf and its capacitance, the clamp as two diode laws across Rf, the symmetry stage with one pole, the
CML buffer's own pole and tanh limit into its 50 ohm back-terminations, the DC loop as a gm-C
integrator that pulls the mean from the input, white and 1/f input noise current with a white
amplifier noise voltage, and the dark offset. The rate pin selects the parameters of each range.
The defaults are the model bench's values at tt.

The model bench takes every parameter afresh at each corner from block runs of the extracted
blocks, with the rails and bias at the levels of the whole preamp's operating point. The tia's
gain, poles, input capacitance and Rf come from the core alone with the photodiode, bond wire and
pad, and the sym's gain and pole from the same run, the cml being its load. The clamp comes from a
DC sweep of the core alone, and the noise from the core's own .noise. The cml's swing and
termination come from its DC sweep alone, and its slope and pole from its AC into the bench's load.
The loop's integrator and sinks come from the dcloop alone. The whole preamp's transimpedance is
then only compared with the model's, so the model's agreement (model_zt) is a prediction.

The model's figures in the run of section 4 are listed below, with the transistors' figure where
one is compared.

| figure                                             | min            | typ   | max             | source                   |
|----------------------------------------------------|----------------|-------|-----------------|--------------------------|
| transimpedance error, 10 MHz to the bandwidth (dB) | 0.43 (ss_hot)  | 0.54  | 0.64 (ff_cold)  | model against extracted  |
| DC loop's dark low corner (kHz)                    |                | 9.14  |                 | model (7.78 extracted)   |
| input-referred noise, 100 Hz to 5 GHz (nA rms)     |                | 392.2 |                 | model (386.9 extracted)  |
| eye at 20 uApp, PRBS15 (mV)                        | 127.8 (ff_hot) | 170.9 | 216.4 (ss_cold) | model                    |
| sensitivity for BER 1e-12 (uApp)                   | 4.78 (ss_hot)  | 5.61  | 6.40 (ff_cold)  | model                    |

The model's noise comes from the core's own .noise, so it leaves out the dcloop's and the bias
block's, and it reads 1.4 % above the whole preamp's at tt. Its dark low corner is predicted from
the dcloop's integrator alone and the model's own transimpedance. The model leaves out the symmetry
stage's slow gain step, the DC loop's dependence on the input mean, the tia's large-signal effects
beyond the clamp and the catcher (its duty cycle at 1 mApp was 48.9 % at tt in the records below,
against 51.6 % on transistors), the noise of the 1.9 Gb/s range, supply rejection and mismatch. Its
long records (`make records`, last run on the model fitted before the dark-side catcher and not run
again since) are in doc/model_records.md, whose BER bathtub at 20 uApp is 0.875 UI wide at BER 1e-12
on paper, with the model's 3.56 mV rms output noise, integrated from 1 MHz to 5 GHz in that run.

## 11. Plots

The plots below are drawn by `make datasheet` (doc/datasheet.py) from the raw files of the run of
section 4, except the duty cycle against input level, which is read from the model's records in
doc/model_records.csv.

The transimpedance in the dark against frequency, in both ranges, at tt, at ff_hot (least
transimpedance) and at ss_hot (least bandwidth), is shown below. The dashed line is the limit.

![transimpedance](ds_zt.png)

The eye at 20 uApp at tt and at ff_hot, the corner with the smallest opening, is shown below.

![eye](ds_eye.png)

The input-referred noise current density of the 3.5 Gb/s range at tt and ff_cold, the corner with
the most noise, from the model bench's transistor .noise run (10 Hz to 10 GHz), is shown below. At
tt it is 4.8 pA/sqrt(Hz) at 100 MHz and least, 4.0 pA/sqrt(Hz), near 450 MHz. It rises above
1 GHz and below 100 MHz, steeply below the DC loop's corner, where the transimpedance falls.

![noise density](ds_noise.png)

The duty cycle and the vertical eye against input level, from the Verilog-A model fitted at tt on
PRBS15 at 3.5 Gb/s (`make records`, the same earlier fit), are shown below with the transistors'
duty row at 1 mApp. The
model carries no large-signal effect of the tia beyond its clamp, so its duty cycle (48.9 % at
1 mApp) is not the chip's, which the transistors give (50.2 to 52.4 %).

![duty cycle against input level](ds_duty.png)

The dark offset of the 30 mismatch samples at tt is shown below, with mean +- 3 sigma and the limits.

![offset histogram](ds_offset.png)

The start-up at tt from a 1 us supply ramp is shown below. outp and outn are drawn for the 3.5 Gb/s
range with the supply at the vdd pin, vcas, vcc_ef and the DC loop's state (the integrator's
output vint) below them, and outp - outn for both ranges with the 1 mV band and each range's
settling time.

![start-up](ds_startup.png)
