* suiva-sar top level

.subckt suiva_sar VIP VIN VREF VDDA VDDD VSS CLK SAMPLE RST_N TRIM0 TRIM1 TRIM2 TRIM3 TRIM4
+ D0 D1 D2 D3 D4 D5 D6 D7 D8 D9 DONE CMP

* sampling switches
xsp VIP TOPP TRACK TRACKN VDDA VSS sample_switch
xsn VIN TOPN TRACK TRACKN VDDA VSS sample_switch

* capacitor arrays
xcp TOPP BP1 BP2 BP3 BP4 BP5 BP6 BP7 BP8 BP9 BP10 VSS cdac
xcn TOPN BN1 BN2 BN3 BN4 BN5 BN6 BN7 BN8 BN9 BN10 VSS cdac

* bottom-plate drivers
* The three largest arrays get wider drivers to settle 3 pF well inside the 833 ns high phase.
xdp1 SWP1 BP1 VREF VSS bp_driver wn=1u wp=2u
xdp2 SWP2 BP2 VREF VSS bp_driver wn=1u wp=2u
xdp3 SWP3 BP3 VREF VSS bp_driver wn=0.5u wp=1u
xdp4 SWP4 BP4 VREF VSS bp_driver
xdp5 SWP5 BP5 VREF VSS bp_driver
xdp6 SWP6 BP6 VREF VSS bp_driver
xdp7 SWP7 BP7 VREF VSS bp_driver
xdp8 SWP8 BP8 VREF VSS bp_driver
xdp9 SWP9 BP9 VREF VSS bp_driver
xdp10 SWP10 BP10 VREF VSS bp_driver
xdn1 SWN1 BN1 VREF VSS bp_driver wn=1u wp=2u
xdn2 SWN2 BN2 VREF VSS bp_driver wn=1u wp=2u
xdn3 SWN3 BN3 VREF VSS bp_driver wn=0.5u wp=1u
xdn4 SWN4 BN4 VREF VSS bp_driver
xdn5 SWN5 BN5 VREF VSS bp_driver
xdn6 SWN6 BN6 VREF VSS bp_driver
xdn7 SWN7 BN7 VREF VSS bp_driver
xdn8 SWN8 BN8 VREF VSS bp_driver
xdn9 SWN9 BN9 VREF VSS bp_driver
xdn10 SWN10 BN10 VREF VSS bp_driver

* comparator
xcmp TOPP TOPN CLKC MODE TW0 TW1 TW2 TW3 TW4 TW5 TW6 TW7 TW8 Q QB VDDA VREF VSS comparator

* logic and its output buffers
xlogic CLK SAMPLE RST_N TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 Q D0 D1 D2 D3 D4 D5 D6 D7 D8 D9 DONE CMP
+ TRACK TRACKN SWP1 SWP2 SWP3 SWP4 SWP5 SWP6 SWP7 SWP8 SWP9 SWP10
+ SWN1 SWN2 SWN3 SWN4 SWN5 SWN6 SWN7 SWN8 SWN9 SWN10 CLKC MODE TW0 TW1 TW2 TW3 TW4 TW5 TW6 TW7 TW8 VDDD VSS
+ sar_logic_io

* estimated wire loads
* Top plates run about 60 um from the arrays to the comparator; other nets are short.
cwtopp TOPP VSS 3f
cwtopn TOPN VSS 3f
cwclkc CLKC VSS 2f
cwq Q VSS 1f
.ends suiva_sar
