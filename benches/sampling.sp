* sampling switch bench

.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.param tk=1.6667u ton=3u toff={3u+tk} tramp=50n

* supplies ramped from an unpowered start
* The run starts with uic from every node at 0 V, because the boost and charger nodes hold only
* charge and have no DC solution. An operating point of the switch converges only by ngspice's
* transient fallback, which leaves those nodes at an arbitrary level.
vsupa vdda 0 pwl(0 0 {tramp} {vdd})
vsupd vddd 0 pwl(0 0 {tramp} {vdd})
vref vref 0 pwl(0 0 {tramp} {vref})

* track control through stdcell buffers: a first frame after power-up, then the measured one
vtr tr 0 pwl(0 0 0.1u 0 {0.1u+0.1n} {vdd} {0.1u+tk} {vdd} {0.1u+tk+0.1n} 0 {ton} 0 {ton+0.1n} {vdd}
+ {toff} {vdd} {toff+0.1n} 0)
vtrn trn 0 pwl(0 0 {tramp} {vdd} 0.1u {vdd} {0.1u+0.1n} 0 {0.1u+tk} 0 {0.1u+tk+0.1n} {vdd} {ton} {vdd} {ton+0.1n} 0
+ {toff} 0 {toff+0.1n} {vdd})
xbt track tr vddd 0 sg13g2_buf_2
xbtn trackn trn vddd 0 sg13g2_buf_2

* on-resistance, switch alone, input ramped 0 to 1 V while tracking
xron ina outa track trackn vdda 0 sample_switch
vina ina 0 pwl(0 0 {ton+0.15u} 0 {ton+1.45u} 1)
vdrop outa ina -1m

* top-plate parasitic, switch alone while holding, from 20 mV triangles at 0 V and 1 V
xpar inc outc 0 vddd vdda 0 sample_switch
vinc inc 0 pwl(0 0 {tramp} 0.5)
vpar outc 0 pwl(0 0 10u 0 10.02u 20m 10.04u 0 12u 0 12.1u 0.99 20u 0.99 20.02u 1.01 20.04u 0.99)

* hold droop: both sides tracked at +899.4 mV, then converted to code 972
xsp vip topp track trackn vdda 0 sample_switch
xsn vin topn track trackn vdda 0 sample_switch
xcp topp bp1 bp2 bp3 bp4 bp5 bp6 bp7 bp8 bp9 bp10 0 cdac
xcn topn bn1 bn2 bn3 bn4 bn5 bn6 bn7 bn8 bn9 bn10 0 cdac
rsrcp vipsrc vip 10k
rsrcn vinsrc vin 10k
vipsrc vipsrc 0 pwl(0 0 {tramp} {0.5+0.4497})
vinsrc vinsrc 0 pwl(0 0 {tramp} {0.5-0.4497})

* wire load on each top plate
cwp topp 0 3f
cwn topn 0 3f

* comparator input load, held in reset, LA, trim word of pin code 16
xcmp topp topn 0 0 0 0 0 0 0 0 0 0 vdda cmpp cmpn vdda vref 0 comparator

* bottom-plate drivers
xdp1 gp1 bp1 vref 0 bp_driver wn=1u wp=2u
xdp2 gp2 bp2 vref 0 bp_driver wn=1u wp=2u
xdp3 gp3 bp3 vref 0 bp_driver wn=0.5u wp=1u
xdp4 gp4 bp4 vref 0 bp_driver
xdp5 gp5 bp5 vref 0 bp_driver
xdp6 gp6 bp6 vref 0 bp_driver
xdp7 gp7 bp7 vref 0 bp_driver
xdp8 gp8 bp8 vref 0 bp_driver
xdp9 gp9 bp9 vref 0 bp_driver
xdp10 gp10 bp10 vref 0 bp_driver
xdn1 gn1 bn1 vref 0 bp_driver wn=1u wp=2u
xdn2 gn2 bn2 vref 0 bp_driver wn=1u wp=2u
xdn3 gn3 bn3 vref 0 bp_driver wn=0.5u wp=1u
xdn4 gn4 bn4 vref 0 bp_driver
xdn5 gn5 bn5 vref 0 bp_driver
xdn6 gn6 bn6 vref 0 bp_driver
xdn7 gn7 bn7 vref 0 bp_driver
xdn8 gn8 bn8 vref 0 bp_driver
xdn9 gn9 bn9 vref 0 bp_driver
xdn10 gn10 bn10 vref 0 bp_driver

* decisions of code 972: 1 1 1 1 0 1 1 0 1 0 0
vgp1 gp1 0 pwl(0 0 {toff+1*tk} 0 {toff+1*tk+5n} {vdd})
vgp2 gp2 0 pwl(0 0 {toff+2*tk} 0 {toff+2*tk+5n} {vdd})
vgp3 gp3 0 pwl(0 0 {toff+3*tk} 0 {toff+3*tk+5n} {vdd})
vgp4 gp4 0 pwl(0 0 {toff+4*tk} 0 {toff+4*tk+5n} {vdd})
vgn5 gn5 0 pwl(0 0 {toff+5*tk} 0 {toff+5*tk+5n} {vdd})
vgp6 gp6 0 pwl(0 0 {toff+6*tk} 0 {toff+6*tk+5n} {vdd})
vgp7 gp7 0 pwl(0 0 {toff+7*tk} 0 {toff+7*tk+5n} {vdd})
vgn8 gn8 0 pwl(0 0 {toff+8*tk} 0 {toff+8*tk+5n} {vdd})
vgp9 gp9 0 pwl(0 0 {toff+9*tk} 0 {toff+9*tk+5n} {vdd})
vgn10 gn10 0 pwl(0 0 {toff+10*tk} 0 {toff+10*tk+5n} {vdd})
vgn1 gn1 0 0
vgn2 gn2 0 0
vgn3 gn3 0 0
vgn4 gn4 0 0
vgp5 gp5 0 0
vgn6 gn6 0 0
vgn7 gn7 0 0
vgp8 gp8 0 0
vgn9 gn9 0 0
vgp10 gp10 0 0

.control
set num_threads=1
save i(vpar) v(vdda) v(track) v(trackn) v(vip) v(vin) v(vipsrc) v(vinsrc) v(topp) v(topn) v(ina) i(vdrop)
save v(xsp.g) v(xsp.ct) v(xsp.cb) v(xsp.pg) v(xsp.dh) v(xsp.dl) v(xsp.x) v(xsp.y) v(xsp.tb) v(xsp.td)
save v(xsp.xg) v(xsp.n1)
tran 2n 43u 0 5n uic

* on-resistance over the ramp
let ron = abs(1m / i(vdrop))
meas tran ron_max max ron from=3.2u to=4.4u
meas tran ron_min min ron from=3.2u to=4.4u
let ron_var = ron_max - ron_min
print ron_max ron_min ron_var

* boost capacitor at power-up, before the measured track and at the end of the long hold
let vboost = v(xsp.ct) - v(xsp.cb)
let vgs = v(xsp.g) - v(vip)
meas tran vboost_power find vboost at=0.09u
meas tran vboost_start find vboost at=2.99u
meas tran vboost_end find vboost at=42.9u
meas tran vgs_track find vgs at=4.6u
meas tran vg_hold find v(xsp.g) at=42.9u

* track settling at the end of the track period
let dtop = v(topp) - v(topn)
let dsrc = v(vipsrc) - v(vinsrc)
meas tran dtop_end find dtop at=4.662u
meas tran dsrc_end find dsrc at=4.662u
let settle_lsb = abs(dtop_end - dsrc_end) / 1.953m
print settle_lsb

* differential step of the switch opening
meas tran dtop_open find dtop at=4.69u
let open_lsb = (dtop_open - dtop_end) / 1.953m
print open_lsb

* differential leak over the first period of the hold, P plate still at the input
meas tran dtop_first find dtop at=6.3u
let first_lsb = (dtop_first - dtop_open) / 1.953m
print first_lsb

* hold droop over 18 us once the conversion has settled
meas tran vp_start find v(topp) at=22.5u
meas tran vp_end find v(topp) at=40.5u
meas tran vn_start find v(topn) at=22.5u
meas tran vn_end find v(topn) at=40.5u
let droop_lsb = abs((vp_end - vn_end) - (vp_start - vn_start)) / 1.953m
print droop_lsb vp_start vn_start

* gate oxide stress on every device of the P switch
let oxide_max = 0
set pairs = ( v(xsp.cb)-v(xsp.g) v(xsp.cb)-v(xsp.tb) v(xsp.cb)-v(track) v(xsp.ct)-v(xsp.dh) )
set pairs = ( $pairs v(xsp.ct)-v(xsp.pg) v(xsp.dh)-v(xsp.dl) v(xsp.dh)-v(vdda) v(xsp.dl)-v(vdda) v(xsp.g)-v(vip) )
set pairs = ( $pairs v(xsp.g)-v(topp) v(xsp.g)-v(xsp.pg) v(xsp.g)-v(vdda) v(xsp.g)-v(xsp.x) v(vip)-v(trackn) )
set pairs = ( $pairs v(xsp.n1)-v(xsp.td) v(xsp.n1)-v(track) v(topp)-v(trackn) v(xsp.pg)-v(track) v(xsp.tb)-v(xsp.td) )
set pairs = ( $pairs v(xsp.tb)-v(track) v(xsp.tb)-v(vdda) v(xsp.tb) v(xsp.td) v(xsp.td)-v(xsp.xg) v(track)-v(vdda) )
set pairs = ( $pairs v(track) v(track)-v(xsp.xg) v(trackn) v(trackn)-v(xsp.y) v(vdda)-v(xsp.y) v(xsp.xg) )
set pairs = ( $pairs v(xsp.x)-v(xsp.xg) )
foreach pair $pairs
  let stress = vecmax(abs($pair))
  if stress > oxide_max
    let oxide_max = stress
  end
end
print oxide_max

* switch capacitance on the top plate while holding, plate at 0 V and 1 V
* It is read from the transient, because an AC analysis needs the operating point that the switch
* does not have. The rising and falling ramps cross the same voltages, so the difference of their
* currents leaves out the leakage, which reaches about 2 nA at 1 V at ff_hot.
meas tran ipar0_up avg i(vpar) from=10.005u to=10.015u
meas tran ipar0_down avg i(vpar) from=10.025u to=10.035u
meas tran ipar1_up avg i(vpar) from=20.005u to=20.015u
meas tran ipar1_down avg i(vpar) from=20.025u to=20.035u
let cpar0_ff = abs(ipar0_up - ipar0_down) / 2 * 20n / 20m * 1e15
let cpar1_ff = abs(ipar1_up - ipar1_down) / 2 * 20n / 20m * 1e15
print cpar0_ff cpar1_ff
.endc
