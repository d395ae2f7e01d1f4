* Comparator noise estimate per mode

.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
* KLU gives wrong .noise results, so the sparse solver is used here.
.options sparse
.param vdd=1.2

* supplies
VDDA vdda 0 {vdd}
VREF vref 0 {vref}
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
XBT6 tw6 0 vddd 0 sg13g2_buf_1
XBT7 tw7 0 vddd 0 sg13g2_buf_1
XBT8 tw8 vddd vddd 0 sg13g2_buf_1

* clocked copy that sets the integration window
VCK ck 0 pulse(0 {vdd} 1.2u 1n 1n 832n 1667n)
XBC clkc ck vddd 0 sg13g2_buf_1
VIP sp 0 0.5
VIN sn 0 0.5
RSP sp inp 10k
RSN sn inn 10k
CAP inp 0 7.7p
CAN inn 0 7.7p
XDUT inp inn clkc mode tw0 tw1 tw2 tw3 tw4 tw5 tw6 tw7 tw8 outp outn vdda vref 0 comparator
XLOAD load outp vddd 0 sg13g2_inv_1

* copy held in evaluation with Di at mid-window and the latch undecided
XBH clkh vddd vddd 0 sg13g2_buf_1
VHIP hsp 0 0.5 ac 1
VHIN hsn 0 0.5
RHP hsp hinp 10
RHN hsn hinn 10
CHP hinp 0 7.7p
CHN hinn 0 7.7p
XHOLD hinp hinn clkh mode tw0 tw1 tw2 tw3 tw4 tw5 tw6 tw7 tw8 houtp houtn vdda vref 0 comparator
XHLOAD hload houtp vddd 0 sg13g2_inv_1
VDP xhold.dp 0 0.1
VDN xhold.dn 0 0.1
VLP xhold.lp 0 {vdd}
VLN xhold.ln 0 {vdd}

* differential Di current as a voltage, 1 V per uA
HDP dout dx VDP 1e6
HDN dx 0 VDN -1e6

* copy with Di held at the trip level and the latch nodes where they leave VDDA
VLAIP lsp 0 0.5
RLAP lsp linp 10
RLAN lsp linn 10
CLAP linp 0 7.7p
CLAN linn 0 7.7p
XLATCH linp linn clkh mode tw0 tw1 tw2 tw3 tw4 tw5 tw6 tw7 tw8 loutp loutn vdda vref 0 comparator
XLLOAD lload loutp vddd 0 sg13g2_inv_1
VLDP xlatch.dp 0 0.3 ac 1
VLDN xlatch.dn 0 0.3
VLLP xlatch.lp 0 {vdd-0.02}
VLLN xlatch.ln 0 {vdd-0.02}

* differential latch current as a voltage, 1 V per uA
HLP lout lx VLLP 1e6
HLN lx 0 VLLN -1e6

.control
set num_threads=1

* The 1 Tohm shunt on every node keeps the floating mode and trim nodes from stalling the step.
option rshunt=1e12

* cases: HA at the last-step and the first HA common mode, LA at the first HA, the last LA and the
* first common mode. The last-step case takes 0.49 mV for the HA decision time.
let modes = vector(5)
let modes[0] = 1
let modes[1] = 1
let modes[2] = 0
let modes[3] = 0
let modes[4] = 0
let commons = vector(5)
let commons[0] = 0.001
let commons[1] = 0.029
let commons[2] = 0.029
let commons[3] = 0.049
let commons[4] = 0.5
let inputs = vector(5)
let inputs[0] = 0.00049
let inputs[1] = 0.001
let inputs[2] = 0.001
let inputs[3] = 0.001
let inputs[4] = 0.001
let index = 0

* supply level for the mode input
op
let supply = v(vdda)
set supply = $&supply

* Each case finds the window on the clocked copy, holds the second copy at mid-window, and weights
* the input noise by the boxcar of the window, sigma^2 = integral of S_vin sinc^2(pi f T). The
* window ends when Di reach 90% of their level at the decision. The third copy gives the latch's
* own noise with Di at the trip level and the latch nodes held where they leave VDDA. It is
* weighted by the time from the latch nodes leaving VDDA to the decision and divided by the
* first-stage gain (gm/I) x V_Di at the decision. A step limit of 1 ns is needed, because longer
* steps let gear damp the latch regeneration.


foreach case ha_1mv ha_29mv la_29mv la_49mv la_500mv
  * take the case's settings from the constants plot, since every analysis makes a new one
  setplot const
  let level = modes[index] * $supply
  let plus = commons[index] + inputs[index] / 2
  let minus = commons[index] - inputs[index] / 2
  let common = commons[index]
  set level = $&level
  set plus = $&plus
  set minus = $&minus
  set common = $&common
  let index = index + 1

  * window and trip level on the clocked copy
  alter @vmd[dc] = $level
  alter @vip[dc] = $plus
  alter @vin[dc] = $minus
  alter @vhip[dc] = $common
  alter @vhin[dc] = $common
  alter @vlaip[dc] = $common
  tran 1n 2.2u 0 1n
  meas tran tclk when v(clkc)=0.6 rise=1
  let decided = v(xdut.set) + v(xdut.rst)
  meas tran tdecided when decided=0.6 rise=1
  meas tran vtrip find v(xdut.dn) when decided=0.6 rise=1
  let latchmean = v(xdut.lp) + v(xdut.ln)
  let leaving = 2 * ($supply - 0.02)
  meas tran tleave when latchmean=$&leaving fall=1 from=1.22u
  let level90 = 0.9 * vtrip
  meas tran tend when v(xdut.dn)=$&level90 rise=1
  let window = tend - tclk
  let latchwindow = tdecided - tleave
  let decision = (tdecided - tclk) * 1e9
  let middle = vtrip / 2
  set window = $&window
  set latchwindow = $&latchwindow
  set decision = $&decision
  set middle = $&middle
  set vtrip = $&vtrip

  * first-stage noise, input pair at mid-window
  alter @vdp[dc] = $middle
  alter @vdn[dc] = $middle
  op
  let ihalf = abs(i(vdp))
  set ihalf = $&ihalf
  ac lin 1 1k 1k
  let gmid = abs(v(dout)) * 1e-6 / $ihalf
  set gmid = $&gmid
  noise v(dout) vhip lin 4000 10k 200meg
  setplot previous
  let x = pi * frequency * $window
  let weight = (sin(x) / x)^2
  let first = 1e3 * sqrt(mean(inoise_spectrum^2 * weight) * (200e6 - 10e3))
  set first = $&first

  * first-stage gain with Di at the trip level
  alter @vdp[dc] = $vtrip
  alter @vdn[dc] = $vtrip
  op
  let ihalf = abs(i(vdp))
  set ihalf = $&ihalf
  ac lin 1 1k 1k
  let gain = abs(v(dout)) * 1e-6 / $ihalf * $vtrip
  set gain = $&gain

  * latch noise at the trip level, referred to Di and then to the input
  alter @vldp[dc] = $vtrip
  alter @vldn[dc] = $vtrip
  noise v(lout) vldp lin 4000 10k 200meg
  setplot previous
  let x = pi * frequency * $latchwindow
  let weight = (sin(x) / x)^2
  let latch = 1e3 * sqrt(mean(inoise_spectrum^2 * weight) * (200e6 - 10e3)) / $gain
  set latch = $&latch

  * case figures
  let total = sqrt($first^2 + $latch^2)
  let share = $latch^2 / total^2
  let window_ns = $window * 1e9
  let vtrip_mv = $vtrip * 1e3
  set irn_$case = $&total
  set gain_$case = $gain
  echo "irn_mv_$case = $&total"
  echo "latch_share_$case = $&share"
  echo "window_ns_$case = $&window_ns"
  echo "vtrip_mv_$case = $&vtrip_mv"
  echo "gm_id_$case = $gmid"
  echo "stage1_gain_$case = $gain"
  echo "decision_ns_$case = $decision"
  set decision_$case = $decision
end

* worst of each mode, and HA over LA at the same common mode
let ha = ($irn_ha_1mv + $irn_ha_29mv + abs($irn_ha_1mv - $irn_ha_29mv)) / 2
let la_low = ($irn_la_29mv + $irn_la_49mv + abs($irn_la_29mv - $irn_la_49mv)) / 2
let la = (la_low + $irn_la_500mv + abs(la_low - $irn_la_500mv)) / 2
let ratio = $irn_ha_29mv / $irn_la_29mv
echo "ha_irn_mv = $&ha"
echo "la_irn_mv = $&la"
let gain_ha = ($gain_ha_1mv + $gain_ha_29mv - abs($gain_ha_1mv - $gain_ha_29mv)) / 2
let gain_la = ($gain_la_29mv + $gain_la_49mv - abs($gain_la_29mv - $gain_la_49mv)) / 2
let gain_la = (gain_la + $gain_la_500mv - abs(gain_la - $gain_la_500mv)) / 2
let gain = (gain_ha + gain_la - abs(gain_ha - gain_la)) / 2
echo "noise_mode_ratio = $&ratio"
echo "stage1_gain = $&gain"
echo "decision_ha_ns = $decision_ha_1mv"
.endc

.end
