* Trim cell switched capacitance up to the HA trip level

.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.param vdd=1.2

* supplies
VDDA vdda 0 {vdd}
VREF vref 0 {vref}
VDDD vddd 0 {vdd}

* comparator in HA at the trim common mode, word of pin code 16
VMD md 0 {vdd}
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
VCK ck 0 pulse(0 {vdd} 1.2u 1n 1n 832n 1667n)
XBC clkc ck vddd 0 sg13g2_buf_1
VIP sp 0 0.0015
VIN sn 0 0.0005
RSP sp inp 10k
RSN sn inn 10k
CAP inp 0 7.7p
CAN inn 0 7.7p
XDUT inp inn clkc mode tw0 tw1 tw2 tw3 tw4 tw5 tw6 tw7 tw8 outp outn vdda vref 0 comparator
XLOAD load outp vddd 0 sg13g2_inv_1

* one trim cell with its channel at VDDA (counted) and one at VSS (off), gates on their own sources
VGON gon 0 0 ac 1
VGOFF goff 0 0 ac 1
XCON vdda gon vdda vdda sg13_lv_pmos w=0.3u l=1.15u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XCOFF 0 goff 0 vdda sg13_lv_pmos w=0.3u l=1.15u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u

.control
set num_threads=1

* The 1 Tohm shunt on every node keeps the floating mode and trim nodes from stalling the step.
option rshunt=1e12
save v(xdut.dn) v(xdut.set) v(xdut.rst) i(vgon) i(vgoff)

* HA trip level, as in the trip bench: Di when one output inverter is half-way
tran 1n 2.1u 0 1n
let decided = v(xdut.set) + v(xdut.rst)
meas tran di_trip find v(xdut.dn) when decided=0.6 rise=1
let trip_mv = di_trip * 1e3
echo "cell_trip_mv = $&trip_mv"
set trip = $&di_trip

* cell capacitance at one gate level, incremental at 100 kHz
alter @vgon[dc] = 0
alter @vgoff[dc] = 0
ac lin 1 1e5 1e5
let switched = (abs(imag(i(vgon))) - abs(imag(i(vgoff)))) / (2 * pi * 1e5) * 1e15
let fixed = abs(imag(i(vgoff))) / (2 * pi * 1e5) * 1e15
set first = $&switched
set first_fixed = $&fixed
set largest = 0

* sweep the gate from 0 to the trip level in tenths
foreach fraction 0.1 0.2 0.3 0.4 0.5 0.6 0.7 0.8 0.9 1.0
  let gate = $trip * $fraction
  set gate = $&gate
  alter @vgon[dc] = $gate
  alter @vgoff[dc] = $gate
  ac lin 1 1e5 1e5
  let switched = (abs(imag(i(vgon))) - abs(imag(i(vgoff)))) / (2 * pi * 1e5) * 1e15
  let fixed = abs(imag(i(vgoff))) / (2 * pi * 1e5) * 1e15
  let change = 100 * (switched / $first - 1)
  echo "sweep: gate $gate V, switched $&switched fF, off $&fixed fF, change $&change %"
  let deviation = abs(change)
  if deviation > $largest
    set largest = $&deviation
  end
  set last = $&switched
end

* figures: the change is the largest deviation from Di = 0 over the sweep
let fixed_ratio = $first_fixed / $first
let signed = 100 * ($last / $first - 1)
echo "cell_switched_ff_0 = $first"
echo "cell_switched_ff_trip = $last"
echo "cell_fixed_ratio = $&fixed_ratio"
echo "cell_switched_change_signed_pct = $&signed"
echo "cell_switched_change_pct = $largest"
.endc

.end
