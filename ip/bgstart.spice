* bgstart: start-up kicks of the Estrix bandgap
.subckt bgstart vdd vss vref kick kcore vreg

* weak pull-up of s, 80 nA, each bulk on its own source
xpu1 s  vss p1  p1  sg13_hv_pmos w=0.5u l=100u ; W/L 1/1600 in all, no body effect
xpu2 p1 vss p2  p2  sg13_hv_pmos w=0.5u l=100u
xpu3 p2 vss p3  p3  sg13_hv_pmos w=0.5u l=100u
xpu4 p3 vss p4  p4  sg13_hv_pmos w=0.5u l=100u
xpu5 p4 vss p5  p5  sg13_hv_pmos w=0.5u l=100u
xpu6 p5 vss p6  p6  sg13_hv_pmos w=0.5u l=100u
xpu7 p6 vss p7  p7  sg13_hv_pmos w=0.5u l=100u
xpu8 p7 vss vdd vdd sg13_hv_pmos w=0.5u l=100u

* ramp coupling and clamp
xcup s vdd cap_cmim w=30u l=30u                 ; 1.35 pF, 5x the load on s: s follows a 100 us ramp
xc1 s  s  c1  vss sg13_hv_nmos w=1u l=2u        ; s at most two Vgs: same kick on every ramp
xc2 c1 c1 vss vss sg13_hv_nmos w=1u l=2u

* reference sense: ends the kicks
xsn s vref vss vss sg13_hv_nmos w=1u l=20u      ; outruns the pull-up at vru 0.64-0.86 V, above the half-started states

* pre-regulator kick
xk1 kick  s vss vss sg13_hv_nmos w=1u l=5u      ; Rc limits it to ~1 uA, so ~40 uA of pass current

* core kick, armed only while vru is low
* A fast return of the rail lifts s through Cup although VREF is valid, and
* the kick then outpulls the amplifier on vg. The kick therefore also needs
* armed, which a small current from s raises and a long copy of the sense
* holds down once vru is near its final value.
xk2 kcore s kfoot vss sg13_hv_nmos w=1u l=30u   ; weak: 1/20 and stronger ran the core away at ss, -40 C
xk2a kfoot armed vss vss sg13_hv_nmos w=2u l=1u ; series switch, small gate so armed follows s
xarm armed vss s s sg13_hv_pmos w=0.3u l=30u    ; tens of nA from s, little load on s
xdis armed vref vss vss sg13_hv_nmos w=0.5u l=80u ; sense copy at 1/8 strength: disarms above the sense threshold, below VREF

* replica floor of vg while s is high and vg is low
xrp1 rd kcore vreg vreg sg13_hv_pmos w=8u l=16u ; core mirror unit: vg >= VREG - Vsg(I_kick/2)
xrp2 rd kcore vreg vreg sg13_hv_pmos w=8u l=16u
xrs rd s kcore vss sg13_hv_nmos w=10u l=1u      ; on only while vg < s - Vt

* rate kick against the drag of vg by VREG
xcu u vdd cap_cmim w=18u l=18u                  ; 0.48 pF: the rail's slope into the diode
xdu u u vss vss sg13_hv_nmos w=1u l=1u
xk3 kcore s m3 vss sg13_hv_nmos w=2u l=1u       ; only while s is high
xk4 m3 u vss vss sg13_hv_nmos w=10u l=1u        ; x10: offsets ~4.8 pF of Cc and gates on a 10 us ramp
xsh u vref vss vss sg13_hv_nmos w=4u l=1u       ; no rate kick once vru is up
.ends bgstart
