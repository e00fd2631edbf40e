* schmitt: Schmitt trigger on VCAP, out = 1 releases reset
.subckt schmitt vdd vss in out

* NMOS side, sets VTH+
xn1 sn in vss vss sg13_hv_nmos w=0.5u l=8u    ; long: about 1 uA of crowbar on the slow VCAP ramp
xn2 y in sn vss sg13_hv_nmos w=0.5u l=8u
xfn vdd y sn vss sg13_hv_nmos w=0.5u l=6u     ; 8u/6u against xn1: VTH+ ~0.64 vdd

* PMOS side, sets VTH-
xp1 sp in vdd vdd sg13_hv_pmos w=0.5u l=8u    ; long, as xn1
xp2 y in sp vdd sg13_hv_pmos w=0.5u l=8u
xfp vss y sp vdd sg13_hv_pmos w=0.5u l=6u     ; against xp1: VTH- ~0.31 vdd
xcsn sn vss cap_cmim w=2u l=2u                ; 6 fF on each stack node
xcsp sp vss cap_cmim w=2u l=2u

* output inverter
xcy y vss cap_cmim w=3u l=3u                  ; 13.5 fF: the flip is integrated, not jumped
xop out y vdd vdd sg13_hv_pmos w=0.5u l=0.5u  ; minimum: drives two small gates
xon out y vss vss sg13_hv_nmos w=0.5u l=0.5u
xco out vss cap_cmim w=4u l=4u                ; 24 fF: a logic node, not a stiff one
.ends schmitt
