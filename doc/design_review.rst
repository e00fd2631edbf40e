Design review
=============

Estrix was reviewed four times: the architecture plan before any circuit
existed (DR-1 to DR-9), the plan again for two cases worked through in
simulation (cases 1 and 2), the first circuit with the plan's second
revision (R-1 to R-10, RV-1), and the whole circuit once the specification
was built, with supply profiles that the benches did not cover (S-1 to
S-10). The table below holds every fault that these
reviews showed, with its fix and the bench or run that covers it.

A fault is *serious* when the part fails a requirement in use or a bench
hides such a failure, *moderate* when a margin, a budget or a check is weaker
than it should be, and *minor* when only the documents or the tooling are
wrong. A fault is *shown* when a bench or row shows it handled at the corners
named, *fixed* when the change is made and its figure is still to be
recorded, *pending* when it stands in signoff/pending, and *in progress* while
the fix is being made.

Every figure is from the schematic in ngspice. The bandgap core has since
been drawn and every bench now simulates its extraction; on the trip and PSRR
benches at the three corners this moved the falling trip, the hysteresis and
the PSRR by less than 0.1 mV and 0.01 dB (design notes, Bandgap core
layout), so the figures below stand. Those of DR-1 to DR-9 and of
the two cases come from the CI run recorded in runs/signoff-table.md and from
the named block benches at the three corners, all on the first circuit, before
the blanking of R-1. Figures of the detector (DR-4, R-4) and of the delay
block (DR-7, case 1, R-1) come from the uvdet and delay benches on the present
circuit, one run of ``signoff sim signoff/estrix.toml uvdet`` and of
``signoff sim signoff/estrix.toml delay`` at each of typical, slow_cold and
fast_hot.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 26 22 8

   * - Case
     - Failing case
     - Severity
     - Fix, or reason for none
     - Test or run that covers it
     - State
   * - DR-1
     - A hysteresis switch tied to COK shorts Rh while the rail is good. On a
       slow fall at typical the falling trip moves up by about 2% and depends
       on Ron, and COK chatters inside the band (hysteresis about -59 mV).
     - serious
     - The divider drives the switch through its own inverter, so it is
       closed only while its input is 0. That input is now the deglitched
       GOOD (R-1).
     - trip bench, row hysteresis: 101-105 mV with one COK edge each way at
       every corner and temperature
     - shown
   * - DR-2
     - Rh/Rbot = 3.5% gives about 59 mV of hysteresis, and 49-54 mV with the
       1.5-3 kOhm Ron of the switch at ss, under the 50 mV floor.
     - serious
     - Rh/Rbot = 2.5/45 units (5.6%) for VREF = 1.040 V, switch 20u/1u.
     - row switch_ron (divider bench): Ron 0.58-1.16% of Rh; row hysteresis:
       101-105 mV
     - shown
   * - DR-3
     - On the 10 us ramp at slow_cold RESET_N follows the pull-up to about
       0.4 V before the output NMOS turns on, and stands at 0.45-0.5 V when
       the rail passes 1.2 V.
     - serious
     - A 4u/0.5u output NMOS that sinks 46 uA at Vgs 1.0 V, Vds 0.3 V, ss,
       -40 C. Its gate is held at the rail by a 216 fF cap_cmim and two PMOS.
     - outdrv bench: i_sink_ua, rst_at_1v2 0.014 V at slow_cold; row
       reset_hold: at most 0.019 V at every corner
     - shown
   * - DR-4
     - A margin of one more junction puts V_det at 2.9-3.1 V at ss, -40 C, so
       DOK falls before COK and sets an untrimmed trip with no hysteresis.
     - serious
     - uvdet replicates Vbe + Vsg with a PTAT resistive margin, flattened by a
       partial junction across R_m, and gives DOK hysteresis and a deglitch.
     - rows detector_threshold and detector_threshold_cold: V_det
       2.431-2.565 V, 2.506 V at slow_cold (uvdet bench); rows
       bandgap_valid_rail and bandgap_valid_rail_cold: V_bg_valid
       1.38-1.54 V
     - shown at the three corners; the crossings are not run (pending:
       crossings)
   * - DR-5
     - With the bias referred to VREG, the comparator's common source (about
       2.07 V at ss, -40 C) sits above VREG - 0.2 V, and a VCAP charged from
       VREG stops under the Schmitt's threshold, so release is late or never
       comes.
     - serious
     - bias hands out NMOS sinks, comp and delay mirror them up on vdd, and
       VCAP charges from vdd.
     - comp bench: tail 450 mV in saturation at a 2.6 V rail, ss, -40 C; row
       release_delay: 42-120 us at every corner
     - shown; the comp bench must be rerun, because its input ramp (1.15 to
       1.19 V) no longer crosses the 1.040 V reference
   * - DR-6
     - Every npn13G2 instance has 10% sigma of Is. A 1:8 core of nine
       instances gives sigma(VREF) of about 2.3% and a trip sigma near 65 mV.
     - serious
     - Banks of 32 x Nx=1 and 48 x Nx=10 separate instances (density ratio
       60, gain about 4.1) and 400 um2 input devices.
     - ``make mismatch-bandgap`` (runs/mismatch-bandgap.log): sigma(VREF)
       0.40%; row trip_fall_mismatch: 2.844-2.883 V over 30 samples at
       typical
     - shown at typical; the corners under case 2
   * - DR-7
     - 1 MHz ripple with 10 ns edges puts glitches of tens of ns on GOOD.
       Each lets the strong discharge take 0.1-0.3 V from VCAP, and a false
       reset follows after 10-20 periods.
     - serious
     - GOOD is deglitched (0.32-0.49 us) ahead of a latched discharge, DOK is
       deglitched in uvdet, and VTAP stays at least 107 mV above VREF at the
       ripple's low level.
     - row no_false_reset: lowest RESET_N at least 3.17 V at 100 kHz and
       1 MHz, -40, 27 and 125 C, every corner; delay bench: glitch_ok = 1,
       vcap_drop_mv at most 0.003 mV after 50 pulses
     - shown
   * - DR-8
     - At the lowest trip the final overdrive at VTAP is only about 70 mV,
       and a 0.6 us VTAP filter adds 0.44 us before the crossing, which spends
       4.4 us of the 5 us.
     - moderate
     - VTAP filter of about 0.2 us with no added capacitor, comparator
       decision about 0.7 us, deglitch about 0.4 us.
     - row assert_time: 1.69-1.91 us; step bench: from_cross_us
     - shown
   * - DR-9
     - A trip read where COK falls would hide a DOK that falls first and sets
       the real trip.
     - serious
     - fall_v is read where RESET_N asserts, and the rail at COK's edge and at
       any DOK edge is printed beside it.
     - trip bench: v_cok_fall, and dok_fell = 0 at every corner and
       temperature
     - shown
   * - Case 1
     - Second review: a dip just long enough to pass the deglitch leaves VCAP
       near the Schmitt's lower threshold, so the release after it is only
       the recharge across the hysteresis (40 us against 67 us).
     - serious
     - The discharge latches on GOOD = 0 and lets go only once VCAP is near
       0 V.
     - row release_after_dip (dip bench): 46.9-106.6 us; delay bench:
       release_after_dip_us 58-106 us
     - shown
   * - Case 2
     - Second review: ±2% at the corners plus a 3-sigma mismatch of ±2% can
       exceed ±3% at fast_hot while both rows pass.
     - serious
     - Corner error and mismatch are budgeted at ±1.5% each, with npn banks
       that use area and current ratios together (gain about 4.1).
     - row trip_fall_mismatch_corners, 30 samples at slow_cold and at
       fast_hot: 2.814-2.892 V, sigma 11.5 mV at slow_cold and 14.5 mV at
       fast_hot, every run converging (runs/trip-mismatch.log)
     - fixed, shown
   * - R-1
     - Reset released below the rising trip. A rail ramped from 0 to 2.90 V
       in 1, 10 or 30 us and then held was released 40-135 us later at all
       three corners. COK rose while VREF was still starting and opened the
       hysteresis switch, so the divider took the falling-trip ratio, and
       once VREF settled VTAP at 2.90 V stood above it.
     - serious
     - GOOD = COK and DOK and bgok, a blanking signal that rises T_b after
       DOK and falls with the raw DOK. T_b is 37.7, 45.2 and 54.3 us at
       fast_hot, typical and slow_cold (delay bench, blank_us), longer than
       VREF takes to settle within 0.3%.
       The hysteresis switch follows the deglitched GOOD.
     - between bench, row held_between_trips (ramps of 1, 10 and 30 us to
       2.90 and 2.93 V held 300 us, at most 0.3 V); ripup bench, rows
       release_under_ripple and no_reset_after_ripple_release (300 mVpp
       100 kHz ripple from power-up on 3.135 and 3.3 V means); sag bench,
       rows release_after_sag and no_reset_after_sag_release (sag from 3.3
       to 2.92 V during the delay). runs/between-first-circuit.log records
       the first circuit releasing at 2.90 V at every corner.
     - fixed, shown at the three corners
   * - R-2
     - The ramp bench measured the hold and the release from COK. On the
       10 us ramp COK last rose at a 2.55 V rail, so hold_max_v never looked
       at 2.55-2.96 V, and ``rise=last`` could hide a second release.
     - serious
     - The bench computes the rising trip in the same run (settled VREF times
       vdd over VTAP), measures the hold up to and the release from the
       rail's crossing of it, takes the first release and fails the run on a
       second.
     - ramp bench, rows reset_hold, release_delay and single_release
       (n_release, exactly 1 on the 10 us and 500 us ramps); the ramp-rate
       sweep (runs/ramp-sweep.log) counts the releases on every ramp
     - fixed, shown at the three corners
   * - R-3
     - Runs stop with "timestep too small": 5 of the 60 runs of
       trip_fall_mismatch_corners and a 100 ms ramp at slow_cold, each at an
       edge of the comparator or the Schmitt trigger.
     - serious
     - The stops sat at slow decisions of the main comparator, the blanking
       comparator and the Schmitt trigger. Their high-gain nodes now carry
       13.5-24 fF of cap_cmim. The trip bench turns its sweep round after
       the reset, paces its step near 0.1 us while a comparator decides, and
       adds 1 fF on every node; the ramp bench takes a 0.5 us step on every
       ramp.
     - runs/trip-mismatch.log (99 trip runs, all converging);
       runs/ramp-sweep.log (18 ramps of 1 us to 100 ms, all converging)
     - fixed, shown: every run of CI converges (the ripple bench also takes
       gmin 1e-10 and the brownout bench trtol 1); six runs at the crossings
       still stop (signoff/pending)
   * - R-4
     - uvdet's Q2 was not held near Vcb = 0. At ff, 125 C it sat at Vcb
       -0.32 V and Vce 35 mV on a 2.0 V rail, saturated.
     - moderate
     - The cascode is biased from a diode-connected NMOS in Q1's branch, so
       Q2's collector follows its base where DOK switches (it sat at Vcb
       +0.21 V there at fast_hot before). A partial junction
       across R_m makes V_det flatter. Below the threshold, while DOK = 0,
       the comparison node is pulled low and Q2 still saturates: Vcb
       -0.32 V and Vce 35 mV at a 2.0 V rail at fast_hot, as in the failing
       case. DOK stays 0 there.
     - uvdet bench, rows detector_q2_vcb (±0.1 V): -3.6 to -1.6 mV where DOK
       rises; detector_q2_vce (at most 1.5 V, BVCEO): 0.38-0.66 V at the
       corner's rail; detector_threshold_cold (2.40-2.60 V): 2.506 V at
       slow_cold
     - fixed and shown where DOK switches; open below the threshold
   * - R-5
     - The core loop's DC margin (t_dc_db, 52-56 dB) was printed and not
       judged.
     - moderate
     - Row core_loop_dc_margin (at least 20 dB): 52.4-56.2 dB. The deck
       also steps 5 nA into vg in the closed loop: overshoot at most 0.007%,
       settling 26-37 us, no ringing (rows core_step_overshoot, at most 5%,
       and core_step_settling, at most 60 us).
     - stab_core bench at the three corners
     - fixed, shown
   * - R-6
     - benches/events.py accepted a truncated table. It checked neither the
       end time nor that every expected event was present.
     - moderate
     - The table must reach the stop time of the deck's ``.tran`` line, and
       all six cycle edges and all six dips must be present; otherwise the
       script exits 1 and names what is absent.
     - tests/test_events.py (a full and a truncated cycle table)
     - fixed
   * - R-7
     - Stale comments: VREF given as about 1.17 V in ip/estrix.spice (it is
       1.040 V), uvdet's collector range and BVCEO, and bgamp's loop figures.
     - minor
     - Corrected.
     - reading of the netlists
     - fixed
   * - R-8
     - ``make cycle`` rewrote the committed plot doc/plots/cycle.png.
     - minor
     - ``make cycle`` writes under build/signoff/cycle; ``make plot-cycle``
       redraws the committed plot.
     - Makefile
     - fixed
   * - R-9
     - On recovery from a deep brown-out (1.5 V back to 3.3 V) VREF
       overshoots by up to 27% (fast_hot) for about 25 us and COK falls
       again for about 10 us. Reset stays asserted.
     - moderate
     - The 27% was not reproduced (edges of 1-10 us, dwells of 5-300 us, low
       levels of 0.8-2.1 V); the worst found was 6.7% at fast_hot, COK never
       fell again. Cause: the start-up kicks fired for about 3 us on the
       rail's return with VREF valid. Fix: the core kick is armed only while
       vru is below the sense threshold (design notes). Overshoot now 3.3-3.9%
       with 1 us edges, 2.0-2.7% with 10 us edges.
     - brownout bench, rows brownout_vref_overshoot (at most 5%),
       release_after_brownout and no_reset_after_brownout_release, at the
       three corners; the first start-up circuit gives 5.2-6.7%
     - fixed, shown
   * - R-10
     - The release delay shrinks with the rail. On a 100 ms ramp the release
       comes at 2.94-2.97 V, after 37.7 us at fast_hot, against the 30 us
       floor.
     - moderate
     - None needed on the present circuit. The ramp-rate sweep gives a
       release delay of 44.2 us at the least (fast_hot, 1 ms ramp) and
       87.5 us at fast_hot on the 100 ms ramp, which releases at a 2.945 V
       rail. At fast and hot with a 3.135 V rail the release comes 79.0 us
       (10 us ramp) and 44.2 us (500 us ramp) after the rising trip.
     - runs/ramp-sweep.log (0-to-3.3 V ramps of 1 us to 100 ms at the three
       corners) and runs/crossings.log (ff_hot_low)
     - shown
   * - RV-1
     - Driving the hysteresis switch from the released state instead of
       GOOD. The rising trip would then govern the whole delay, and a part
       powered up on a 3.135 V rail that already carries the 300 mV ripple
       would never release.
     - serious
     - None. The switch stays on the deglitched GOOD (R-1).
     - ripup bench, row release_under_ripple
     - rejected, no change
   * - S-1
     - The half-started bandgap. On a 0-to-3.6 V ramp of 10 ms at ff, -40 C,
       RESET_N was released 1.28 ms before the rail passed the rising trip,
       with VREF 27.7% low (runs/startup-before.log). The start-up's sense
       on vru was past its threshold with VREG near 0.8 V, and the
       pre-regulator's tail, mirrored from the core, starved. The DC points
       of that state are unstable (a transient from their node voltages
       leaves them within 200 us), but a slow ramp drifts through them for
       milliseconds.
     - serious
     - A headroom kick in preg, which holds the pass on while VREG is less
       than a PMOS threshold above the filtered VREF, with a pull-up from the
       rail and a diode on its node, so it has no positive feedback. A tail
       floor from the rail for the error amplifier.
     - rows bandgap_one_state (DC sweep up and down, 9 points a corner set),
       slow_ramp_hold, slow_ramp_single_release, slow_ramp_vref_at_release
       (10 ms ramp at -40 C, every corner); fault headroom_kick_open;
       runs/startup-fix.log, runs/ramp-sweep-cold.log
     - shown
   * - S-2
     - A 1 us dip from 3.6 V to 2.6 V at ff, 125 C with wcs passives did not
       assert RESET_N (cycle bench, five events of six). COK was low 0.51 us
       and the rail's return lifted the deglitch Schmitt's upper threshold
       from 1.6 to 2.2 V, away from the filter node.
     - serious
     - The deglitch decides on the fall of its filter towards ground, at the
       Schmitt's lower threshold, which the rail's return only moves towards
       the falling node. C_f 1.39 pF keeps the deglitch at 0.30-0.42 us.
     - cycle bench at the three corners (row function) and at the seven
       crossings (runs/deglitch-crossings.log, runs/crossings.log)
     - shown
   * - S-3
     - Plain decks (the whole circuit, the rail source, the pull-up and load,
       the project's options) stopped ngspice at the end of blanking on a
       20 us power-up at typical and slow_cold, and at the falling trip on a
       1 V/ms fall at slow_cold (runs/plain-before.log). Our benches
       converged only through their own aids.
     - serious
     - cap_cmim of 6-30 fF on every switching node of delay, comp and
       schmitt, the blanking comparator's first stage bounded to two NMOS
       drops, and cshunt=1e-15 in the project's simulator options, named in
       the README. The plain bench still stopped in a core npn at fast_hot
       (CI of fee6179, 1.70 ms) and at the ff_cold crossing (55 us);
       ngspice's KLU solver, now in the project's options and the README,
       converges at both.
     - plain bench, row plain_deck_events (5 events) at the three corners
       and at the seven crossings (runs/crossings.log; ff_cold with KLU in
       runs/crossings-plain-klu.log)
     - shown
   * - S-4
     - On 10 ms and 100 ms ramps VREG collapsed and recovered every 0.3-0.5
       ms at a 0.85-1.05 V rail, and plain decks of a 100 ms ramp stopped
       there at slow_cold and at ff, -40 C.
     - moderate
     - The headroom kick of S-1 holds the pass on at those rails; the
       whole circuit's 100 ms ramp at ff, -40 C still stopped at a 0.97 V
       rail until abstol=1e-13 and KLU went into the project's options.
     - runs/startup-fix.log (bandgap alone, 10 ms and 100 ms ramps at -40 C,
       no collapse), runs/ramp-sweep-cold.log (1, 10 and 100 ms at tt and
       ff, -40 C, commit 4685e74), runs/ramp-100ms-slow-cold.log
     - shown
   * - S-5
     - A train of 50 COK pulses of 100 ns at 1 MHz emptied VCAP at ss with
       bcs passives, -40 C, with no movement of the deglitch.
     - minor
     - None: the discharge latch flipped within one time step after a
       rejected step. On the mended deglitch the train takes 3 uV from VCAP
       with the bench's step and with a 10 ns maximum step.
     - delay bench at the crossings (runs/deglitch-crossings.log)
     - closed, simulator artefact
   * - S-6
     - CI took 138-157 CPU-minutes against a 150 CPU-minute budget, with
       about 10% spread from run to run.
     - moderate
     - The ripple, brown-out, step and trip benches start released from
       the DC operating point, steered by benches/released.inc (every node
       after a power-up at slow_cold, make nodesets) and checked at t = 0
       (VREF within 0.5% of its settled value, RESET_N released); the
       benches save only the nodes they read; ngspice's KLU solver in the
       project's options. The new rows and the mended circuit had raised
       the run to 359 CPU-minutes (fee6179); the fresh-clone run of bc97e4e
       took 291 (the trip bench 76 instead of 157). Then: above 100 C the
       trip bench powers up instead of spending 38 s in gmin stepping (S-8),
       the brownout deck keeps ngspice's default trtol, and the ripple
       bench watches 100 us rather than 200 us at 1 MHz, where the figures
       settle within the first 50 us. Fresh-clone runs: 28ee4df 152
       CPU-minutes, 4be52b5 128, 0507eed (the same decks) 102.
     - the fresh-clone CI run named in the README
     - open: 102 and 128 CPU-minutes for the same decks, under the 150
       limit; the 125 aim held in one of the two
   * - S-7
     - doc/plots/cycle.png named a folder that no longer exists and said
       "schematic" although the core is extracted. Restoring the
       schematic's selft=0 on Magic's netlist was an open question.
     - minor
     - The plot names its generator and reads the extracted cells from the
       run. selft switches a model feature, not a drawn one, so the restored
       netlist is signed off through the ``extracted`` key (design notes,
       Bandgap core layout).
     - make plot-cycle; tests/test_plot_cycle.py
     - shown
   * - S-8
     - Operating points at 125 C. The kit's npn13G2 needs gmin stepping for
       an operating point at 125 C (one diode-connected device does), and
       for the whole circuit that failed for one or two of 30 fast_hot
       mismatch samples with each first guess tried: CI of 257150d lost the
       trip bench's sample 18 there.
     - serious
     - Above 100 C the trip bench powers up from 0 V (uic, 10 us ramp, 250
       us hold) instead of starting from the operating point, and checks
       VREF settled and RESET_N released at the end of the hold; the README
       tells users to do the same. The ripple, step and brownout benches,
       at the nominal corners only, still start from the operating point.
     - rows trip_fall_mismatch_corners, trip_fall, hysteresis
       (design notes, The operating point at 125 C)
     - shown: fresh-clone CI runs of 28ee4df and 4be52b5, every run
       converged, 44 of 44 rows met
   * - S-9
     - The brown-out overshoot at the ff_cold crossing: VREF peaks 6.70%
       over its level before the brown-out on a return with 1 us edges
       (limit 5%).
     - moderate
     - None yet: met at the three CI corners (at most 4.45%); listed in
       signoff/pending as crossing-ff_cold-brownout.
     - brownout bench in make crossings (runs/crossings.log)
     - open
   * - S-10
     - Datasheet and README: PSRR of the bandgap alone given as the circuit's,
       deglitch from an earlier delay block, the plain deck's step given as
       general, a mended caveat.
     - minor
     - Restated.
     - model bench on 65e25a9
     - shown

Second review of the plan
-------------------------

Two cases were found by reading the plan and the specification, and each was
simulated with the shortest run that shows it.

**Case 1, a short dip only partly empties VCAP.** With a discharge that stops
as soon as the deglitched GOOD returns, a dip just long enough to pass the
deglitch leaves VCAP near the Schmitt's lower threshold. The release after it
then takes only the time to recharge across the hysteresis. A behavioural
stand-in of that plan, run through the dip bench while the benches were
written, gave 40 us against 67 us for a full delay. The delay block now
latches the discharge on any GOOD = 0 that passes the deglitch and clears the
latch only once a low-threshold sense sees VCAP near 0 V, so every release
after an assertion takes the full delay. The dip bench (dips of 0.4 to 3 us to
2.6 V) and the row release_after_dip show it at every corner, and the delay
bench prints release_after_dip_us.

**Case 2, corner error and mismatch budgeted apart.** A ±2% error at the
corners plus a 3-sigma mismatch of ±2% can exceed ±3% at the hot, fast corner
while both rows pass. The budget is now ±1.5% each. The bandgap's dVbe comes
from area and current ratios together (60:1, gain R2/R1·I3/I2 ≈ 4.1 instead
of ≈ 10), with banks of 32 and 48 separate instances, for σ(VREF) ≤ 0.5%. The
row trip_fall_mismatch_corners checks it with 30 fixed-seed samples at
slow_cold and at fast_hot, beside the locked rows.

Review of the first circuit
---------------------------

R-1 is the one fault that changed the architecture. On a fast ramp COK rises
while VREF is still well under its final value, and in the first circuit that
edge alone moved the divider to its falling-trip ratio. A rail that stopped
between the trips was then released once VREF settled. We now keep GOOD at 0
until T_b after DOK, by which time VREF is within 0.3% at every corner, and
the switch follows the deglitched GOOD. The comparator's decision is
therefore only trusted once the reference is.

RV-1 records the obvious alternative, a switch driven from the released
state. It would hold the rising-trip ratio through the whole delay, and each
low half of a 300 mV ripple on a 3.135 V rail would then restart the delay,
so the part would stay in reset for as long as the ripple lasted.

Review of the built circuit
---------------------------

S-1 and S-3 are the faults a user meets first: a slow supply at cold, and a
testbench of one's own. The half-started bandgap was never a resting state
that a transient keeps, but a slow ramp lingers near it long enough for the
detector and the comparator to decide on a wrong reference. The headroom
kick ends it by watching the loop's headroom instead of the core's output.
The DC sweep row is cheap and finds a second DC branch where one exists, as
the planted fault shows, but on the old circuit its up sweep did not reach
the half-started points at ff, -40 C without a biased first guess, so the
10 ms ramp rows are the firm evidence for S-1 (runs/startup-before.log).
