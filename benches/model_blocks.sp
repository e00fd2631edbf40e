Estrix model bench: bandgap and divider at the falling trip
.include ip/bandgap.spice
* The model bench's decks run on Sparse 1.3, not the project's KLU: ngspice
* runs noise analyses on Sparse 1.3 only, and under KLU the comparator's
* mismatch deck met singular matrices on its operating points
.option sparse

* The model bench (model/bench.py) gives vrail, the rail at the falling trip,
* and vrise, the rail at the rising trip, and reads the files written below.
.param vrail = 2.85
.param vrise = 2.96

* bandgap on its own rail; ib_comp biases the comparator on VTAP below, ib_dly
* a diode as the delay's mirror loads it
vbg sbg 0 dc {vrail} ac 1
rbg sbg vbg 1
xbg vbg 0 vref ibc ibd bandgap
vmd vbg pd 0
xld ibd ibd pd pd sg13_hv_pmos w=2u l=4u
cv vref 0 20f
.nodeset v(xbg.vreg)=2.2 v(vref)=1.04 v(xbg.vg)=1.15 v(xbg.ca)=0.6 v(xbg.cb)=0.6 v(xbg.kick)=1.6 v(xbg.xstart.s)=0

* divider with the switch open (rail good) and closed, each on its own quiet
* rail; the first drives the comparator on VREF
vdf sdf 0 dc {vrail}
rdf sdf vdf 1
xdf vdf 0 tapf vdf divider
vmc ibq ibc 0
xcmp vbg 0 tapf vref ibq cok comp
vdr sdr 0 dc {vrise}
rdr sdr vdr 1
xdr vdr 0 tapr 0 divider
cwf tapf 0 20f
cwr tapr 0 20f

* a third divider, with AC on its rail, for VTAP's filter and noise, loaded
* by a comparator of its own on a quiet reference. On the first divider the
* rail's AC would reach VREF through the comparator's input pair, and VREF's
* transfer here is the bandgap's own.
vdt sdt 0 dc {vrail} ac 1
rdt sdt vdt 1
xdt vdt 0 tapt vdt divider
vrt rtq 0 1.04
iit ibt 0 0.5u
xct vdt 0 tapt rtq ibt cot comp
cwt tapt 0 20f

.control
op
let vref_v = v(vref)
let vreg_v = v(xbg.vreg)
let ib_comp_ua = i(vmc)*1e6
let ib_dly_ua = i(vmd)*1e6
let k_f = v(tapf)/v(vdf)
let k_r = v(tapr)/v(vdr)
echo "vref_v = $&vref_v"
echo "vreg_v = $&vreg_v"
echo "ib_comp_ua = $&ib_comp_ua"
echo "ib_dly_ua = $&ib_dly_ua"
echo "k_f = $&k_f"
echo "k_r = $&k_r"

* rail to VREF (the bandgap's own path), and rail to VTAP (its filter)
ac dec 10 1k 100meg
wrdata model_ac.data v(vref) v(tapt)

* VREF and VTAP noise densities
noise v(vref) vbg dec 10 1 100meg
setplot previous
wrdata model_noise_vref.data onoise_spectrum
noise v(tapt) vdt dec 10 1 100meg
setplot previous
wrdata model_noise_tap.data onoise_spectrum

* VREF and k_f over temperature
dc temp -40 125 16.5
wrdata model_temp.data v(vref) v(tapf)
.endc
.end
