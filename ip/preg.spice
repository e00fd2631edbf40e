* preg: cascoded pre-regulator of the Estrix bandgap, VREG ~2.15 V
.subckt preg vdd vss vref vreg vregs kick nbias

* error amplifier: NMOS pair, tail of 5 bias units (0.5 uA PTAT)
xmt  tl  nbias vss vss sg13_hv_nmos w=2u l=10u ; bias unit size, 0.1 uA each
xmt2 tl  nbias vss vss sg13_hv_nmos w=2u l=10u
xmt3 tl  nbias vss vss sg13_hv_nmos w=2u l=10u
xmt4 tl  nbias vss vss sg13_hv_nmos w=2u l=10u
xmt5 tl  nbias vss vss sg13_hv_nmos w=2u l=10u
xm1 kick vref tl vss sg13_hv_nmos w=10u l=2u ; weak inversion: tl ~0.45 V above ground
xm2 vdd  fb   tl vss sg13_hv_nmos w=10u l=2u

* tail floor from the rail, kept while the core is half on
xft1 tl vdd ft1 vss sg13_hv_nmos w=0.3u l=100u ; 8 in series: tens of nA, small beside the PTAT tail
xft2 ft1 vdd ft2 vss sg13_hv_nmos w=0.3u l=100u
xft3 ft2 vdd ft3 vss sg13_hv_nmos w=0.3u l=100u
xft4 ft3 vdd ft4 vss sg13_hv_nmos w=0.3u l=100u
xft5 ft4 vdd ft5 vss sg13_hv_nmos w=0.3u l=100u
xft6 ft5 vdd ft6 vss sg13_hv_nmos w=0.3u l=100u
xft7 ft6 vdd ft7 vss sg13_hv_nmos w=0.3u l=100u
xft8 ft7 vdd vss vss sg13_hv_nmos w=0.3u l=100u

* pass-gate diode on the rail
xd1 g1   g1   vdd vdd sg13_hv_pmos w=0.3u l=1.2u ; 1/40 of the pass, short L keeps the g1 pole above 3 MHz

* Rc, 1.04 M: the cascode gate 0.26 V under the pass gate
* Rc keeps the pass at Vsd ~0.3 V with the cascode saturated up to VREG =
* rail - 0.5 V. A second diode in its place needed a 2.2 V rail.
xrc1 g1 rc1 vss rppd w=0.5u l=100u ; 52 k unit
xrc2 rc1 rc2 vss rppd w=0.5u l=100u
xrc3 rc2 rc3 vss rppd w=0.5u l=100u
xrc4 rc3 rc4 vss rppd w=0.5u l=100u
xrc5 rc4 rc5 vss rppd w=0.5u l=100u
xrc6 rc5 rc6 vss rppd w=0.5u l=100u
xrc7 rc6 rc7 vss rppd w=0.5u l=100u
xrc8 rc7 rc8 vss rppd w=0.5u l=100u
xrc9 rc8 rc9 vss rppd w=0.5u l=100u
xrc10 rc9 rc10 vss rppd w=0.5u l=100u
xrc11 rc10 rc11 vss rppd w=0.5u l=100u
xrc12 rc11 rc12 vss rppd w=0.5u l=100u
xrc13 rc12 rc13 vss rppd w=0.5u l=100u
xrc14 rc13 rc14 vss rppd w=0.5u l=100u
xrc15 rc14 rc15 vss rppd w=0.5u l=100u
xrc16 rc15 rc16 vss rppd w=0.5u l=100u
xrc17 rc16 rc17 vss rppd w=0.5u l=100u
xrc18 rc17 rc18 vss rppd w=0.5u l=100u
xrc19 rc18 rc19 vss rppd w=0.5u l=100u
xrc20 rc19 kick vss rppd w=0.5u l=100u

* Cb bypasses Rc: with the cascode gate it made a pole near 800 kHz
xcb g1 kick cap_cmim w=26u l=26u ; 1 pF

* pass device and cascode, both hung from the rail for PSRR
xmp  x   g1   vdd vdd sg13_hv_pmos w=12u l=1.2u ; 40 x d1: 20 uA in dropout
xmc vreg kick x   x   sg13_hv_pmos w=12u l=1.2u ; bulk on its source, own well

* feedback divider, Ra/Rb = 19/17
* Near the top of the window: the core amplifier needs ~1.7 V at ss, -40 C,
* and 2.12 x VREF already gives it that when the start-up lets go.
xra1 vregs ra1 vss rppd w=0.5u l=100u ; 52 k unit
xra2 ra1 ra2 vss rppd w=0.5u l=100u
xra3 ra2 ra3 vss rppd w=0.5u l=100u
xra4 ra3 ra4 vss rppd w=0.5u l=100u
xra5 ra4 ra5 vss rppd w=0.5u l=100u
xra6 ra5 ra6 vss rppd w=0.5u l=100u
xra7 ra6 ra7 vss rppd w=0.5u l=100u
xra8 ra7 ra8 vss rppd w=0.5u l=100u
xra9 ra8 ra9 vss rppd w=0.5u l=100u
xra10 ra9 ra10 vss rppd w=0.5u l=100u
xra11 ra10 ra11 vss rppd w=0.5u l=100u
xra12 ra11 ra12 vss rppd w=0.5u l=100u
xra13 ra12 ra13 vss rppd w=0.5u l=100u
xra14 ra13 ra14 vss rppd w=0.5u l=100u
xra15 ra14 ra15 vss rppd w=0.5u l=100u
xra16 ra15 ra16 vss rppd w=0.5u l=100u
xra17 ra16 ra17 vss rppd w=0.5u l=100u
xra18 ra17 ra18 vss rppd w=0.5u l=100u
xra19 ra18 fb vss rppd w=0.5u l=100u
xrb1 fb rb1 vss rppd w=0.5u l=100u
xrb2 rb1 rb2 vss rppd w=0.5u l=100u
xrb3 rb2 rb3 vss rppd w=0.5u l=100u
xrb4 rb3 rb4 vss rppd w=0.5u l=100u
xrb5 rb4 rb5 vss rppd w=0.5u l=100u
xrb6 rb5 rb6 vss rppd w=0.5u l=100u
xrb7 rb6 rb7 vss rppd w=0.5u l=100u
xrb8 rb7 rb8 vss rppd w=0.5u l=100u
xrb9 rb8 rb9 vss rppd w=0.5u l=100u
xrb10 rb9 rb10 vss rppd w=0.5u l=100u
xrb11 rb10 rb11 vss rppd w=0.5u l=100u
xrb12 rb11 rb12 vss rppd w=0.5u l=100u
xrb13 rb12 rb13 vss rppd w=0.5u l=100u
xrb14 rb13 rb14 vss rppd w=0.5u l=100u
xrb15 rb14 rb15 vss rppd w=0.5u l=100u
xrb16 rb15 rb16 vss rppd w=0.5u l=100u
xrb17 rb16 vss vss rppd w=0.5u l=100u

* Cff turns the tap pole near 2.4 MHz into a zero-pole pair
xcff vregs fb cap_cmim w=14u l=14u ; 0.3 pF

* headroom kick
* Pulls kick down while VREG is less than a PMOS threshold above VREF, as in
* every half-started state, or while VREF is under an NMOS threshold, as at
* low rails. lift's pull-up follows the rail, not the kick, and lift is a
* diode, so xkh mirrors a bounded current and there is no positive feedback.
xhl hl vss vreg vreg sg13_hv_pmos w=0.3u l=50u   ; limiter: about 0.1 uA once started
xhs hs vref hl hl sg13_hv_pmos w=0.3u l=4u       ; 1.2 um2 gate on the filtered VREF keeps PSRR
xhd hs hs vss vss sg13_hv_nmos w=1u l=4u
xhm1 hv hs vss vss sg13_hv_nmos w=1u l=4u       ; eight copies of the sense against the pull-up
xhm2 hv hs vss vss sg13_hv_nmos w=1u l=4u
xhm3 hv hs vss vss sg13_hv_nmos w=1u l=4u
xhm4 hv hs vss vss sg13_hv_nmos w=1u l=4u
xhm5 hv hs vss vss sg13_hv_nmos w=1u l=4u
xhm6 hv hs vss vss sg13_hv_nmos w=1u l=4u
xhm7 hv hs vss vss sg13_hv_nmos w=1u l=4u
xhm8 hv hs vss vss sg13_hv_nmos w=1u l=4u
xhv lift vref hv vss sg13_hv_nmos w=4u l=2u      ; no sense while VREF is under an NMOS threshold
xlu lift vss vdd vdd sg13_hv_pmos w=0.3u l=100u  ; 2-4 nA at a 0.9 V rail, 0.2-0.5 uA at 3.6 V
xld lift lift vss vss sg13_hv_nmos w=0.3u l=100u  ; lift's swing bounded to one Vgs
* A ramp draws channel charge out of lift through xlu and out of hs through
* xhl. With gates four times larger both went 80 mV under ground, where their
* diodes do not hold them, and the bandgap bench stopped at slow_cold.
xclf lift vss cap_cmim w=26u l=26u               ; 1 pF: lift stays within a few mV of ground
xchs hs vss cap_cmim w=8u l=8u                   ; 0.1 pF
xkh kick lift vss vss sg13_hv_nmos w=2u l=1u     ; 670 x the diode, Rc limits it to a few uA

* output capacitor: dominant pole and PSRR filter
xcl vreg vss cap_cmim w=80u l=80u ; 9.6 pF
.ends preg
