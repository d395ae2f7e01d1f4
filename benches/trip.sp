* Comparator trip level and tail node

.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.param vdd=1.2

* supplies
VDDA vdda 0 {vdd}
VREF vref 0 {vref}
VDDD vddd 0 {vdd}

* controls through stdcell buffers, word of pin code 16
VMD md 0 0
XBM mode md vddd 0 sg13g2_buf_1
XBT0 tw0 0 vddd 0 sg13g2_buf_1
XBT1 tw1 0 vddd 0 sg13g2_buf_1
XBT2 tw2 0 vddd 0 sg13g2_buf_1
XBT3 tw3 0 vddd 0 sg13g2_buf_1
XBT4 tw4 0 vddd 0 sg13g2_buf_1
XBT5 tw5 0 vddd 0 sg13g2_buf_1
XBT6 tw6 0 vddd 0 sg13g2_buf_1
XBT7 tw7 0 vddd 0 sg13g2_buf_1
XBT8 tw8 vddd vddd 0 sg13g2_buf_1

* clock through a stdcell buffer, one evaluation from 1.2 us
VCK ck 0 pulse(0 {vdd} 1.2u 1n 1n 832n 1667n)
XBC clkc ck vddd 0 sg13g2_buf_1

* inputs through 10 kohm onto the array capacitance
VIP sp 0 0.5
VIN sn 0 0.5
RSP sp inp 10k
RSN sn inn 10k
CAP inp 0 7.7p
CAN inn 0 7.7p
XDUT inp inn clkc mode tw0 tw1 tw2 tw3 tw4 tw5 tw6 tw7 tw8 outp outn vdda vref 0 comparator
XLOAD load outp vddd 0 sg13g2_inv_1

.control
set num_threads=1

* The 1 Tohm shunt on every node keeps the floating mode and trim nodes from stalling the step.
option rshunt=1e12
save v(vdda) v(clkc) v(xdut.dn) v(xdut.lp) v(xdut.ln) v(xdut.tail) v(xdut.set) v(xdut.rst)
op
let supply = v(vdda)
set supply = $&supply
let leaving = 2 * ($supply - 0.02)
set leaving = $&leaving

* The latch nodes leave VDDA when their mean has fallen 20 mV, and the latch has decided when one
* output inverter is half-way. The tail node is watched over the whole evaluation and its edges.

* HA at the last-step common mode, +1 mV
alter @vmd[dc] = $supply
alter @vip[dc] = 0.0015
alter @vin[dc] = 0.0005
tran 1n 2.1u 0 1n
let decided = v(xdut.set) + v(xdut.rst)
let latchmean = v(xdut.lp) + v(xdut.ln)
meas tran di_leave find v(xdut.dn) when latchmean=$leaving fall=1 from=1.22u
meas tran di_trip find v(xdut.dn) when decided=0.6 rise=1
meas tran low_ha min v(xdut.tail) from=1.19u to=2.1u
meas tran high_ha max v(xdut.tail) from=1.19u to=2.1u
let leave_ha = di_leave * 1e3
let trip_ha = di_trip * 1e3
set low_ha = $&low_ha
set high_ha = $&high_ha
echo "di_leave_mv_ha = $&leave_ha"
echo "di_trip_mv_ha = $&trip_ha"

* LA at the first common mode, +1 mV
alter @vmd[dc] = 0
alter @vip[dc] = 0.5005
alter @vin[dc] = 0.4995
tran 1n 2.1u 0 1n
let decided = v(xdut.set) + v(xdut.rst)
let latchmean = v(xdut.lp) + v(xdut.ln)
meas tran di_leave find v(xdut.dn) when latchmean=$leaving fall=1 from=1.22u
meas tran di_trip find v(xdut.dn) when decided=0.6 rise=1
meas tran low_la min v(xdut.tail) from=1.19u to=2.1u
meas tran high_la max v(xdut.tail) from=1.19u to=2.1u
let leave_la = di_leave * 1e3
let trip_la = di_trip * 1e3
echo "di_leave_mv_la = $&leave_la"
echo "di_trip_mv_la = $&trip_la"

* tail node against the rails, both modes: its lowest level and its margin below VDDA, in mV
let lowest = 1e3 * ($low_ha + low_la - abs($low_ha - low_la)) / 2
let margin = 1e3 * ($supply - ($high_ha + high_la + abs($high_ha - high_la)) / 2)
echo "tail_low_mv = $&lowest"
echo "tail_below_vdda_mv = $&margin"
.endc

.end
