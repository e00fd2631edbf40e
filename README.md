# Estrix

Estrix is a power-on reset and brown-out monitor for the 3.3 V rail of a
sensor interface chip in IHP SG13G2, designed at transistor level on the open
kit. It holds the open-drain, active-low RESET_N output low while the rail
is below a 2.85 V falling trip (±3%, untrimmed, -40 to 125 C, over process,
mismatch and a 3.135-3.6 V supply), releases it 30-200 us after the rail
passes a rising trip about 100 mV higher, and ignores the 300 mV square ripple
of a shared rail. Its reference is an npn13G2 bandgap behind a cascoded
pre-regulator fed from the rail, with its own start-up; every MOS is sg13_hv.

## Block diagram

```
 VDD ──┬──────────────────────────────────────────────────────────────┐
       │  preg ── VREG ≈ 2.15 V ──► bgcore + bgamp ── VREF = 1.040 V ─┐│ 100 k
       │   ▲ cascoded PMOS pass      npn banks 32 x Nx1 / 48 x Nx10  ││ (user's)
       │   └──── senses VREF         Vcb = 0, R2/R1 ≈ 4.1, Cf 12 pF  ││
       │  bgstart: kicks preg and core while VREF is low; bias: NMOS  ││
       │  sinks ib_comp ≈ 0.54 uA, ib_dly ≈ 0.21 uA (PTAT)            ││
       ├─ divider (130.5 rppd units) ── VTAP ─► comp(+)   comp(−) ◄──┘│
       │     └ own inverter of GOOD shorts Rh (5.6% of Rbot) while    │
       │       GOOD = 0, so the rising trip holds until GOOD          │
       │                                  comp ── COK (1 = rail good)  │
       ├─ uvdet (npn + PMOS replica, PTAT margin, deglitched) ── DOK    │
       │  delay: blanking BGOK rises T_b = 37-54 us after DOK, falls   │
       │   with DOK; GOOD = COK·DOK·BGOK, deglitched 0.31-0.42 us;     │
       │   GOOD = 0 latches the discharge of VCAP (3.46 pF) until VCAP │
       │   is near 0 V; GOOD = 1 charges it with ib_dly/2              │
       │  schmitt (VCAP) ── REL ── outdrv: NMOS 4u/0.5u, gate held at  │
       │   the rail unless REL = 1 and DOK = 1 ───────────── RESET_N ─┘ 20 pF
 VSS ──┴──────────────────────────────────────────────────────────────
```

One block a file in `ip/` (hand-written SPICE, the reason for each size
beside its device): preg, bgcore, bgamp, bgstart, bias, divider, comp, uvdet,
delay, schmitt, outdrv; `ip/bandgap.spice` and `ip/estrix.spice` are the
levels above (ports of the top: VDD VSS RESET_N).

The bandgap core, bgcore (the npn banks, the core resistors and the core
amplifier's input pair), is drawn by layout/bgcore.py: the three npn banks
interleaved in common centroid inside a ring of dummies, R1 and R2 as
interleaved units of one row with dummies at both ends, and the input pair as
a cross-quad in its own n-well. Every bench simulates its extraction
(capacitance only); the other blocks are simulated as schematics, with the
junction areas and wire loads that signoff estimates.
signoff/bgcore.toml signs the drawn core off alone (DRC, LVS and the row
core_ptat_gain).

![bgcore layout](doc/plots/bgcore-layout.png)

## Results

The figures below were simulated in ngspice 45 by `signoff run
signoff/estrix.toml` in the CI run of 2026-12-24 on a fresh clone of commit
4be52b5, with an empty HOME. The bandgap core is simulated from its extracted layout
(capacitance only, with the schematic's selft=0 restored) and every other
block from its schematic. The runs cover the three corners of the locked
limits (typical: tt, 3.3 V, 27 C; slow_cold: ss, wcs passives and npn,
3.135 V, -40 C; fast_hot: ff, bcs, 3.6 V, 125 C), with the temperatures,
ramps and samples that each row sets; the range is over all of those runs.
Its table is recorded in runs/signoff-table.md. `signoff run
signoff/bgcore.toml` in the same run passed DRC, LVS and core_ptat_gain on
the drawn core alone (SIGNOFF PASS). signoff/estrix.toml ended SIGNOFF OPEN:
all 44 rows met, and of the three planted faults startup_kick_open was not
caught (signoff/pending).

| row (specification) | limit | result, core extracted | state |
|---|---|---|---|
| falling trip, 3 corners x 3 temperatures | 2.765-2.935 V | 2.841-2.874 V | met |
| falling trip, 30 mismatch samples at typical | 2.765-2.935 V | 2.833-2.880 V | met |
| hysteresis | 50-150 mV | 104-110 mV | met |
| RESET_N held from a 1.2 V rail, 10 us and 500 us ramps | <= 0.3 V | <= 0.019 V | met |
| release after the rising trip | 30-200 us | 46-177 us | met |
| lowest RESET_N under 300 mV square ripple, 100 kHz and 1 MHz | >= 2.31 V | >= 3.17 V | met |
| assertion after a 1 us step from 3.3 V to 2.6 V | <= 5 us | 1.77-1.97 us | met |
| quiescent current at 3.3 V, typical | <= 30 uA | 16.9 uA | met |
| power cycle, six events (typical; every corner) | 6 | 6; 6 | met |
| pre-regulator loop: phase, gain margin | >= 45 deg, >= 10 dB | 59-74 deg, 49-53 dB | met |
| core amplifier loop: phase, gain margin | >= 45 deg, >= 10 dB | 70.3-71.1 deg, 18.1-18.6 dB | met |
| bandgap started at release, both ramps | <= 1% | <= 0.19% | met |
| model against transistors, falling trip | <= 10 mV | 0.51-0.71 mV | met |
| reference PSRR at 100 kHz (stretch; extracted core; bandgap alone, without the comparator) | >= 45 dB | 60.4-61.0 dB | printed |
| 3-sigma trip spread, 1000 model samples (stretch) | <= 2% | 1.08-1.41% | printed |

The project's own rows (signoff/estrix.toml), from the same run:

| row | limit | result, core extracted |
|---|---|---|
| falling trip, 30 mismatch samples at slow_cold and at fast_hot | 2.765-2.935 V | 2.819-2.885 V |
| model's mean ± 3 sigma of the falling trip, 1000 samples | 2.765-2.935 V | 2.803-2.898 V |
| release after dips of 0.4 to 3 us that asserted reset | 30-200 us | 48-110 us |
| RESET_N on rails ramped in 1-30 us to 2.90 and 2.93 V and held | <= 0.3 V | <= 0.021 V |
| release under 100 kHz ripple from power-up; RESET_N after it | 30-200 us; >= 2.31 V | 78-168 us; >= 3.00 V |
| release when the rail sags to 2.92 V in the delay; RESET_N after it | 30-200 us; >= 2.31 V | 77-163 us; 2.91 V |
| releases on each power-up ramp | exactly 1 | 1 |
| one DC state: VREF on the rail's up and down sweeps, -40, 27, 125 C | <= 0.5% | <= 0.004% |
| 10 ms ramp at -40 C: RESET_N held; releases; VREF at release | <= 0.3 V; 1; <= 0.5% | <= 0.014 V; 1; <= 0.0095% |
| events of a plain deck (power-up, 1 V/ms fall, return) | 5 | 5 |
| V_bg_valid (all; slow_cold) | <= 2.2 V; <= 2.1 V | 1.36-1.50 V; 1.48 V |
| V_det (all; slow_cold) | 2.2-2.7 V; 2.4-2.6 V | 2.43-2.57 V; 2.51 V |
| detector Q2: Vcb where DOK rises; Vce at the rail | ±0.1 V; <= 1.5 V | -3.6 to -1.6 mV; 0.38-0.66 V |
| hysteresis switch Ron, share of Rh | <= 2% | 0.58-1.16% |
| core loop gain over the side loop through VREG | >= 20 dB | 53-57 dB |
| core loop step: overshoot; settling to 2% | <= 5%; <= 60 us | <= 0.005%; 26-37 us |
| VREF overshoot after a brown-out to 1.5 V; release; RESET_N after | <= 5%; 30-200 us; >= 2.31 V | 2.0-4.4%; 85-164 us; >= 3.13 V |
| PTAT gain of the drawn core's banks and resistors (signoff/bgcore.toml) | -0.25 to +0.45% | -0.02 to +0.27% |

The run took 7667 s user and 33 s sys (128 CPU-minutes) and 19 minutes on
8 cores: inside CI's limit of 150 CPU-minutes, and 3 over the 125 aimed at
to leave room for the run-to-run spread of about 10% (doc/design-notes.md,
The operating point at 125 C, and Ripple bench: its window).

## Model of errors and noise

`model/` holds a Python model that reads like its equations: the falling trip
VTRIP = (VREF + Vos)/k_f, the rising trip with k_r, the spread of the trip
from the mismatch of VREF, of the comparator's offset and of the divider's
ratio, the noise at the comparator's input integrated from .noise over the
band that the deglitch lets through, and from those the chance that a part
resets falsely under square ripple on its rail. Its command bench `model`
(model/bench.py, the decks benches/model_*.sp) takes every parameter from
block simulations at the corner, on the same netlists as the other benches,
then runs the trip bench at the corner and prints the model's error against
the transistors (row model_agreement) and the 3-sigma spread of 1000 model
samples (row trip_spread_model). The project's rows trip_window_model_high
and _low hold the model's mean ± 3 sigma inside the trip window at every
corner. `make model-sweep` records the long sweeps in runs/model-sweep.log:
10,000 samples a corner and the false-trip chance over 100-500 mVpp and
10 kHz-10 MHz, beside the transistors' 30-sample runs of `make
trip-mismatch` (runs/trip-mismatch.log, runs/trip-samples.csv). The design
notes give its derivation and what it found; doc/datasheet.md quotes it.

The bandgap alone, 30 mismatch samples at typical (`make mismatch-bandgap`,
runs/mismatch-bandgap.log, schematic): sigma(VREF) = 4.1 mV, 0.40%. The
ramp-rate sweep (`make ramp-sweep`, runs/ramp-sweep.log) and the crossings
(`make crossings`, runs/crossings.log) are recorded runs outside CI; what
they found still open stands in signoff/pending.

## Commands

The main job, the whole circuit through its power cycle at the typical corner
(0 to 3.3 V, a 1 us dip to 2.6 V, a slow fall through the trip and back, the
ramp to 0 V), with a plot in build/signoff/cycle/cycle.png:

    make cycle

`make plot-cycle` runs the same and redraws the committed doc/plots/cycle.png.
`make layout` writes the bandgap core's GDS, build/gds/bgcore.gds, after
checking that the matched banks share their centroids; `make plot-layout`
draws it into the committed doc/plots/bgcore-layout.png.

The tests, as CI runs them (unit tests of the project's own measurement code,
the layout, then `signoff run` on every configuration in signoff/, then the
pending list):

    make test

Long sweeps are make targets recorded in runs/ (see the Makefile): the model's
(`make model-sweep`), the transistor mismatch runs (`make trip-mismatch`),
the ramp-rate sweep and the crossings, and the runs behind the datasheet's
curves, which `make plot-datasheet` draws into doc/plots/.

## Simulating Estrix in your own deck

The IP is the subcircuit `estrix VDD VSS RESET_N` in ip/estrix.spice. It
needs ip/bandgap.spice and the leaf cells of ip/ (preg, bgcore, bgamp,
bgstart, bias, divider, comp, uvdet, delay, schmitt, outdrv), the kit's
corner libraries and the kit's .spiceinit, which loads the PSP and r3_cmc
models. RESET_N is open-drain: give it a pull-up to the rail. The deck
benches/plain.sp is such a testbench with nothing else in it: a rail source
through 1 Ohm, 100 kOhm and 20 pF on RESET_N, a 2 us maximum step, a 20 us
power-up, a fall at 1 V/ms to 0 V and a second power-up. That 2 us step is
shown for the plain bench's 20 us power-ups at the three corners (row
plain_deck_events), not for every power-up: the ramp bench runs each ramp
from 1 us to 100 ms with a 0.5 us maximum step, because steps of 1 to 20 us
stopped ngspice with "timestep too small" on its 10 ms and 100 ms ramps
(benches/ramp.sp); a deck that stops so wants a smaller maximum step.

Every deck needs the project's simulator options (signoff/estrix.toml,
[spice]):

    .option klu itl1=300 abstol=1e-13 method=gear reltol=1e-4 rshunt=1e12 chgtol=1e-16 cshunt=1e-15

and one thread a run (`set num_threads=1` in .spiceinit). cshunt=1e-15 puts
1 fF from every node to ground, less than any drawn node carries. Without it
a 1 V/ms fall with a 2 us maximum step stopped ngspice at the comparator's
decision at slow_cold (doc/design-notes.md, Plain decks). klu selects
ngspice's KLU solver: the same figures in about two thirds of the time, and
the plain bench converges with it at fast_hot, where Sparse 1.3 stopped.
itl1=300 lets Newton finish an operating point at 125 C that KLU otherwise
gave up on. abstol=1e-13 sets ngspice's current tolerance to 0.1 pA: the
circuit's slow branches carry a few nA, and with the default 1 pA and KLU a 10 ms
ramp at ff, -40 C stopped. Use `.option sparse` instead of klu for a noise
analysis (ngspice runs it on Sparse 1.3 only) and for a .dc sweep of the
rail from 0 V (KLU met a singular matrix there), and consider it for a deck
of a single block driven by ideal sources (our delay block's deck crawled
under KLU at two crossings); our benches do the same
(doc/design-notes.md, Operating points at -40 C, the solver, and CI's CPU
time).

The circuit starts from 0 V on any ramp. A deck that starts at the full rail
from the DC operating point instead should give ngspice a first guess of the
released state, as benches/released.inc does, and check at t = 0 that VREF
and RESET_N are where they settle. That file holds every node of the circuit
as it stands 400 us after a power-up at slow_cold (generated by `make
nodesets`; regenerate it after any change of the circuit). With only VREF,
VREG and the logic nodes guessed, the operating point failed at -40 C.

Above 100 C, power the deck up from 0 V instead (`.tran ... uic` with the
rail rising from 0 V; RESET_N is released 45-177 us after the rail
crosses the rising trip). At 125 C the kit's npn13G2 needs gmin stepping
for an operating point, and over 30 mismatch samples at fast_hot that
failed for one or two with each first guess tried; the power-up converged
for all of them. Our trip bench does this above 100 C (doc/design-notes.md,
The operating point at 125 C).

## Tools needed

ngspice 45, the IHP SG13G2 kit under $PDK_ROOT, Python 3 with pytest and
matplotlib (installed by .ci/run), KLayout's Python at $PYTHON_EXE (for the
layout, its plot and their tests; .ci/run falls back on python3 with the
klayout package), and `signoff`, the sign-off command of this
machine: it runs the benches at the corners of signoff/estrix.limits.toml and
holds each figure to the specification. Only a last line SIGNOFF PASS is
signed off; SIGNOFF OPEN means that everything that failed stands in
signoff/pending, which CI prints.

## Layout of the project

`ip/` subcircuits; `layout/` the KLayout script of the bandgap core;
`benches/` ngspice decks (and benches/events.py, the reset-event measurement
of the cycle and dip benches); `model/` the model of errors and noise and its
command bench; `signoff/` the configurations (estrix.toml for
the whole circuit, bgcore.toml for the drawn core), the locked limits copy and
the pending list; `tests/` unit tests of the project's own measurement code
(`tests/cases/` its inputs, `tests/faults/` the planted faults); `crossings/`
the configuration of the crossings run, kept outside signoff/ so that CI does
not run it; `doc/` the datasheet, design notes, the design review table and plots; `runs/`
recorded results of long sweeps.
