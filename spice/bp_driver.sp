* bottom-plate driver

* Inverter between VREF and VSS, so the bottom plate swings exactly 0 to VREF.
* IN comes from a VDDD buffer; VDDD >= 1.08 V > VREF keeps the PMOS off when IN is high.
* Drains are 0.34 um long; as/ad and ps/pd follow from w.
.subckt bp_driver IN OUT VREF VSS wn=0.3u wp=0.6u
xmn OUT IN VSS VSS sg13_lv_nmos w={wn} l=0.13u as={wn*0.34u} ad={wn*0.34u} ps={2*(wn+0.34u)} pd={2*(wn+0.34u)}
xmp OUT IN VREF VREF sg13_lv_pmos w={wp} l=0.13u as={wp*0.34u} ad={wp*0.34u} ps={2*(wp+0.34u)} pd={2*(wp+0.34u)}
.ends bp_driver
