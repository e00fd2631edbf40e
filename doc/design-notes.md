# Design notes

Each failure met while designing Estrix: what failed, its cause and its fix.
Figures are from the schematic in ngspice unless a line says otherwise; each
names the bench it came from. The newest entries are at the end of each part.

## Bandgap (pre-regulator, core, amplifier, start-up, bias)

- **VREF came out at 1.040 V, not the plan's ~1.17 V.** Cause: the kit's
  npn13G2 model (EA 1.056 eV, XTI 2.3) puts the zero-temperature-coefficient
  point there at these current densities. Fix: none needed in the bandgap;
  the divider is ratioed to 1.040 V (130.5 units instead of 129).
- **Core latched at high current.** A simple mirror-load OTA could not lift
  vg above its own tail; with VREG in dropout the core latched at VREF
  1.65 V, VREG 2.79 V. Fix: a symmetrical OTA whose output swings up to VREG.
- **VREF rose 18 mV from 110 to 125 C.** Cause: Q2's collector-substrate
  leakage, about 5% of I2 there (in this kit it scales as Nx^0.7 per device
  and grows about 1e5 times from 27 to 125 C). Fix: Q2 = 48 x Nx=10 at 1 uA,
  R2/R1 = 33/8 retuned; VREF now moves 0.7 mV over -40..125 C (bandgap bench).
- **V_bg_valid 2.5 V and a relaxation oscillation of the kick.** Cause: a
  second diode under the pass-gate diode, used to bias the cascode, needed
  about 2.2 V of rail. Fix: a 1.04 MOhm resistor (Rc) in its place.
- **Start-up ended early in a half-started state** (VREF at one Vbe, VREG
  near 1 V, preg's NMOS pair under its input range; slow ramps became valid
  only at 2.5-3.1 V). Cause: the kick was ended by signals that the
  half-started state already gives. Fix: a 1u x 20u VREF sense against an
  80 nA pull-up; the kick now ends at 0.64-0.86 V of VREF, above the
  half-started 0.45-0.74 V.
- **Pull-up chain of the start-up gave almost no current, then was slow.**
  Cause: eight series PMOS on one bulk lost their current to body effect;
  once fixed, the chain behaved as a ~15 us RC line. Fix: each bulk on its
  own source, and a capacitor from the rail onto the sensed node.
- **Pre-regulator phase margin 11.8 deg** (stab_preg). Cause: Rc with the
  cascode gate's capacitance put a pole near 800 kHz. Fix: 1 pF across Rc,
  L = 1.2 um on the pass-gate diode and the pass device, 0.3 pF across Ra;
  62-79 deg now.
- **Slow start-up settling and a 1.5 V overshoot at ss, -40 C.** Cause:
  about 14 pF on vg slewed by 0.25 uA, and the filter capacitor on the sensed
  node. Fix: 128 um2 mirror units, Cc = 3 pF, a stronger core kick, and Rf
  so that the filter capacitor hangs off vref, not vru.
- **Mismatch against phase margin.** 4u x 32u NMOS mirrors in the OTA gave
  about 2.3 mV of sigma(VREF); 4u x 64u NMOS and 8u x 32u PMOS cut the core
  phase margin to 41 deg. Fix: NMOS 4u x 48u, PMOS 4u x 16u: 68 deg.
- **PSRR at 1 MHz fell to 25 dB** when Cc was reduced. Fix: the Rf + Cf
  filter on VREF, outside the loop.
- **gm_db came out as 1000.** In ngspice .control, `<` and `>` are
  redirections and the AC frequency vector is complex. Fix: `lt`/`gt` and
  `real(frequency)`.
- **Found at integration: a 1 us dip from 3.6 V to 2.6 V was not detected
  at fast_hot** (cycle and a dip deck). Cause: VREF fell about 100 mV in the
  dip, as far as VTAP. Two paths: VREG sagged to 1.78 V because the pass
  gate could not follow the rail's 1 V fall in 100 ns (0.25 uA into its
  node), pulling vru down 60 mV; and the comparator's 400 um2 input gate,
  whose well follows the common source, kicked VREF down as the common source
  followed VTAP. Tried: capacitors from the rail onto the pass and cascode
  gates, which held VREG but cut the pre-regulator's phase margin to
  28-39 deg (stab_preg): dropped. Fix: Cf 3 pF -> 12 pF (tau ~8 us), which
  divides the kick by ~13 and filters the vru sag; the dip is now caught at
  every corner (COK low 0.67-0.95 us against a 0.32-0.47 us deglitch).
- **Found at integration: on a 100 us ramp the bandgap was valid only at a
  2.8-3.0 V rail**, after DOK had risen, so the release timer started at
  the detector's threshold rather than at the rising trip (cycle bench,
  release_powerup = 0). Cause: the start-up's node s lagged the rail (0.45 of
  it), so the pre-regulator kick hardly conducted, while the core kick
  pulled vg down and loaded VREG. Fix (bgstart): Cup 0.25 -> 1.35 pF, s
  clamped at two NMOS gate drops, preg kick W/L 1/80 -> 1/5, core kick
  1/20 -> 1/40 with a replica of two core-mirror units as a floor while s is
  high, and a rate kick copying the rail's slope onto vg. VREF within 1% at
  2.40-2.62 V on a 100 us ramp (bgstart bench), the cycle's six events met
  at typical.
- Failures met while fixing the start-up: with Cup at 2 pF and a strong core
  kick VREF overshot to 1.17-1.2 V (vg held at ground; Cf kept the excess);
  a weak core kick alone never started the core during the ramp (the ~7 pF
  tying vg to VREG drags it up at C dV/dt); a core kick of W/L 1/10-1/20
  stuck VREG at 1.4-1.5 V at ss, -40 C (the core took all that the pass could
  give); holding the kicks until VREG was up latched at ss, -40 C on a 1 ms
  ramp; an inverter-driven switch for the replica made a state stuck at the
  sense threshold; a rate kick of x10 gives a 9% overshoot at ff, 125 C on a
  10 us ramp, gone by 40 us (x6 removes it but leaves 3.4% error at 2.3 V on
  the 100 us ramp): x10 kept, as a high VREF only makes the monitor hold
  reset longer.
- **Not met: VREF within 1% at a 2.3 V rail on the 10 us and 100 us ramps**
  (97% and 1.6-2.9% off). Cause: Cf (12 pF) is charged by branch 3's ~1 uA.
  The release delay covers it (VREF is settled long before release on every
  ramp: bandgap_startup row), but the detector's threshold is not a proof of
  a valid reference on fast ramps. Open.

- **VREF overshot 5.2-6.7% for about 20 us when the rail came back from
  1.5 V in 1 us** (brownout bench, first start-up circuit: 5.81% at typical,
  5.18% at slow_cold, 6.68% at fast_hot). The 27% of the first circuit's
  review was not reproduced for edges of 1-10 us, dwells of 5-300 us and low
  levels of 0.8-2.1 V, and COK never fell again. Cause: at 1.5 V the
  bandgap still holds VREF within 2% and the start-up is quiet; on the
  return Cup couples the rail's 2 V/us onto s faster than the sense can sink
  it, so the kicks fire for about 3 us with VREF valid, the core kick
  outpulls the amplifier on vg and Cf keeps the excess. Tried: Cup steered
  through an NMOS diode (VREF within 1% only at 3.3 V on a 100 us ramp), the
  pull-up behind 2 MOhm of rppd (within 1% at 2.91 V), a core kick gated by
  a copy of the core current (stopped too early), a weaker kick (5.1%).
  Fix: the core kick has a series switch armed from s through a 0.3u/30u
  PMOS, and a 0.5u/80u copy of the sense holds it off once vru is between
  the sense threshold and VREF; the gated kick is stronger (W/L 1/30).
  Overshoot 3.27/3.53/3.94% with 1 us edges and 2.19/2.03/2.72% with 10 us
  edges (typical/slow_cold/fast_hot). The last phase of start-up is slower:
  VREF error 30 us after a 10 us ramp 1.50% at slow_cold (was 1.21%).
- **The brownout bench stopped with "timestep too small" at GOOD's rising
  edge** (fast_hot, 10 us edges). Fix: breakpoints every 0.1 us from the
  return through GOOD's rise.
- **The core loop's closed-loop step settles in 26-37 us although its
  crossover is 49-53 kHz.** ca and cb settle within about 7 us; vru keeps
  moving because VREG follows the filtered VREF through the positive side
  loop. No overshoot or ringing at any corner (stab_core bench).
- **Derivations of the bandgap's sizes.** Q1 is 32 x Nx=1 at 8 units and Q2
  48 x Nx=10 at 2 units: a density ratio of 60, dVbe = VT ln 60 = 108 mV and
  a PTAT gain of about 4.1; sigma(dVbe) = VT 0.1 sqrt(1/32 + 1/48) = 0.59 mV,
  about 2.4 mV at VREF. R2/R1 = 33/8 puts the zero temperature coefficient at
  tt. The OTA is symmetrical so that vg swings from 0.2 V to VREG - 0.2 V;
  its filter Rf + Cf (pole near 20 kHz) sits outside the loop. The start-up
  sense threshold is 0.77 V (0.86 V at ss, -40 C, 0.64 V at ff, 125 C),
  above the half-started states (vru 0.45-0.74 V). In stab_core the loop
  gain is T = (Tv Ti - 1)/(Tv + Ti + 2) from Tian's two injections; the side
  loop through VREG has a gain of about 6, so T has a right-half-plane pole
  and t_dc_db is the gain that keeps the closed loop stable.

## Divider, comparator and detector

- **Comparator decision 1.64 us (over 1.5 us).** Cause: the first stage's
  output carried 80 um2 of second-stage gates and swung 1.4 V down from the
  tail on a falling decision. Fix: 12 um2 NMOS load and second stage, a
  40/10 input pair and a clamp of two NMOS diodes on that node: 0.72 us.
- **VTAP followed the rail (63% of a rail step in 9 ns).** Cause: the
  400 um2 input PMOS's gate-to-well capacitance, with the well on vdd. Fix:
  the pair's well on its common source.
- **VTAP filter 0.52 us with a 1.18 pF capacitor**: the comparator's input
  and the string's distributed capacitance add about 0.8 pF. First fix: a
  0.54 pF capacitor. Found at integration: even that made VTAP cross VREF too
  late in a 1 us dip from 3.6 V (COK low 0.47 us against a 0.32 us deglitch
  at fast_hot). Fix: no added capacitor, tau ~0.2 us (divider bench); square
  ripple keeps VTAP at least 107 mV above VREF whatever the filter.
- **uvdet V_det rose 1.8 mV/K.** Cause: the replica PMOS in strong
  inversion. Fix: W/L = 10, weak inversion; 1.6 mV/K remains: V_det 2.30-
  2.66 V over process and -40..125 C, under the architecture's 2.40 V at ss,
  -40 C by 5 mV (static sweep). Closed by the partial junction below.
- **uvdet transient runs took 6-9 min**: about 300 rppd units of 19 kOhm.
  Fix: R_m from 47 units seven times longer.
- **ngspice "timestep too small" in an uvdet npn**: self-heating node at
  ~50 nA. Fix: selft=0 on those instances.
- **DOK = 1 at rails of 0.7-1.3 V on a 22 mV/us ramp**, then the same at
  fast_hot on 180 mV/us. Cause: the current charging R_m and the npn bases
  flows through the replica PMOS, whose mirror lifts the comparison node
  before the dVbe transistor can sink. Fix: 4 pF from vdd to the PMOS gate
  node and 0.1 pF on the comparison node.
- **uvdet bench read V_det ~100 mV high at 6.6 mV/us**: nA-level currents at
  the comparison node. Fix: a 0.5 mV/us ramp through 2.2-2.8 V and the
  hysteresis switch driven ahead of the deglitch, so the comparison snaps.
- **uvdet's Q2 not held near Vcb = 0.** With the cascode's gate on a fixed
  tap of R_m, Q2 sat at Vcb +0.21 V where DOK rose and reached Vce 0.96 V at
  the rail, and it saturated (Vcb -0.31 V, Vce 39 mV) at a 2.0 V rail (uvdet
  bench at fast_hot, earlier netlist). Cause: the tap sets the collector by
  the margin's drop, not by Q2's base. Fix: the gate comes from a
  diode-connected NMOS in Q1's branch at a quarter of the cascode's width and
  current, so Q2's collector follows its base. Vcb is now -3.6 to -1.6 mV
  where DOK rises and Vce 0.38-0.66 V at the corner's rail (uvdet bench,
  three corners). Below the threshold, while DOK = 0, the comparison node is
  pulled low and Q2 still saturates (Vcb -0.32 V, Vce 35 mV at a 2.0 V rail
  at fast_hot). DOK stays 0 there. Open.
- **V_det 2.395 V at ff, -40 C.** Cause: a purely PTAT margin across R_m.
  Fix: an NMOS partial junction across the bottom 20 units of R_m, which
  conducts only when hot and stops the margin's rise, and a retune. V_det is
  2.431 V at fast_hot, 2.506 V at slow_cold and 2.565 V at typical (uvdet
  bench).
- **DOK rose on a 22 mV/us ramp** once the cascode's bias diode took I1/16.
  Most likely cause: its gate node charged too slowly to keep the cascode on,
  so Q2 could not sink while MP2 lifted the comparison node. Fix: I1/4
  (MP3 6u/2.4u).
- **The uvdet bench took 9 minutes a run.** Cause: its ripple source repeated
  for the whole run (r= on the PWL). Fix: a pulse source with a count of 20
  periods; about 6-9 s a run now.

## Delay, Schmitt trigger and output driver

- **Schmitt thresholds read from a .dc sweep up and down.** Every variant gave
  2.015 V rising and no falling crossing. Cause not pinned down; most likely
  the meas level given as a vector on a DC plot. Fix: the delay bench reads
  the thresholds from a slow transient triangle instead.
- **A subcircuit parameter named `ln`** clashed with ngspice's `ln()` and gave
  "Undefined parameter [l]" across the kit's MOS model. Fix: renamed `nlen`.
- **A second run in one deck (`alterparam`, `reset`, `run`) starts a new
  plot**: the first run's vectors were gone and its measures failed. Fix: the
  delay bench carries the numbers over as shell variables (`set x = $&vec`).
- **`.save` also limits what `op` keeps**: the current of the 0.3 V source in
  the output-driver bench was missing. Fix: `i(vo03)` added to `.save`.
- **`let a = (x < ...) & (y < ...)` in .control** left the flag undefined
  (`<` is read as a redirection). Fix: nested `if` blocks, or `lt`.
- **Blanking timer, first cut: T_b 18 us at ff, 125 C against 52 us at ss,
  -40 C**, and at fast_hot the part released on a rail held at 2.93 V. The
  first cut charged a capacitor with a PTAT current and compared it with an
  inverter's threshold. Cause: the PTAT current and the inverter's threshold
  both shorten T_b at the fast, hot corner and lengthen it at the slow, cold
  one. Fix: cb is charged with ib/16 through eight series PMOS units and
  compared by a PMOS-pair comparator with vt = ib x R_t (R_t 2.08 MOhm of
  rppd, C_b 1.30 pF of cap_cmim). T_b = 16 R_t C_b then depends on a
  resistance and a capacitance only: 37.7, 45.2 and 54.3 us at fast_hot,
  typical and slow_cold (delay bench, blank_us).

## Whole circuit and benches

- **ngspice stopped with "timestep too small" in the core's first npn**
  (xq1_00, one of 32 in parallel) in a few runs in a hundred, at any
  corner. Each failing run fails the same way every time (fixed seeds), and
  any change of options mends it and breaks others: abstol, vntol, gmin,
  maxord, reltol, trtol, itl4, trap integration and rshunt were tried. On the
  trip bench every stop sits at a slow comparator decision, never in the
  core: at slow_cold, -40 C the main comparator's second stage had just left
  its rail (VTAP 0.6 mV under VREF), and at typical the blanking comparator's
  input was 3 mV from its threshold. The npn named is only the last device
  whose convergence test failed. A 0.1 us maximum step mends them but costs
  7 times a run (180 s instead of 25 s); reltol 1e-3 mends them but lets VREF
  settle only to 1 mV. Fix, in the trip bench: the sweep turns round 100 us
  after RESET_N asserts, which halves the simulated span; a pacer (a sine
  across 1 pF, off the circuit) holds the step near 0.1 us only while a
  comparator is deciding; and 1 fF from every node to ground (cshunt). The
  pacer alone left 2 of 33 runs stopped at 100 kHz (slow_cold) and 6 of 99
  at 250 kHz; with cshunt added, 2 of 99 (the Schmitt's flip and the end of
  blanking). The last step is the capacitance on the high-gain nodes below. The sweep runs
  at 0.5 V/ms rather than 0.2 V/ms to shorten the paced decisions; at
  typical it reads the falling trip 1.9 mV lower and the hysteresis 3.2 mV
  wider than 0.2 V/ms does, as RESET_N asserts about 2 us after the rail
  crosses the trip (trip bench, typical, 27 C, both rates).
- **The ripple deck started the rail at -0.15 V** (the square's first level
  before the ripple began), and the operating point needed the transient
  fallback. Fix: a step of +0.15 V and a 0/-0.3 V square, both zero before
  20 us.
- **The cycle's first release was judged from COK's first rise**, which on
  the power-up ramp comes at a 2.3 V rail while VREF is still low, before
  DOK: the release counted as outside its window. Fix in benches/events.py:
  the rising trip is COK's last rise before the release; on power-up the rail
  there must lie in the rising band (which the start-up fix above then met).
- **A loop in events.py never ended**: the next crossing was searched from
  an interpolated time that lay before its own sample. Fix: walk the samples
  once.
- **The ramp bench stopped with "timestep too small" on 10 ms and 100 ms
  ramps** at slow_cold (1.05 V and 0.85 V rails, 5 us and 20 us maximum
  steps) and at typical (0.95 V and 0.88 V with 2 us and 1 us steps). Cause:
  on slow ramps at a 0.85-1.05 V rail the bandgap relaxes: VREG falls from
  about 0.9 V to 0.02 V within 50 us and recovers every 0.3-0.5 ms, and vg
  swings 0.2-0.27 V below ground. A comb of breakpoints near the edges
  failed the same way and cost 1.6 times a global step of the same size.
  Fix: a 0.5 us maximum step on every ramp; all 18 runs of the ramp-rate
  sweep converge (runs/ramp-sweep.log). The relaxation itself is open
  (signoff/pending).
- **The ramp bench withheld release_us with n_release = 1 printed.** A count
  formed as mean times length came out as 0.99999 in ngspice. Fix: rounded
  to a whole number; tests/test_ramp.py checks it.
- **events.py accepted a truncated table**, and an absent event counted only
  as a missed window, so a cut dip table gave release_min_us over fewer dips.
  Fix: the table must reach the deck's stop time, and all six cycle edges
  and all six dips must be present.
- **Slow comparator decisions stopped ngspice** in every kind of bench (the
  first full CI run on the blanked circuit: the trip bench at typical,
  -40 C and the ripple bench at typical and fast_hot, -40 C, all at the end
  of blanking). The second stages of the main and blanking comparators and
  the Schmitt's mid node are high-gain nodes with under 2 fF, so a step of
  a microsecond across their edge is a stiff jump. Fix: cap_cmim of 13.5 fF
  on the main comparator's y and the Schmitt's y, 24 fF on the blanking
  comparator's bgp; their edges now take 20 ns to 1 us. The three failing
  runs then passed the end of blanking. Without the pacer the trip bench
  still stopped in 6 of its 99 runs; with the pacer and cshunt all 99
  converged (runs/trip-mismatch.log), about 38 CPU-s a run.
- **The blanking comparator chattered under ripple.** With 300 mV of 1 MHz
  ripple from power-up, cb - vt swings by about 20 mV with the rail, so BGOK
  toggled several times within 1 us as cb passed vt, and ngspice stopped
  there (ripple bench, typical, -40 C). Cause: a plain comparator on a
  5 mV/us ramp with no hysteresis. Fix: a weak PMOS (0.5u/4u) from the rail
  to cb, gated by BGOK's inverse, latches the decision by lifting cb to the
  rail; the 1u/0.5u reset NMOS still empties cb when DOK falls. T_b is
  unchanged (45.5 us at typical, delay bench). The deglitch Schmitt's
  output gd, which then stopped ngspice as f crossed its rippling
  threshold, also carries 13.5 fF.
- **The ripple and brownout benches stopped in one run each.** After the
  start-up change of the bandgap, the ripple bench stopped at typical,
  100 kHz, 27 C as the blanking latch closed (65.5 us), and the brownout
  bench at slow_cold with 10 us edges at 409 us. Tried on the ripple run: a
  step pacer at 250 kHz and at 1 MHz with 1 fF on every node (each moved
  the stop to another run of the 18), itl4 60 (no change), gmin 1e-10,
  trtol 1 and backward Euler (each passed the failing run; backward Euler
  took about four times as long on every run, beyond CI's budget). Fix:
  gmin 1e-10 in the ripple bench (70 pA across a junction at 0.7 V, far
  under any bias) and trtol 1 in the brownout bench; all 18 ripple runs and
  all 6 brownout runs converge, with the same figures as before where both
  ran (RESET_N at least 3.17 V; VREF overshoot 2.0-3.9%).
- **The first bgcore bench could not see a missing Q2 unit.** Its PTAT gain,
  (R2/R1) dVbe over kT/q, read +1.2% at slow_cold, +2.3% at typical and
  +4.4% at fast_hot (bgcore bench, schematic), a spread six times the -0.51%
  that one open Q2 emitter gives. Cause: the npn13G2's diode law at these
  currents has n of about 1.01 to 1.04, rising with temperature, so kT/q is
  the wrong unit. Fix: the bench divides by n VT measured from Q1's own Vbe
  on doubling its current; the figure now spans -0.02 to +0.27% over the
  three corners, and core_ptat_gain's window of -0.25 to +0.45% fails each
  single-unit slip of Q1, Q2, Q3, R1 or R2 at one corner or more (modified
  copies of the cell, the same bench).

- **The cycle bench stopped at two crossings on the ramp to 0 V.** With the
  extracted core (selft=0 restored), the cycle runs at ff, -40 C and at ff
  with wcs passives stopped with "timestep too small" at 2.24 ms, in an
  uvdet npn and in a core npn (crossings, commit dde3b27). Tried on copies
  of both runs: trtol 1 (both converge, about 50% more time) and 1 fF on
  every node (both converge, about 9% more time). Fix: `.option
  cshunt=1e-15` in the cycle bench, as in the trip and ripple benches; the
  rerun of the crossings (eafec6f) converges in every run.

## Bandgap core layout

The core (ip/bgcore.spice) is drawn by layout/bgcore.py from the kit's
PCells: 96 npn13G2 units and 36 dummies in one array of 10 rows, 45 rppd
units of 1 um by 50 um in one row (41 for R1 and R2, two dummies at each
end), and the input pair as a cross-quad of four pmosHV halves of 20u/10u in
one n-well on tail. Each bank row holds six Q2 units (Nx=10) and two slots of
three Nx=1 units, Q1-Q3-Q1, placed mirror-wise, so Q1, Q2 and Q3 share a
centroid exactly, as do R1 and R2 (R1 in slots 3, 8, ..., 37 of 41) and the
two halves of the pair. The whole core is 215 um by 149 um. `signoff run
signoff/bgcore.toml` gives zero DRC errors (the kit's deck, density not
run), an LVS match and core_ptat_gain +0.27% at fast_hot, -0.02% to +0.27%
over the three corners.

- **DRC M1.b at every Q2 unit.** The Nx=10 PCell draws its collector bar
  0.44 um tall, against 0.24 um for Nx=1, and the diode strap's collector
  arm was drawn to the Nx=1 height. It left a notch 0.175 um wide at the end
  of the bar, under the 0.18 um spacing. Fix: the arm takes the bar's full
  height for each Nx.
- **LVS: da and db shorted.** A top and a bottom half of the pair share each
  column of the cross-quad, and both drain risers ran to the middle of the
  channel between the rows, where they met. Fix: each drain net has a track
  on each side of the channel's centre, close to its own devices, and the
  two tracks of a net are joined on Metal3 past the quad, so no riser
  crosses the centre.
- **The extracted npn13G2 units came without selft=0.** Magic's netlist
  gives each unit its Nx only, so the kit's self-heating node came back in
  all 114 units of the core (96 and 18 dummies). The trip and PSRR benches
  did not notice, but the first fresh-clone CI run on that netlist (commit
  f7578fa) failed: the ripple run at slow_cold, 100 kHz, 125 C stopped with
  "out of range for ^" in a model expression, the cycle run at slow_cold and
  the between run at slow_cold, 30 us, 2.90 V stopped with "timestep too
  small" in an extracted core unit, release_under_ripple read 266.8 us at
  slow_cold on 3.135 V (limit 200 us, 77-168 us on the schematic), and CI
  took 152.8 CPU-minutes. Fix: layout/restore_selft.py writes Magic's
  netlist again with the schematic's selft=0 on each unit, and both
  configurations sign off that file (`extracted`); a unit heats by
  millikelvin at these currents. With it, the ripple, cycle, between and
  ripup benches at slow_cold give the schematic's figures (release under
  ripple 166.8-167.8 us).

The extracted core (capacitance only, 1.43 pF of wiring) against the
schematic, from `signoff sim signoff/estrix.toml trip` and `psrr` at the
three corners, each run once with bgcore's extraction (selft=0 restored) and
once with its schematic:

| figure | schematic | extracted core |
|---|---|---|
| falling trip, typical, -40/27/125 C | 2.8516 / 2.8535 / 2.8536 V | 2.8516 / 2.8535 / 2.8536 V |
| falling trip, slow_cold, -40/27/125 C | 2.8628 / 2.8682 / 2.8738 V | 2.8628 / 2.8682 / 2.8738 V |
| falling trip, fast_hot, -40/27/125 C | 2.8449 / 2.8447 / 2.8415 V | 2.8449 / 2.8447 / 2.8415 V |
| hysteresis, all corners | 103.64-108.80 mV | 103.64-108.80 mV |
| reference PSRR at 100 kHz | 59.485-60.166 dB | 59.483-60.164 dB |

No trip moved by 2 mV: the worst, slow_cold at 125 C, reads 2.87378 V on
both, and every other trip agrees to the 0.1 mV that the bench prints. The
trip is read on a 0.5 V/ms sweep, where the wiring capacitance of the core,
all on low-impedance nodes, carries no current that matters, and the layout
keeps the schematic's devices unit for unit.

The mismatch rows moved further, because the extracted netlist draws its
fixed-seed samples over other instance names and counts (the pair in four
halves, the dummies), so each sample is a different draw. In the CI run of
dde3b27 the 30 samples at typical gave 2.822-2.883 V (sigma 12.9 mV), at
slow_cold 2.835-2.889 V (11.8 mV) and at fast_hot 2.803-2.875 V (14.6 mV),
against 2.828-2.886 V (12.6 mV), 2.839-2.892 V (11.4 mV) and 2.814-2.878 V
(14.3 mV) on the schematic (runs/trip-mismatch.log as committed in e49ec6c,
an earlier circuit with the same core). The sigmas agree within 0.4 mV; the extremes moved by up to
11 mV with the draws, and every sample stays inside 2.765-2.935 V.

## Model of errors and noise

The model (model/) takes the falling trip as VTRIP = (VREF + Vos)/k_f and
the rising trip with k_r, and its parameters from block simulations that the
command bench `model` runs at each corner on the same netlists as the other
benches (bandgap core extracted). The bandgap deck gives VREF at a 2.85 V
rail, VREF over temperature, the rail-to-VREF transfer and the VREF noise;
the divider gives k_f, k_r, VTAP's filter and its noise, loaded by the
comparator; the comparator deck gives its static thresholds, its threshold
on the trip bench's 0.5 V/ms ramp and its input-referred noise; the delay
deck gives the deglitch time. The mismatch sigmas come from sample runs of
the blocks with the kit's mismatch sections: in CI 16 bandgap-and-divider
runs (seeds 1-16) and 30 comparators in one deck, in `make model-sweep` 64
and 60. The bench then runs the trip bench at the corner (falling trip only)
and prints the difference.

The spread against the transistors, from runs/model-sweep.log (64 and 60
block samples, 10,000 model samples) and runs/trip-mismatch.log (the trip
bench, 30 samples a corner, bandgap core extracted):

| corner | sigma VREF | sigma Vos | sigma k_f | trip sigma, model | trip sigma, transistors |
|---|---|---|---|---|---|
| typical | 4.01 mV | 2.05 mV | 364 ppm | 12.5 mV | 12.9 mV |
| slow_cold | 3.57 mV | 1.94 mV | 364 ppm | 11.3 mV | 11.8 mV |
| fast_hot | 4.72 mV | 2.09 mV | 364 ppm | 14.4 mV | 14.6 mV |

With 16 bandgap samples, as in CI, the model's sigma came out 8-15% above
the transistors' in the runs made while building it, which is the sampling
error of 16 samples.

- **The first model was 4 mV high at typical.** (1.04001 V + 0 mV)/0.363961
  gives 2.8575 V against 2.8535 V on the trip bench. At COK's fall in the
  trip run the comparator's input was 1.36 mV below VREF: on a 0.18 mV/us
  ramp at VTAP the comparator needs that overdrive to decide, although its
  static threshold is within 10 uV of VREF. VREF and VTAP each read about
  0.27 mV low during the sweep, and those cancel. Fix: the model takes the
  comparator's threshold from a ramp at the trip bench's rate (-1.1 mV at
  typical) and subtracts the rail's fall during the deglitch (0.2 mV). It
  now agrees within 0.53-0.75 mV at the three corners.
- **The comparator's offset is three times its estimate.** Thirty
  comparators with the kit's mismatch give sigma 2.0 mV at the input at
  every corner (the comp bench with 12 samples gives 2.07 mV). With the
  mismatch of one pair of devices at a time the NMOS mirror xmn1/xmn2 (2u/6u)
  gives 1.5 mV and the input pair 0.31 mV: the mirror's gm is not small
  beside the pair's, which runs in moderate inversion. The comment in
  ip/comp.spice gave 0.7 mV and now gives the model's figure. The offset's
  3 sigma, 6.1 mV or 0.6% of VREF, is over the architecture's 0.4% budget,
  and adds 5.6 mV sigma at the rail to the 12-14 mV from VREF. Every trip row
  still holds; a mirror of 8u/24u would take it under 0.4 mV and is not
  made yet.
- **The trip bench from an operating point.** Starting the trip bench from
  the operating point at the corner's rail instead of a power-up ramp halves
  its run. In 99 runs (30 samples and three temperatures at each corner)
  three failed: at fast_hot sample 5 the operating point did not converge,
  and at slow_cold sample 23 and at typical, -40 C ngspice's transient
  operating point came to rest with VREF at 0.79 V and 0.81 V on a full rail,
  the half-started state of the crossings (signoff/pending,
  crossing-ff_cold-slow-ramp). Nodesets cured two of the three, and larger
  gmin and source stepping counts none. The power-up stays. The corner
  mismatch row runs the bench with rise = 0 instead, which ends the run
  20 us after RESET_N asserts and saves 18% of each of its 60 runs.
- **VTAP reaches VREF through the comparator.** In the first bandgap deck
  the rail's AC drove both the bandgap and the divider that feeds the
  comparator, and VREF's transfer read 34 dB at 100 kHz at typical (60 dB
  without the comparator, as the psrr bench gives). VTAP's ripple couples
  into VREF through the input pair's gate capacitance, in phase with the
  rail, into VREF's 12 pF filter. For a false trip that coupling helps,
  because VREF follows the rail's fall, so the model now takes VREF's
  transfer from the bandgap alone (a divider of its own measures VTAP's
  filter) and counts that ripple at its worse sign. It does slow the
  detection of fast, shallow dips: the falling edge of a dip pulls VREF down
  by 8-28 mV and a dip 50 mV under the falling trip goes unseen for 1.8 us to
  over 3 us (runs/glitch.log). No row covers that case; an RC between VREF
  and the comparator's input, with its capacitor at the comparator, would
  keep the kick off VREF and is not made.
- **The false-trip waveform was too deep.** The first filtered square wave
  started each half from twice the filter's swing instead of from the other
  extreme, which deepened VTAP's low level at 10 MHz by six times. A unit
  test with the known peak-to-peak value, vpp·tanh(T/4tau), caught it.

## Deglitch at the crossings

The crossings' rerun of eafec6f (runs/crossings.log) found two faults of the
delay block that CI's three corners do not show. The figures below come from
the delay, cycle and plain benches (bandgap core extracted, the other blocks
from their schematics) and from copies of single runs that save the block's
inner nodes: the circuit before the fix and the first candidate in
runs/deglitch.log, the circuit now in runs/deglitch-fix.log and
runs/deglitch-crossings.log.

- **A 1 us dip from 3.6 V to 2.6 V did not assert RESET_N at ff_wcs** (ff,
  3.6 V, 125 C, wcs passives; cycle bench, five events of six). COK falls
  0.7 us after the rail reaches 2.6 V, because VTAP's filter is slowest with
  wcs resistors, and rises 0.2 us after the rail is back, so it is low for
  only 0.51 us. The filter node f then charged towards the rail and the
  Schmitt read its rise at VTH+ (0.6 vdd). For the first 0.25 us f charged
  towards a 2.6 V rail, then the rail's return lifted VTH+ from 1.6 V to
  2.2 V, away from f, which reached only 2.15 V before COK rose.
- **Fix: the deglitch decides on the fall of f.** f now rests at the rail
  while GOOD holds. When GOOD drops, ga = AND(cok, dok, bgok) pulls f towards
  ground through the same 180 k, and the Schmitt decides at VTH- (about
  0.3 vdd). Its output is gdn, and gd and good are inverters of gdn. Ground
  does not move with the rail, and a rail that comes back from a dip lifts
  VTH- towards the falling f, so the return can only hasten the decision.
  C_f is 1.39 pF, which keeps the deglitch (COK low to gd low, delay bench)
  at 0.36, 0.42 and 0.30 us at typical, slow_cold and fast_hot and at
  0.28-0.45 us at the seven crossings. At ff_wcs the dip now asserts
  RESET_N: COK is low 0.49 us, gd falls 0.35 us after COK and 0.14 us
  before COK rises again (a copy of the cycle run), and the cycle counts six
  events at every crossing (runs/deglitch-crossings.log).
- **The first cut of this fix stopped ngspice at the end of blanking** (the
  ripple bench at typical, 100 kHz, 27 C, and the ripup bench at typical on a
  3.135 V rail; runs/deglitch.log). There f rises through VTH+ as GOOD first
  rises, where the old circuit crossed VTH- instead. Single capacitors on the
  Schmitt's nodes moved the stop to another run and did not remove it. The
  same stops came up in plain decks of the old circuit (next section), so
  the cause lies in the small logic nodes of the delay block, not in the
  direction of the decision. With the capacitance of the next section on
  every switching node, both runs converge. On 82969a2 one run of the 18 of
  the ripple bench still stopped at the end of blanking (fast_hot, 1 MHz,
  27 C, at 56.35 us). With the last capacitor of the next section (on x,
  60dedec) that run converges; the other 17 ran on 82969a2 only.
- **A train of 50 COK pulses of 100 ns at 1 MHz emptied VCAP at ss_bcs** (ss,
  3.135 V, -40 C, bcs passives; delay bench, vcap_drop_mv 3136 on the old
  circuit). Neither the filter nor VCAP ratchets: f moved 0.88 V in every
  period, under the Schmitt's threshold, and gd never moved. In the seventh
  period the discharge latch (q, qb) flipped to its set state within one
  2 ns time step that followed a rejected step. ngspice starts its next
  Newton iteration from the rejected solution, and a latch with two stable
  states can converge to the other one. On the mended circuit the train
  takes 3 uV from VCAP at ss_bcs both with the bench's own 50 ns maximum
  step and with a 10 ns maximum step (a copy of the run), and at most 4 uV
  at the seven crossings. The old reading was the simulator's artefact,
  and the circuit needs no fix for it. A reset with no movement of gd or
  gdn should be read as this artefact in any bench.

## Plain decks

A user's own testbench of the whole circuit holds only the rail source
through 1 Ohm, the 100 kOhm pull-up, the 20 pF load and the project's
simulator options. Such decks stopped ngspice with "timestep too small"
where the project's benches converged through their own pacers, gmin and
trtol settings (runs/plain-before.log, the old circuit).

- **The end of blanking.** On a 20 us power-up ramp the deck stopped at
  64.2 us at typical with a 1 us maximum step, and at 76.9 us at slow_cold
  with a 2 us maximum step. The decks of a 1 ms brown-out and of a 1 V/ms
  fall at slow_cold stopped at the same point of their power-up. At that
  moment cb is 4 mV under vt and the blanking comparator's first stage is
  leaving its rail. The time step then falls by eight at every attempt down
  to 2.5e-18 s, so Newton fails at every step size, and 100 Newton
  iterations instead of 10 do not help. Cause, as far as these runs show:
  the nodes that switch there (the comparator's bo, the inverters bgb and
  bgok, the NAND nd) carried only the 1-2 fF of their own devices, so each
  flips within a small part of one time step. 20 fF on one group of them
  mended the typical deck and not the slow_cold one, and 10 fF on every
  node of any one group of blocks mended the slow_cold deck. A stop moved
  with any small change, so no single capacitor was trusted. Fix: cap_cmim on every switching node of the delay
  block (24 fF on dokb, bo, bgb, bgok, nd, ga, gd, q and qb, 30 fF on gdn,
  6 fF on the deglitch Schmitt's stack nodes), on the comparator's
  first-stage output x (24 fF) and on the release Schmitt (6 fF on each
  stack node, 24 fF on its output). They draw no current. The blanking time
  grows by 1.3-2.1 us (the 24 fF on bo), and the step assertion moves by at
  most 0.1 us (1.77-1.97 us at the three corners). The first cut of this left out the empty-VCAP
  sense node x, which falls at 10 nA as VCAP passes about 0.45 V: the dip
  and sag benches then stopped at typical at 81.8 us, on the same power-up,
  with VCAP at 0.44 V and x at 3.1 V (runs/deglitch-fix.log). x carries
  24 fF as well.
- **The comparator's decision at the falling trip.** With that capacitance
  in place, a fall at 1 V/ms with a 2 us maximum step at slow_cold stopped
  at 739 us, at a 2.861 V rail, where VTAP was 2 mV under VREF, the
  comparator's x at 0.90 V and its y leaving ground. The same deck
  converges with 1 fF from every node to ground (cshunt), and also with
  10 fF or with trtol 1, which take 5% and 38% longer than 1 fF. Fix:
  cshunt=1e-15 in the project's simulator options ([spice] options in
  signoff/estrix.toml), so that every deck has it. The cycle, ripple and
  glitch benches no longer set it themselves; the trip bench, back in its
  powered-up form, still repeats it.
- **The plain bench.** benches/plain.sp is such a deck with a 2 us maximum
  step and nothing of its own: a 20 us power-up to the corner's supply, a
  fall at 1 V/ms through the falling trip and V_det to 0 V, and a 20 us
  return. benches/events.py counts five events (release after power-up,
  assertion in the falling band, RESET_N held low down to a 1.2 V rail and
  again from 1.2 V up to the rising band, one release after the return),
  and the row plain_deck_events asks for exactly five. On a 20 us ramp COK
  rises while VREF is still starting, at a rail of about 2.1 V, so the
  release is timed from the rail: at least 30 us after it passes the top of
  the rising band and at most 200 us after it passes the bottom. The bench
  counts five events at typical, slow_cold and fast_hot (106-120 CPU-s a
  run) and at the crossings ff_wcs and ss_bcs (151-156 CPU-s).
- **Open: the end of blanking at ff_cold.** The plain bench at ff_cold (ff,
  3.6 V, -40 C) stopped at 4152.6 us, at the end of blanking after the
  return, with cb 5 mV under vt and bo leaving 1.0 V in 2 us steps, as in
  the first item. The capacitors above did not remove this stop for the
  blanking comparator. The next step is bounded gain on bo, for instance a
  clamp like the one on the comparator's x, so that bo starts its decision
  near the second stage's threshold.
- **Not reproduced:** the stop at a 2.90 V plateau after an 88 us ramp at
  typical (0.1-5 us maximum steps), and the stop at a 1.17 V rail on the
  return from a 1 ms brown-out at slow_cold, which the old circuit never
  reached. On 60dedec the fall deck converges at slow_cold (RESET_N asserts
  at a 2.861 V rail), and so do the 20 us ramp at typical with a 1 us
  maximum step and the brown-out deck at slow_cold (RESET_N released
  again at 1480.6 us).

## Bandgap start-up at -40 C and at low rails

**What failed.** At ff, -40 C a 0-to-3.6 V ramp of 10 ms released RESET_N
1.28 ms before the rail passed the rising trip, with VREF 27.7% low (ramp
bench at the ff_cold crossing, runs/ramp-ff-cold-slow.log). A DC sweep of the
rail, each point from the last, shows the second resting state: with the
schematic core at ff, -40 C the up sweep gives VREF 0.678 V at a 2.0 V rail
and 0.717 V at 2.4 V, and it lasts up to 2.79 V, against 1.037 V on the down
sweep. On 10 ms and 100 ms ramps VREG also collapsed and recovered every
0.3-0.5 ms at rails of 0.85-1.05 V, and a 30 ms ramp at ff, -40 C stopped
ngspice there (runs/startup-experiment.log).

**Cause.** In the half-started state VREG (about 0.8 V) and VREF (about
0.74 V) hold each other up. The core amplifier has no headroom, so vg sits
near ground and the core mirror runs fully on at a quarter of its current.
The pre-regulator's tail, mirrored from the core, starves, and the drop
across Rc leaves the pass in triode. The start-up's sense looks at vru, which
is already past its threshold, so no kick runs. At rails of 0.85-1.05 V the
same sense ends the kicks once vru passes about 0.65 V, and there the
pre-regulator cannot hold its pass on alone: VREG collapses, Cc pulls vg
under ground, and vru decays until the kicks fire again.

**Fix (ip/preg.spice).** Two additions, both inside the pre-regulator
because it sees the filtered VREF, VREG and the cascode gate it has to pull:

- A headroom kick. xhs, a 0.3u/4u PMOS fed from VREG through the limiter
  xhl, has its gate on the filtered VREF and conducts once VREG is about a
  PMOS threshold (0.6-0.8 V over the corners) above VREF. Eight copies of
  its current sink the pull-up of lift through xhv, which conducts only
  while VREF is above an NMOS threshold. Otherwise lift rises and xkh pulls
  kick down, so the pass turns fully on. Started, VREG is 1.1 V above VREF
  and lift sits at about 15 mV. Every half-started state has VREG less than
  0.3 V above VREF, and at low rails VREF is under the NMOS threshold, so the
  kick holds the pass on in both. In dropout it turns on again at rails of
  1.8-1.9 V at -40 C, where it only lowers the pass's Vsd.
- A tail floor. Eight 0.3u/100u NMOS in series with their gates on the rail
  add a few tens of nA, growing with the rail, to the error amplifier's
  0.5 uA PTAT tail, so the amplifier keeps a tail while the core is half on.

The kick has no positive feedback. Its pull-up xlu is a PMOS with its gate
on ground, so its current follows the rail and not the kick, and lift is
loaded by the diode xld, so xkh is a mirror of a bounded difference of two
currents and Rc limits what it pulls. The earlier headroom kick used a copy
of d1's current as its pull-up, which the kick itself raises, and ngspice
stopped where lift snapped. A ramp draws channel charge out of lift and hs
through xlu and xhl; with 120 and 60 um2 gates both nodes went 80 mV under
ground, where their diodes do not hold them, and the bandgap bench stopped at
slow_cold. The gates are now 30 and 15 um2, with 1 pF on lift and 0.1 pF on
hs.

The pre-regulator now draws 2.13 uA instead of 1.72 uA at typical (stab_preg
bench) and the whole circuit 16.92 uA instead of 16.49 uA (iq bench). The
reference PSRR at 100 kHz is 60.6-61.2 dB at the three corners (psrr bench,
59.5-60.2 dB before): the sense's gate is only 1.2 um2, on the filtered
VREF, and VREG's own rejection at 100 kHz rose from 21.3 to 28.6 dB at
typical with the larger tail.

**Runs.** The DC sweeps and the ramps below ran on the bandgap alone with the
bandgap bench's loads, the core extracted as the benches use it unless marked
schematic (experiment decks, not in the repository; runs/startup-fix.log
gives the source commit, the decks and every figure, failures too).

- DC sweeps of the rail in 10 mV steps, up from 0 V and down from 3.6 V from
  the started state, at ff, tt and ss at -40 C (extracted and schematic
  core), tt at 27 C and ff and ss at 125 C: VREF on the two sweeps agrees
  within 0.001% from 2.2 V up, and the up sweep is within 0.5% of its final
  value from 1.28-1.49 V up. The old circuit's schematic sweep at ff, -40 C
  was 32.7% apart at 2.2 V.
- Ramps of 1 and 10 ms up to the corner's rail and back down at ff, tt and
  ss at -40 C: no half-started point and no VREG collapse. VREF is within
  0.5% from 1.38-1.47 V up on the 10 ms ramps. The 1 ms ramp at ff, -40 C
  stopped ngspice on its way down at 1.69 ms, a 1.82 V rail, where the kick
  turns on again in dropout; the other five converged. Ramps of 100 ms ran
  on the sizing before the last one (gates of 120 and 60 um2 on xlu and xhl,
  0.38 pF on lift) and converged with the same result.
- Ramp bench, 10 ms ramp at -40 C: at fast_hot (ff with fast passives,
  3.6 V, the ff_cold crossing) RESET_N is released 74.7 us after the rising
  trip with VREF 0.004% off; at typical 91.1 us after it, 0.008% off.
- The kick left open (xkh's drain on a net of its own) brings the
  half-started state back in the DC up sweep at ff, -40 C (VREF 0.715 V at
  2.0 V, extracted core), although the tail floor alone starts the 10 ms
  ramp there; that run was made on the sizing before the last one, which
  differs only in nodes that the open kick no longer drives.

**The bgstart bench stopped, until cshunt came into the project's options.**
With each of the last three sizings and the project's options of that time,
ngspice stopped with "timestep too small" in the bench's 100 us ramp at a
1.0-1.3 V rail, where the core starts while the headroom kick holds the pass
on (typical at 32.9 us, fast_hot at 30.8 us). With 1 fF on every node
(cshunt=1e-15, now in signoff/estrix.toml for every deck; Plain decks) the
bench converges at typical, slow_cold and fast_hot on the committed sizing.
The DC sweep bench's down sweep now stops at 2.2 V, so the stops of a down
sweep near 0.6 V (typical, and ss at 125 C, the old circuit's as well) are
outside its range.

**Earlier attempts**, all on commit 8d4c9d8 (runs/startup-experiment.log and
runs/startup-signoff.log): a headroom kick in bgstart sensing vru cost 4 dB of
PSRR at 100 kHz through its 40 um2 gate; the same kick in preg with a
0.5u/40u sense on the filtered VREF cost 3 dB; with a 0.3u/4u sense and a
1/40 or 1/80 copy of d1's current as the pull-up, lift snapped and ngspice
stopped on 3 of 24 ramps, and one VREG collapse remained at 0.92 V.

## Benches from the operating point, and the DC sweep

- **Starting released from the DC operating point.** The ripple, brown-out
  and step benches spent half their time or more powering up and waiting out
  the release delay before their event. They now start at the
  corner's supply from the DC operating point, which the DC sweep row
  bandgap_one_state shows to be the only one from a 2.2 V rail up, and each checks at t = 0 that VREF
  is within 0.5% of its value 20 us later and that RESET_N is released, or
  prints no figure. A brown-out run at typical gave the same overshoot and
  release delay within 0.2 us. The trip bench started the same way (58
  against 95 CPU-s at typical, the same trip to 0.1 mV), but in the CI run of
  a927fde its operating point failed inside the model bench at slow_cold
  (gmin and source stepping failed, VREF 20% off at t = 0, refused by the
  check), so the trip bench powers up again.
- **The operating point failed without a first guess.** Newton, gmin
  stepping and source stepping all failed in some runs (the step bench at
  typical, the ripple bench at typical, 100 kHz), and ngspice then went on
  from a transient operating point with VREF 15-20% low; the check at t = 0
  caught each of them. A guess of the bandgap's inner nodes (ca, cb, vg,
  tail) at their 27 C values made it fail at slow_cold, because those nodes
  move with temperature. benches/released.inc now guesses VREF, vru and VREG
  and every logic node at its rail in the released state, and the operating
  point converges at the three corners. On the old bandgap it failed at tt
  and ff at -40 C, where the half-started points are.
- **The DC sweep read a second state that was the nodeset's.** The first
  form of benches/dcsweep.sp set nodesets of VREF and VREG at 0 V for the up
  sweep. ngspice applies a nodeset at every point of a .dc sweep, and on the
  mended bandgap the up sweep then sat 2-2.5% low from 2.6 V up at tt and ff,
  -40 C. Without nodesets it agrees with the down sweep within 0.001%, and
  the down sweep's first point is checked against the transient's started
  value instead of seeded. With the default 50 iterations a point the up
  sweep stopped at a 0.36 V rail at slow_cold, 125 C, and accepted points
  0.4% low at fast_hot, 125 C; it now allows 200. On the old circuit this
  form of the bench still fails at tt, -40 C (2.8%) but not at ff, -40 C,
  whose half-started points an unbiased up sweep does not reach
  (runs/startup-before.log, addendum). The planted fault, the headroom kick
  left open, gives 32.6% at ff, -40 C.
- **The plain bench stopped at ff, -40 C** at the end of blanking after the
  return, with the blanking comparator's first stage bo leaving 1.0 V in
  2 us steps. Capacitance on bo alone did not cure it. bo is now bounded to
  two NMOS drops (1u/4u each, as the comparator's x), and the plain bench
  gives five events at the three corners and the seven crossings; the
  blanking time moved by under 0.3 us (delay bench).

## Operating points at -40 C, the solver, and CI's CPU time

- **The operating point still failed at -40 C.** In the CI run of fee6179
  four ripple runs at slow_cold, -40 C and the step bench at slow_cold
  stopped at their check at t = 0: Newton, gmin stepping and source stepping
  failed, and ngspice's transient operating point ended 10 us into a
  start-up with VREF 0.814 V (a transient from there settles to 1.0437 V in
  300 us, so it was not a second DC state). Cause: the guess held VREF, vru,
  VREG and the logic; the core's and the detector's bipolar nodes were left
  to Newton, which does not reach them from zero at -40 C. A guess of every
  node at its 27 C value failed the same way at ss and tt, -40 C, since the
  junctions sit 130 mV higher there. Fix: benches/released.inc holds every
  node of the circuit 400 us after a power-up at slow_cold, written by
  benches/nodeset.py (`make nodesets`), with rail-level nodes as {vdd}. The
  operating point then converges by Newton alone in 16-23 iterations at ss,
  tt and ff, -40 C and at tt, 27 C, and through gmin stepping (560-1730
  iterations) at 125 C at the three processes (decks of the step bench's
  circuit at 3.3 V).
- **Two of the trip bench's 60 mismatch runs at the corners stopped** with
  "timestep too small" on the power-up (slow_cold sample 28 and fast_hot sample 19,
  CI of fee6179). With the new guess the trip bench starts from the
  operating point again (its check at t = 0 unchanged): sample 28 converges
  and gives a falling trip of 2.8642 V. A run of both trips at typical,
  27 C takes 53 CPU-s from the operating point (Sparse 1.3), against 95 on
  average for the bench's runs powered up in CI.
- **The plain bench stopped at fast_hot** at 1.70 ms (a 2.30 V rail on the
  1 V/ms fall, everything smooth, 2 us steps; trouble named in a Q3 unit of
  the core, x49) and at the ff_cold crossing at 55 us (x131). Tried at
  fast_hot: itl4 30 and gmin 1e-11 (still stopped), abstol 1e-13 (passed at
  fast_hot, stopped at ff_cold at 4.15 ms) and trtol 3 (passed at fast_hot).
  ngspice's KLU solver in place of Sparse 1.3 passed both, with the same
  figures elsewhere to the printed digits. Fix: klu in the project's
  simulator options and in the README's list for users' decks; the stop is
  numerical (the pivoting of one solver), not a state of the circuit.
- **CI took 359 CPU-minutes** (fee6179, 8 jobs). The trip bench alone took
  157 (99 runs at about 95 CPU-s), of which the 20 us power-up and the
  release took half of the timepoints: 1183 in the first 20 us alone, from
  the start-up circuits rather than the step pacer (without the pacer's
  first 40 us a run had 3922 timepoints instead of 4085). A profile of a
  run (perf) gave 26% in the PSP model, 8% in the r3 resistor model and 48%
  in ngspice itself (VBIC, matrix). KLU cut three trip runs (one at each
  corner) to 0.54-0.77 of their time with the same trip to 10 uV, and an
  operating point at ff, 125 C that took 41 s through gmin stepping to 16 s.
- **KLU did not serve every deck.** A full run with klu in the project's
  options (working tree of fb85b7e) failed in four places that Sparse 1.3
  had passed: ngspice refuses a noise analysis under KLU (the model bench);
  the DC sweep's operating point at a 0 V rail met a singular matrix at 5 of
  its 9 points; the 10 ms ramp at fast_hot, -40 C stopped at 8.2 ms in a
  core npn; and the trip bench's operating point at fast_hot, sample 19,
  failed after Newton, gmin and source stepping and the transient
  fallback. A second full run then found the model's comparator mismatch
  deck passing through singular matrices on its operating points under KLU,
  which the model bench's log check refuses. Fix: the model bench's decks,
  the dcsweep deck and the ramp deck select Sparse 1.3 for the whole run,
  each with its reason beside the option, and itl1 = 300 in the project's
  options lets Newton finish sample 19's operating point under KLU (2752
  iterations in all, 39 CPU-s; Sparse 1.3 took 42). The README tells users
  the same.
- **The 100 ms ramp at ff, -40 C converges under KLU** (runs/ramp100-klu.log:
  one release, VREF 0.0003% off at release), where Sparse 1.3 stopped at a
  0.97 V rail; but KLU stops the 10 ms ramp at the same corner, which is a
  CI row. The ramp bench therefore stays on Sparse 1.3 and the 100 ms stop
  stays in signoff/pending.
- **CI after these fixes** (fresh clone of bc97e4e, empty HOME, idle
  8-core machine): every run converged, all 44 rows met, SIGNOFF OPEN with
  startup_kick_open the one item open; 17393 s user and 59 s sys, 291
  CPU-minutes, 42 minutes. Summed run times by bench (wall time of each run
  at 8 at once, in minutes): trip 76 (99 runs), ripple 46 (18), brownout 25
  (6), ramp 23 (9), between 21 (18), ripup 19 (6), dcsweep 12 (9), dip 12
  (3), the two faults' runs 16, cycle 8, plain 7, the rest 11, and the model
  bench's own decks. Still over the 150 CPU-minute budget and the 125 aim;
  the ripple bench's 1 MHz runs (about 4 minutes each for 200 us of 10 ns
  edges) and the power-up benches are next.
- **The current tolerance was coarse for the circuit's slow branches.**
  Under KLU the 10 ms ramp at fast_hot, -40 C still stopped at 8.2 ms, and
  the ramp deck had been put on Sparse 1.3 for it, which left the 100 ms
  ramp there stopping. Cause: ngspice's default abstol of 1 pA is a tenth of
  a percent or more of the circuit's nanoamp branches (the start-up's 80 nA
  pull-up, the headroom kick's 2-4 nA pull-up at a 0.9 V rail), so Newton
  accepts points that are loose where those branches decide. abstol = 0.1
  pA had already let the plain bench converge at fast_hot under Sparse 1.3.
  Fix: abstol=1e-13 in the project's options and the README; the ramp deck
  runs on KLU again. The 10 ms ramp at fast_hot, -40 C then converges under
  KLU with the same figures as Sparse 1.3 gave (RESET_N at most 9.985 mV,
  one release, VREF 0.0042% off at release).
  `make ramp-sweep-cold` on commit 4685e74 (runs/ramp-sweep-cold.log): the
  1, 10 and 100 ms ramps at tt, 3.3 V and ff, 3.6 V, -40 C all converge,
  each with one release, RESET_N at most 11.7 mV and VREF within 0.093% at
  release. The 100 ms ramp at ff, -40 C, which had stopped at a 0.97 V rail
  under Sparse 1.3 and the default abstol, is among them.
- **The delay block's deck crawled under KLU** at the ff_wcs and ff_hot_low
  crossings: still running after signoff's 30 minutes, where the other five
  crossings took about 100 s (make crossings on 4685e74). The same decks on
  Sparse 1.3 with abstol 1e-13 finish in 76-106 s with glitch_ok = 1. The
  whole-circuit decks (ramp, cycle, plain) converged at all seven crossings
  under KLU. Fix: benches/delay.sp selects Sparse 1.3, with its reason, and
  the README suggests it for single-block decks driven by ideal sources.

## The operating point at 125 C

- **CI of 257150d failed**: 2 of the trip bench's 60 mismatch runs at the
  corners gave no figure (fast_hot, sample 18, rise 0 and 1): dynamic and
  true gmin stepping, source stepping and the transient fallback all
  failed, the last with a singular matrix at a resistor's internal node in
  the core (x33). Every other row was met.
- **Cause, in the kit's npn13G2 at 125 C.** One diode-connected npn13G2 fed
  from 1 V through 100 kOhm needs gmin stepping for its operating point at
  125 C, and converges by Newton alone at -40, 50, 75 and 100 C (6-16
  iterations); it does so with itl1 3000, gmin 1e-10, abstol 1e-12, reltol
  1e-3, vntol 1e-5, rshunt 1e9 or Sparse 1.3 as well, and converges at 125 C
  by Newton alone (20 iterations) from a .nodeset of its base, or with its
  substrate node s1 tied to ground through 1 Ohm in place of the model's
  400 Ohm. So every operating point of the whole circuit at 125 C goes
  through gmin stepping: in the trip bench 38 s of a 50 s run, after 300
  Newton iterations from the guess that converge at -40 C and 27 C in 2-4 s.
- **No first guess made gmin stepping safe at 125 C.** Operating points of
  the trip bench's circuit at fast_hot for mismatch samples 1-30 (op-only
  decks): the guess of every node (benches/released.inc) failed at samples
  18 and 29, the nodes down to the blocks' nets (304 of 1160) at 13, no
  guess at 18 and 29, and no guess in signoff's own runs at 5 and two more.
  With the 304-node guess, gminfactor 4 failed at 20 and 28 (and, in whole
  runs, at two slow_cold samples); itl1 100 and srcsteps 20 changed
  nothing; Sparse 1.3 failed at two samples; source stepping alone failed
  at all 30; the transient fallback run from the guess for 10 us ended with
  RESET_N asserted, and for 100 us short of settled.
- **Fix: above 100 C the trip bench powers up.** Its control block reads
  the circuit's temperature ($temp, from .temp) and above 100 C sets pup = 1
  and thold = 250 us (alterparam, reset) and runs the transient with uic:
  no operating point, the rail from 0 V to the corner's supply in 10 us,
  held 250 us. The run then checks VREF at the end of the hold within 0.5%
  of VREF 100 us earlier and RESET_N high at the end of the hold. Up to
  100 C the bench starts from the operating point with the guess of every
  node, as before. Results: the same falling trips at the three corners'
  125 C runs as from the operating point (2.8414, 2.8534 and 2.8735 V at
  fast_hot, typical and slow_cold), and the 60 mismatch runs at slow_cold
  and fast_hot (rise 0) with the six temperature runs there all converge,
  34 CPU-minutes for the 66 at 8 at once (signoff sim of the working tree
  on 257150d). An earlier try that powered
  up at every temperature lost slow_cold sample 27 to "timestep too small"
  at 113 us in a core npn, and took 40 CPU-minutes for the same 66 runs.
- The ripple, step and brownout benches still start from the operating
  point at 125 C: they run at the nominal corners only, where it converged
  in every CI run. The README tells users to power up their decks above
  100 C rather than start from the operating point.

## Brown-out bench: trtol

- The brownout deck set trtol 1 after one run stopped after the rail's
  return under the solver settings of that time (Sparse 1.3, the default
  abstol). With the project's present options the deck converges without
  it at the three CI corners (6 runs) and at the seven crossings (14 runs).
  At the typical corner the figures agree (overshoot 3.2708 and 3.2710%,
  release 119.42 and 119.41 us; RESET_N's minimum after release 6 mV lower)
  and a run took 86-92 s at 6 at once against 116 s with trtol 1 at 4 at
  once. The deck now keeps ngspice's default.
- **The brown-out overshoot row misses at the ff_cold crossing**: VREF
  peaks 6.70% over its level before the brown-out on the return with 1 us
  edges (limit 5%; 2.66% with 10 us edges), with trtol 1 and without it. It
  is met at the three CI corners (at most 4.45%, fast_hot). The brownout
  bench is now among the crossings' benches; the miss is listed in
  signoff/pending as crossing-ff_cold-brownout and is not mended.

## Ripple bench: its window

- The ripple bench watched the rail's ripple for 22 periods or 200 us,
  whichever is longer; at 1 MHz that is 200 periods of 10 ns edges, and
  those nine runs took 19 of the bench's 23 CPU-minutes in the fresh-clone
  CI of 28ee4df. Windowed measurements added to copies of that run's 1 MHz
  decks (slow_cold at -40 and 125 C, typical at -40 and 125 C, fast_hot at
  -40 and 125 C): the lowest RESET_N and the lowest VCAP over 10-110 us
  equal those over 110-210 us within 6 uV, and VREF's mean over 60-110 us
  equals its mean over 110-210 us within 1 uV (at slow_cold, 125 C, the mean
  over 10-60 us was 13 uV lower). The circuit is in its steady state under
  the ripple within the first 50 us, so the bench now watches 22 periods or
  100 us, whichever is longer: the 100 kHz runs are unchanged (220 us) and
  the 1 MHz runs watch 100 periods. The row's worst figure (3.17256 V,
  fast_hot, 100 kHz, 125 C) is unchanged; the 18 runs took 14.4
  CPU-minutes at 8 at once (signoff sim of the working tree on 28ee4df).

- **CI after these changes** (fresh clones, empty HOME, idle 8-core
  machine): 28ee4df (the trip bench's power-up above 100 C, brownout's
  trtol) exited 0 with every run converged, 44 of 44 rows met and SIGNOFF
  OPEN on startup_kick_open alone, in 9075 s user and 38 s sys (152
  CPU-minutes) and 22 minutes; 4be52b5 (this window as well) the same
  verdicts in 7667 s user and 33 s sys (128 CPU-minutes) and 19 minutes.
  Summed run times by bench in the second (minutes at 8 at once): trip 38.6
  (99 runs), ripple 15.7, between 9.0, brownout 8.7, ramp 8.1, ripup 7.9,
  dcsweep 7.1, dip 5.9, cycle 4.1, plain 3.1, the rest 5.7, and the faults'
  runs 13.5. The same benches took about twice as long in the run of
  bc97e4e; part of that gap is the changes here (the trip bench's hot
  operating points, the ripple window) and part is not accounted for:
  between and ripup, whose decks are unchanged since (the project's options
  have gained abstol 1e-13), took 21 and 19 minutes then and 9 and 8 now. A run's time at 8 at once was also 1.4-1.6 times its time
  alone here (a fast_hot trip run: 33-35 s alone, 45-54 s among eight).
- A third fresh-clone run, of 0507eed (comments and docs changed since
  4be52b5, no deck's statements), exited 0 with the same verdicts in 6075 s
  user and 26 s sys (102 CPU-minutes) and 15 minutes; its run folders
  summed to 88.6 minutes (trip 29.6, ripple 11.4). Two runs of the same
  decks thus took 128 and 102 CPU-minutes on this machine, a spread well
  beyond the 10% assumed for the budget.
