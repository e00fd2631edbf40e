# Estrix: power-on reset and brown-out monitor for a 3.3 V rail

## Description

Estrix holds an open-drain, active-low reset output (RESET_N) low while the
3.3 V rail that it watches is below a falling trip of 2.85 V, and releases it
30-200 us after the rail has risen past a rising trip about 105 mV higher.
The trip is untrimmed and stays within ±3% from -40 to 125 C, over process,
mismatch and a 3.135-3.6 V supply. The rail is both the supply and the input,
so the part needs no other supply and no bias from the chip around it.

The reference is an npn13G2 bandgap behind a cascoded pre-regulator fed from
the rail. The bandgap alone rejects ripple on the rail by about 60 dB at
100 kHz; in the circuit the comparator's input pair also carries VTAP's
share of the ripple, which is the monitored rail's, into VREF, in phase with
the rail (design notes, Model of errors and noise). GOOD falls once COK has
stayed low for a deglitch of 0.31-0.42 us; the glitch-immunity curve below
shows which rail dips are ignored. The part is a hard macro for IHP SG13G2
at transistor level: every MOS is sg13_hv, the resistors are rppd and the
capacitors cap_cmim.

Features:
- falling trip 2.85 V ±3%, untrimmed, with 104-109 mV of hysteresis
- release delay 45-176 us after the rising trip
- reset held from a 1.2 V rail upward on ramps from 1 us to 100 ms at the
  three sign-off corners
- no false reset under 300 mV peak-to-peak square ripple on 3.3 V at
  100 kHz and 1 MHz
- assertion within 2 us of a 1 us step from 3.3 V to 2.6 V
- 16.5 uA at 3.3 V, typical
- bandgap core drawn in common centroid (215 um x 149 um)

## Block diagram

```
 VDD ──┬──────────────────────────────────────────────────────────┐
       │ preg ─ VREG ─► bandgap core ─ VREF 1.040 V ──────┐        │
       │  (cascoded, senses VREF)   start-up, PTAT sinks  │        │
       ├─ divider ── VTAP ───────────────► comparator ────┴─ COK    │
       │   (Rh shorted until released: hysteresis)                 │
       ├─ detector (bandgap headroom) ─────────────────────── DOK   │
       │ delay: GOOD = COK·DOK, deglitched; charges VCAP with a   │
       │  starved PTAT current, empties it at once on GOOD = 0    │
       │ Schmitt trigger (VCAP) ── open-drain output ─── RESET_N ──┘
 VSS ──┴──────────────────────────────────────────────────────────
```

The divider's tap is compared with VREF. While the rail is good, the tap sits
on the falling-trip ratio k_f = 47.5/130.5; when the comparator says the rail
is low, GOOD falls after the deglitch, VCAP is emptied and RESET_N asserts,
and the divider's switch shorts Rh, so the rail must rise to VREF/k_r with
k_r = 45/128 before VCAP charges again. A threshold detector that replicates
the bandgap's headroom keeps the output low until the bandgap can be valid.

## Pins

| pin | direction | function |
|---|---|---|
| VDD | supply and input | the monitored 3.3 V rail, also the supply |
| VSS | ground | |
| RESET_N | open-drain output | low = reset; needs a pull-up to VDD |

## Operating conditions

| parameter | min | typ | max | unit |
|---|---|---|---|---|
| VDD, monitoring (RESET_N defined from 1.2 V) | 1.2 | | 3.6 | V |
| VDD, trip accuracy held | 3.135 | 3.3 | 3.6 | V |
| junction temperature | -40 | | 125 | C |
| pull-up on RESET_N, to VDD | | 100 | | kOhm |
| load on RESET_N | | | 20 | pF |

## Electrical characteristics

Conditions unless stated: the three corners of the sign-off (typical: tt,
3.3 V, 27 C; slow_cold: ss with wcs passives and npn, 3.135 V, -40 C;
fast_hot: ff with bcs, 3.6 V, 125 C), RESET_N loaded by 100 kOhm to VDD and
20 pF. Min and max are over the corners and the temperatures, ramps or
samples named; typ is the typical corner at 27 C. *Transistors* means the
whole circuit in ngspice with the bandgap core from its extracted layout
(capacitance only) and every other block from its schematic; *model* means
the model of errors and noise with its parameters from block simulations at
the corner, on the same netlists. The runs: *CI* is `signoff run
signoff/estrix.toml` in the CI run recorded in runs/signoff-table.md
(fresh clone of commit 4be52b5);
*model bench* is `signoff sim signoff/estrix.toml model --corner CORNER`,
one run at each corner on commit 65e25a9 (the decks that CI's model bench
runs); *sweep* is runs/model-sweep.log (`make model-sweep`, run on commit
2fa03f8, before the deglitch decided on its filter's fall); *mismatch* is
runs/trip-mismatch.log (`make trip-mismatch`).

| parameter | conditions | min | typ | max | unit | source |
|---|---|---|---|---|---|---|
| falling trip V_TF | rail falling at 0.5 V/ms, -40, 27 and 125 C | 2.841 | 2.853 | 2.874 | V | transistors, CI |
| falling trip, mismatch | 30 samples at each corner | 2.803 | | 2.889 | V | transistors, mismatch |
| falling trip, sigma | 30 samples at each corner | 11.8 | 12.9 | 14.6 | mV | transistors, mismatch |
| falling trip, 3 sigma | 10,000 model samples at each corner | 1.18 | 1.32 | 1.51 | % | model, sweep |
| falling trip, mean ± 3 sigma | 10,000 model samples at each corner | 2.800 | | 2.902 | V | model, sweep |
| model against transistors | falling trip at each corner | 0.53 | 0.68 | 0.75 | mV | model, sweep |
| rising trip V_TR | as V_TF | 2.945 | 2.961 | 2.981 | V | transistors, CI |
| hysteresis V_TR - V_TF | as V_TF | 104.0 | 107.7 | 109.8 | mV | transistors, CI |
| release delay | after the rail passes V_TR, 10 us and 500 us ramps | 45.6 | 74.2 | 176.8 | us | transistors, CI |
| assertion time | 1 us step from 3.3 V to 2.6 V, to RESET_N < 0.3 V | 1.77 | | 1.97 | us | transistors, CI |
| deglitch | COK stepped low (10 ns, through 10 kOhm) to GOOD low, delay block alone, 2.85 V rail, the corner's ib_dly from the bandgap deck (0.151 uA at slow_cold, 0.213 at typical, 0.314 at fast_hot) | 0.313 | 0.362 | 0.423 | us | schematic, model bench |
| RESET_N low level | VDD from 1.2 V to V_TR, 10 us and 500 us ramps | | 0.016 | 0.019 | V | transistors, CI |
| quiescent current | VDD 3.3 V, released, pull-up excluded | | 16.9 | | uA | transistors, CI |
| reference VREF | 2.85 V rail | 1.0346 | 1.0400 | 1.0437 | V | extracted core, sweep |
| reference PSRR | 100 kHz, rail at the corner's VDD; bandgap alone, without the comparator | 60.4 | | 61.0 | dB | extracted core, CI |
| detector threshold V_DET | DOK rising | 2.43 | 2.57 | 2.57 | V | schematic, CI |
| noise at the comparator input | 1 Hz to 1/(2 deglitch), estimate from .noise | 131 | 156 | 189 | uV rms | model, model bench |

## Typical curves

The curves are drawn by doc/plot_datasheet.py (`make plot-datasheet`) from
the recorded runs named under each one.

**Trip points against temperature.** Points: the trip bench at five
temperatures at each corner (transistors, runs/trip-temp.log). Lines: the
model, VREF(T) from the bandgap deck over the divider's ratios
(runs/model-CORNER.json). The model's falling line is the static trip, about
3 mV above the trip bench's, which reads the rail where RESET_N asserts on a
0.5 V/ms fall.

![trip against temperature](plots/trip-temp.png)

**Spread of the falling trip.** The 30 mismatch samples of the trip bench at
typical (transistors, runs/trip-samples.csv from `make trip-mismatch`) and
the model's normal distribution with the sigma that its block samples give
(runs/model-typical.json).

![trip histogram](plots/trip-histogram.png)

**Release delay** against temperature on a 500 us ramp
(runs/release-temp.log) and against the ramp time from 1 us to 100 ms
(runs/ramp-sweep.log), transistors.

![release delay](plots/release-delay.png)

**Quiescent current against the rail** from 0 to 3.6 V, pull-up excluded
(runs/iq-rail.log, transistors).

![quiescent current](plots/iq-rail.png)

**Reference PSRR against frequency**, bandgap core extracted, on a 2.85 V
rail at each corner's temperature, from the model bench's rail-to-VREF
transfer of the bandgap alone (runs/model-CORNER.json). In the circuit the
comparator's input pair also carries VTAP's share of the ripple into VREF, in
phase with the rail (design notes, Model of errors and noise).

![PSRR](plots/psrr.png)

**Glitch immunity.** The longest rail dip that does not assert reset against
its depth below the falling trip (runs/glitch.log, transistors, run on
commit 9e47ad9, before the deglitch decided on its filter's fall).

![glitch immunity](plots/glitch.png)

**Layout of the bandgap core**, drawn by layout/bgcore.py, 215 um x 149 um.

![bgcore layout](plots/bgcore-layout.png)

## Application notes

### Pull-up and load

RESET_N is the drain of an NMOS whose gate is held at the rail until the
Schmitt trigger and DOK both release it. Every figure here was simulated with
100 kOhm to VDD and 20 pF, which gives a release edge of about 2 us (one time
constant) and a low level of at most 19 mV while the part holds reset from
1.2 V upward. A stronger pull-up raises the low level roughly in proportion
to its current; a 10 kOhm pull-up has not been simulated. Pull up to VDD
itself: a pull-up to another rail would keep RESET_N high while VDD is below
the NMOS's threshold.

### A rail with ripple

The comparator sees the rail through the divider's filter (0.2 us), and GOOD
falls once COK has stayed low for the deglitch time, 0.31-0.42 us from a
deglitch filter at rest (model bench). That filter is charged and emptied
through the same 180 kOhm (ip/delay.spice), so short lows of a train add up
rather than each starting afresh, and the deglitch is not counted on to
filter ripple that dips under the part's own falling trip (at most 2.935 V).
The transistors show no false reset under 300 mV peak-to-peak square ripple
with 10 ns edges on a 3.3 V mean at 100 kHz and 1 MHz (lowest RESET_N 3.17
V), and a part powered up under 300 mVpp of 100 kHz ripple on 3.135 or 3.3 V
is released once. The model's chance of a false reset within one second of
ripple (runs/model-sweep.log) is zero to the printed precision on a 3.3 V
mean for 100-500 mVpp from 10 kHz to 10 MHz at every corner. On a 3.135 V
mean it is still zero at 400 mVpp, but at 500 mVpp (a low level of 2.885 V)
0.4-9% of parts reset at 10 kHz and 100 kHz, most at slow_cold. Keep the
ripple's low level above 2.935 V with a few millivolts to spare for noise
(0.36-0.52 mV rms at the rail, model bench).

### Supply ramps

The part is released once on every ramp from 0 V that has been run, from 1 us
to 100 ms at the three corners (runs/ramp-sweep.log), 30-200 us after the
rail passes the rising trip. A ramp that stops between the trips keeps
RESET_N low (row held_between_trips). A brown-out to 1.5 V and back releases
once, 85-162 us after the return passes the rising trip.

### Below 1.2 V

RESET_N is specified from a rail of 1.2 V. Below that the output NMOS has
too little gate drive and RESET_N follows the rail through the pull-up until
the NMOS turns on. On a 500 us ramp it reaches 0.39-0.65 V, at a rail of
0.45-0.70 V, and stays under 0.3 V from a rail of 0.54-0.84 V; on a 10 us
ramp the pull-up's time constant keeps it under 0.31 V (ramp bench, figures
rst_low_max_v and v_held, CI run). Logic supplied from the same rail is not
defined there either.

## What is not verified

- **Crossings of the corners.** Each block's shortest bench, the ramp, the
  power cycle and the plain-deck bench were run once outside CI at the
  crossings (slow and hot, fast and cold, fast and hot at low supply,
  passives against transistors, sf and fs; runs/crossings.log). The
  half-started bandgap at ff, -40 C, the 1 us dip at ff with wcs passives
  and the low-rail relaxation of the bandgap that the earlier crossings found
  are mended (design notes, Bandgap start-up at -40 C and at low rails, and
  Deglitch at the crossings); 10 ms ramps at -40 C are CI rows now.
- **Layout.** Only the bandgap core is drawn, checked (DRC, LVS) and
  extracted. Every other block is simulated from its schematic with the
  junction areas and wire loads that signoff estimates; their parasitics and
  matching in a drawn layout are not known yet.
- **Noise.** ngspice has no periodic noise analysis and its devices are
  silent in transient, so the noise figures are estimates from .noise at the
  trip, integrated from 1 Hz to 1/(2 deglitch).
- **The model's false-trip chance** takes the ripple that reaches VREF from
  its fundamental, and leaves out the ripple on the comparator's own supply
  and its decision time. Its mismatch sigmas come from 16 bandgap and 30
  comparator samples, so each carries about 15-20% of sampling error.
- **Comparator offset.** The model shows 2.0 mV sigma at the comparator's
  input, three times its design estimate, mostly from the NMOS mirror; the
  trip rows hold with it, but its 3 sigma, 0.6% of VREF, is over the 0.4%
  budget of the architecture.
- **Fast, shallow dips.** The falling edge of a rail dip pulls VREF down
  through the comparator's input pair by 8-28 mV, so a dip 50 mV under the
  falling trip goes unseen for 1.8 us at slow_cold, 2.2 us at typical and
  more than 3 us at fast_hot (runs/glitch.log, run on commit 9e47ad9,
  before the deglitch decided on its filter's fall); deeper dips are seen after
  0.2-1.2 us. No row of the specification covers such dips, and the slow
  fall of the trip bench and the 1 us step to 2.6 V both assert as
  specified.
- **Not simulated at all:** ESD, latch-up, ageing, substrate coupling from
  the chip around the part, pull-ups other than 100 kOhm, and the 1.62 V
  core-rail threshold, which is later work.
