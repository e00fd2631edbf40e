* comp: two-stage comparator, PMOS input
.subckt comp vdd vss inp inn ib out

* bias mirrors, 0.5 uA a unit
* W/L = 1 keeps the tail's Vdsat near 0.2 V, so the tail stays saturated on a
* 2.6 V rail at ss, -40 C.
xmpb  ib  ib vdd vdd sg13_hv_pmos w=4u l=4u     ; L 4u for matching
xmpt1 cs  ib vdd vdd sg13_hv_pmos w=4u l=4u     ; tail, two units: 1 uA
xmpt2 cs  ib vdd vdd sg13_hv_pmos w=4u l=4u
xmpl1 y   ib vdd vdd sg13_hv_pmos w=4u l=4u     ; second-stage load, two units: 1 uA
xmpl2 y   ib vdd vdd sg13_hv_pmos w=4u l=4u

* input pair
* The wells sit on cs, not on vdd, because the gate-to-well capacitance of a
* 400 um2 gate would couple the rail's ripple into VTAP.
xm1 d1 inp cs cs sg13_hv_pmos w=40u l=10u ng=4  ; 400 um2: 0.23 mV sigma; W/L 4, near weak inversion
xm2 x  inn cs cs sg13_hv_pmos w=40u l=10u ng=4  ; matched to xm1

* mirror load
xmn1 d1 d1 vss vss sg13_hv_nmos w=2u l=6u       ; 12 um2: 1.5 mV sigma at the input (model bench), light load on x
xmn2 x  d1 vss vss sg13_hv_nmos w=2u l=6u

* second stage
xmn3a y x vss vss sg13_hv_nmos w=2u l=6u        ; two units at the density of xmn2: no systematic offset
xmn3b y x vss vss sg13_hv_nmos w=2u l=6u
xcy y vss cap_cmim w=3u l=3u                    ; 13.5 fF: y slews 70 V/us; as a stiff node it stopped ngspice

* swing clamp on x
* Two NMOS diodes hold x under about 1.3 V, so a falling decision starts near
* the switching level instead of at the tail's 2.1 V.
xmc1 x  x  xc vss sg13_hv_nmos w=1u l=4u        ; L 4u: leak under 1% of the branch at balance
xmc2 xc xc vss vss sg13_hv_nmos w=1u l=4u
xcx x vss cap_cmim w=4u l=4u                    ; 24 fF: x crosses the second stage's threshold in a visible ramp

* output inverter, out = 1 when inp > inn
xmo1 out y vdd vdd sg13_hv_pmos w=2u l=0.5u     ; twice the NMOS for symmetric edges
xmo2 out y vss vss sg13_hv_nmos w=1u l=0.5u     ; drives two small gates only
.ends comp
