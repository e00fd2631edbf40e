* bgstart: start-up of the Estrix bandgap. Leaf cell.
*
* Ports
*   vdd    the rail
*   vss    ground
*   vref   the reference (bandgap connects the unfiltered vru): once it is up
*          the kicks end
*   kick   sink on preg's cascode gate: turns the pass device fully on
*   kcore  sink on the core mirror's gate vg: turns the core on
*   vreg   the pre-regulated rail (added port): supply of the replica
*
* How: node s is pulled up from the rail by a very long PMOS (gate on vss,
* 80 nA at 3.3 V; eight in series, each in its own n-well with its bulk on its
* source, so the stack has no body effect) and by Cup on a ramp, and is
* clamped at two NMOS Vgs (~1.0-1.3 V), so that the kicks' drive is about the
* same on every ramp and s has little to fall once the bandgap is up. The sense
* NMOS (gate vru) pulls it down. With the bandgap off s is high: preg's pass
* conducts (VREG to the rail) and the core kick pulls vg down. The sense
* (1u x 20u) outruns the pull-up once vru passes 0.77 V (0.86 V at ss, -40 C;
* 0.64 V at ff, 125 C), then s falls and the kicks stop.
* Why that threshold: it must be above the half-started states, where vru is
* one Vbe (0.59 / 0.74 / ~0.45 V at tt / ss -40 C / ff 125 C), preg's NMOS
* pair is below its input range and VREG sits near 1 V; and high enough that
* preg's pair works and its target 2.12*VREF gives the core headroom.
* Why Cup is large (1.35 pF, not 0.25 pF): on a 100 us ramp the chain is in
* subthreshold and 0.25 pF left s at 0.45 x the rail, so the preg kick barely
* conducted, the core kick loaded VREG and VREF was 0.33 V at a 2.3 V rail.
* Why the core kick is weak (W/L 1/40) and has a replica: a kick that pulls vg
* to ground runs the core's 13 units at many times IPTAT; at ss, -40 C the
* core then takes all that the pass gives, VREG stays near 1.4 V, the core
* amplifier (it needs ~1.7 V there) cannot pull vg back, and VREF overshoots to
* 1.35-1.5 V. Two units of the core's mirror (the replica) are switched onto
* vg while s is high and vg is low: they hold vg no lower than about
* VREG - Vsg(I_kick/2), a floor on the core's currents during the kick.
* Why the rate kick: Cc and the mirror's gates (~7 pF) tie vg to VREG, which
* follows the rail in dropout; on a 10 us ramp that drags vg up with ~2.3 uA,
* more than the weak kick. Cu's current into a diode is mirrored x10 onto vg
* (0.48 pF x 10: ~4.8 pF of opposite coupling; the weak kick does the rest),
* only while s is high.
* No time constant holds the kick off: a slow ramp cannot stall it.
* After start the pull-up's 80 nA flows through the sense; the kicks, the
* replica and the rate kick carry nothing (s ~ 40 mV).
.subckt bgstart vdd vss vref kick kcore vreg
xpu1 s  vss p1  p1  sg13_hv_pmos w=0.5u l=100u ; weak pull-up, 8 in series: W/L 1/1600, 80 nA; bulk on source
xpu2 p1 vss p2  p2  sg13_hv_pmos w=0.5u l=100u ; weak pull-up
xpu3 p2 vss p3  p3  sg13_hv_pmos w=0.5u l=100u ; weak pull-up
xpu4 p3 vss p4  p4  sg13_hv_pmos w=0.5u l=100u ; weak pull-up
xpu5 p4 vss p5  p5  sg13_hv_pmos w=0.5u l=100u ; weak pull-up
xpu6 p5 vss p6  p6  sg13_hv_pmos w=0.5u l=100u ; weak pull-up
xpu7 p6 vss p7  p7  sg13_hv_pmos w=0.5u l=100u ; weak pull-up
xpu8 p7 vss vdd vdd sg13_hv_pmos w=0.5u l=100u ; weak pull-up
xcup s vdd cap_cmim w=30u l=30u                 ; Cup ~1.35 pF, 5x the ~0.25 pF on s: s follows a 100 us ramp (0.25 pF did not)
xc1 s  s  c1  vss sg13_hv_nmos w=1u l=2u        ; clamp diode: s at most two Vgs (~1.2 V): same kick on every ramp
xc2 c1 c1 vss vss sg13_hv_nmos w=1u l=2u        ; clamp diode
xsn s vref vss vss sg13_hv_nmos w=1u l=20u      ; vru sense, W/L 1/20: sinks 80 nA at vru = 0.64-0.86 V
xk1 kick  s vss vss sg13_hv_nmos w=1u l=5u      ; preg kick, W/L 1/5: Rc (1 M) limits it to ~1 uA, pass ~40 uA
xk2 kcore s vss vss sg13_hv_nmos w=1u l=40u     ; core kick, W/L 1/40, weak (1/20 and 1/10 ran the core away at ss, -40 C)
xrp1 rd kcore vreg vreg sg13_hv_pmos w=8u l=16u ; replica, a unit of the core's mirror: vg >= VREG - Vsg(I_kick/2)
xrp2 rd kcore vreg vreg sg13_hv_pmos w=8u l=16u ; replica unit (separate instance)
xrs rd s kcore vss sg13_hv_nmos w=10u l=1u      ; replica switch, wide: on while s is high and vg < s - Vt (vg dragged low)
xcu u vdd cap_cmim w=18u l=18u                  ; Cu ~0.48 pF: rail ramp rate into the diode
xdu u u vss vss sg13_hv_nmos w=1u l=1u          ; rate diode (no current without a ramp)
xk3 kcore s m3 vss sg13_hv_nmos w=2u l=1u       ; rate kick's switch: only while s is high
xk4 m3 u vss vss sg13_hv_nmos w=10u l=1u        ; rate mirror, x10: ~4.8 pF x dV/dt off vg (x6: 3.4% low at 2.3 V on 100 us ramps; x10: 9% overshoot, ff 10 us)
xsh u vref vss vss sg13_hv_nmos w=4u l=1u
.ends bgstart
