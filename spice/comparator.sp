* Two-mode double-tail comparator

.subckt comparator INP INN CLKC MODE TW0 TW1 TW2 TW3 TW4 TW5 TW6 TW7 TW8 OUTP OUTN VDDA VREF VSS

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
* Long tail sources with their gates held at VSS starve the pair, so it stays in weak inversion down
* to 1 mV common mode. They conduct all the time and a short switch below them does the clocking,
* because a long channel that forms at each evaluation edge draws part of its charge from the tail
* node and pulled it to -0.8 V.
* LA source, cut off in HA
XTAIL TXA VSS VDDA VDDA sg13_lv_pmos w=0.15u l=10u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XTLS TX MODEI TXA VDDA sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XTSW TAIL CLKB TX VDDA sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
* HA takes its tail from VREF in place of the LA source. A source at 1.0 V at every corner keeps the
* pair's current at ff and 1.32 V near its current at ss and 1.08 V, so the pair's gm/I and the trim
* slope K change less between those corners. Its length holds the HA decision at ss_cold near 510 ns.
XTHA THX VSS VREF VDDA sg13_lv_pmos w=0.15u l=1.8u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XTMS TX MODEB THX VDDA sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
* 4 um2 per side keeps the flicker noise, which does not average down over the longer HA window,
* small against the white part, so HA can halve the noise of LA
XINP DP INP TAIL VDDA sg13_lv_pmos w=8u l=0.5u ng=4 as=2.04p ad=1.2p ps=13.36u pd=6.6u
XINN DN INN TAIL VDDA sg13_lv_pmos w=8u l=0.5u ng=4 as=2.04p ad=1.2p ps=13.36u pd=6.6u
* Di reset clears the HA load of about 650 fF well within the reset phase
XRSP DP CLKB VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XRSN DN CLKB VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u

* mode capacitors
* About 46 fF a side. With the Di and HA wiring cut, 28 fF left LA over HA energy at 0.47, and 120 fF
* held it at 0.43 but added 25 units of fixed trim capacitance, so six HA parts per unit carry the rest.
XCMP DP MP cap_cmim w=5.5u l=5.5u
XCMN DN MN cap_cmim w=5.5u l=5.5u
* switches at ground get full gate drive, a few kohm against 46 fF
XSMP MP MODEI VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XSMN MN MODEI VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u

* HA trim nodes
* The six HA parts of each trim unit sit behind these switches, so LA sees only their junctions.
XSHP DP MODEI HP VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XSHN DN MODEI HN VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u

* second stage latch
* The keepers hold the latch nodes at VDDA until an input carries more than their current, so the
* latch fires at a Di level set by that balance, not by leakage integrated on the small latch nodes.
* Inputs of 0.3 um x 1 um need about 0.6 uA, which a 10 um keeper gives; each keeper is released by
* the inverter of its own node once that node falls.
XLIP XP DP VSS VSS sg13_lv_nmos w=0.3u l=1u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XLIN XN DN VSS VSS sg13_lv_nmos w=0.3u l=1u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XKP LP RST VDDA VDDA sg13_lv_pmos w=0.15u l=10u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XKN LN SET VDDA VDDA sg13_lv_pmos w=0.15u l=10u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
* HA adds a stronger keeper, which lifts the HA trip level 30 to 50 mV, so the HA charge C x V_Di at
* the decision grows toward half the noise. The short device keeps its gate load on LP small.
XKHP LP RST KHP VDDA sg13_lv_pmos w=0.15u l=5u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XKHN LN SET KHN VDDA sg13_lv_pmos w=0.15u l=5u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XKSP KHP MODEB VDDA VDDA sg13_lv_pmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XKSN KHN MODEB VDDA VDDA sg13_lv_pmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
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
* The quarter and half bits share the smallest unit driver, which is already fast against their load.
XWN0 TWB0 TW0 VSS VSS sg13_lv_nmos w=0.15u l=0.52u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XWP0 TWB0 TW0 VDDA VDDA sg13_lv_pmos w=0.15u l=0.52u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XVN0 TWI0 TWB0 VSS VSS sg13_lv_nmos w=0.15u l=0.52u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XVP0 TWI0 TWB0 VDDA VDDA sg13_lv_pmos w=0.15u l=0.52u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XWN1 TWB1 TW1 VSS VSS sg13_lv_nmos w=0.15u l=0.52u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XWP1 TWB1 TW1 VDDA VDDA sg13_lv_pmos w=0.15u l=0.52u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XVN1 TWI1 TWB1 VSS VSS sg13_lv_nmos w=0.15u l=0.52u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XVP1 TWI1 TWB1 VDDA VDDA sg13_lv_pmos w=0.15u l=0.52u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XWN2 TWB2 TW2 VSS VSS sg13_lv_nmos w=0.15u l=0.52u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XWP2 TWB2 TW2 VDDA VDDA sg13_lv_pmos w=0.15u l=0.52u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XVN2 TWI2 TWB2 VSS VSS sg13_lv_nmos w=0.15u l=0.52u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XVP2 TWI2 TWB2 VDDA VDDA sg13_lv_pmos w=0.15u l=0.52u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XWN3 TWB3 TW3 VSS VSS sg13_lv_nmos w=0.15u l=0.26u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XWP3 TWB3 TW3 VDDA VDDA sg13_lv_pmos w=0.15u l=0.26u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XVN3 TWI3 TWB3 VSS VSS sg13_lv_nmos w=0.15u l=0.26u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XVP3 TWI3 TWB3 VDDA VDDA sg13_lv_pmos w=0.15u l=0.26u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XWN4 TWB4 TW4 VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XWP4 TWB4 TW4 VDDA VDDA sg13_lv_pmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XVN4 TWI4 TWB4 VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XVP4 TWI4 TWB4 VDDA VDDA sg13_lv_pmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XWN5 TWB5 TW5 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XWP5 TWB5 TW5 VDDA VDDA sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XVN5 TWI5 TWB5 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XVP5 TWI5 TWB5 VDDA VDDA sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XWN6 TWB6 TW6 VSS VSS sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
XWP6 TWB6 TW6 VDDA VDDA sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
XVN6 TWI6 TWB6 VSS VSS sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
XVP6 TWI6 TWB6 VDDA VDDA sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
XWN7 TWB7 TW7 VSS VSS sg13_lv_nmos w=1.2u l=0.13u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u
XWP7 TWB7 TW7 VDDA VDDA sg13_lv_pmos w=1.2u l=0.13u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u
XVN7 TWI7 TWB7 VSS VSS sg13_lv_nmos w=1.2u l=0.13u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u
XVP7 TWI7 TWB7 VDDA VDDA sg13_lv_pmos w=1.2u l=0.13u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u
XWN8 TWB8 TW8 VSS VSS sg13_lv_nmos w=2.4u l=0.13u ng=1 as=0.816p ad=0.816p ps=5.48u pd=5.48u
XWP8 TWB8 TW8 VDDA VDDA sg13_lv_pmos w=2.4u l=0.13u ng=1 as=0.816p ad=0.816p ps=5.48u pd=5.48u
XVN8 TWI8 TWB8 VSS VSS sg13_lv_nmos w=2.4u l=0.13u ng=1 as=0.816p ad=0.816p ps=5.48u pd=5.48u
XVP8 TWI8 TWB8 VDDA VDDA sg13_lv_pmos w=2.4u l=0.13u ng=1 as=0.816p ad=0.816p ps=5.48u pd=5.48u

* trim array
* Each unit is a PMOS gate capacitor on Di whose channel is held at VDDA (inverted, counted) or
* VSS (off). The DP side is driven by the inverted word, so every set bit removes a unit from DP and
* adds one to DN, and a higher word lowers the offset.
* Bits 4 to 8 are 1 to 16 copies of one 0.3 um x 1.15 um cell of four units. Its overlap and off-state
* capacitance is 0.25 of its switched part, against 0.38 for a 0.15 um x 0.5 um finger, and every
* large bit has the same width-dependent threshold. Bits 0 to 3 are single fingers of the same width.
* Their switched part follows L - 0.095 um on the extracted core, so 0.16, 0.23, 0.36 and 0.615 um
* give 0.25, 0.5, 1 and 2 units; with L - 0.065 um assumed, the three finest bits were 0.1 unit light.
* one part per unit on Di, in both modes
XAP0 TWB0 DP TWB0 VDDA sg13_lv_pmos w=0.3u l=0.16u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XAP1 TWB1 DP TWB1 VDDA sg13_lv_pmos w=0.3u l=0.23u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XAP2 TWB2 DP TWB2 VDDA sg13_lv_pmos w=0.3u l=0.36u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XAP3 TWB3 DP TWB3 VDDA sg13_lv_pmos w=0.3u l=0.615u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XAP4 TWB4 DP TWB4 VDDA sg13_lv_pmos w=0.3u l=1.15u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XAP5 TWB5 DP TWB5 VDDA sg13_lv_pmos w=0.6u l=1.15u ng=2 as=0.204p ad=0.114p ps=2.56u pd=1.36u
XAP6 TWB6 DP TWB6 VDDA sg13_lv_pmos w=1.2u l=1.15u ng=4 as=0.318p ad=0.228p ps=3.92u pd=2.72u
XAP7 TWB7 DP TWB7 VDDA sg13_lv_pmos w=2.4u l=1.15u ng=8 as=0.546p ad=0.456p ps=6.64u pd=5.44u
XAP8 TWB8 DP TWB8 VDDA sg13_lv_pmos w=4.8u l=1.15u ng=16 as=1.002p ad=0.912p ps=12.08u pd=10.88u
XAN0 TWI0 DN TWI0 VDDA sg13_lv_pmos w=0.3u l=0.16u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XAN1 TWI1 DN TWI1 VDDA sg13_lv_pmos w=0.3u l=0.23u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XAN2 TWI2 DN TWI2 VDDA sg13_lv_pmos w=0.3u l=0.36u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XAN3 TWI3 DN TWI3 VDDA sg13_lv_pmos w=0.3u l=0.615u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XAN4 TWI4 DN TWI4 VDDA sg13_lv_pmos w=0.3u l=1.15u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XAN5 TWI5 DN TWI5 VDDA sg13_lv_pmos w=0.6u l=1.15u ng=2 as=0.204p ad=0.114p ps=2.56u pd=1.36u
XAN6 TWI6 DN TWI6 VDDA sg13_lv_pmos w=1.2u l=1.15u ng=4 as=0.318p ad=0.228p ps=3.92u pd=2.72u
XAN7 TWI7 DN TWI7 VDDA sg13_lv_pmos w=2.4u l=1.15u ng=8 as=0.546p ad=0.456p ps=6.64u pd=5.44u
XAN8 TWI8 DN TWI8 VDDA sg13_lv_pmos w=4.8u l=1.15u ng=16 as=1.002p ad=0.912p ps=12.08u pd=10.88u

* HA parts, six per unit, on the switched nodes
XBP0 TWB0 HP TWB0 VDDA sg13_lv_pmos w=1.8u l=0.16u ng=6 as=0.396p ad=0.396p ps=4.8u pd=4.8u
XBP1 TWB1 HP TWB1 VDDA sg13_lv_pmos w=1.8u l=0.23u ng=6 as=0.396p ad=0.396p ps=4.8u pd=4.8u
XBP2 TWB2 HP TWB2 VDDA sg13_lv_pmos w=1.8u l=0.36u ng=6 as=0.396p ad=0.396p ps=4.8u pd=4.8u
XBP3 TWB3 HP TWB3 VDDA sg13_lv_pmos w=1.8u l=0.615u ng=6 as=0.396p ad=0.396p ps=4.8u pd=4.8u
XBP4 TWB4 HP TWB4 VDDA sg13_lv_pmos w=1.8u l=1.15u ng=6 as=0.396p ad=0.396p ps=4.8u pd=4.8u
XBP5 TWB5 HP TWB5 VDDA sg13_lv_pmos w=3.6u l=1.15u ng=12 as=0.792p ad=0.684p ps=9.6u pd=8.16u
XBP6 TWB6 HP TWB6 VDDA sg13_lv_pmos w=7.2u l=1.15u ng=24 as=1.476p ad=1.368p ps=17.76u pd=16.32u
XBP7 TWB7 HP TWB7 VDDA sg13_lv_pmos w=14.4u l=1.15u ng=48 as=2.844p ad=2.736p ps=34.08u pd=32.64u
XBP8 TWB8 HP TWB8 VDDA sg13_lv_pmos w=28.8u l=1.15u ng=96 as=5.58p ad=5.472p ps=66.72u pd=65.28u
XBN0 TWI0 HN TWI0 VDDA sg13_lv_pmos w=1.8u l=0.16u ng=6 as=0.396p ad=0.396p ps=4.8u pd=4.8u
XBN1 TWI1 HN TWI1 VDDA sg13_lv_pmos w=1.8u l=0.23u ng=6 as=0.396p ad=0.396p ps=4.8u pd=4.8u
XBN2 TWI2 HN TWI2 VDDA sg13_lv_pmos w=1.8u l=0.36u ng=6 as=0.396p ad=0.396p ps=4.8u pd=4.8u
XBN3 TWI3 HN TWI3 VDDA sg13_lv_pmos w=1.8u l=0.615u ng=6 as=0.396p ad=0.396p ps=4.8u pd=4.8u
XBN4 TWI4 HN TWI4 VDDA sg13_lv_pmos w=1.8u l=1.15u ng=6 as=0.396p ad=0.396p ps=4.8u pd=4.8u
XBN5 TWI5 HN TWI5 VDDA sg13_lv_pmos w=3.6u l=1.15u ng=12 as=0.792p ad=0.684p ps=9.6u pd=8.16u
XBN6 TWI6 HN TWI6 VDDA sg13_lv_pmos w=7.2u l=1.15u ng=24 as=1.476p ad=1.368p ps=17.76u pd=16.32u
XBN7 TWI7 HN TWI7 VDDA sg13_lv_pmos w=14.4u l=1.15u ng=48 as=2.844p ad=2.736p ps=34.08u pd=32.64u
XBN8 TWI8 HN TWI8 VDDA sg13_lv_pmos w=28.8u l=1.15u ng=96 as=5.58p ad=5.472p ps=66.72u pd=65.28u
.ends comparator
