* Comparator noise estimate per mode

.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
* KLU gives wrong .noise results, so the sparse solver is used here.
.options sparse
.param vdd=1.2

* supplies
VDDA vdda 0 {vdd}
VDDD vddd 0 {vdd}

* shared controls through stdcell buffers, word of pin code 16
VMD md 0 0
XBM mode md vddd 0 sg13g2_buf_1
XBT0 tw0 0 vddd 0 sg13g2_buf_1
XBT1 tw1 0 vddd 0 sg13g2_buf_1
XBT2 tw2 0 vddd 0 sg13g2_buf_1
XBT3 tw3 0 vddd 0 sg13g2_buf_1
XBT4 tw4 0 vddd 0 sg13g2_buf_1
XBT5 tw5 0 vddd 0 sg13g2_buf_1
XBT6 tw6 vddd vddd 0 sg13g2_buf_1

* clocked copy that sets the integration window
VCK ck 0 pulse(0 {vdd} 1.2u 1n 1n 832n 1667n)
XBC clkc ck vddd 0 sg13g2_buf_1
VIP sp 0 0.5
VIN sn 0 0.5
RSP sp inp 10k
RSN sn inn 10k
CAP inp 0 7.7p
CAN inn 0 7.7p
XDUT inp inn clkc mode tw0 tw1 tw2 tw3 tw4 tw5 tw6 outp outn vdda 0 comparator
XLOAD load outp vddd 0 sg13g2_inv_1

* copy held in evaluation with Di at mid-window and the latch undecided
XBH clkh vddd vddd 0 sg13g2_buf_1
VHIP hsp 0 0.5 ac 1
VHIN hsn 0 0.5
RHP hsp hinp 10
RHN hsn hinn 10
CHP hinp 0 7.7p
CHN hinn 0 7.7p
XHOLD hinp hinn clkh mode tw0 tw1 tw2 tw3 tw4 tw5 tw6 houtp houtn vdda 0 comparator
XHLOAD hload houtp vddd 0 sg13g2_inv_1
VDP xhold.dp 0 0.1
VDN xhold.dn 0 0.1
VLP xhold.lp 0 {vdd}
VLN xhold.ln 0 {vdd}

* differential Di current as a voltage, 1 V per uA
HDP dout dx VDP 1e6
HDN dx 0 VDN -1e6

.control
set num_threads=1

* The 1 Tohm shunt on every node keeps the floating mode and trim nodes from stalling the step.
option rshunt=1e12

* supply level for the mode input
op
let supply = v(vdda)
set supply = $&supply

* Each case finds the window on the clocked copy, holds the other copy at mid-window, and weights
* the input noise by the boxcar of the window, sigma^2 = integral of S_vin sinc^2(pi f T). The
* window ends when Di reach 90% of their level at the decision. A step limit of 1 ns is needed,
* because longer steps let gear damp the latch regeneration.

* HA at the last-step common mode
alter @vmd[dc] = $supply
alter @vip[dc] = 0.0015
alter @vin[dc] = 0.0005
alter @vhip[dc] = 0.001
alter @vhin[dc] = 0.001
tran 1n 2.2u 0 1n
meas tran tclk when v(clkc)=0.6 rise=1
let decided = v(xdut.set) + v(xdut.rst)
meas tran vtrip find v(xdut.dn) when decided=0.6 rise=1
let level = 0.9 * vtrip
meas tran tend when v(xdut.dn)=$&level rise=1
let window = tend - tclk
let middle = vtrip / 2
set window = $&window
set middle = $&middle
set vtrip = $&vtrip
alter @vdp[dc] = $middle
alter @vdn[dc] = $middle
op
let ihalf = abs(i(vdp))
set ihalf = $&ihalf
ac lin 1 1k 1k
let gmid = abs(v(dout)) * 1e-6 / $ihalf
set gm_ha_1mv = $&gmid
noise v(dout) vhip lin 4000 10k 200meg
setplot previous
let x = pi * frequency * $window
let weight = (sin(x) / x)^2
let sigma = 1e3 * sqrt(mean(inoise_spectrum^2 * weight) * (200e6 - 10e3))
let window_ns = $window * 1e9
let vtrip_mv = $vtrip * 1e3
set irn_ha_1mv = $&sigma
echo "irn_mv_ha_1mv = $&sigma"
echo "window_ns_ha_1mv = $&window_ns"
echo "vtrip_mv_ha_1mv = $&vtrip_mv"
echo "gm_id_ha_1mv = $gm_ha_1mv"

* HA at the first HA common mode
alter @vmd[dc] = $supply
alter @vip[dc] = 0.0295
alter @vin[dc] = 0.0285
alter @vhip[dc] = 0.029
alter @vhin[dc] = 0.029
tran 1n 2.2u 0 1n
meas tran tclk when v(clkc)=0.6 rise=1
let decided = v(xdut.set) + v(xdut.rst)
meas tran vtrip find v(xdut.dn) when decided=0.6 rise=1
let level = 0.9 * vtrip
meas tran tend when v(xdut.dn)=$&level rise=1
let window = tend - tclk
let middle = vtrip / 2
set window = $&window
set middle = $&middle
set vtrip = $&vtrip
alter @vdp[dc] = $middle
alter @vdn[dc] = $middle
op
let ihalf = abs(i(vdp))
set ihalf = $&ihalf
ac lin 1 1k 1k
let gmid = abs(v(dout)) * 1e-6 / $ihalf
set gm_ha_29mv = $&gmid
noise v(dout) vhip lin 4000 10k 200meg
setplot previous
let x = pi * frequency * $window
let weight = (sin(x) / x)^2
let sigma = 1e3 * sqrt(mean(inoise_spectrum^2 * weight) * (200e6 - 10e3))
let window_ns = $window * 1e9
let vtrip_mv = $vtrip * 1e3
set irn_ha_29mv = $&sigma
echo "irn_mv_ha_29mv = $&sigma"
echo "window_ns_ha_29mv = $&window_ns"
echo "vtrip_mv_ha_29mv = $&vtrip_mv"
echo "gm_id_ha_29mv = $gm_ha_29mv"

* LA at the last LA common mode
alter @vmd[dc] = 0
alter @vip[dc] = 0.0495
alter @vin[dc] = 0.0485
alter @vhip[dc] = 0.049
alter @vhin[dc] = 0.049
tran 1n 2.2u 0 1n
meas tran tclk when v(clkc)=0.6 rise=1
let decided = v(xdut.set) + v(xdut.rst)
meas tran vtrip find v(xdut.dn) when decided=0.6 rise=1
let level = 0.9 * vtrip
meas tran tend when v(xdut.dn)=$&level rise=1
let window = tend - tclk
let middle = vtrip / 2
set window = $&window
set middle = $&middle
set vtrip = $&vtrip
alter @vdp[dc] = $middle
alter @vdn[dc] = $middle
op
let ihalf = abs(i(vdp))
set ihalf = $&ihalf
ac lin 1 1k 1k
let gmid = abs(v(dout)) * 1e-6 / $ihalf
set gm_la_49mv = $&gmid
noise v(dout) vhip lin 4000 10k 200meg
setplot previous
let x = pi * frequency * $window
let weight = (sin(x) / x)^2
let sigma = 1e3 * sqrt(mean(inoise_spectrum^2 * weight) * (200e6 - 10e3))
let window_ns = $window * 1e9
let vtrip_mv = $vtrip * 1e3
set irn_la_49mv = $&sigma
echo "irn_mv_la_49mv = $&sigma"
echo "window_ns_la_49mv = $&window_ns"
echo "vtrip_mv_la_49mv = $&vtrip_mv"
echo "gm_id_la_49mv = $gm_la_49mv"

* LA at the first common mode
alter @vmd[dc] = 0
alter @vip[dc] = 0.5005
alter @vin[dc] = 0.4995
alter @vhip[dc] = 0.5
alter @vhin[dc] = 0.5
tran 1n 2.2u 0 1n
meas tran tclk when v(clkc)=0.6 rise=1
let decided = v(xdut.set) + v(xdut.rst)
meas tran vtrip find v(xdut.dn) when decided=0.6 rise=1
let level = 0.9 * vtrip
meas tran tend when v(xdut.dn)=$&level rise=1
let window = tend - tclk
let middle = vtrip / 2
set window = $&window
set middle = $&middle
set vtrip = $&vtrip
alter @vdp[dc] = $middle
alter @vdn[dc] = $middle
op
let ihalf = abs(i(vdp))
set ihalf = $&ihalf
ac lin 1 1k 1k
let gmid = abs(v(dout)) * 1e-6 / $ihalf
set gm_la_500mv = $&gmid
noise v(dout) vhip lin 4000 10k 200meg
setplot previous
let x = pi * frequency * $window
let weight = (sin(x) / x)^2
let sigma = 1e3 * sqrt(mean(inoise_spectrum^2 * weight) * (200e6 - 10e3))
let window_ns = $window * 1e9
let vtrip_mv = $vtrip * 1e3
set irn_la_500mv = $&sigma
echo "irn_mv_la_500mv = $&sigma"
echo "window_ns_la_500mv = $&window_ns"
echo "vtrip_mv_la_500mv = $&vtrip_mv"
echo "gm_id_la_500mv = $gm_la_500mv"

* worst of each mode
let ha = ($irn_ha_1mv + $irn_ha_29mv + abs($irn_ha_1mv - $irn_ha_29mv)) / 2
let la = ($irn_la_49mv + $irn_la_500mv + abs($irn_la_49mv - $irn_la_500mv)) / 2
echo "ha_irn_mv = $&ha"
echo "la_irn_mv = $&la"
echo "gm_id_1mv = $gm_ha_1mv"
echo "gm_id_500mv = $gm_la_500mv"
.endc

.end
