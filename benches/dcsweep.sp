Estrix DC sweep of the rail: one operating point of the bandgap from 2.2 V up
.include ip/bandgap.spice

* The transient ramps the rail to 3.6 V in 10 us, holds it, and lowers it to
* {vdd}: the started state. The .dc sweeps then override the source's value.
vs src 0 dc 0 pwl(0 0 10u 3.6 250u 3.6 260u {vdd} 400u {vdd})
rs src vdd 1

* Sparse 1.3 rather than the project's KLU: with KLU the operating point at a
* 0 V rail, where every device is off, met a singular matrix and failed at
* 5 of the 9 corner and temperature points
.option sparse

* bandgap alone, loads of the bandgap bench
xbg vdd 0 vref ibc ibd bandgap
xlc ibc ibc vdd vdd sg13_hv_pmos w=2u l=4u
xld ibd ibd vdd vdd sg13_hv_pmos w=2u l=4u
cv vref 0 50f

* No nodeset: ngspice applies one to every point of a .dc sweep, and a
* nodeset at 0 V held the up sweep 2-2.5% low at -40 C.

vp_vdd p_vdd 0 {vdd}
.save v(vdd) v(vref) v(xbg.vreg) v(p_vdd)

.control
set ok = 1

* started state, at 3.6 V and at the corner's supply
tran 0.2u 400u 0 1u
let npt = length(time)
let t_end = time[npt - 1]
if t_end lt 399.9u
  echo "dcsweep: the start-up transient stopped at $&t_end s"
  set ok = 0
end
let at_top = (time ge 240u) * (time le 249u)
let at_vdd = (time ge 390u)
if (mean(at_top) eq 0) | (mean(at_vdd) eq 0)
  echo "dcsweep: no transient points at 3.6 V or at the corner's supply"
  set ok = 0
  let at_top = 1
  let at_vdd = 1
end
let vs_top = mean(v(vref)*at_top)/mean(at_top)
let vs_vdd = mean(v(vref)*at_vdd)/mean(at_vdd)
let vdd_set = v(p_vdd)[0]
set vdd_set = "$&vdd_set"
set vs_top = "$&vs_top"
set vs_vdd = "$&vs_vdd"
echo "vref_started = $vs_top"
echo "vref_vdd_started = $vs_vdd"

* At the project's tolerances the up sweep accepts points 1-3% low near the
* started state that are no DC solution: an operating point from their node
* voltages, and a transient from them, both return to the started state
* within 50 us. The core runs on tens of nanoamperes, so the up sweep
* tightens the current and voltage tolerances and allows 200 Newton
* iterations a point instead of 50 (with 50 it stopped at a 0.36 V rail at
* slow_cold, 125 C, and accepted points 0.4% low at fast_hot, 125 C).
option reltol=1e-5 abstol=1e-15 vntol=1e-8 itl2=200

* up from 0 V in 20 mV steps, 181 points, each from the last
dc vs 0 3.6 0.02
set up = $curplot
let n = length(v(vdd))
if n ne 181
  echo "dcsweep: the up sweep stopped after $&n of 181 points"
  set ok = 0
end

* down from 3.6 V, its first point checked against the started state below
* Reset drops the tighter tolerances, so the down sweep runs at the project's.
* At the tighter ones it stopped at a 0.49 V rail at typical, 125 C.
reset
dc vs 3.6 2.2 -0.02
set down = $curplot
let n = length(v(vdd))
if n ne 71
  echo "dcsweep: the down sweep stopped after $&n of 71 points"
  set ok = 0
end

if $ok eq 1

  * both sweeps on the same grid
  let grid_err = abs({$up}.v(vdd)[0]) + abs({$up}.v(vdd)[180] - 3.6) + abs({$down}.v(vdd)[0] - 3.6) + abs({$down}.v(vdd)[70] - 2.2)
  if grid_err gt 1m
    echo "dcsweep: the sweeps are not on the 20 mV grid"
    set ok = 0
  end

  * the down sweep's start against the started state
  let vref_top = {$down}.v(vref)[0]
  let top_err_pct = abs(vref_top - $vs_top)/$vs_top*100
  echo "vref_top = $&vref_top"
  if top_err_pct gt 0.1
    echo "dcsweep: VREF at 3.6 V, the down sweep's start, is not the started value"
    set ok = 0
  end

  * the down sweep at the corner's supply, between its two grid points
  let k = floor($vdd_set/0.02 + 1e-6)
  let f = $vdd_set/0.02 - k
  let j = 180 - k
  let j_above = j
  if j gt 0
    let j_above = j - 1
  end
  let vref_vdd_down = {$down}.v(vref)[j] + f*({$down}.v(vref)[j_above] - {$down}.v(vref)[j])
  let vdd_err_pct = abs(vref_vdd_down - $vs_vdd)/$vs_vdd*100
  echo "vref_vdd_down = $&vref_vdd_down"
  if vdd_err_pct gt 0.1
    echo "dcsweep: VREF on the down sweep at the corner's supply is not the started value"
    set ok = 0
  end

  * largest up/down difference from 2.2 V to 3.6 V
  let worst = -1
  let i_worst = 180
  let i = 110
  while i le 180
    let vup = {$up}.v(vref)[i]
    let vdn = {$down}.v(vref)[180 - i]
    let d = abs(vup - vdn)/vdn*100
    if d gt worst
      let worst = d
      let i_worst = i
    end
    let i = i + 1
  end
end

if $ok eq 1
  let vref_updown_pct = worst
  let updown_rail_v = {$up}.v(vdd)[i_worst]
  let vref_up_v = {$up}.v(vref)[i_worst]
  let vref_down_v = {$down}.v(vref)[180 - i_worst]
  echo "vref_updown_pct = $&vref_updown_pct"
  echo "updown_rail_v = $&updown_rail_v"
  echo "vref_up_v = $&vref_up_v"
  echo "vref_down_v = $&vref_down_v"
else
  echo "no vref_updown_pct: see the lines above"
end
.endc
.end
