* Comparator energy per decision

.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.param vdd=1.2

* supplies: comparator, its HA tail, its clock buffer, the static control buffers
VDDA vdda 0 {vdd}
VREF vref 0 {vref}
VDDC vddc 0 {vdd}
VDDL vddl 0 {vdd}

* clock through a stdcell buffer, evaluation from 1.2 us every 1.667 us
VCK ck 0 pulse(0 {vdd} 1.2u 1n 1n 832.3n 1666.7n)
XBC clkc ck vddc 0 sg13g2_buf_1

* LA for decisions 0 to 5, HA from 6, changed while the comparator is in reset
VMD md 0 pwl(0 0 10433.3n 0 10438.3n {vdd})
XBM mode md vddl 0 sg13g2_buf_1

* word of pin code 16
XBT0 tw0 0 vddl 0 sg13g2_buf_1
XBT1 tw1 0 vddl 0 sg13g2_buf_1
XBT2 tw2 0 vddl 0 sg13g2_buf_1
XBT3 tw3 0 vddl 0 sg13g2_buf_1
XBT4 tw4 0 vddl 0 sg13g2_buf_1
XBT5 tw5 0 vddl 0 sg13g2_buf_1
XBT6 tw6 0 vddl 0 sg13g2_buf_1
XBT7 tw7 0 vddl 0 sg13g2_buf_1
XBT8 tw8 vddl vddl 0 sg13g2_buf_1

* Inputs step during reset: -5 mV and +0.49 mV at 0.5 V, then +-2 mV alternating at 0.156 V (LA)
* and 8 mV (HA) common mode, so the SR latch flips on every counted decision.
VIP sp 0 pwl(0.0n 0.4975 2100.0n 0.4975 2105.0n 0.500245 3766.7n 0.500245 3771.7n 0.155 5433.3n 0.155
+ 5438.3n 0.157 7100.0n 0.157 7105.0n 0.155 8766.7n 0.155 8771.7n 0.157 10433.3n 0.157 10438.3n 0.007
+ 12100.0n 0.007 12105.0n 0.009 13766.7n 0.009 13771.7n 0.007 15433.3n 0.007 15438.3n 0.009)
VIN sn 0 pwl(0.0n 0.5025 2100.0n 0.5025 2105.0n 0.499755 3766.7n 0.499755 3771.7n 0.157 5433.3n 0.157
+ 5438.3n 0.155 7100.0n 0.155 7105.0n 0.157 8766.7n 0.157 8771.7n 0.155 10433.3n 0.155 10438.3n 0.009
+ 12100.0n 0.009 12105.0n 0.007 13766.7n 0.007 13771.7n 0.009 15433.3n 0.009 15438.3n 0.007)
RSP sp inp 10k
RSN sn inn 10k
CAP inp 0 7.7p
CAN inn 0 7.7p

XDUT inp inn clkc mode tw0 tw1 tw2 tw3 tw4 tw5 tw6 tw7 tw8 outp outn vdda vref 0 comparator
XLOAD load outp vddl 0 sg13g2_inv_1

.control
set num_threads=1

* The 1 Tohm shunt on every node keeps the floating mode and trim nodes from stalling the step.
option rshunt=1e12
* The first stage draws all its current through the clocked tail switch XTSW; the extracted
* core keeps the schematic's device names (layout/merge_fingers.py), so one probe serves both.
save v(clkc) v(outp) v(vdda) v(vref) i(vdda) i(vref) i(vddc) @n.xdut.xtsw.nsg13_lv_pmos[ids]
tran 1n 17.9u 0 1n

* decision time at 0.25 LSB, step-1 common mode
meas tran tclk when v(clkc)=0.6 rise=2
meas tran tout when v(outp)=0.6 rise=1 from=2.8u
let decision_ns = (tout - tclk) * 1e9
echo "decision_ns = $&decision_ns"

* charge per decision, three LA (4.533 us on) and three HA (12.867 us on)
meas tran qa_la integ i(vdda) from=4.5333u to=9.5333u
meas tran qr_la integ i(vref) from=4.5333u to=9.5333u
meas tran qc_la integ i(vddc) from=4.5333u to=9.5333u
meas tran qt_la integ @n.xdut.xtsw.nsg13_lv_pmos[ids] from=4.5333u to=9.5333u
meas tran qa_ha integ i(vdda) from=12.8667u to=17.8667u
meas tran qr_ha integ i(vref) from=12.8667u to=17.8667u
meas tran qc_ha integ i(vddc) from=12.8667u to=17.8667u
meas tran qt_ha integ @n.xdut.xtsw.nsg13_lv_pmos[ids] from=12.8667u to=17.8667u
meas tran supply find v(vdda) at=1u
meas tran reference find v(vref) at=1u

* energies in fJ; supply currents flow out of the + terminal, so they read negative
* The first stage runs from VDDA in LA and from VREF in HA.
let e_la = -((qa_la + qc_la) * supply + qr_la * reference) / 3 * 1e15
let e_ha = -((qa_ha + qc_ha) * supply + qr_ha * reference) / 3 * 1e15
let e1_la = abs(qt_la) * supply / 3 * 1e15
let e1_ha = abs(qt_ha) * reference / 3 * 1e15
let el_la = e_la - e1_la
let el_ha = e_ha - e1_ha
let ratio = e_la / e_ha
let latch_ratio = el_la / e1_la
let power_nw = (5 * e_la + 6 * e_ha) * 50e3 * 1e-6
echo "e_la_fj = $&e_la"
echo "e_ha_fj = $&e_ha"
echo "e_stage1_la_fj = $&e1_la"
echo "e_stage1_ha_fj = $&e1_ha"
echo "e_latch_fj = $&el_la"
echo "e_latch_ha_fj = $&el_ha"
echo "latch_over_stage1 = $&latch_ratio"
echo "comparator_power_nw = $&power_nw"
echo "la_over_ha = $&ratio"
.endc

.end
