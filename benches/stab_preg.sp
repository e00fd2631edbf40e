Estrix bandgap pre-regulator loop: phase and gain margins, block currents
.include ip/bandgap.spice

vs src 0 {vdd}
rs src vdd 1

* ammeters on each block's supply pin
vmpreg vdd vddp 0
vmamp vreg vrega 0
vmbias vreg vregb 0
vmstart vdd vdds 0

* bandgap cells as in ip/bandgap.spice, loads as in the circuit
xpreg  vddp 0 vref vreg vregs kick nbias preg
xcore  0 ca cb vru tail da db bgcore
xamp   vrega 0 ca cb vru vref tail da db vg vg bgamp
xstart vdds 0 vru kick vg vreg bgstart
xbias  vregb 0 vg nbias ibc ibd bias
xlc ibc ibc vdd vdd sg13_hv_pmos w=2u l=4u
xld ibd ibd vdd vdd sg13_hv_pmos w=2u l=4u
cv vref 0 50f

* loop break between VREG and the top of the feedback divider
vz vregs vreg dc 0 ac 1
iz 0 vreg dc 0 ac 0
.nodeset v(vru)=1.04 v(vreg)=2.2 v(vregs)=2.2 v(vref)=1.04 v(vg)=1.15 v(ca)=0.6 v(cb)=0.6 v(kick)=1.6 v(xstart.s)=0

.control
op
let vref_op = v(vref)
let vreg_op = v(vreg)
echo vref_op = $&vref_op
echo vreg_op = $&vreg_op

* block currents; preg's excludes what it delivers
let i_coreamp_ua = 1e6*i(vmamp)
let i_bias_ua = 1e6*i(vmbias)
let i_start_ua = 1e6*i(vmstart)
let i_preg_ua = 1e6*(i(vmpreg) - i(vmamp) - i(vmbias))
echo i_preg_ua = $&i_preg_ua
echo i_coreamp_ua = $&i_coreamp_ua
echo i_bias_ua = $&i_bias_ua
echo i_start_ua = $&i_start_ua
if (vref_op gt 0.94) & (vref_op lt 1.14) & (vreg_op gt 1.8)

  * loop gain, Tian's two injections
  ac dec 40 1m 1g
  let tv = -v(vreg)/v(vregs)
  alter vz acmag=0
  alter iz acmag=1
  ac dec 40 1m 1g
  let ti = (1 + i(vz))/(-i(vz))
  let t = (ac1.tv*ti - 1)/(ac1.tv + ti + 2)
  let tdb = db(t)
  let tph = 180/pi*cph(t)
  meas ac t_dc_db find tdb at=1m

  * phase margin at the crossover
  meas ac f_c when tdb=0 fall=1
  meas ac ph_c find tph at=f_c
  let pm_deg = 180 + ph_c

  * gain margin: at -180 deg above the crossover, else at the most lag there
  let above = real(frequency) gt f_c
  let hit = above * (tph lt -180)
  let cand = hit*tdb + (1 - hit)*(-1000)
  let worst = vecmax(cand)
  if worst gt -999
    let gm_db = -worst
  else
    let lag = above*tph + (1 - above)*1000
    let most = vecmin(lag)
    let sel = above * (tph lt (most + 1e-9))
    let gm_db = -vecmax(sel*tdb + (1 - sel)*(-1000))
    echo most = $&most
  end
  echo pm_deg = $&pm_deg
  echo gm_db = $&gm_db
  let fc_khz = f_c/1e3
  echo fc_khz = $&fc_khz
  wrdata loop.txt tdb tph
end
.endc
.end
