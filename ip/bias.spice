* bias: PTAT NMOS sinks of the Estrix bandgap, mirrored from the core
.subckt bias vreg vss vg nbias ib_comp ib_dly

* input: one unit of the core mirror
xpb  nbias vg vreg vreg sg13_hv_pmos w=8u l=16u ; IPTAT, 0.5 uA at 27 C

* diode: 5 units
xnd1 nbias nbias vss vss sg13_hv_nmos w=2u l=10u ; 0.1 uA at Vov ~0.1 V, L = 10u for output resistance up to the rail
xnd2 nbias nbias vss vss sg13_hv_nmos w=2u l=10u
xnd3 nbias nbias vss vss sg13_hv_nmos w=2u l=10u
xnd4 nbias nbias vss vss sg13_hv_nmos w=2u l=10u
xnd5 nbias nbias vss vss sg13_hv_nmos w=2u l=10u

* ib_comp: 5 units, 0.5 uA
xnc1 ib_comp nbias vss vss sg13_hv_nmos w=2u l=10u
xnc2 ib_comp nbias vss vss sg13_hv_nmos w=2u l=10u
xnc3 ib_comp nbias vss vss sg13_hv_nmos w=2u l=10u
xnc4 ib_comp nbias vss vss sg13_hv_nmos w=2u l=10u
xnc5 ib_comp nbias vss vss sg13_hv_nmos w=2u l=10u

* ib_dly: 2 units, 0.2 uA
xnl1 ib_dly nbias vss vss sg13_hv_nmos w=2u l=10u
xnl2 ib_dly nbias vss vss sg13_hv_nmos w=2u l=10u
.ends bias
