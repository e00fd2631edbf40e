Estrix brown-out bench: the rail sinks to 1.5 V and returns
* The run starts released from the DC operating point at {vdd}, which the
* control block checks. At 20 us the rail falls to 1.5 V in {tedge}, stays
* there 100 us, and returns to {vdd} in {tedge}. At 1.5 V the bandgap still holds VREF, so the return is the case
* in which the start-up kicks must stay off.
.include ip/bandgap.spice
.include ip/estrix.spice
.include benches/released.inc

.param tdown = 20u
.param tup = {tdown + tedge + 100u}
.param tback = {tup + tedge}
.param tend = {tback + 400u}
vsup vsrc 0 pwl(0 {vdd} {tdown} {vdd} {tdown + tedge} 1.5 {tup} 1.5 {tback} {vdd} {tend} {vdd})
rsrc vsrc vdd 1
xdut vdd 0 rst estrix
rpu vdd rst 100k
cl rst 0 20p

* parameter probes
vp_tdown p_tdown 0 {tdown}
vp_low p_low 0 {tdown + tedge}
vp_tup p_tup 0 {tup}
vp_tback p_tback 0 {tback}
vp_tend p_tend 0 {tend}
.save v(vdd) v(rst) v(xdut.vref) v(xdut.vtap) v(xdut.cok) v(p_tdown) v(p_low) v(p_tup) v(p_tback) v(p_tend)
* time-step breakpoints only, 0.1 us apart from the return through GOOD's rise
* Without them ngspice stops with "timestep too small" at GOOD's edge in some
* runs; a finer maximum step everywhere would cost several times the run.
vtick tick 0 pulse(0 1m {tup} 10n 10n 90n 0.2u 500)
rtick tick 0 1meg

* The truncation-error bound is ngspice's default (trtol 7). The deck once
* set trtol 1, after one run stopped after the rail's return under the
* solver settings of that time; with the project's present options the six
* CI runs and the fourteen at the seven crossings converge without it; at the
* typical corner the overshoot agrees to 0.001% and the release delay to
* 0.01 us, and the run takes about 0.75 of the time (doc/design-notes.md,
* "Brown-out bench: trtol").
.tran 0.1u {tend} 0 0.5u

.control
run
let tdown = v(p_tdown)[0]
let tlow = v(p_low)[0]
let tup = v(p_tup)[0]
let tback = v(p_tback)[0]
let tend = v(p_tend)[0]

* start from the operating point: settled and released
let tpre = tdown - 1u
meas tran vref_before find v(xdut.vref) at=$&tpre
let start_err_pct = 100*abs(v(xdut.vref)[0] - vref_before)/vref_before
echo "start_err_pct = $&start_err_pct"
if start_err_pct gt 0.5
  echo "no figures: VREF at t = 0 is off its settled value"
  quit 1
end
if v(rst)[0] lt 0.9*v(vdd)[0]
  echo "no figures: RESET_N is not released at t = 0"
  quit 1
end

* VREF overshoot on the return
meas tran vref_peak max v(xdut.vref) from=$&tup to=$&tend
let vref_over_pct = 100*(vref_peak - vref_before)/vref_before

* reset held at 1.5 V
let tlate = tlow + 10u
meas tran rst_dwell_max_v max v(rst) from=$&tlate to=$&tup

* rising trip of this run: settled VREF over the closed-switch ratio
let tk = tback + 20u
let tlast = tend - 1u
meas tran vtap_k find v(xdut.vtap) at=$&tk
meas tran vdd_k find v(vdd) at=$&tk
meas tran vref_end find v(xdut.vref) at=$&tlast
let v_rise = vref_end*vdd_k/vtap_k
meas tran t_trip when v(vdd)=$&v_rise rise=1 td=$&tup

* one release after the return
let rel = v(rst) - v(vdd)/2
meas tran t_rel when rel=0 rise=1 td=$&tup
let release_us = (t_rel - t_trip)*1e6
let t_after = t_rel + 10u
meas tran rst_after_min_v min v(rst) from=$&t_after to=$&tend

* COK falls between the return and the release
let window = (time gt tup) * (time lt t_rel)
let high = v(xdut.cok) gt v(vdd)/2
let n = length(high)
let now = high[1,n-1]
let before = high[0,n-2]
let inside = window[1,n-1]
let falls = inside * ((before - now) gt 0.5)
let cok_falls = floor(mean(falls)*length(falls) + 0.5)

echo "vref_over_pct = $&vref_over_pct"
echo "rst_dwell_max_v = $&rst_dwell_max_v"
echo "v_rise = $&v_rise"
echo "release_us = $&release_us"
echo "rst_after_min_v = $&rst_after_min_v"
echo "cok_falls = $&cok_falls"
.endc
.end
