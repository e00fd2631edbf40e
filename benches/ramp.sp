Estrix ramp bench: reset held on the power-up ramp, release delay, bandgap start-up
* The rail ramps from 0 V to {vdd} in {tramp} through 1 Ohm and stays flat
* for 400 us. The hold and the release are referred to the rail's crossing of
* the rising trip, v_rise = VREF / k_r, both read in this run: VREF settled at
* the end, k_r = VTAP/VDD 20 us after DOK rises, while the switch is still
* closed by the blanking. Only the first release counts; reset asserted again
* after it voids release_us. n_release counts every rise of RESET_N through
* half the rail from the 1.2 V crossing to the end, so a second release
* shows as 2.
.include ip/bandgap.spice
.include ip/estrix.spice

.param tend = {tramp + 400u}

* The maximum step is 0.5 us on every ramp. On 10 ms and 100 ms ramps, steps
* of 1 to 20 us, and a comb of breakpoints fine only near the edges, stopped
* with "timestep too small" while the bandgap cycles at rails of 0.85-1.05 V.
vsup vsrc 0 pwl(0 0 {tramp} {vdd} {tend} {vdd})
rsrc vsrc vdd 1
xdut vdd 0 rst estrix
rpu vdd rst 100k
cl rst 0 20p

* parameter probes
vp_tend p_tend 0 {tend}
.save v(vdd) v(rst) v(xdut.vref) v(xdut.vtap) v(xdut.dok) v(p_tend)
.tran 0.2u {tend} 0 0.5u

.control
run
let tend = v(p_tend)[0]
let tlast = tend - 1u
meas tran t_1v2 when v(vdd)=1.2 rise=1
meas tran rst_at_1v2 find v(rst) at=$&t_1v2

* rising trip of this run
meas tran vref_end find v(xdut.vref) at=$&tlast
let dh = v(xdut.dok) - v(vdd)/2
meas tran t_dok when dh=0 rise=1 td=$&t_1v2
let tk = t_dok + 20u
meas tran vtap_k find v(xdut.vtap) at=$&tk
meas tran vdd_k find v(vdd) at=$&tk
let v_rise = vref_end*vdd_k/vtap_k
meas tran t_trip when v(vdd)=$&v_rise rise=1

* hold up to the trip, first release after it
meas tran hold_max_v max v(rst) from=$&t_1v2 to=$&t_trip
let rel = v(rst) - v(vdd)/2
meas tran t_rel when rel=0 rise=1 td=$&t_1v2
let t_after = t_rel + 10u
meas tran rst_after_min_v min v(rst) from=$&t_after to=$&tend
meas tran vref_rel find v(xdut.vref) at=$&t_rel
meas tran vdd_rel find v(vdd) at=$&t_rel
let vref_err_pct = abs(vref_rel - vref_end)/vref_end*100

* below 1.2 V, where the output is not specified: its highest level, and the
* rail from which it stays under 0.3 V
meas tran rst_low_max_v max v(rst) from=0 to=$&t_1v2
if rst_low_max_v gt 0.3
  meas tran t_held when v(rst)=0.3 fall=last to=$&t_1v2
  meas tran v_held find v(vdd) at=$&t_held
  echo "v_held = $&v_held"
end

* releases over the whole run
let npts = length(time)
let high = rel gt 0
let rises = (high[1,npts-1] gt high[0,npts-2]) * (time[1,npts-1] gt t_1v2)
let n_release = floor(mean(rises)*(npts - 1) + 0.5)

echo "rst_at_1v2 = $&rst_at_1v2"
echo "rst_low_max_v = $&rst_low_max_v"
echo "v_rise = $&v_rise"
echo "hold_max_v = $&hold_max_v"
echo "rst_after_min_v = $&rst_after_min_v"
echo "n_release = $&n_release"
echo "vdd_rel = $&vdd_rel"
if rst_after_min_v gt 0.3
  if n_release eq 1
    let release_us = (t_rel - t_trip)*1e6
    echo "release_us = $&release_us"
  else
    echo "no release_us: RESET_N was released more than once"
  end
else
  echo "no release_us: reset asserted again after the first release"
end
echo "vref_end = $&vref_end"
echo "vref_err_pct = $&vref_err_pct"
.endc
.end
