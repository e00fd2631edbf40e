Estrix bandgap reference PSRR from the rail
.include ip/bandgap.spice

* 1 V of AC on the rail, loads as in the circuit
vs src 0 dc {vdd} ac 1
rs src vdd 1
xbg vdd 0 vref ibc ibd bandgap
xlc ibc ibc vdd vdd sg13_hv_pmos w=2u l=4u
xld ibd ibd vdd vdd sg13_hv_pmos w=2u l=4u
cv vref 0 50f
.nodeset v(xbg.vreg)=2.2 v(vref)=1.04 v(xbg.vg)=1.15 v(xbg.ca)=0.6 v(xbg.cb)=0.6 v(xbg.kick)=1.6 v(xbg.xstart.s)=0

.control
op
let vref_op = v(vref)
let vreg_op = v(xbg.vreg)
echo vref_op = $&vref_op
echo vreg_op = $&vreg_op

* rejection from the rail to VREF, and VREG's share
if (vref_op gt 0.94) & (vref_op lt 1.14) & (vreg_op gt 1.8)
  ac dec 20 1 100meg
  let rej = -db(v(vref)/v(vdd))
  let rejreg = -db(v(xbg.vreg)/v(vdd))
  meas ac psrr_100k_db find rej at=100k
  meas ac psrr_dc_db find rej at=1
  meas ac psrr_1meg_db find rej at=1meg
  meas ac vreg_100k_db find rejreg at=100k
end
.endc
.end
