* converter supply power

* Two frames with the trim at its middle code; the second frame (r0 at 22.5 us)
* is averaged, so start-up charge is left out.
.param t0=0 t1=0 t2=0 t3=0 t4=1

* Mid-scale draws the most power, because the decisions then switch the two arrays in
* turn and each step finds more capacitance still on VREF. `make power-scan` repeats the scan
* over the input range.
.param vid=0.0005
.include ../spice/sar_logic_io.sp
.include ../spice/suiva_sar.sp
.include converter_frame.inc

* input at 0.5 V common mode, a frame every twelve periods
vsrcp srcp 0 {0.5+vid/2}
vsrcn srcn 0 {0.5-vid/2}
vsample samplesrc 0 pulse(0 {vdd} {tclk} {tedge} {tedge} {tclk-tedge} {12*tclk})

.save i(vvdda) i(vvref) i(vvddd)
.tran 5n 42.6u uic
.meas tran i_vdda avg i(vvdda) from=22.5u to=42.5u
.meas tran i_vref avg i(vvref) from=22.5u to=42.5u
.meas tran i_vddd avg i(vvddd) from=22.5u to=42.5u
.meas tran analog_uw param='-(i_vdda*vdd + i_vref*vref)*1e6'
.meas tran vdda_uw param='-i_vdda*vdd*1e6'
.meas tran vref_uw param='-i_vref*vref*1e6'
.meas tran digital_uw param='-i_vddd*vdd*1e6'

.control
set num_threads=1
.endc
