* bgamp: core mirror, core amplifier and VREF filter of the Estrix bandgap
.subckt bgamp vreg vss ca cb vru vref tail da db vo vg

* branch 1: 8 units into bank Q1, 4 uA
xp1a ca vg vreg vreg sg13_hv_pmos w=8u l=16u ; 128 um2 unit: ratio matched to ~0.2%
xp1b ca vg vreg vreg sg13_hv_pmos w=8u l=16u
xp1c ca vg vreg vreg sg13_hv_pmos w=8u l=16u
xp1d ca vg vreg vreg sg13_hv_pmos w=8u l=16u
xp1e ca vg vreg vreg sg13_hv_pmos w=8u l=16u
xp1f ca vg vreg vreg sg13_hv_pmos w=8u l=16u
xp1g ca vg vreg vreg sg13_hv_pmos w=8u l=16u
xp1h ca vg vreg vreg sg13_hv_pmos w=8u l=16u

* branch 2: 2 units into R1 and bank Q2, 1 uA
xp2a cb vg vreg vreg sg13_hv_pmos w=8u l=16u
xp2b cb vg vreg vreg sg13_hv_pmos w=8u l=16u

* branch 3: 2 units into R2 and bank Q3, the reference vru
xp3a vru vg vreg vreg sg13_hv_pmos w=8u l=16u
xp3b vru vg vreg vreg sg13_hv_pmos w=8u l=16u

* amplifier tail: 1 unit, 0.25 uA a side
xpta tail vg vreg vreg sg13_hv_pmos w=8u l=16u

* symmetrical OTA: db mirrored to vo as a sink, da through pm as a source
xna  da da vss vss sg13_hv_nmos w=4u l=48u       ; 192 um2: ~0.17 mV offset each at the input
xnam pm da vss vss sg13_hv_nmos w=4u l=48u
xnb  db db vss vss sg13_hv_nmos w=4u l=48u
xnbo vo db vss vss sg13_hv_nmos w=4u l=48u
xppd pm pm vreg vreg sg13_hv_pmos w=4u l=16u     ; 64 um2 keeps the pm pole near 1.3 MHz
xppo vo pm vreg vreg sg13_hv_pmos w=4u l=16u

* compensation on vg, to vreg so that the mirror rides with VREG
xcc vg vreg cap_cmim w=45u l=45u                 ; 3 pF beside ~4 pF of gates: 49-53 kHz, 70.6-71.4 deg

* VREF filter, outside the core loop
* Rf keeps Cf off vru, which the start-up senses. Cf must stay large because
* the comparator's 400 um2 input gate kicks VREF when its common source
* follows VTAP in a rail dip.
xrf1 vru rf1 vss rppd w=0.5u l=100u              ; Rf 4 x 52 k
xrf2 rf1 rf2 vss rppd w=0.5u l=100u
xrf3 rf2 rf3 vss rppd w=0.5u l=100u
xrf4 rf3 vref vss rppd w=0.5u l=100u
xcf vref vss cap_cmim w=90u l=90u                ; Cf 12 pF: pole near 20 kHz with Rf and vru's 0.44 M
.ends bgamp
