* sampling transmission gate

* Plain CMOS gate between the source and the top plate; bulks on the rails.
* Short channels keep R_on low for the 1.667 us track phase; the OUT junctions
* (about 1.5 fF) sit on the top plate and count against the dummy.
.subckt sample_switch IN OUT TRACK TRACKN VDDA VSS
xmn IN TRACK OUT VSS sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmp IN TRACKN OUT VDDA sg13_lv_pmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u
.ends sample_switch
