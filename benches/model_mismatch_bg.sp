Estrix model bench: one mismatch sample of VREF and k_f
.include ip/bandgap.spice
* The model bench's decks run on Sparse 1.3, not the project's KLU: ngspice
* runs noise analyses on Sparse 1.3 only, and under KLU the comparator's
* mismatch deck met singular matrices on its operating points
.option sparse

* The model bench runs this deck once for each sample, each with its own seed.
.param vrail = 2.85

* bandgap, sinks loaded as in the bandgap deck
vbg sbg 0 {vrail}
rbg sbg vbg 1
xbg vbg 0 vref ibc ibd bandgap
xlc ibc ibc vbg vbg sg13_hv_pmos w=4u l=4u
xld ibd ibd vbg vbg sg13_hv_pmos w=2u l=4u
.nodeset v(xbg.vreg)=2.2 v(vref)=1.04 v(xbg.vg)=1.15 v(xbg.ca)=0.6 v(xbg.cb)=0.6 v(xbg.kick)=1.6 v(xbg.xstart.s)=0

* divider, switch open
vdf sdf 0 {vrail}
rdf sdf vdf 1
xdf vdf 0 tap vdf divider

.control
op
let vref_v = v(vref)
let k_f = v(tap)/v(vdf)
echo "vref_v = $&vref_v"
echo "k_f = $&k_f"
.endc
.end
