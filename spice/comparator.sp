* Two-mode double-tail comparator

.subckt comparator INP INN CLKC MODE TW0 TW1 TW2 TW3 TW4 TW5 TW6 OUTP OUTN VDDA VSS

* clock buffering
XCKN1 CLKB CLKC VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XCKP1 CLKB CLKC VDDA VDDA sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XCKN2 CLKD CLKB VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XCKP2 CLKD CLKB VDDA VDDA sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* mode buffering
XMDN1 MODEB MODE VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMDP1 MODEB MODE VDDA VDDA sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMDN2 MODEI MODEB VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMDP2 MODEI MODEB VDDA VDDA sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u

* first stage
* Long tail at full gate drive starves the pair, so it stays in weak inversion down to 1 mV common mode.
XTAIL TAIL CLKB VDDA VDDA sg13_lv_pmos w=0.15u l=10u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
* 2 um2 per side keeps the pair near 2 mV of the offset budget, two fingers share the Di drain
XINP DP INP TAIL VDDA sg13_lv_pmos w=4u l=0.5u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u
XINN DN INN TAIL VDDA sg13_lv_pmos w=4u l=0.5u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u
* Di reset clears the HA load of about 270 fF well within the reset phase
XRSP DP CLKB VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XRSN DN CLKB VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u

* mode capacitors
* Sized for an HA over LA Di capacitance of 4.0 with the open branch counted. The trim parts
* scale by four on their own, so these carry three times the rest of the LA Di load.
XCMP DP MP cap_cmim w=3.3u l=3.3u
XCMN DN MN cap_cmim w=3.3u l=3.3u
* switches at ground get full gate drive, a few kohm against 17 fF
XSMP MP MODEI VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XSMN MN MODEI VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u

* HA trim nodes
* The three HA parts of each trim unit sit behind these switches, so LA sees only their junctions.
XSHP DP MODEI HP VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XSHN DN MODEI HN VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u

* second stage latch
* Input devices of 0.3 um2 keep their offset, divided by the first-stage gain, under 1 mV.
XLIP XP DP VSS VSS sg13_lv_nmos w=1u l=0.3u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XLIN XN DN VSS VSS sg13_lv_nmos w=1u l=0.3u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XLNP LP LN XP VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XLNN LN LP XN VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XLPP LP LN VDDA VDDA sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XLPN LN LP VDDA VDDA sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XLRP LP CLKD VDDA VDDA sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XLRN LN CLKD VDDA VDDA sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u

* latch output inverters
* Each latch node drives one inverter, so its load is the same whatever the SR latch holds.
XOIP SET LN VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XOPP SET LN VDDA VDDA sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XOIN RST LP VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XOPN RST LP VDDA VDDA sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u

* SR output latch
XSP1 SP RST VDDA VDDA sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XSP2 OUTP OUTN SP VDDA sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XSP3 OUTP RST VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XSP4 OUTP OUTN VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XSN1 SN SET VDDA VDDA sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XSN2 OUTN OUTP SN VDDA sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XSN3 OUTN SET VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XSN4 OUTN OUTP VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u

* trim word drivers
* Driver W/L scales with its bit, so every bit loses the same small part of its capacitance to
* the driver resistance while Di ramp. Equal minimum drivers left bit 6 short by 0.7 unit at ff_hot,
* and full-width drivers for every bit leaked too much at ff_hot.
XWN0 TWB0 TW0 VSS VSS sg13_lv_nmos w=0.15u l=0.52u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XWP0 TWB0 TW0 VDDA VDDA sg13_lv_pmos w=0.15u l=0.52u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XVN0 TWI0 TWB0 VSS VSS sg13_lv_nmos w=0.15u l=0.52u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XVP0 TWI0 TWB0 VDDA VDDA sg13_lv_pmos w=0.15u l=0.52u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XWN1 TWB1 TW1 VSS VSS sg13_lv_nmos w=0.15u l=0.26u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XWP1 TWB1 TW1 VDDA VDDA sg13_lv_pmos w=0.15u l=0.26u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XVN1 TWI1 TWB1 VSS VSS sg13_lv_nmos w=0.15u l=0.26u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XVP1 TWI1 TWB1 VDDA VDDA sg13_lv_pmos w=0.15u l=0.26u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XWN2 TWB2 TW2 VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XWP2 TWB2 TW2 VDDA VDDA sg13_lv_pmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XVN2 TWI2 TWB2 VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XVP2 TWI2 TWB2 VDDA VDDA sg13_lv_pmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XWN3 TWB3 TW3 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XWP3 TWB3 TW3 VDDA VDDA sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XVN3 TWI3 TWB3 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XVP3 TWI3 TWB3 VDDA VDDA sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XWN4 TWB4 TW4 VSS VSS sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
XWP4 TWB4 TW4 VDDA VDDA sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
XVN4 TWI4 TWB4 VSS VSS sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
XVP4 TWI4 TWB4 VDDA VDDA sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
XWN5 TWB5 TW5 VSS VSS sg13_lv_nmos w=1.2u l=0.13u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u
XWP5 TWB5 TW5 VDDA VDDA sg13_lv_pmos w=1.2u l=0.13u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u
XVN5 TWI5 TWB5 VSS VSS sg13_lv_nmos w=1.2u l=0.13u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u
XVP5 TWI5 TWB5 VDDA VDDA sg13_lv_pmos w=1.2u l=0.13u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u
XWN6 TWB6 TW6 VSS VSS sg13_lv_nmos w=2.4u l=0.13u ng=1 as=0.816p ad=0.816p ps=5.48u pd=5.48u
XWP6 TWB6 TW6 VDDA VDDA sg13_lv_pmos w=2.4u l=0.13u ng=1 as=0.816p ad=0.816p ps=5.48u pd=5.48u
XVN6 TWI6 TWB6 VSS VSS sg13_lv_nmos w=2.4u l=0.13u ng=1 as=0.816p ad=0.816p ps=5.48u pd=5.48u
XVP6 TWI6 TWB6 VDDA VDDA sg13_lv_pmos w=2.4u l=0.13u ng=1 as=0.816p ad=0.816p ps=5.48u pd=5.48u

* trim array
* Each unit is a PMOS gate capacitor on Di whose channel is held at VDDA (inverted, counted) or
* VSS (off). The DP side is driven by the inverted word, so every set bit removes a unit from DP and
* adds one to DN, and a higher word lowers the offset. Bit k has 2^k fingers of 0.15 um x 0.5 um.
* one part per unit on Di, in both modes
XAP0 TWB0 DP TWB0 VDDA sg13_lv_pmos w=0.15u l=0.5u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XAP1 TWB1 DP TWB1 VDDA sg13_lv_pmos w=0.3u l=0.5u ng=2 as=0.102p ad=0.057p ps=1.96u pd=1.06u
XAP2 TWB2 DP TWB2 VDDA sg13_lv_pmos w=0.6u l=0.5u ng=4 as=0.159p ad=0.114p ps=3.02u pd=2.12u
XAP3 TWB3 DP TWB3 VDDA sg13_lv_pmos w=1.2u l=0.5u ng=8 as=0.273p ad=0.228p ps=5.14u pd=4.24u
XAP4 TWB4 DP TWB4 VDDA sg13_lv_pmos w=2.4u l=0.5u ng=16 as=0.501p ad=0.456p ps=9.38u pd=8.48u
XAP5 TWB5 DP TWB5 VDDA sg13_lv_pmos w=4.8u l=0.5u ng=32 as=0.957p ad=0.912p ps=17.86u pd=16.96u
XAP6 TWB6 DP TWB6 VDDA sg13_lv_pmos w=9.6u l=0.5u ng=64 as=1.869p ad=1.824p ps=34.82u pd=33.92u
XAN0 TWI0 DN TWI0 VDDA sg13_lv_pmos w=0.15u l=0.5u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XAN1 TWI1 DN TWI1 VDDA sg13_lv_pmos w=0.3u l=0.5u ng=2 as=0.102p ad=0.057p ps=1.96u pd=1.06u
XAN2 TWI2 DN TWI2 VDDA sg13_lv_pmos w=0.6u l=0.5u ng=4 as=0.159p ad=0.114p ps=3.02u pd=2.12u
XAN3 TWI3 DN TWI3 VDDA sg13_lv_pmos w=1.2u l=0.5u ng=8 as=0.273p ad=0.228p ps=5.14u pd=4.24u
XAN4 TWI4 DN TWI4 VDDA sg13_lv_pmos w=2.4u l=0.5u ng=16 as=0.501p ad=0.456p ps=9.38u pd=8.48u
XAN5 TWI5 DN TWI5 VDDA sg13_lv_pmos w=4.8u l=0.5u ng=32 as=0.957p ad=0.912p ps=17.86u pd=16.96u
XAN6 TWI6 DN TWI6 VDDA sg13_lv_pmos w=9.6u l=0.5u ng=64 as=1.869p ad=1.824p ps=34.82u pd=33.92u

* HA parts, three per unit, on the switched nodes
XBP0 TWB0 HP TWB0 VDDA sg13_lv_pmos w=0.45u l=0.5u ng=3 as=0.108p ad=0.108p ps=2.04u pd=2.04u
XBP1 TWB1 HP TWB1 VDDA sg13_lv_pmos w=0.9u l=0.5u ng=6 as=0.216p ad=0.171p ps=4.08u pd=3.18u
XBP2 TWB2 HP TWB2 VDDA sg13_lv_pmos w=1.8u l=0.5u ng=12 as=0.387p ad=0.342p ps=7.26u pd=6.36u
XBP3 TWB3 HP TWB3 VDDA sg13_lv_pmos w=3.6u l=0.5u ng=24 as=0.729p ad=0.684p ps=13.62u pd=12.72u
XBP4 TWB4 HP TWB4 VDDA sg13_lv_pmos w=7.2u l=0.5u ng=48 as=1.413p ad=1.368p ps=26.34u pd=25.44u
XBP5 TWB5 HP TWB5 VDDA sg13_lv_pmos w=14.4u l=0.5u ng=96 as=2.781p ad=2.736p ps=51.78u pd=50.88u
XBP6 TWB6 HP TWB6 VDDA sg13_lv_pmos w=28.8u l=0.5u ng=192 as=5.517p ad=5.472p ps=102.7u pd=101.8u
XBN0 TWI0 HN TWI0 VDDA sg13_lv_pmos w=0.45u l=0.5u ng=3 as=0.108p ad=0.108p ps=2.04u pd=2.04u
XBN1 TWI1 HN TWI1 VDDA sg13_lv_pmos w=0.9u l=0.5u ng=6 as=0.216p ad=0.171p ps=4.08u pd=3.18u
XBN2 TWI2 HN TWI2 VDDA sg13_lv_pmos w=1.8u l=0.5u ng=12 as=0.387p ad=0.342p ps=7.26u pd=6.36u
XBN3 TWI3 HN TWI3 VDDA sg13_lv_pmos w=3.6u l=0.5u ng=24 as=0.729p ad=0.684p ps=13.62u pd=12.72u
XBN4 TWI4 HN TWI4 VDDA sg13_lv_pmos w=7.2u l=0.5u ng=48 as=1.413p ad=1.368p ps=26.34u pd=25.44u
XBN5 TWI5 HN TWI5 VDDA sg13_lv_pmos w=14.4u l=0.5u ng=96 as=2.781p ad=2.736p ps=51.78u pd=50.88u
XBN6 TWI6 HN TWI6 VDDA sg13_lv_pmos w=28.8u l=0.5u ng=192 as=5.517p ad=5.472p ps=102.7u pd=101.8u
.ends comparator
