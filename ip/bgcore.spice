* bgcore: npn banks, core resistors and input pair of the Estrix bandgap (drawn)
.subckt bgcore vss ca cb vru tail da db

* selft=0 on every npn13G2: self-heating at tens of nA is negligible and its
* thermal node stalls ngspice at zero current.

* Q1: 32 x Nx=1 at 8 units, diode-connected
xq1_00 ca ca vss vss npn13G2 Nx=1 selft=0 ; every npn its own instance: own 10% sigma of Is
xq1_01 ca ca vss vss npn13G2 Nx=1 selft=0
xq1_02 ca ca vss vss npn13G2 Nx=1 selft=0
xq1_03 ca ca vss vss npn13G2 Nx=1 selft=0
xq1_04 ca ca vss vss npn13G2 Nx=1 selft=0
xq1_05 ca ca vss vss npn13G2 Nx=1 selft=0
xq1_06 ca ca vss vss npn13G2 Nx=1 selft=0
xq1_07 ca ca vss vss npn13G2 Nx=1 selft=0
xq1_08 ca ca vss vss npn13G2 Nx=1 selft=0
xq1_09 ca ca vss vss npn13G2 Nx=1 selft=0
xq1_10 ca ca vss vss npn13G2 Nx=1 selft=0
xq1_11 ca ca vss vss npn13G2 Nx=1 selft=0
xq1_12 ca ca vss vss npn13G2 Nx=1 selft=0
xq1_13 ca ca vss vss npn13G2 Nx=1 selft=0
xq1_14 ca ca vss vss npn13G2 Nx=1 selft=0
xq1_15 ca ca vss vss npn13G2 Nx=1 selft=0
xq1_16 ca ca vss vss npn13G2 Nx=1 selft=0
xq1_17 ca ca vss vss npn13G2 Nx=1 selft=0
xq1_18 ca ca vss vss npn13G2 Nx=1 selft=0
xq1_19 ca ca vss vss npn13G2 Nx=1 selft=0
xq1_20 ca ca vss vss npn13G2 Nx=1 selft=0
xq1_21 ca ca vss vss npn13G2 Nx=1 selft=0
xq1_22 ca ca vss vss npn13G2 Nx=1 selft=0
xq1_23 ca ca vss vss npn13G2 Nx=1 selft=0
xq1_24 ca ca vss vss npn13G2 Nx=1 selft=0
xq1_25 ca ca vss vss npn13G2 Nx=1 selft=0
xq1_26 ca ca vss vss npn13G2 Nx=1 selft=0
xq1_27 ca ca vss vss npn13G2 Nx=1 selft=0
xq1_28 ca ca vss vss npn13G2 Nx=1 selft=0
xq1_29 ca ca vss vss npn13G2 Nx=1 selft=0
xq1_30 ca ca vss vss npn13G2 Nx=1 selft=0
xq1_31 ca ca vss vss npn13G2 Nx=1 selft=0

* Q2: 48 x Nx=10 at 2 units
xq2_00 q2 q2 vss vss npn13G2 Nx=10 selft=0 ; density ratio 60 with Q1, more Nx would leak at 125 C
xq2_01 q2 q2 vss vss npn13G2 Nx=10 selft=0
xq2_02 q2 q2 vss vss npn13G2 Nx=10 selft=0
xq2_03 q2 q2 vss vss npn13G2 Nx=10 selft=0
xq2_04 q2 q2 vss vss npn13G2 Nx=10 selft=0
xq2_05 q2 q2 vss vss npn13G2 Nx=10 selft=0
xq2_06 q2 q2 vss vss npn13G2 Nx=10 selft=0
xq2_07 q2 q2 vss vss npn13G2 Nx=10 selft=0
xq2_08 q2 q2 vss vss npn13G2 Nx=10 selft=0
xq2_09 q2 q2 vss vss npn13G2 Nx=10 selft=0
xq2_10 q2 q2 vss vss npn13G2 Nx=10 selft=0
xq2_11 q2 q2 vss vss npn13G2 Nx=10 selft=0
xq2_12 q2 q2 vss vss npn13G2 Nx=10 selft=0
xq2_13 q2 q2 vss vss npn13G2 Nx=10 selft=0
xq2_14 q2 q2 vss vss npn13G2 Nx=10 selft=0
xq2_15 q2 q2 vss vss npn13G2 Nx=10 selft=0
xq2_16 q2 q2 vss vss npn13G2 Nx=10 selft=0
xq2_17 q2 q2 vss vss npn13G2 Nx=10 selft=0
xq2_18 q2 q2 vss vss npn13G2 Nx=10 selft=0
xq2_19 q2 q2 vss vss npn13G2 Nx=10 selft=0
xq2_20 q2 q2 vss vss npn13G2 Nx=10 selft=0
xq2_21 q2 q2 vss vss npn13G2 Nx=10 selft=0
xq2_22 q2 q2 vss vss npn13G2 Nx=10 selft=0
xq2_23 q2 q2 vss vss npn13G2 Nx=10 selft=0
xq2_24 q2 q2 vss vss npn13G2 Nx=10 selft=0
xq2_25 q2 q2 vss vss npn13G2 Nx=10 selft=0
xq2_26 q2 q2 vss vss npn13G2 Nx=10 selft=0
xq2_27 q2 q2 vss vss npn13G2 Nx=10 selft=0
xq2_28 q2 q2 vss vss npn13G2 Nx=10 selft=0
xq2_29 q2 q2 vss vss npn13G2 Nx=10 selft=0
xq2_30 q2 q2 vss vss npn13G2 Nx=10 selft=0
xq2_31 q2 q2 vss vss npn13G2 Nx=10 selft=0
xq2_32 q2 q2 vss vss npn13G2 Nx=10 selft=0
xq2_33 q2 q2 vss vss npn13G2 Nx=10 selft=0
xq2_34 q2 q2 vss vss npn13G2 Nx=10 selft=0
xq2_35 q2 q2 vss vss npn13G2 Nx=10 selft=0
xq2_36 q2 q2 vss vss npn13G2 Nx=10 selft=0
xq2_37 q2 q2 vss vss npn13G2 Nx=10 selft=0
xq2_38 q2 q2 vss vss npn13G2 Nx=10 selft=0
xq2_39 q2 q2 vss vss npn13G2 Nx=10 selft=0
xq2_40 q2 q2 vss vss npn13G2 Nx=10 selft=0
xq2_41 q2 q2 vss vss npn13G2 Nx=10 selft=0
xq2_42 q2 q2 vss vss npn13G2 Nx=10 selft=0
xq2_43 q2 q2 vss vss npn13G2 Nx=10 selft=0
xq2_44 q2 q2 vss vss npn13G2 Nx=10 selft=0
xq2_45 q2 q2 vss vss npn13G2 Nx=10 selft=0
xq2_46 q2 q2 vss vss npn13G2 Nx=10 selft=0
xq2_47 q2 q2 vss vss npn13G2 Nx=10 selft=0

* Q3: 16 x Nx=1 under R2
xq3_00 q3 q3 vss vss npn13G2 Nx=1 selft=0 ; Vbe of VREF, 0.65 mV sigma
xq3_01 q3 q3 vss vss npn13G2 Nx=1 selft=0
xq3_02 q3 q3 vss vss npn13G2 Nx=1 selft=0
xq3_03 q3 q3 vss vss npn13G2 Nx=1 selft=0
xq3_04 q3 q3 vss vss npn13G2 Nx=1 selft=0
xq3_05 q3 q3 vss vss npn13G2 Nx=1 selft=0
xq3_06 q3 q3 vss vss npn13G2 Nx=1 selft=0
xq3_07 q3 q3 vss vss npn13G2 Nx=1 selft=0
xq3_08 q3 q3 vss vss npn13G2 Nx=1 selft=0
xq3_09 q3 q3 vss vss npn13G2 Nx=1 selft=0
xq3_10 q3 q3 vss vss npn13G2 Nx=1 selft=0
xq3_11 q3 q3 vss vss npn13G2 Nx=1 selft=0
xq3_12 q3 q3 vss vss npn13G2 Nx=1 selft=0
xq3_13 q3 q3 vss vss npn13G2 Nx=1 selft=0
xq3_14 q3 q3 vss vss npn13G2 Nx=1 selft=0
xq3_15 q3 q3 vss vss npn13G2 Nx=1 selft=0

* R1: 8 segments, 105 k
xr1_00 cb r1_1 vss rppd w=1u l=50u ; 13 k unit shared with R2, interleaved
xr1_01 r1_1 r1_2 vss rppd w=1u l=50u
xr1_02 r1_2 r1_3 vss rppd w=1u l=50u
xr1_03 r1_3 r1_4 vss rppd w=1u l=50u
xr1_04 r1_4 r1_5 vss rppd w=1u l=50u
xr1_05 r1_5 r1_6 vss rppd w=1u l=50u
xr1_06 r1_6 r1_7 vss rppd w=1u l=50u
xr1_07 r1_7 q2 vss rppd w=1u l=50u

* R2: 33 segments, 431 k
xr2_00 vru r2_1 vss rppd w=1u l=50u ; R2/R1 = 33/8: zero TC at tt
xr2_01 r2_1 r2_2 vss rppd w=1u l=50u
xr2_02 r2_2 r2_3 vss rppd w=1u l=50u
xr2_03 r2_3 r2_4 vss rppd w=1u l=50u
xr2_04 r2_4 r2_5 vss rppd w=1u l=50u
xr2_05 r2_5 r2_6 vss rppd w=1u l=50u
xr2_06 r2_6 r2_7 vss rppd w=1u l=50u
xr2_07 r2_7 r2_8 vss rppd w=1u l=50u
xr2_08 r2_8 r2_9 vss rppd w=1u l=50u
xr2_09 r2_9 r2_10 vss rppd w=1u l=50u
xr2_10 r2_10 r2_11 vss rppd w=1u l=50u
xr2_11 r2_11 r2_12 vss rppd w=1u l=50u
xr2_12 r2_12 r2_13 vss rppd w=1u l=50u
xr2_13 r2_13 r2_14 vss rppd w=1u l=50u
xr2_14 r2_14 r2_15 vss rppd w=1u l=50u
xr2_15 r2_15 r2_16 vss rppd w=1u l=50u
xr2_16 r2_16 r2_17 vss rppd w=1u l=50u
xr2_17 r2_17 r2_18 vss rppd w=1u l=50u
xr2_18 r2_18 r2_19 vss rppd w=1u l=50u
xr2_19 r2_19 r2_20 vss rppd w=1u l=50u
xr2_20 r2_20 r2_21 vss rppd w=1u l=50u
xr2_21 r2_21 r2_22 vss rppd w=1u l=50u
xr2_22 r2_22 r2_23 vss rppd w=1u l=50u
xr2_23 r2_23 r2_24 vss rppd w=1u l=50u
xr2_24 r2_24 r2_25 vss rppd w=1u l=50u
xr2_25 r2_25 r2_26 vss rppd w=1u l=50u
xr2_26 r2_26 r2_27 vss rppd w=1u l=50u
xr2_27 r2_27 r2_28 vss rppd w=1u l=50u
xr2_28 r2_28 r2_29 vss rppd w=1u l=50u
xr2_29 r2_29 r2_30 vss rppd w=1u l=50u
xr2_30 r2_30 r2_31 vss rppd w=1u l=50u
xr2_31 r2_31 r2_32 vss rppd w=1u l=50u
xr2_32 r2_32 q3 vss rppd w=1u l=50u

* input pair, bulk on tail for headroom at VREG ~2 V, ss, -40 C
xma da ca tail tail sg13_hv_pmos w=40u l=10u ; 400 um2: 0.23 mV sigma
xmb db cb tail tail sg13_hv_pmos w=40u l=10u
.ends bgcore
