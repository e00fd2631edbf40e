* delay: blanking, GOOD deglitch and release timer
.subckt delay vdd vss cok dok ib vcap good
* Every logic node that a slow edge crosses carries 24 fF of cap_cmim (6 fF
* on stack nodes). With only its own 1-2 fF such a node flips in
* picoseconds, and ngspice stopped at those flips in decks with a 1-2 us
* maximum step.

* blanking timer, bgok rises T_b after dok
* cb charges with ib/16 up to vt = ib x R_t, so T_b = 16 R_t C_b (about
* 45 us) and does not follow the PTAT bias. bgok falls with dok.
xdi1 dokb dok vdd vdd sg13_hv_pmos w=0.5u l=0.5u ; minimum inverter
xdi2 dokb dok vss vss sg13_hv_nmos w=0.5u l=0.5u
xcdk dokb vss cap_cmim w=4u l=4u

* threshold vt, about 0.44 V
xtp1 vt ib vdd vdd sg13_hv_pmos w=1u l=10u       ; delay diode unit, ib/2
xtp2 vt ib vdd vdd sg13_hv_pmos w=1u l=10u       ; second unit: ib in R_t
* R_t, 40 units of 52 k
xrt1 vt rt1 vss rppd w=0.5u l=100u b=0
xrt2 rt1 rt2 vss rppd w=0.5u l=100u b=0
xrt3 rt2 rt3 vss rppd w=0.5u l=100u b=0
xrt4 rt3 rt4 vss rppd w=0.5u l=100u b=0
xrt5 rt4 rt5 vss rppd w=0.5u l=100u b=0
xrt6 rt5 rt6 vss rppd w=0.5u l=100u b=0
xrt7 rt6 rt7 vss rppd w=0.5u l=100u b=0
xrt8 rt7 rt8 vss rppd w=0.5u l=100u b=0
xrt9 rt8 rt9 vss rppd w=0.5u l=100u b=0
xrt10 rt9 rt10 vss rppd w=0.5u l=100u b=0
xrt11 rt10 rt11 vss rppd w=0.5u l=100u b=0
xrt12 rt11 rt12 vss rppd w=0.5u l=100u b=0
xrt13 rt12 rt13 vss rppd w=0.5u l=100u b=0
xrt14 rt13 rt14 vss rppd w=0.5u l=100u b=0
xrt15 rt14 rt15 vss rppd w=0.5u l=100u b=0
xrt16 rt15 rt16 vss rppd w=0.5u l=100u b=0
xrt17 rt16 rt17 vss rppd w=0.5u l=100u b=0
xrt18 rt17 rt18 vss rppd w=0.5u l=100u b=0
xrt19 rt18 rt19 vss rppd w=0.5u l=100u b=0
xrt20 rt19 rt20 vss rppd w=0.5u l=100u b=0
xrt21 rt20 rt21 vss rppd w=0.5u l=100u b=0
xrt22 rt21 rt22 vss rppd w=0.5u l=100u b=0
xrt23 rt22 rt23 vss rppd w=0.5u l=100u b=0
xrt24 rt23 rt24 vss rppd w=0.5u l=100u b=0
xrt25 rt24 rt25 vss rppd w=0.5u l=100u b=0
xrt26 rt25 rt26 vss rppd w=0.5u l=100u b=0
xrt27 rt26 rt27 vss rppd w=0.5u l=100u b=0
xrt28 rt27 rt28 vss rppd w=0.5u l=100u b=0
xrt29 rt28 rt29 vss rppd w=0.5u l=100u b=0
xrt30 rt29 rt30 vss rppd w=0.5u l=100u b=0
xrt31 rt30 rt31 vss rppd w=0.5u l=100u b=0
xrt32 rt31 rt32 vss rppd w=0.5u l=100u b=0
xrt33 rt32 rt33 vss rppd w=0.5u l=100u b=0
xrt34 rt33 rt34 vss rppd w=0.5u l=100u b=0
xrt35 rt34 rt35 vss rppd w=0.5u l=100u b=0
xrt36 rt35 rt36 vss rppd w=0.5u l=100u b=0
xrt37 rt36 rt37 vss rppd w=0.5u l=100u b=0
xrt38 rt37 rt38 vss rppd w=0.5u l=100u b=0
xrt39 rt38 rt39 vss rppd w=0.5u l=100u b=0
xrt40 rt39 vss vss rppd w=0.5u l=100u b=0

* timing capacitor
xbc1 b1 ib vdd vdd sg13_hv_pmos w=1u l=10u       ; eight units in series: ib/16
xbc2 b2 ib b1 vdd sg13_hv_pmos w=1u l=10u
xbc3 b3 ib b2 vdd sg13_hv_pmos w=1u l=10u
xbc4 b4 ib b3 vdd sg13_hv_pmos w=1u l=10u
xbc5 b5 ib b4 vdd sg13_hv_pmos w=1u l=10u
xbc6 b6 ib b5 vdd sg13_hv_pmos w=1u l=10u
xbc7 b7 ib b6 vdd sg13_hv_pmos w=1u l=10u
xbc8 cb ib b7 vdd sg13_hv_pmos w=1u l=10u
xbr cb dokb vss vss sg13_hv_nmos w=1u l=0.5u     ; empties cb in ns while dok = 0
xcb cb vss cap_cmim w=29.4u l=29.4u              ; C_b 1.30 pF

* blanking comparator, cb against vt
xbt bs ib vdd vdd sg13_hv_pmos w=1u l=10u        ; tail, ib/2
xbp1 bd vt bs bs sg13_hv_pmos w=4u l=4u          ; 16 um2: a few mV of offset on 0.44 V
xbp2 bo cb bs bs sg13_hv_pmos w=4u l=4u          ; PMOS pair: inputs down to 0 V
xbn1 bd bd vss vss sg13_hv_nmos w=1u l=4u
xbn2 bo bd vss vss sg13_hv_nmos w=1u l=4u
xbl bgp ib vdd vdd sg13_hv_pmos w=1u l=10u       ; second-stage load, ib/2
xbg bgp bo vss vss sg13_hv_nmos w=1u l=1u        ; bgp = 1 once cb > vt
xcbo bo vss cap_cmim w=4u l=4u                   ; 24 fF on the first stage: its edge spans microseconds
* bo's swing bounded to two NMOS drops, as comp's x: at ff, -40 C its full
* swing across a 2 us step stopped plain decks at the end of blanking
xbc9 bo bo bcl vss sg13_hv_nmos w=1u l=4u        ; L 4u: leaks nothing at balance, bo near one Vgs
xbc10 bcl bcl vss vss sg13_hv_nmos w=1u l=4u
xcbp bgp vss cap_cmim w=4u l=4u                  ; 24 fF: a 1 us edge, not a stiff node
xbf cb bgb vdd vdd sg13_hv_pmos w=0.5u l=4u      ; latch: lifts cb to the rail once bgok rises; xbr still wins
xbo1 bgb bgp vdd vdd sg13_hv_pmos w=0.5u l=0.5u  ; minimum inverters
xbo2 bgb bgp vss vss sg13_hv_nmos w=0.5u l=0.5u
xbo3 bgok bgb vdd vdd sg13_hv_pmos w=0.5u l=0.5u
xbo4 bgok bgb vss vss sg13_hv_nmos w=0.5u l=0.5u
xcbb bgb vss cap_cmim w=4u l=4u
xcbk bgok vss cap_cmim w=4u l=4u

* ga = AND(cok, dok, bgok)
xga1 nd cok vdd vdd sg13_hv_pmos w=0.5u l=0.5u   ; minimum: drives one inverter
xga2 nd dok vdd vdd sg13_hv_pmos w=0.5u l=0.5u
xga5 nd bgok vdd vdd sg13_hv_pmos w=0.5u l=0.5u
xga3 nd cok na vss sg13_hv_nmos w=0.5u l=0.5u
xga4 na dok nb vss sg13_hv_nmos w=0.5u l=0.5u
xga6 nb bgok vss vss sg13_hv_nmos w=0.5u l=0.5u
xcnd nd vss cap_cmim w=4u l=4u
xgi1 ga nd vdd vdd sg13_hv_pmos w=0.5u l=0.5u    ; Ron << 180 k: drives only the filter
xgi2 ga nd vss vss sg13_hv_nmos w=0.5u l=0.5u
xcga ga vss cap_cmim w=4u l=4u

* deglitch, 180 k into 1.39 pF
* f rests at the rail while GOOD holds and falls towards ground when it
* drops, and the Schmitt decides on that fall at VTH- (about 0.3 vdd). A rail
* that comes back from a dip lifts VTH- towards the falling f, so the
* decision comes earlier, never later. With the decision on f's rise a dip
* from 3.6 V to 2.6 V went unseen: the return lifted VTH+ away from f.
xrf1 ga rf1 vss rppd w=0.5u l=173u              ; 90 k: 346 squares of 260 Ohm
xrf2 rf1 f vss rppd w=0.5u l=173u
xcf f vss cap_cmim w=30.4u l=30.4u              ; 1.39 pF: 1.2 RC to VTH-, about 0.35 us

* deglitch Schmitt, gdn = 1 once f has fallen
xs1 s1 f vss vss sg13_hv_nmos w=0.5u l=2u       ; L 2u: modest crowbar on the RC edge
xs2 gdn f s1 vss sg13_hv_nmos w=0.5u l=2u
xs3 vdd gdn s1 vss sg13_hv_nmos w=0.5u l=1.5u   ; sets VTH+ ~0.63 vdd
xs4 s4 f vdd vdd sg13_hv_pmos w=0.5u l=2u
xs5 gdn f s4 vdd sg13_hv_pmos w=0.5u l=2u
xs6 vss gdn s4 vdd sg13_hv_pmos w=0.5u l=1.5u   ; sets VTH- ~0.30 vdd
xcs1 s1 vss cap_cmim w=2u l=2u                   ; 6 fF on each stack node
xcs4 s4 vss cap_cmim w=2u l=2u
xcgn gdn vss cap_cmim w=4.5u l=4.5u              ; 30 fF: the flip takes tens of ns

* buffers, gd = good = NOT gdn
xi1 gd gdn vdd vdd sg13_hv_pmos w=0.5u l=0.5u   ; minimum inverters
xi2 gd gdn vss vss sg13_hv_nmos w=0.5u l=0.5u
xi3 good gdn vdd vdd sg13_hv_pmos w=0.5u l=0.5u
xi4 good gdn vss vss sg13_hv_nmos w=0.5u l=0.5u
xcgd gd vss cap_cmim w=4u l=4u

* discharge latch
* qb = NOR(gdn, q)
xo1 o1 gdn vdd vdd sg13_hv_pmos w=1u l=0.5u     ; series PMOS pair, twice the width
xo2 qb q o1 vdd sg13_hv_pmos w=1u l=0.5u
xo3 qb gdn vss vss sg13_hv_nmos w=0.5u l=0.5u
xo4 qb q vss vss sg13_hv_nmos w=0.5u l=0.5u
* q = NOT((x AND gd) OR qb), set whenever gd = 0
xa1 a1 x vdd vdd sg13_hv_pmos w=1u l=0.5u       ; in series with xa3, twice the width
xa2 a1 gd vdd vdd sg13_hv_pmos w=1u l=0.5u
xa3 q qb a1 vdd sg13_hv_pmos w=1u l=0.5u
xa4 q x a2 vss sg13_hv_nmos w=0.5u l=0.5u       ; clears on x AND gd
xa5 a2 gd vss vss sg13_hv_nmos w=0.5u l=0.5u
xa6 q qb vss vss sg13_hv_nmos w=0.5u l=0.5u     ; holds q = 0 through qb
xcq q vss cap_cmim w=4u l=4u
xcqb qb vss cap_cmim w=4u l=4u

* empty-VCAP sense, x = 1 near 0 V
* The sense gives way at 0.2-0.55 V of VCAP over the corners. Its leakage at
* VCAP = 0 and 125 C, about 0.1 nA, stays well under the pull-up.
xms x vcap vss vss sg13_hv_nmos w=10u l=1u      ; W/L 10: deep subthreshold at the threshold
xmx x ib vdd vdd sg13_hv_pmos w=0.5u l=50u      ; ib/20, about 10 nA: slow x edge
xcx x vss cap_cmim w=4u l=4u                     ; x falls slowly as VCAP passes the sense: 24 fF, as on every logic node

* bias and charge path
xd1 ib ib vdd vdd sg13_hv_pmos w=1u l=10u       ; 0.9 V Vsg at 0.1 uA a unit
xd2 ib ib vdd vdd sg13_hv_pmos w=1u l=10u
xmc c1 ib vdd vdd sg13_hv_pmos w=1u l=10u       ; ib/2; L 10u holds it over the VCAP swing
xsw vcap q c1 vdd sg13_hv_pmos w=1u l=0.5u      ; charge switch, on while q = 0
xdis vcap q vss vss sg13_hv_nmos w=4u l=0.5u    ; empties 3.5 pF in tens of ns
xcv vcap vss cap_cmim w=48u l=48u               ; 3.46 pF: 72 us at 0.1 uA up to VTH+, 2.1 V
.ends delay
