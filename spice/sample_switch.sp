* bootstrapped sampling switch

* Gate oxide: G rides on the boost capacitor, so it sits less than VDDA above the channel of MA,
* MB and M4 while tracking and at VSS while holding. M3 takes its gate from CB while tracking and
* VDDA while holding, MCAS keeps the drain of MD below VDDA, and the charger gate DH swings from
* VDDA to about 2 VDDA, one VDDA from the channel of MCH in both phases. Steady-state stress is at
* most VDDA. Edge feedthrough still takes G, Y and TB about 0.1 V past the rails for well under a
* ns at ff. The n+ junctions on CT and DH see up to 2.6 V to the substrate.

* The sampling NMOS is split in two and X is grounded while holding, so the input has no path to
* the top plate. MB then leaks only in proportion to the plate voltage, which is near VSS at the
* end of a conversion.
.subckt sample_switch IN OUT TRACK TRACKN VDDA VSS

* sampling devices
xma IN G X VSS sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmb X G OUT VSS sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmp IN TRACKN OUT VDDA sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u

* middle node to VSS while holding
* X is released at once when tracking starts but grounded only after the delayed track signal has
* fallen too, so the plate-side device is fully off before X leaves the input voltage.
xmx X XG VSS VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xnr1 N1 TRACK VDDA VDDA sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xnr2 XG TD N1 VDDA sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xnr3 XG TRACK VSS VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xnr4 XG TD VSS VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u

* track delay, a few ns per stage
xdl1 TB TRACK VSS VSS sg13_lv_nmos w=0.15u l=1u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xdl2 TB TRACK VDDA VDDA sg13_lv_pmos w=0.15u l=1u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xctb TB VSS cap_cmim w=2.6u l=2.6u
xdl3 TD TB VSS VSS sg13_lv_nmos w=0.15u l=1u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xdl4 TD TB VDDA VDDA sg13_lv_pmos w=0.15u l=1u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xctd TD VSS cap_cmim w=2.6u l=2.6u

* delayed hold signal for the charger
xdk1 DK TD VSS VSS sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xdk2 DK TD VDDA VDDA sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* boost capacitor, top plate on CT
xcb CT CB cap_cmim w=10u l=10u

* charge the capacitor to VDDA while holding
* CB is released late when tracking starts and grounded late when it ends, so it never goes below
* VSS as G rises and never pulls the input down through MA and M4 before G has fallen.
xmch VDDA DH CT VSS sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xm2 CB DK VSS VSS sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* charger gate doubler
* DH is kicked from the delayed hold signal, so MCH cannot discharge CT into VDDA before G has
* fallen. An early kick drags CB and the input down through M4 while the switch is still on.
xcdh DH DK cap_cmim w=3.6u l=3.6u
xcdl DL TRACK cap_cmim w=2.6u l=2.6u
xmd1 VDDA DL DH VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xmd2 VDDA DH DL VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u

* put the capacitor across gate and input while tracking
* M3 is kept weak. G then falls well ahead of CT when tracking ends, so MA, MB and M4 are off
* before CT and CB are dragged down, and the input is not pulled through M4.
xm4 IN G CB VSS sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xm3 G PG CT CT sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xm8 PG G CB VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xm5 PG TRACK CB VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xm9 PG TRACK VDDA VDDA sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* gate pull-down through a cascode
xmcas G VDDA Y VSS sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmd Y TRACKN VSS VSS sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
.ends sample_switch
