* sampling switch bench

* on-resistance sweep, switch alone
xron ina outa tron trn vdda 0 sample_switch
vtron tron 0 {vdd}
vtrn trn 0 0
vsupa vdda 0 {vdd}
vina ina 0 0.5
vdrop outa ina -1m

* hold droop: both sides tracked at +899.4 mV, then converted to code 972
xsp vip topp track trackn vddh 0 sample_switch
xsn vin topn track trackn vddh 0 sample_switch
xcp topp bp1 bp2 bp3 bp4 bp5 bp6 bp7 bp8 bp9 bp10 0 cdac
xcn topn bn1 bn2 bn3 bn4 bn5 bn6 bn7 bn8 bn9 bn10 0 cdac
vsuph vddh 0 {vdd}
vref vref 0 {vref}
rsrcp vipsrc vip 10k
rsrcn vinsrc vin 10k
vipsrc vipsrc 0 {0.5+0.4497}
vinsrc vinsrc 0 {0.5-0.4497}

* wire load on each top plate
cwp topp 0 3f
cwn topn 0 3f

* track until 2 us, then switch the caps of code 972 one per 1.667 us
vtrack track 0 pwl(0 {vdd} 2u {vdd} 2.01u 0)
vtrackn trackn 0 pwl(0 0 2u 0 2.01u {vdd})
.param tk=1.6667u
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
vgp1 gp1 0 pwl(0 0 {2u+1*tk} 0 {2u+1*tk+5n} {vdd})
vgp2 gp2 0 pwl(0 0 {2u+2*tk} 0 {2u+2*tk+5n} {vdd})
vgp3 gp3 0 pwl(0 0 {2u+3*tk} 0 {2u+3*tk+5n} {vdd})
vgp4 gp4 0 pwl(0 0 {2u+4*tk} 0 {2u+4*tk+5n} {vdd})
vgn5 gn5 0 pwl(0 0 {2u+5*tk} 0 {2u+5*tk+5n} {vdd})
vgp6 gp6 0 pwl(0 0 {2u+6*tk} 0 {2u+6*tk+5n} {vdd})
vgp7 gp7 0 pwl(0 0 {2u+7*tk} 0 {2u+7*tk+5n} {vdd})
vgn8 gn8 0 pwl(0 0 {2u+8*tk} 0 {2u+8*tk+5n} {vdd})
vgp9 gp9 0 pwl(0 0 {2u+9*tk} 0 {2u+9*tk+5n} {vdd})
vgn10 gn10 0 pwl(0 0 {2u+10*tk} 0 {2u+10*tk+5n} {vdd})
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
dc vina 0 1 0.02
let ron = abs(1m / i(vdrop))
meas dc ron_max max ron
meas dc ron_min min ron
let ron_var = ron_max - ron_min
print ron_var
tran 2n 39u
meas tran vp_start find v(topp) at=19u
meas tran vp_end find v(topp) at=37u
meas tran vn_start find v(topn) at=19u
meas tran vn_end find v(topn) at=37u
let droop_lsb = abs((vp_end - vn_end) - (vp_start - vn_start)) / 1.953m
print droop_lsb
.endc
