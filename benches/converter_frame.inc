* converter frame stimulus

* The including deck sets t0..t4 (TRIM bits), includes the blocks and drives the
* input sources vsrcp and vsrcn (nodes srcp, srcn) and the SAMPLE source (node
* samplesrc). CLK rises at 0.833 us + n x 1.667 us; SAMPLE first rises at 1.667 us,
* so r0 of the first frame is at 2.5 us and its result is valid from r12 = 22.5 us.
* Decks start with uic from all nodes at 0 V, under reset, because the operating
* point of the whole converter with the logic's undefined outputs does not converge.
.param tclk=1.66667u tedge=5n

* supplies
vvdda vdda 0 {vdd}
vvddd vddd 0 {vdd}
vvref vref 0 {vref}

* differential input through the 10 kohm source of each side
rsrcp srcp vip 10k
rsrcn srcn vin 10k

* clock, sample and reset with real edges
vclk clksrc 0 pulse(0 {vdd} {tclk/2} {tedge} {tedge} {tclk/2-tedge} {tclk})
vrst rstsrc 0 pwl(0 0 1.2u 0 {1.2u+tedge} {vdd})
rclk clksrc clk 100
rsample samplesrc sample 100
rrst rstsrc rst_n 100

* static trim pins
vtrim0 trim0 0 {t0*vdd}
vtrim1 trim1 0 {t1*vdd}
vtrim2 trim2 0 {t2*vdd}
vtrim3 trim3 0 {t3*vdd}
vtrim4 trim4 0 {t4*vdd}

xadc vip vin vref vdda vddd 0 clk sample rst_n trim0 trim1 trim2 trim3 trim4
+ d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 done cmp suiva_sar
