Estrix bandgap start-up bench: VREF on rail ramps of 10 us to 10 ms, kicks under ripple
.include ip/bandgap.spice

* copies 1-4: ramps of 10 us, 100 us, 1 ms and 10 ms, then flat to 10.4 ms
vs1 src1 0 pwl(0 0 10u {vdd} 10.4m {vdd})
rs1 src1 vdd1 1
xbg1 vdd1 0 vref1 ibc1 ibd1 bandgap
xlc1 ibc1 ibc1 vdd1 vdd1 sg13_hv_pmos w=2u l=4u
xld1 ibd1 ibd1 vdd1 vdd1 sg13_hv_pmos w=2u l=4u
cv1 vref1 0 50f
vs2 src2 0 pwl(0 0 100u {vdd} 10.4m {vdd})
rs2 src2 vdd2 1
xbg2 vdd2 0 vref2 ibc2 ibd2 bandgap
xlc2 ibc2 ibc2 vdd2 vdd2 sg13_hv_pmos w=2u l=4u
xld2 ibd2 ibd2 vdd2 vdd2 sg13_hv_pmos w=2u l=4u
cv2 vref2 0 50f
vs3 src3 0 pwl(0 0 1m {vdd} 10.4m {vdd})
rs3 src3 vdd3 1
xbg3 vdd3 0 vref3 ibc3 ibd3 bandgap
xlc3 ibc3 ibc3 vdd3 vdd3 sg13_hv_pmos w=2u l=4u
xld3 ibd3 ibd3 vdd3 vdd3 sg13_hv_pmos w=2u l=4u
cv3 vref3 0 50f
vs4 src4 0 pwl(0 0 10m {vdd} 10.4m {vdd})
rs4 src4 vdd4 1
xbg4 vdd4 0 vref4 ibc4 ibd4 bandgap
xlc4 ibc4 ibc4 vdd4 vdd4 sg13_hv_pmos w=2u l=4u
xld4 ibd4 ibd4 vdd4 vdd4 sg13_hv_pmos w=2u l=4u
cv4 vref4 0 50f

* copy 5: the cells with ammeters on the kick wires and bgstart's supplies,
* 300 mV of 1 MHz square ripple from 150 us to 250 us
vs5 src5 vm5 pwl(0 0 10u {vdd} 10.4m {vdd})
vrip5 vm5 0 pulse(0 -0.3 150u 10n 10n 490n 1u 100)
rs5 src5 vdd5 1
vmstart vdd5 vdds 0
vmsreg vreg5 vregs5 0
vmk kick5 kicks5 0
vmc vg5 vgs5 0
xpreg5  vdd5 0 vref5 vreg5 vreg5 kick5 nbias5 preg
xcore5  0 ca5 cb5 vru5 tail5 da5 db5 bgcore
xamp5   vreg5 0 ca5 cb5 vru5 vref5 tail5 da5 db5 vg5 vg5 bgamp
xstart5 vdds 0 vru5 kicks5 vgs5 vregs5 bgstart
xbias5  vreg5 0 vg5 nbias5 ibc5 ibd5 bias
xlc5 ibc5 ibc5 vdd5 vdd5 sg13_hv_pmos w=2u l=4u
xld5 ibd5 ibd5 vdd5 vdd5 sg13_hv_pmos w=2u l=4u
cv5 vref5 0 50f

.tran 0.1u 10.4m 0 5u
.save v(vdd1) v(vref1) v(vdd2) v(vref2) v(vdd3) v(vref3) v(vdd4) v(vref4)
+ v(vref5) v(xstart5.s) i(vmstart) i(vmsreg) i(vmk) i(vmc)
.control
run

* error at a 2.3 V rail, overshoot, and last rail 1% off
* A figure whose measurement fails prints -999.
let nm = 4
foreach k 1 2 3 4
  let vset = -999
  let t23 = -999
  let v23 = -999
  let vpk = -999
  meas tran vset find v(vref$k) at=10.39m
  meas tran t23 when v(vdd$k)=2.3 rise=1
  meas tran v23 find v(vref$k) at=t23
  meas tran vpk max v(vref$k)
  let e23 = 100*abs(v23 - vset)/vset
  let eov = 100*(vpk - vset)/vset
  if (vset lt 0) | (t23 lt 0) | (v23 lt 0) | (vpk lt 0)
    let e23 = -999
    let eov = -999
  end
  if $k = 1
    echo vref_err_at_2v3_pct_10u = $&e23
    echo vref_over_pct_10u = $&eov
  end
  if $k = 2
    echo vref_err_at_2v3_pct_100u = $&e23
    echo vref_over_pct_100u = $&eov
  end
  if $k = 3
    echo vref_err_at_2v3_pct_1m = $&e23
    echo vref_over_pct_1m = $&eov
  end
  if $k = 4
    echo vref_err_at_2v3_pct_10m = $&e23
    echo vref_over_pct_10m = $&eov
  end
  if $k > 1
    let tval = -999
    let vval = -999
    let verr$k = abs(v(vref$k) - vset) - 0.01*vset
    meas tran tval when verr$k=0 cross=last
    meas tran vval find v(vdd$k) at=tval
    if tval lt 0
      let vval = -999
    end
    if $k = 2
      echo v_valid_1pct_100u = $&vval
    end
    if $k = 3
      echo v_valid_1pct_1m = $&vval
    end
    if $k = 4
      echo v_valid_1pct_10m = $&vval
    end
  end
end

* leakage after start, and the kicks under ripple
let ist = -999
let isr = -999
let ik = -999
let ic = -999
meas tran ist find i(vmstart) at=140u
meas tran isr find i(vmsreg) at=140u
meas tran ik find i(vmk) at=140u
meas tran ic find i(vmc) at=140u
let i_start_ua = 1e6*(abs(ist) + abs(isr))
let i_kick_leak_na = 1e9*(abs(ik) + abs(ic))
if (ist = -999) | (ik = -999) | (ic = -999) | (isr = -999)
  let i_start_ua = -999
  let i_kick_leak_na = -999
end
echo i_start_ua = $&i_start_ua
echo i_kick_leak_na = $&i_kick_leak_na
let smax = -999
meas tran smax max v(xstart5.s) from=150u to=260u
let s_ripple_max_mv = 1e3*smax
if smax = -999
  let s_ripple_max_mv = -999
end
echo s_ripple_max_mv = $&s_ripple_max_mv
let ikabs = abs(i(vmk))
let icabs = abs(i(vmc))
let ikm = -999
let icm = -999
meas tran ikm max ikabs from=150u to=260u
meas tran icm max icabs from=150u to=260u
let i_kick_ripple_na = 1e9*ikm
if icm gt ikm
  let i_kick_ripple_na = 1e9*icm
end
if (ikm = -999) | (icm = -999)
  let i_kick_ripple_na = -999
end
echo i_kick_ripple_na = $&i_kick_ripple_na
let v149 = -999
meas tran v149 find v(vref5) at=149u
let dvr = abs(v(vref5) - v149)
let dvm = -999
meas tran dvm max dvr from=150u to=260u
let vref_ripple_mv = 1e3*dvm
if (dvm = -999) | (v149 = -999)
  let vref_ripple_mv = -999
end
echo vref_ripple_mv = $&vref_ripple_mv
.endc
.end
