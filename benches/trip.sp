Estrix trip bench: falling trip and hysteresis on a slow rail sweep
.include ip/bandgap.spice
.include ip/estrix.spice
.include benches/released.inc

.param vtop = 2.96
.param rate = 500
.param tramp = 10u
.param thold = 20u
.param pup = 0
.param tsw = {thold + (vdd - vtop)/5000}
.param rise = 1

* rail: held at {vdd} until thold (20 us from the operating point, 250 us
* after a power-up), down at 5 V/ms to just above the trip window, then
* swept at 0.5 V/ms; the sweep turns 40 us after RESET_N asserts, so a run
* spends its time near its own trips
* Start, up to 100 C: released from the DC operating point, which the DC
* sweep row bandgap_one_state shows to be the only one from a 2.2 V rail up;
* the control block checks VREF at t = 0 within 0.5% of VREF at the end of
* the hold, and RESET_N high, or the run prints no figure.
* Start above 100 C (pup = 1): a 10 us power-up from 0 V with no operating
* point, held 250 us; the check is then VREF at the end of the hold within
* 0.5% of VREF 100 us earlier, and RESET_N high at the end of the hold. At
* 125 C the kit's npn13G2 needs gmin stepping for an operating point (one
* diode-connected device does), and over 30 fast_hot mismatch samples that
* failed for one or two with each first guess tried (doc/design-notes.md,
* "The operating point at 125 C"); the power-up converged for all 30.
vsup vsrc vmid pwl(0 {vdd*(1 - pup)} {tramp} {vdd} {thold} {vdd} {tsw} {vtop})
bsweep vmid 0 v = v(sweep)
rsrc vsrc vdd 1
xdut vdd 0 rst estrix
rpu vdd rst 100k
cl rst 0 20p

* sweep integrator: falls at rate, turns once turn passes 1 V
csweep sweep 0 1n
bsweep_i 0 sweep i = 1n*rate*tanh(20*(v(turn) - 1))*u(time - tsw)

* turn-round timer: 1 V per 40 us of asserted RESET_N in the sweep
cturn turn 0 1n
bturn_i 0 turn i = 1n*2.5e4*0.5*(1 + tanh((0.3 - v(rst))/0.02))*u(time - tsw)

* end of run: 10 us after COK is high again past the turn, or with rise = 0
* (falling trip only) 20 us after RESET_N asserts
cdone done 0 1n
bdone_i 0 done i = 1n*1e5*(rise*u(v(turn) - 1.5)*0.5*(1 + tanh((v(xdut.cok) - 1.4)/0.05)) + (1 - rise)*u(v(turn) - 0.25))

* step pacer, off the circuit: a sine of fpace across 1 pF while a
* comparator of the circuit is deciding, so that those edges are taken in
* steps of a fraction of a microsecond; a 1 us step across them stops
* ngspice. Windows: the main comparator within 3 mV of VREF or its second
* stage between the rails, the blanking comparator within 15 mV, VCAP at
* 0.55-0.72 of the rail (the Schmitt's upper threshold).
* A 1 us lag keeps the window from switching within one Newton solve.
.param fpace = 250k
bwin_i 0 win i = 1f*(min(1, near(v(xdut.vtap) - v(xdut.vref), 3m) + mid(v(xdut.xcmp.y)) + near(v(xdut.xdly.cb) - v(xdut.xdly.vt), 15m) + band(v(xdut.vcap)/v(vdd), 0.55, 0.72)) - v(win))/1u
cwin win 0 1f
bpace pace 0 v = v(win)*sin(2*pi*fpace*time)
cpace pace 0 1p
.func near(d, w) = 0.5*(1 - tanh((abs(d) - w)/(w/4)))
.func band(x, lo, hi) = 0.25*(1 + tanh((x - lo)/0.005))*(1 + tanh((hi - x)/0.005))
.func mid(y) = 0.25*(1 + tanh((y - 0.05)/5m))*(1 + tanh((v(vdd) - 0.05 - y)/5m))

vp_thold p_thold 0 {thold}
vp_tsw p_tsw 0 {tsw}
vp_rise p_rise 0 {rise}
vp_pup p_pup 0 {pup}

.save v(vdd) v(rst) v(xdut.vref) v(xdut.cok) v(xdut.dok) v(turn) v(done) v(p_thold) v(p_tsw) v(p_rise) v(p_pup)

.control
* $temp is the circuit's temperature (.temp)
if $temp gt 100
  alterparam pup = 1
  alterparam thold = 250u
  reset
end
stop when v(done) > 1
if $temp gt 100
  tran 0.5u 3m 0 1u uic
else
  tran 0.5u 3m 0 1u
end
let thold = v(p_thold)[0]
let tsw = v(p_tsw)[0]
let full = v(p_rise)[0]
let pup = v(p_pup)[0]

* settled and released: at t = 0 from the operating point, or at the end of
* the hold after a power-up
if pup gt 0.5
  let tref = thold - 100u
  meas tran vref0 find v(xdut.vref) at=$&tref
  meas tran rst0 find v(rst) at=$&thold
  meas tran vdd0 find v(vdd) at=$&thold
else
  let vref0 = v(xdut.vref)[0]
  let rst0 = v(rst)[0]
  let vdd0 = v(vdd)[0]
end
meas tran vref_hold find v(xdut.vref) at=$&thold
let start_err_pct = 100*abs(vref0 - vref_hold)/vref_hold
echo "start_err_pct = $&start_err_pct"
echo "rst0 = $&rst0"
if start_err_pct gt 0.5
  echo "no figures: VREF at t = 0 is off its settled value"
  quit 1
end
if rst0 lt 0.9*vdd0
  echo "no figures: RESET_N is not released at t = 0"
  quit 1
end

meas tran t_fall when v(rst)=0.3 fall=1 td=$&tsw
meas tran fall_v find v(vdd) at=$&t_fall
meas tran t_cokf when v(xdut.cok)=1.4 fall=1 td=$&tsw
meas tran v_cok_fall find v(vdd) at=$&t_cokf
echo "fall_v = $&fall_v"
echo "v_cok_fall = $&v_cok_fall"
if full
  meas tran t_turn when v(turn)=1 rise=1
  meas tran t_rise when v(xdut.cok)=1.4 rise=1 td=$&t_turn
  meas tran rise_v find v(vdd) at=$&t_rise
  meas tran dok_min min v(xdut.dok) from=$&tsw to=$&t_rise
  let hyst_mv = (rise_v - fall_v)*1000
  echo "rise_v = $&rise_v"
  echo "hyst_mv = $&hyst_mv"
else
  meas tran dok_min min v(xdut.dok) from=$&tsw
end
let dok_fell = dok_min lt 1.0
echo "dok_fell = $&dok_fell"
if dok_fell
  meas tran t_dokf when v(xdut.dok)=1.4 fall=1 td=$&tsw
  meas tran v_dok_fall find v(vdd) at=$&t_dokf
  echo "v_dok_fall = $&v_dok_fall"
end
.endc
.end
