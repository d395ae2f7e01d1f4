# suiva-sar datasheet

suiva-sar is a 10-bit, 50 kS/s differential SAR ADC hard macro on IHP SG13G2 for the biopotential channel of
a wearable or implantable sensing chip. It draws under 1 µW from its analog and reference supplies at 1.2 V.
The input is sampled through bootstrapped switches onto the top plates of two 512-unit capacitor arrays, and
each conversion takes eleven comparator decisions with generalized non-binary weights, so the first six
decisions carry redundancy. The comparator makes the first five decisions in a low-energy mode (LA) and the
last six in a high-accuracy mode (HA), which switches a capacitor onto its integrating nodes and lowers its
noise. Its offset is trimmed in production through five static pins.

## Ports

| Port | Direction | Level | Function |
|---|---|---|---|
| VIP, VIN | input | 0 to 1.0 V | differential input, ±1.0 V full scale around 0.5 V, from a source of up to 10 kΩ a side |
| VREF | supply | 1.0 V | DAC reference, supplies the bottom-plate drivers only |
| VDDA | supply | 1.08 to 1.32 V | comparator and sampling switches |
| VDDD | supply | 1.08 to 1.32 V | logic and its buffers |
| VSS | ground | 0 V | common ground |
| CLK | input | 600 kHz | conversion clock, every register uses its rising edge |
| SAMPLE | input | one period in twelve | starts a conversion at the rising edge it straddles |
| RST_N | input | active low | asynchronous reset, every output is known while it is low |
| TRIM[4:0] | input | static | offset-trim code, offset-binary |
| D[9:0] | output | binary | result, held until the next result |
| DONE | output | one period | high for the period in which a new D is valid |
| CMP | output | | comparator decision, for the trim search |

The macro works from 1.08 to 1.32 V on VDDA and VDDD and from 0 to 70 °C.

## Timing

A conversion takes one frame of twelve CLK periods (1.667 µs each, rising edges r0 to r12). Raise SAMPLE for
one period so that it straddles the rising edge that starts the frame (r0). The switches track the input
from r0 to r1 and open at r1. Decision k is evaluated while CLK is low after r(k) and registered at r(k+1),
when capacitor k of the side that was higher is switched from VREF to VSS. The comparator changes to HA at
r6, while it is held in reset. D and DONE are updated at r12, which is r0 of the next frame, so a SAMPLE
pulse every twelve periods gives 50 kS/s. The code is the sum of the weights of the decisions that were 1.

| Decision k | 1 | 2 | 3 | 4 | 5 | 6 | 7 | 8 | 9 | 10 | 11 |
|---|---|---|---|---|---|---|---|---|---|---|---|
| Capacitor switched after k (Cu) | 218 | 134 | 72 | 38 | 20 | 14 | 8 | 4 | 2 | 1 | |
| Weight | 436 | 268 | 144 | 76 | 40 | 28 | 16 | 8 | 4 | 2 | 1 |
| Redundancy (LSB) | 76 | 26 | 16 | 12 | 10 | 2 | 0 | 0 | 0 | 0 | 0 |
| Mode | LA | LA | LA | LA | LA | HA | HA | HA | HA | HA | HA |

An ideal converter gives D = floor(Vid/LSB) + 512, clipped to 0 to 1023, with Vid = VIP − VIN and LSB =
1.953 mV. A SAMPLE pulse in mid frame aborts that frame and starts a new one. The comparator clock is the
inverted CLK gated by the conversion enable, so the comparator evaluates exactly eleven times a frame and is
held in reset between frames.

The logic was taken through the kit's stock OpenROAD flow at the slow (1.08 V, 125 °C) and fast (1.32 V,
−40 °C) Liberty corners with a 5% derate. The constraints in `flow/sar_logic.sdc` state what the macro
expects of its pins: SAMPLE may change up to the falling CLK edge after the edge it straddles, TRIM may change
only within 100 ns after a rising edge, D and DONE are valid half a period after the edge that updates them,
and CMP reaches its pin 100 ns before the rising edge that registers the decision. The comparator clock gate
is the kit's sg13g2_nor2b_1, and its enable is timed against CLK at its pins.

## Trimming the offset

Trim each part once, at 27 °C. Hold SAMPLE high for more than one period to enter the tester state. The
sampling switches then stay closed with every bottom plate at VREF, the comparator is in HA and evaluates once
in every period, and CMP gives its decision. Drive both inputs to 1 mV and binary-search TRIM in five steps,
from the majority of seven CMP decisions at each code: a majority of 1 means that the code is too low. Take
the lowest code whose majority is 0, and apply it to TRIM for normal conversions. A normal frame follows when
SAMPLE falls.

In the tester state the logic moves the trim word half a step toward the next higher code, so the search ends
on the code whose offset lies within half a step of zero. The trim covers ±28 mV of untrimmed offset at tt
and ±22 mV at ss_cold on the extracted core, short of the ±30 mV that the specification asks for
(`signoff/pending`, row `trim_reach`).

## Results

Every figure below comes from the run named beside it. Run CI 0000000 is `.ci/run` on a clean clone of that
commit: `signoff run signoff/suiva_sar.toml`. Worst is the value nearest its limit, or over it, over every
corner and mismatch sample that the row runs. The Netlist column says what was simulated: the comparator is
its drawn core, extracted with capacitance, in every bench that holds it, and the sampling switches, arrays
and drivers are SPICE netlists with estimated wire loads. Rows from the model take their parameters from
block runs of the same corner and sample. Rows missed are listed in `signoff/pending` with their reasons.

<!-- results table: written by tools/results_table.py -->
<!-- end of results table -->

## Power by supply

| Supply | Power at tt, 1.2 V, 27 °C, 50 kS/s | Run |
|---|---|---|
| VDDA | | |
| VREF | | |
| VDDA and VREF | | |
| VDDD (logic and its buffers, not counted in the 1 µW) | | |

## Trimmed offset over temperature

You trim each part once, at 27 °C, and the code then holds over the temperature range. Each of 20 mismatch
samples and the nominal circuit at tt and 1.2 V was trimmed at 27 °C by the tester's search on the extracted
core, and its offset was measured again at 0 °C and 70 °C with the code kept (run DRIFT_RUN, `make drift`).

| Temperature | Worst offset over the 21 runs | Nominal circuit |
|---|---|---|
| 0 °C | 0.94 mV | −0.03 mV |
| 27 °C (trimmed here) | 0.96 mV | 0.03 mV |
| 70 °C | 1.28 mV | −0.08 mV |

The worst offset stays under the 1.5 mV to which the trimmed offset is held at every corner.

## Linearity and spectrum

<!-- linearity table: written by tools/datasheet.py -->

Every figure in this table comes from the real-number model, run with the parameters that the model bench
measured on the blocks of the nominal circuit at each corner, so no mismatch draw is included. DNL and
end-point INL come from code density on a ramp from -1.02 V to +1.02 V in 16712 conversions (16 a code), so
they resolve 1/16 LSB. SNDR, ENOB and SFDR come from a coherent sine of 0.95 V (-0.45 dBFS) at 24847.4 Hz in
8192 conversions. The folders are those of the run that wrote the table. The plots below are drawn by
`tools/datasheet.py plots` from the model runs at tt.

| Corner | DNL (LSB) | INL (LSB) | Missing codes | SNDR (dB) | ENOB (bit) | SFDR (dBc) | Parameters | Model run |
|---|---|---|---|---|---|---|---|---|
| tt | -0.19 to +0.13 | -0.11 to +0.18 | none | 61.49 | 9.92 | 83.1 | `build/linearity/runs/spec/model/tt/model/model.params` | `build/linearity/model/tt` |
| ss_cold | -0.19 to +0.13 | -0.13 to +0.16 | none | 61.51 | 9.92 | 84.4 | `build/linearity/runs/spec/model/ss_cold/model/model.params` | `build/linearity/model/ss_cold` |
| ff_hot | -0.37 to +0.19 | -0.27 to +0.33 | none | 61.05 | 9.85 | 74.3 | `build/linearity/runs/spec/model/ff_hot/model/model.params` | `build/linearity/model/ff_hot` |

![Transfer curve, DNL and INL of the model at tt](transfer_dnl_inl.png)

![Output spectrum of the model at tt](spectrum.png)

<!-- end of linearity table -->

## Offset and noise over mismatch

`tools/datasheet.py` regenerates every plot from the runs that it names, and each plot names its run. The
comparator's offset over the mismatch samples, untrimmed and after the tester's search, and its noise
estimate in each mode, come from the sign-off run of the results table (`make mismatch-plot`).

![Comparator offset and noise over mismatch](mismatch.png)

## Layout of the comparator core

![Comparator core layout](comparator_layout.png)
