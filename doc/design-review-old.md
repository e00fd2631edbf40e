# Design review table

The project's own record of the findings of the plan's design review (DR-1
to DR-9, "Design review of the architecture plan") and of the second review
of the plan (cases 1 and 2), each with the bench or run that shows it
handled and its state. States: **shown** (a bench or row shows it at the
corners named), **pending** (built, and a figure is still missed or not yet
run where it must be: it stands in signoff/pending), **not built yet**.
Figures are from the schematic in ngspice; the run that made each is named.

| finding | what the design does | shown by | state |
|---|---|---|---|
| DR-1 hysteresis switch polarity | the divider drives its switch through its own inverter of COK: closed (Rh shorted) only while COK = 0 | trip bench: hyst_mv 101-105 mV at every corner and temperature, one COK edge each way (v_cok_fall beside fall_v) | shown |
| DR-2 hysteresis ratio | Rh/Rbot = 2.5/45 units = 5.6% for VREF = 1.040 V; switch 20u/1u | divider bench: ron_rh_pct 0.58-1.16% (row switch_ron, every corner); hysteresis row 101-105 mV | shown |
| DR-3 output NMOS for the 10 us ramp | 4u/0.5u NMOS, 46 uA at Vgs 1.0 V, Vds 0.3 V, ss, -40 C; gate held at the rail by a 216 fF cap_cmim and two PMOS | outdrv bench (i_sink_ua, rst_at_1v2 0.014 V at slow_cold); ramp bench rst_at_1v2 and hold_max_v <= 0.019 V at every corner | shown |
| DR-4 detector margin | uvdet replicates Vbe + Vsg with a PTAT resistive margin, hysteresis, deglitched DOK; V_bg_valid 1.38-1.54 V | rows detector_threshold (V_det 2.44-2.59 V) and bandgap_valid_rail(_cold) at every corner | shown at the three corners; the 2.40-2.60 V aim at ss, -40 C missed by 5 mV on a static sweep (pending: uvdet-cold-window); crossings not run (pending: crossings) |
| DR-5 bias for rail-referenced loads | bias hands out NMOS sinks; comparator and delay mirror them up on vdd; VCAP charges from vdd | comp bench: tail 450 mV in saturation at a 2.6 V rail, ss, -40 C; release_delay row 42-120 us at every corner | shown |
| DR-6 npn mismatch | banks of 32 x Nx=1 and 48 x Nx=10 separate instances (density ratio 60, gain ~4.1), 400 um2 input devices | `make mismatch-bandgap` (runs/mismatch-bandgap.log); rows trip_fall_mismatch (typical) and trip_fall_mismatch_corners | shown at typical; see runs/ |
| DR-7 ripple ratchet | GOOD deglitched (0.32-0.47 us) before a latched discharge; DOK deglitched in uvdet; VTAP at least 107 mV over VREF at the ripple's low level | ripple bench: rst_min_v >= 3.17 V and vcap_min_v printed, at 100 kHz and 1 MHz, -40/27/125 C, every corner; delay bench glitch_ok, vcap_drop_mv | shown |
| DR-8 step-assert budget | VTAP filter ~0.2 us (no added capacitor), comparator decision ~0.7 us, deglitch ~0.4 us | step bench: assert_us 1.69-1.91 us, from_cross_us printed, every corner | shown |
| DR-9 trip read at RESET_N | fall_v is read where RESET_N asserts; the rail at COK's edge and any DOK edge printed beside it | trip bench: v_cok_fall, dok_fell = 0 at every corner and temperature | shown |
| second review, case 1 | discharge latched on GOOD = 0 until VCAP is near 0 V | dip bench, row release_after_dip: 46.9-106.6 us at every corner | fixed, shown |
| second review, case 2 | corner error and 3-sigma mismatch budgeted at ±1.5% each; sigma(VREF) 0.40% | row trip_fall_mismatch_corners (30 samples at slow_cold and at fast_hot): 55 samples in 2.827-2.890 V, 5 runs stopped by ngspice | fixed in the design; the row is pending (ngspice convergence) |

## Second review of the plan

Two cases found by reading the plan and the specification; each was
simulated here with the shortest run that shows it.

**Case 1, a short dip only partly empties VCAP.** The case holds for the
plan: with a discharge that stops as soon as the deglitched GOOD returns, a
dip just long enough to pass the deglitch leaves VCAP near the Schmitt's
lower threshold, and the release after it is only the time to recharge across
the hysteresis. A behavioural stand-in of that plan, run through the dip
bench while the benches were written, gave 40 us against 67 us for a full
delay. The delay block now latches the discharge on any GOOD = 0 that passes
the deglitch and clears the latch only once a low-threshold sense sees VCAP
near 0 V, so every release after an assertion takes the full delay. Shown by
the dip bench (dips of 0.4 to 3 us to 2.6 V) and the project's row
`release_after_dip` at every corner, and by release_after_dip_us in the
delay bench.

**Case 2, corner error and mismatch budgeted apart.** The case holds for the
plan: ±2% at the corners plus a 3-sigma mismatch of ±2% can exceed ±3% at the
hot, fast corner while both rows pass. The budget is now ±1.5% each: the
bandgap's dVbe comes from area and current ratios together (60:1, gain
R2/R1·I3/I2 ≈ 4.1 instead of ≈ 10), with banks of 32 and 48 separate
instances, for σ(VREF) ≤ 0.5%. Checked by the project's row
`trip_fall_mismatch_corners`, 30 fixed-seed samples at slow_cold and at
fast_hot, beside the locked rows.
