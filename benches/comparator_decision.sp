* Comparator decision time

.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.param vdd=1.2

* supplies: comparator, its clock buffer, the static control buffers
VDDA vdda 0 {vdd}
VREF vref 0 {vref}
VDDC vddc 0 {vdd}
VDDL vddl 0 {vdd}

* clock through a stdcell buffer, evaluation from 1.2 us every 1.667 us
VCK ck 0 pulse(0 {vdd} 1.2u 1n 1n 832.3n 1666.7n)
XBC clkc ck vddc 0 sg13g2_buf_1

* LA mode and the word of pin code 16
XBM mode 0 vddl 0 sg13g2_buf_1
XBT0 tw0 0 vddl 0 sg13g2_buf_1
XBT1 tw1 0 vddl 0 sg13g2_buf_1
XBT2 tw2 0 vddl 0 sg13g2_buf_1
XBT3 tw3 0 vddl 0 sg13g2_buf_1
XBT4 tw4 0 vddl 0 sg13g2_buf_1
XBT5 tw5 0 vddl 0 sg13g2_buf_1
XBT6 tw6 0 vddl 0 sg13g2_buf_1
XBT7 tw7 0 vddl 0 sg13g2_buf_1
XBT8 tw8 vddl vddl 0 sg13g2_buf_1

* -5 mV for the first decision, then +0.49 mV at 0.5 V common mode during reset
VIP sp 0 pwl(0.0n 0.4975 2100.0n 0.4975 2105.0n 0.500245)
VIN sn 0 pwl(0.0n 0.5025 2100.0n 0.5025 2105.0n 0.499755)
RSP sp inp 10k
RSN sn inn 10k
CAP inp 0 7.7p
CAN inn 0 7.7p

XDUT inp inn clkc mode tw0 tw1 tw2 tw3 tw4 tw5 tw6 tw7 tw8 outp outn vdda vref 0 comparator
XLOAD load outp vddl 0 sg13g2_inv_1

.control
set num_threads=1

* The 1 Tohm shunt on every node keeps the floating trim nodes from stalling the step.
option rshunt=1e12
save v(clkc) v(outp)
tran 1n 3.7u 0 1n

* decision time at 0.25 LSB, from the second evaluation edge
meas tran tclk when v(clkc)=0.6 rise=2
meas tran tout when v(outp)=0.6 rise=1 from=2.8u
let decision_ns = (tout - tclk) * 1e9
echo "decision_ns = $&decision_ns"
.endc

.end
