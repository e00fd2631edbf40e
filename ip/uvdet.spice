* uvdet: DOK rises once the rail can hold a valid bandgap
.subckt uvdet vdd vss dok

* replica stack and mirror
xmp1 a a vdd vdd sg13_hv_pmos w=24u l=2.4u       ; W/L 10, weak inversion as in the core's PMOS path
xmp2 c a vdd vdd sg13_hv_pmos w=24u l=2.4u       ; 1:1 copy of I1 onto c, 58 um2 for matching
xmp3 g a vdd vdd sg13_hv_pmos w=6u l=2.4u        ; I1/4 for the cascode's bias diode
* On a ramp MP2 would copy the charging current of R_m and the npn bases onto
* c before Q2 can sink it. This capacitor carries that charge instead.
xca vdd a cap_cmim w=52u l=52u                   ; 4 pF, several times the stack's own

* margin resistor R_m, 45 units
xrm45 a m44 vss rppd w=0.5u l=324u b=0           ; 648 squares, 169 k, 7 R_e units long
xrm44 m44 m43 vss rppd w=0.5u l=324u b=0
xrm43 m43 m42 vss rppd w=0.5u l=324u b=0
xrm42 m42 m41 vss rppd w=0.5u l=324u b=0
xrm41 m41 m40 vss rppd w=0.5u l=324u b=0
xrm40 m40 m39 vss rppd w=0.5u l=324u b=0
xrm39 m39 m38 vss rppd w=0.5u l=324u b=0
xrm38 m38 m37 vss rppd w=0.5u l=324u b=0
xrm37 m37 m36 vss rppd w=0.5u l=324u b=0
xrm36 m36 m35 vss rppd w=0.5u l=324u b=0
xrm35 m35 m34 vss rppd w=0.5u l=324u b=0
xrm34 m34 m33 vss rppd w=0.5u l=324u b=0
xrm33 m33 m32 vss rppd w=0.5u l=324u b=0
xrm32 m32 m31 vss rppd w=0.5u l=324u b=0
xrm31 m31 m30 vss rppd w=0.5u l=324u b=0
xrm30 m30 m29 vss rppd w=0.5u l=324u b=0
xrm29 m29 m28 vss rppd w=0.5u l=324u b=0
xrm28 m28 m27 vss rppd w=0.5u l=324u b=0
xrm27 m27 m26 vss rppd w=0.5u l=324u b=0
xrm26 m26 m25 vss rppd w=0.5u l=324u b=0
xrm25 m25 m24 vss rppd w=0.5u l=324u b=0
xrm24 m24 m23 vss rppd w=0.5u l=324u b=0
xrm23 m23 m22 vss rppd w=0.5u l=324u b=0
xrm22 m22 m21 vss rppd w=0.5u l=324u b=0
xrm21 m21 m20 vss rppd w=0.5u l=324u b=0
xrm20 m20 m19 vss rppd w=0.5u l=324u b=0
xrm19 m19 m18 vss rppd w=0.5u l=324u b=0
xrm18 m18 m17 vss rppd w=0.5u l=324u b=0
xrm17 m17 m16 vss rppd w=0.5u l=324u b=0
xrm16 m16 m15 vss rppd w=0.5u l=324u b=0
xrm15 m15 m14 vss rppd w=0.5u l=324u b=0
xrm14 m14 m13 vss rppd w=0.5u l=324u b=0
xrm13 m13 m12 vss rppd w=0.5u l=324u b=0
xrm12 m12 m11 vss rppd w=0.5u l=324u b=0
xrm11 m11 m10 vss rppd w=0.5u l=324u b=0
xrm10 m10 m9 vss rppd w=0.5u l=324u b=0
xrm9 m9 m8 vss rppd w=0.5u l=324u b=0
xrm8 m8 m7 vss rppd w=0.5u l=324u b=0
xrm7 m7 m6 vss rppd w=0.5u l=324u b=0
xrm6 m6 m5 vss rppd w=0.5u l=324u b=0
xrm5 m5 m4 vss rppd w=0.5u l=324u b=0
xrm4 m4 m3 vss rppd w=0.5u l=324u b=0
xrm3 m3 m2 vss rppd w=0.5u l=324u b=0
xrm2 m2 m1 vss rppd w=0.5u l=324u b=0
xrm1 m1 b vss rppd w=0.5u l=324u b=0
* The diode below conducts at V_det only when hot. It then clamps the bottom
* 20 units and stops the margin's PTAT rise, so V_det stays in its window.
xmns m20 m20 b vss sg13_hv_nmos w=2u l=2u        ; partial junction across m20-b

* Q1, 4 units, diode
* selft=0 on every npn: self-heating at 50 nA is microkelvin, and its thermal
* node stalled the timestep on rail ramps.
xq1_1 b b vss vss npn13G2 Nx=1 selft=0           ; separate units, 10% Is sigma each
xq1_2 b b vss vss npn13G2 Nx=1 selft=0
xq1_3 b b vss vss npn13G2 Nx=1 selft=0
xq1_4 b b vss vss npn13G2 Nx=1 selft=0

* Q2, 32 units against Q1's 4
xq2_1 e b r0 vss npn13G2 Nx=1 selft=0
xq2_2 e b r0 vss npn13G2 Nx=1 selft=0
xq2_3 e b r0 vss npn13G2 Nx=1 selft=0
xq2_4 e b r0 vss npn13G2 Nx=1 selft=0
xq2_5 e b r0 vss npn13G2 Nx=1 selft=0
xq2_6 e b r0 vss npn13G2 Nx=1 selft=0
xq2_7 e b r0 vss npn13G2 Nx=1 selft=0
xq2_8 e b r0 vss npn13G2 Nx=1 selft=0
xq2_9 e b r0 vss npn13G2 Nx=1 selft=0
xq2_10 e b r0 vss npn13G2 Nx=1 selft=0
xq2_11 e b r0 vss npn13G2 Nx=1 selft=0
xq2_12 e b r0 vss npn13G2 Nx=1 selft=0
xq2_13 e b r0 vss npn13G2 Nx=1 selft=0
xq2_14 e b r0 vss npn13G2 Nx=1 selft=0
xq2_15 e b r0 vss npn13G2 Nx=1 selft=0
xq2_16 e b r0 vss npn13G2 Nx=1 selft=0
xq2_17 e b r0 vss npn13G2 Nx=1 selft=0
xq2_18 e b r0 vss npn13G2 Nx=1 selft=0
xq2_19 e b r0 vss npn13G2 Nx=1 selft=0
xq2_20 e b r0 vss npn13G2 Nx=1 selft=0
xq2_21 e b r0 vss npn13G2 Nx=1 selft=0
xq2_22 e b r0 vss npn13G2 Nx=1 selft=0
xq2_23 e b r0 vss npn13G2 Nx=1 selft=0
xq2_24 e b r0 vss npn13G2 Nx=1 selft=0
xq2_25 e b r0 vss npn13G2 Nx=1 selft=0
xq2_26 e b r0 vss npn13G2 Nx=1 selft=0
xq2_27 e b r0 vss npn13G2 Nx=1 selft=0
xq2_28 e b r0 vss npn13G2 Nx=1 selft=0
xq2_29 e b r0 vss npn13G2 Nx=1 selft=0
xq2_30 e b r0 vss npn13G2 Nx=1 selft=0
xq2_31 e b r0 vss npn13G2 Nx=1 selft=0
xq2_32 e b r0 vss npn13G2 Nx=1 selft=0

* cascode, gate one Vgs above Q2's base
* Q2's Vce stays at 0.38-0.66 V on the corners' rails, under BVCEO (about
* 1.5 V). While DOK = 0, c is low and Q2 saturates; it leaves saturation
* just before DOK rises.
xmnd g g b vss sg13_hv_nmos w=1u l=2u            ; W/L a quarter of MNC at I1/4, so Vcb ~ 0
xmnc c g e vss sg13_hv_nmos w=4u l=2u            ; same density as MND

* emitter resistor R_e, 14 units and R_x
xre1 r0 re1 vss rppd w=0.5u l=46.25u b=0        ; 92.5 squares, 24 k
xre2 re1 re2 vss rppd w=0.5u l=46.25u b=0
xre3 re2 re3 vss rppd w=0.5u l=46.25u b=0
xre4 re3 re4 vss rppd w=0.5u l=46.25u b=0
xre5 re4 re5 vss rppd w=0.5u l=46.25u b=0
xre6 re5 re6 vss rppd w=0.5u l=46.25u b=0
xre7 re6 re7 vss rppd w=0.5u l=46.25u b=0
xre8 re7 re8 vss rppd w=0.5u l=46.25u b=0
xre9 re8 re9 vss rppd w=0.5u l=46.25u b=0
xre10 re9 re10 vss rppd w=0.5u l=46.25u b=0
xre11 re10 re11 vss rppd w=0.5u l=46.25u b=0
xre12 re11 re12 vss rppd w=0.5u l=46.25u b=0
xre13 re12 re13 vss rppd w=0.5u l=46.25u b=0
xre14 re13 rx vss rppd w=0.5u l=46.25u b=0
xrx rx vss vss rppd w=0.5u l=46.25u b=0          ; R_x, the hysteresis unit
xmh rx x1 vss vss sg13_hv_nmos w=2u l=1u         ; Ron ~1 k against R_x 24 k, driven ahead of the deglitch so c snaps

* comparison node
xcc c vss cap_cmim w=8u l=8u                     ; 96 fF against MP2's 30 fF from the rail
xmi1p x1 c vdd vdd sg13_hv_pmos w=1u l=2u        ; L 2 um: shoot-through under 1 uA
xmi1n x1 c vss vss sg13_hv_nmos w=1u l=2u
xcx1 x1 vss cap_cmim w=4u l=4u                   ; 24 fF: the snap of c through xmh takes a few steps, not one

* deglitch, 400 k into 1 pF
xrd1 x1 d1 vss rppd w=0.5u l=192u b=0            ; 385 squares, 100 k
xrd2 d1 d2 vss rppd w=0.5u l=192u b=0
xrd3 d2 d3 vss rppd w=0.5u l=192u b=0
xrd4 d3 x2 vss rppd w=0.5u l=192u b=0
xcd vdd x2 cap_cmim w=26u l=26u                  ; from the rail: x2 follows a rising rail, DOK = 0

* Schmitt inverter
xms1 sp x2 vdd vdd sg13_hv_pmos w=1u l=1u
xms2 dok x2 sp vdd sg13_hv_pmos w=1u l=1u
xms3 sp dok vss vdd sg13_hv_pmos w=1u l=1u       ; feedback, rising threshold
xms4 dok x2 sn vss sg13_hv_nmos w=1u l=1u
xms5 sn x2 vss vss sg13_hv_nmos w=1u l=1u
xms6 sn dok vdd vss sg13_hv_nmos w=1u l=1u       ; feedback, falling threshold
xcsp sp vss cap_cmim w=2u l=2u                   ; 6 fF on each stack node, as the delay's Schmitt triggers
xcsn sn vss cap_cmim w=2u l=2u
xcdk dok vss cap_cmim w=4u l=4u                  ; 24 fF
.ends uvdet
