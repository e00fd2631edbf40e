Estrix delay bench: blanking, deglitch, release timer and output (delay, schmitt, outdrv)
.include ip/delay.spice
.include ip/schmitt.spice
.include ip/outdrv.spice

* Sparse 1.3 rather than the project's KLU: under KLU this block deck's time
* step crawled at the ff_wcs and ff_hot_low crossings (unfinished after 30
* minutes, against about 100 s for the other crossings and for Sparse 1.3)
.option sparse

.param tdip = 0.6u
.param tstop = 600u
.param ib27 = 0.2u

* rail, 2 us ramp
vsup vsrc 0 pwl(0 0 2u {vdd})
rsrc vsrc vdd 1

* dok high from 3 us
vdk dsrc 0 pwl(0 0 3u 0 3.01u {vdd})
rdk dsrc dok 10k

* cok events
* cok rises at 10 us, dips for {tdip} at 250 us, drops for 100 ns at 480 us,
* drops 50 times at 1 MHz from 500 us and falls for good at 580 us.
vck csrc 0 pwl(0 0 10u 0 10.01u {vdd}
+ 249.995u {vdd} 250.005u 0 {250u+tdip-5n} 0 {250u+tdip+5n} {vdd}
+ 479.995u {vdd} 480.005u 0 480.095u 0 480.105u {vdd}
+ 579.995u {vdd} 580.005u 0)
vtr ctr csrc pulse(0 {-vdd} 499.995u 10n 10n 90n 1u 50)
rck ctr cok 10k

* bias sink: PTAT, with a compliance knee so it cannot pull ib below ground
bib ib 0 i = {ib27}*(temper+273.15)/300.15*(1-exp(-max(v(ib),0)/0.05))

* chain under test
xdly vdd 0 cok dok ib vcap good delay
cgood good 0 20f
xsch vdd 0 vcap rel schmitt
xout vdd 0 rel dok rst outdrv

* schmitt thresholds, apart from the chain
vst vdst 0 {vdd}
vtri tri 0 pwl(0 0 100u {vdd} 200u 0)
xst vdst 0 tri stout schmitt

* load outside the IP
rpu vdd rst 100k
cl rst 0 20p

.tran 10n {tstop} 0 50n
.save v(vdd) v(cok) v(dok) v(rst) v(vcap) v(xdly.gd) v(xdly.q) v(xdly.bgok) v(good) i(vsup) v(tri) v(stout) i(vst)

.control
run
let vd = v(vdd)[length(v(vdd))-1]
let vh = vd/2
let v7 = 0.7*vd

* blanking, then the power-up release from the end of blanking
meas tran t_d1 when v(dok)=vh rise=1
meas tran t_b1 when v(xdly.bgok)=vh rise=1 td=$&t_d1
let blank_us = (t_b1 - t_d1)*1e6
echo "blank_us = $&blank_us"
meas tran t_r1 when v(rst)=v7 rise=1
if (t_r1 > t_b1)
  let release_us = (t_r1 - t_b1)*1e6
  echo "release_us = $&release_us"
end

* schmitt thresholds, triangle 0 to {vdd} to 0
meas tran m_vhi find v(tri) when v(stout)=vh rise=1
meas tran m_vlo find v(tri) when v(stout)=vh fall=1
let sch_vth_hi_v = m_vhi
let sch_vth_lo_v = m_vlo
echo "sch_vth_hi_v = $&sch_vth_hi_v"
echo "sch_vth_lo_v = $&sch_vth_lo_v"
meas tran m_ist min i(vst) from=1u to=200u
let sch_ipeak_ua = -m_ist*1e6
echo "sch_ipeak_ua = $&sch_ipeak_ua"
meas tran m_isa avg i(vst) from=0 to=100u
let sch_iavg_ua = -m_isa*1e6
echo "sch_iavg_ua = $&sch_iavg_ua"

* current while reset is held, pull-up excluded
meas tran m_ish avg i(vsup) from=8u to=9.5u
meas tran m_vrh avg v(rst) from=8u to=9.5u
meas tran m_vdh avg v(vdd) from=8u to=9.5u
let iq_hold_ua = (-m_ish - (m_vdh - m_vrh)/100k)*1e6
echo "iq_hold_ua = $&iq_hold_ua"

* quiescent current, released
* It counts the 0.2 uA of ib, which the delay's own diode takes.
meas tran isup avg i(vsup) from=230u to=245u
meas tran vrst_q avg v(rst) from=230u to=245u
meas tran vdd_q avg v(vdd) from=230u to=245u
let iq_ua = (-isup - (vdd_q - vrst_q)/100k)*1e6
echo "iq_ua = $&iq_ua"

* single 100 ns pulse
meas tran vc_g0 find v(vcap) at=479u
meas tran vc_gmin min v(vcap) from=479u to=490u
meas tran r_g0 find v(rst) at=479u
meas tran r_gmin min v(rst) from=479u to=490u
let glitch_ok = 0
if ((vc_g0 - vc_gmin) < 0.05)
  if ((r_g0 - r_gmin) < 0.05)
    let glitch_ok = 1
  end
end
echo "glitch_ok = $&glitch_ok"

* train of 50
meas tran vc_t0 find v(vcap) at=499u
meas tran vc_tmin min v(vcap) from=499u to=560u
let vcap_drop_mv = (vc_t0 - vc_tmin)*1e3
echo "vcap_drop_mv = $&vcap_drop_mv"

* assertion and the deglitch time
meas tran t_cf when v(cok)=vh fall=last
meas tran t_rf when v(rst)=0.3 fall=last
meas tran t_gf when v(xdly.gd)=vh fall=last
if (t_rf > t_cf)
  let assert_us = (t_rf - t_cf)*1e6
  echo "assert_us = $&assert_us"
end
if (t_gf > t_cf)
  let deglitch_us = (t_gf - t_cf)*1e6
  echo "deglitch_us = $&deglitch_us"
  * second run: the dip just long enough to pass the deglitch
  let tdip2 = t_gf - t_cf + 60n
  * the next run makes a new plot: carry the numbers over as shell variables
  set tdip2v = $&tdip2
  set vhv = $&vh
  set v7v = $&v7
  alterparam tdip = $tdip2v
  alterparam tstop = 480u
  reset
  run
  meas tran t_dr when v(cok)=$vhv rise=2
  meas tran t_rr when v(rst)=$v7v rise=2
  meas tran dip_vcap_min min v(vcap) from=250u to=260u
  meas tran m_dip_rst min v(rst) from=250u to=260u
  meas tran t_qc when v(xdly.q)=$vhv fall=2
  meas tran m_vrs find v(vcap) at=$&t_qc
  let dip_vcap_restart_mv = m_vrs*1e3
  echo "dip_vcap_restart_mv = $&dip_vcap_restart_mv"
  let dip_ns = $tdip2v*1e9
  echo "dip_ns = $&dip_ns"
  let dip_vcap_min_mv = dip_vcap_min*1e3
  echo "dip_vcap_min_mv = $&dip_vcap_min_mv"
  let dip_rst_min_v = m_dip_rst
  echo "dip_rst_min_v = $&dip_rst_min_v"
  if (t_rr > t_dr)
    let release_after_dip_us = (t_rr - t_dr)*1e6
    echo "release_after_dip_us = $&release_after_dip_us"
  end
end
.endc
.end
