Estrix bandgap core-amplifier loop: margins, DC margin and closed-loop step
.include ip/bandgap.spice

* bandgap cells as in ip/bandgap.spice, loads as in the circuit
vs src 0 {vdd}
rs src vdd 1
xpreg  vdd 0 vref vreg vreg kick nbias preg
xcore  0 ca cb vru tail da db bgcore
xamp   vreg 0 ca cb vru vref tail da db vo vg bgamp
xstart vdd 0 vru kick vg vreg bgstart
xbias  vreg 0 vg nbias ibc ibd bias
xlc ibc ibc vdd vdd sg13_hv_pmos w=2u l=4u
xld ibd ibd vdd vdd sg13_hv_pmos w=2u l=4u
cv vref 0 50f

* loop break between the amplifier output and the mirror gates
* The 5 nA step is 2% of the 0.25 uA that each OTA output device carries at
* 27 C, so the closed loop stays linear (vru moves about 5 mV).
vz vg vo dc 0 ac 1
iz 0 vo dc 0 ac 0 pulse(0 5n 20u 100n 100n 1 2)
.nodeset v(vru)=1.04 v(vreg)=2.2 v(vref)=1.04 v(vg)=1.15 v(vo)=1.15 v(ca)=0.6 v(cb)=0.6 v(kick)=1.6 v(xstart.s)=0

.control
op
let vref_op = v(vref)
let vreg_op = v(vreg)
echo vref_op = $&vref_op
echo vreg_op = $&vreg_op
if (vref_op gt 0.94) & (vref_op lt 1.14) & (vreg_op gt 1.8)

  * loop gain, Tian's two injections
  ac dec 40 1m 1g
  let tv = -v(vo)/v(vg)
  alter vz acmag=0
  alter iz acmag=1
  ac dec 40 1m 1g
  let ti = (1 + i(vz))/(-i(vz))
  let t = (ac1.tv*ti - 1)/(ac1.tv + ti + 2)
  let tdb = db(t)
  let tph = 180/pi*cph(t)

  * The side loop through VREG is positive and gives T a right-half-plane
  * pole: the phase sits at -180 deg below 100 Hz. The closed loop is stable,
  * and the gain that keeps it so is T at DC, printed as t_dc_db.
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

  * closed-loop step into vg
  * vru is read rather than VREF because the Rf-Cf filter would hide ringing.
  * Each response is normalised to its own final change (0 before, 1 after).
  tran 20n 250u 0 100n
  meas tran u0 find v(vru) at=19u
  meas tran uf find v(vru) at=249u
  meas tran r0 find v(vref) at=19u
  meas tran rf find v(vref) at=249u
  meas tran ud find v(vru) at=229u
  let step_dvru_mv = 1e3*(uf - u0)
  echo step_dvru_mv = $&step_dvru_mv
  let drift = abs((uf - ud)/(uf - u0))
  if (abs(uf - u0) gt 0.5m) & (abs(rf - r0) gt 0.5m) & (drift lt 0.01)
    let after = time gt 20.1u
    let e = (v(vru) - u0)/(uf - u0)
    let er = (v(vref) - r0)/(rf - r0)
    let step_over_pct = 100*(vecmax(after*e) - 1)
    let step_vref_over_pct = 100*(vecmax(after*er) - 1)
    if step_over_pct lt 0
      let step_over_pct = 0
    end
    if step_vref_over_pct lt 0
      let step_vref_over_pct = 0
    end
    let out = after * (abs(e - 1) gt 0.02)
    let step_settle_us = 1e6*(vecmax(out*time) - 20u)

    * ringing: entries into the band 1% past the final value
    let past = e gt 1.01
    let n = length(past)
    let now = past[1,n-1]
    let before = past[0,n-2]
    let entries = (now - before) gt 0.5
    let step_ring_peaks = mean(entries)*length(entries)
    echo step_over_pct = $&step_over_pct
    echo step_vref_over_pct = $&step_vref_over_pct
    echo step_settle_us = $&step_settle_us
    echo step_ring_peaks = $&step_ring_peaks
  else
    echo step response not settled or too small: no step figures
  end
end
.endc
.end
