* divider: rail divider with a switched hysteresis segment
.subckt divider vdd vss tap good

* Rtop, 83 units
* The string is 130.5 units (Rtop 83, Rbot 45, Rh 2.5). k_f = 47.5/130.5 and
* k_r = 45/128 put the trips at 2.857 V and 2.958 V for VREF = 1.040 V.
xrt1 vdd t1 vss rppd w=1u l=32.5u b=0   ; 8.5 k: 32.5 squares of 260 Ohm, separate units for mismatch
xrt2 t1 t2 vss rppd w=1u l=32.5u b=0
xrt3 t2 t3 vss rppd w=1u l=32.5u b=0
xrt4 t3 t4 vss rppd w=1u l=32.5u b=0
xrt5 t4 t5 vss rppd w=1u l=32.5u b=0
xrt6 t5 t6 vss rppd w=1u l=32.5u b=0
xrt7 t6 t7 vss rppd w=1u l=32.5u b=0
xrt8 t7 t8 vss rppd w=1u l=32.5u b=0
xrt9 t8 t9 vss rppd w=1u l=32.5u b=0
xrt10 t9 t10 vss rppd w=1u l=32.5u b=0
xrt11 t10 t11 vss rppd w=1u l=32.5u b=0
xrt12 t11 t12 vss rppd w=1u l=32.5u b=0
xrt13 t12 t13 vss rppd w=1u l=32.5u b=0
xrt14 t13 t14 vss rppd w=1u l=32.5u b=0
xrt15 t14 t15 vss rppd w=1u l=32.5u b=0
xrt16 t15 t16 vss rppd w=1u l=32.5u b=0
xrt17 t16 t17 vss rppd w=1u l=32.5u b=0
xrt18 t17 t18 vss rppd w=1u l=32.5u b=0
xrt19 t18 t19 vss rppd w=1u l=32.5u b=0
xrt20 t19 t20 vss rppd w=1u l=32.5u b=0
xrt21 t20 t21 vss rppd w=1u l=32.5u b=0
xrt22 t21 t22 vss rppd w=1u l=32.5u b=0
xrt23 t22 t23 vss rppd w=1u l=32.5u b=0
xrt24 t23 t24 vss rppd w=1u l=32.5u b=0
xrt25 t24 t25 vss rppd w=1u l=32.5u b=0
xrt26 t25 t26 vss rppd w=1u l=32.5u b=0
xrt27 t26 t27 vss rppd w=1u l=32.5u b=0
xrt28 t27 t28 vss rppd w=1u l=32.5u b=0
xrt29 t28 t29 vss rppd w=1u l=32.5u b=0
xrt30 t29 t30 vss rppd w=1u l=32.5u b=0
xrt31 t30 t31 vss rppd w=1u l=32.5u b=0
xrt32 t31 t32 vss rppd w=1u l=32.5u b=0
xrt33 t32 t33 vss rppd w=1u l=32.5u b=0
xrt34 t33 t34 vss rppd w=1u l=32.5u b=0
xrt35 t34 t35 vss rppd w=1u l=32.5u b=0
xrt36 t35 t36 vss rppd w=1u l=32.5u b=0
xrt37 t36 t37 vss rppd w=1u l=32.5u b=0
xrt38 t37 t38 vss rppd w=1u l=32.5u b=0
xrt39 t38 t39 vss rppd w=1u l=32.5u b=0
xrt40 t39 t40 vss rppd w=1u l=32.5u b=0
xrt41 t40 t41 vss rppd w=1u l=32.5u b=0
xrt42 t41 t42 vss rppd w=1u l=32.5u b=0
xrt43 t42 t43 vss rppd w=1u l=32.5u b=0
xrt44 t43 t44 vss rppd w=1u l=32.5u b=0
xrt45 t44 t45 vss rppd w=1u l=32.5u b=0
xrt46 t45 t46 vss rppd w=1u l=32.5u b=0
xrt47 t46 t47 vss rppd w=1u l=32.5u b=0
xrt48 t47 t48 vss rppd w=1u l=32.5u b=0
xrt49 t48 t49 vss rppd w=1u l=32.5u b=0
xrt50 t49 t50 vss rppd w=1u l=32.5u b=0
xrt51 t50 t51 vss rppd w=1u l=32.5u b=0
xrt52 t51 t52 vss rppd w=1u l=32.5u b=0
xrt53 t52 t53 vss rppd w=1u l=32.5u b=0
xrt54 t53 t54 vss rppd w=1u l=32.5u b=0
xrt55 t54 t55 vss rppd w=1u l=32.5u b=0
xrt56 t55 t56 vss rppd w=1u l=32.5u b=0
xrt57 t56 t57 vss rppd w=1u l=32.5u b=0
xrt58 t57 t58 vss rppd w=1u l=32.5u b=0
xrt59 t58 t59 vss rppd w=1u l=32.5u b=0
xrt60 t59 t60 vss rppd w=1u l=32.5u b=0
xrt61 t60 t61 vss rppd w=1u l=32.5u b=0
xrt62 t61 t62 vss rppd w=1u l=32.5u b=0
xrt63 t62 t63 vss rppd w=1u l=32.5u b=0
xrt64 t63 t64 vss rppd w=1u l=32.5u b=0
xrt65 t64 t65 vss rppd w=1u l=32.5u b=0
xrt66 t65 t66 vss rppd w=1u l=32.5u b=0
xrt67 t66 t67 vss rppd w=1u l=32.5u b=0
xrt68 t67 t68 vss rppd w=1u l=32.5u b=0
xrt69 t68 t69 vss rppd w=1u l=32.5u b=0
xrt70 t69 t70 vss rppd w=1u l=32.5u b=0
xrt71 t70 t71 vss rppd w=1u l=32.5u b=0
xrt72 t71 t72 vss rppd w=1u l=32.5u b=0
xrt73 t72 t73 vss rppd w=1u l=32.5u b=0
xrt74 t73 t74 vss rppd w=1u l=32.5u b=0
xrt75 t74 t75 vss rppd w=1u l=32.5u b=0
xrt76 t75 t76 vss rppd w=1u l=32.5u b=0
xrt77 t76 t77 vss rppd w=1u l=32.5u b=0
xrt78 t77 t78 vss rppd w=1u l=32.5u b=0
xrt79 t78 t79 vss rppd w=1u l=32.5u b=0
xrt80 t79 t80 vss rppd w=1u l=32.5u b=0
xrt81 t80 t81 vss rppd w=1u l=32.5u b=0
xrt82 t81 t82 vss rppd w=1u l=32.5u b=0
xrt83 t82 tap vss rppd w=1u l=32.5u b=0

* Rbot, 45 units
xrb1 tap b1 vss rppd w=1u l=32.5u b=0
xrb2 b1 b2 vss rppd w=1u l=32.5u b=0
xrb3 b2 b3 vss rppd w=1u l=32.5u b=0
xrb4 b3 b4 vss rppd w=1u l=32.5u b=0
xrb5 b4 b5 vss rppd w=1u l=32.5u b=0
xrb6 b5 b6 vss rppd w=1u l=32.5u b=0
xrb7 b6 b7 vss rppd w=1u l=32.5u b=0
xrb8 b7 b8 vss rppd w=1u l=32.5u b=0
xrb9 b8 b9 vss rppd w=1u l=32.5u b=0
xrb10 b9 b10 vss rppd w=1u l=32.5u b=0
xrb11 b10 b11 vss rppd w=1u l=32.5u b=0
xrb12 b11 b12 vss rppd w=1u l=32.5u b=0
xrb13 b12 b13 vss rppd w=1u l=32.5u b=0
xrb14 b13 b14 vss rppd w=1u l=32.5u b=0
xrb15 b14 b15 vss rppd w=1u l=32.5u b=0
xrb16 b15 b16 vss rppd w=1u l=32.5u b=0
xrb17 b16 b17 vss rppd w=1u l=32.5u b=0
xrb18 b17 b18 vss rppd w=1u l=32.5u b=0
xrb19 b18 b19 vss rppd w=1u l=32.5u b=0
xrb20 b19 b20 vss rppd w=1u l=32.5u b=0
xrb21 b20 b21 vss rppd w=1u l=32.5u b=0
xrb22 b21 b22 vss rppd w=1u l=32.5u b=0
xrb23 b22 b23 vss rppd w=1u l=32.5u b=0
xrb24 b23 b24 vss rppd w=1u l=32.5u b=0
xrb25 b24 b25 vss rppd w=1u l=32.5u b=0
xrb26 b25 b26 vss rppd w=1u l=32.5u b=0
xrb27 b26 b27 vss rppd w=1u l=32.5u b=0
xrb28 b27 b28 vss rppd w=1u l=32.5u b=0
xrb29 b28 b29 vss rppd w=1u l=32.5u b=0
xrb30 b29 b30 vss rppd w=1u l=32.5u b=0
xrb31 b30 b31 vss rppd w=1u l=32.5u b=0
xrb32 b31 b32 vss rppd w=1u l=32.5u b=0
xrb33 b32 b33 vss rppd w=1u l=32.5u b=0
xrb34 b33 b34 vss rppd w=1u l=32.5u b=0
xrb35 b34 b35 vss rppd w=1u l=32.5u b=0
xrb36 b35 b36 vss rppd w=1u l=32.5u b=0
xrb37 b36 b37 vss rppd w=1u l=32.5u b=0
xrb38 b37 b38 vss rppd w=1u l=32.5u b=0
xrb39 b38 b39 vss rppd w=1u l=32.5u b=0
xrb40 b39 b40 vss rppd w=1u l=32.5u b=0
xrb41 b40 b41 vss rppd w=1u l=32.5u b=0
xrb42 b41 b42 vss rppd w=1u l=32.5u b=0
xrb43 b42 b43 vss rppd w=1u l=32.5u b=0
xrb44 b43 b44 vss rppd w=1u l=32.5u b=0
xrb45 b44 n1 vss rppd w=1u l=32.5u b=0

* Rh, 2.5 units: two in series and a parallel pair
xrh1 n1 h1 vss rppd w=1u l=32.5u b=0
xrh2 h1 h2 vss rppd w=1u l=32.5u b=0
xrh3 h2 vss vss rppd w=1u l=32.5u b=0
xrh4 h2 vss vss rppd w=1u l=32.5u b=0

* hysteresis switch, closed while good = 0
* L = 1 um keeps its off-leakage at 125 C far under 0.1% of the 2.7 uA
* string current.
xmsw n1 goodb vss vss sg13_hv_nmos w=20u l=1u ng=4 ; Ron 0.1-0.3 k at 2.9 V Vgs, under 2% of Rh
xmip goodb good vdd vdd sg13_hv_pmos w=1u l=1u    ; drives only the switch gate
xmin goodb good vss vss sg13_hv_nmos w=1u l=1u

* No capacitor is placed on VTAP. The comparator's gate and the string give
* tau of about 0.2 us already, and a 0.54 pF cap_cmim here let a 1 us dip from
* 3.6 V pass unseen at fast_hot.
.ends divider
