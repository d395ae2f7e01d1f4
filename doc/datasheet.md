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
| VREF | supply | 1.0 V | DAC reference, supplies the bottom-plate drivers and the comparator's HA first stage |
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

The macro works from 1.08 to 1.32 V on VDDA and VDDD and from 0 to 70 °C. In each of the six HA decisions of a
conversion the comparator's first stage draws about 1.0 pC from VREF while CLK is low (1.3 µA on average at
tt, `energy` bench), so decouple VREF at the macro as you would for the reference of the arrays.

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

Trim each part once, at 27 °C and at the VDDA at which it will work, because the trim's weight moves with
VDDA. Hold SAMPLE high for more than one period to enter the tester state. The sampling switches then stay
closed with every bottom plate at VREF, the comparator is in HA and evaluates once in every period, and CMP
gives its decision. Drive both inputs to 1 mV and binary-search TRIM in five steps, from the majority of seven
CMP decisions at each code: a majority of 1 means that the code is too low. Take the lowest code whose
majority is 0, and apply it to TRIM for normal conversions. A normal frame follows when SAMPLE falls.

In the tester state the logic moves the trim word half a step toward the next higher code, so the search ends
on the code whose offset lies within half a step of zero. The offset steps between neighbouring codes are
about 2.0 mV at ss_cold, 2.4 mV at tt and 2.8 mV at ff_hot, because the trim acts through the input pair's
gm/I, which follows the absolute temperature. The trim covers ±30.2 mV of untrimmed offset at ss_cold on
the nominal circuit, ±35.4 mV at tt and ±40.8 mV at ff_hot, but only ±29.8 mV on the worst of the 20 mismatch
samples at ss_cold, just short of the ±30 mV that the specification asks for (`signoff/pending`, row
`trim_reach`). With +30 mV or −30 mV forced onto the input, the search leaves at most 0.97 mV (CI 4063995).
Row `offset_trimmed` runs the search anew at each corner and mismatch sample.

## Trim over temperature at the ends of the range

The offset that a trim cancels scales with the absolute temperature, so a part trimmed at 27 °C near an end of
the range drifts by about a tenth of its untrimmed offset over the range. A nominal part with −30 mV or +30 mV
forced onto its input was trimmed at tt, 1.2 V and 27 °C by the tester's search, and its offset was measured
again at 0 °C and 70 °C with the code kept (`make drift-ends` on the tree of d76aadc).

| Forced offset | Code found at 27 °C | Offset left at 27 °C | At 0 °C | At 70 °C |
|---|---|---|---|---|
| −30 mV | 3 | +0.97 mV | −1.03 mV | +4.29 mV |
| +30 mV | 29 | −0.43 mV | +1.48 mV | −3.71 mV |

## Results

Every figure below comes from the run named beside it. Run CI 4063995 is `.ci/run` on a clean clone of commit
4063995: `signoff run signoff/suiva_sar.toml`, whose verdict was SIGNOFF OPEN with only the rows of
`signoff/pending` open. Worst is the value nearest its limit, or over it, over every
corner and mismatch sample that the row runs. The Netlist column says what was simulated: the comparator is
its drawn core, extracted with capacitance, in every bench that holds it, and the sampling switches, arrays
and drivers are SPICE netlists with estimated wire loads. Rows from the model take their parameters from
block runs of the same corner and sample. Rows missed are listed in `signoff/pending` with their reasons.

<!-- results table: written by tools/results_table.py -->
| Row | What | Limit | Worst | Unit | Where | Status | Netlist | Run |
|---|---|---|---|---|---|---|---|---|
| `dc_codes_typ` | eight DC inputs after trim, two on redundancy boundaries; whole converter as transistors | at most 1 | 0 | LSB | tt | met | converter, comparator extracted | CI 4063995 |
| `dc_codes_corners` | eight DC inputs after trim at every corner; whole converter as transistors | at most 2 | 0 | LSB | tt | met | converter, comparator extracted | CI 4063995 |
| `power` | VDDA plus VREF power at 50 kS/s; whole converter as transistors | at most 1 | 0.85883 | uW | tt | met | converter, comparator extracted | CI 4063995 |
| `offset_trimmed` | comparator offset after the tester's trim search; extracted layout | at most 1.5 | 1.2174 | mV | ff_hot sample 6 | met | comparator extracted | CI 4063995 |
| `trim_reach` | untrimmed offset that the trim can cancel, either sign; extracted layout | at least 30 | 29.797 | mV | ss_cold sample 17 | missed | comparator extracted | CI 4063995 |
| `noise_ha` | high-accuracy mode input-referred noise, estimated from .noise; extracted layout | at most 0.5 | 0.085722 | mV rms | ff_hot | met | comparator extracted | CI 4063995 |
| `energy_ratio` | low-accuracy over high-accuracy energy per decision; extracted layout | at most 0.6 | 0.43401 |  | tt | met | comparator extracted | CI 4063995 |
| `sndr` | SNDR near Nyquist with capacitor mismatch and the offset shift between modes; model | at least 56 | 60.46 | dB | ff_hot sample 11 | met | model, from runs of the extracted comparator and the schematic switches and arrays | CI 4063995 |
| `sndr_stretch` | stretch goal; model | at least 59 | 60.46 | dB | ff_hot sample 11 | met (stretch) | model, from runs of the extracted comparator and the schematic switches and arrays | CI 4063995 |
| `model_agrees` | model codes against transistor codes on the eight DC inputs | at most 1 | 0 | LSB | tt | met | converter, comparator extracted, against the model | CI 4063995 |
| `logic_bench` | self-checking logic bench around the model, Icarus | at most 0 | 0 |  | tt | met | Icarus | CI 4063995 |
| `logic_reset` | outputs still unknown after reset, Icarus | at most 0 | 0 |  | tt | met | Icarus | CI 4063995 |
| `flow_violations` | routing violations after the stock OpenROAD flow | at most 0 | 0 |  | tt | met | OpenROAD | CI 4063995 |
| `flow_setup` | worst setup slack at the slow and fast corners with a 5% derate | at least 0 | 8.665 | ns | tt | met | OpenROAD | CI 4063995 |
| `flow_hold` | worst hold slack at the slow and fast corners with a 5% derate | at least 0 | 0.1393 | ns | tt | met | OpenROAD | CI 4063995 |
| `flow_derate` | on-chip variation derate applied by the flow script, early and late | at least 5 | 5 | % | tt | met | OpenROAD | CI 4063995 |
| `sampling_ron` | on-resistance variation over 0 to 1 V; switch alone | at most 600 | 182.11 | ohm | ss_cold | met | schematic | CI 4063995 |
| `sampling_droop` | differential hold droop over 18 us at +899.4 mV; switch with its arrays | at most 0.5 | 0.018416 | LSB | ff_hot | met | schematic | CI 4063995 |
| `noise_la` | low-energy mode input-referred noise, estimated from .noise | at most 0.6 | 0.16695 | mV rms | ff_hot | met | comparator extracted | CI 4063995 |
| `pair_gm_id_1mv` | gm/I of the input pair at 1 mV common mode, weak inversion | at least 15 | 23.57 | 1/V | ff_hot | met | comparator extracted | CI 4063995 |
| `pair_gm_id_500mv` | gm/I of the input pair at 0.5 V common mode, weak inversion | at least 15 | 26.284 | 1/V | ff_hot | met | comparator extracted | CI 4063995 |
| `tail_low` | lowest first-stage tail level over an evaluation and its edges, both modes | at least -50 | 26.323 | mV | ss_cold | met | comparator extracted | CI 4063995 |
| `tail_high` | margin of the highest first-stage tail level below VDDA, both modes | at least -50 | 33.836 | mV | tt | met | comparator extracted | CI 4063995 |
| `stage1_gain` | first-stage gain (gm/I) x V_Di with Di at the trip level, worst of both modes and every common mode | at least 6 | 7.5437 |  | ff_hot | met | comparator extracted | CI 4063995 |
| `noise_mode_ratio` | HA over LA noise estimate at 29 mV common mode, latch noise included | at most 0.55 | 0.57876 |  | ss_cold | missed | comparator extracted | CI 4063995 |
| `decision_time_ha` | HA decision at 0.49 mV and 1 mV common mode | at most 600 | 505.5 | ns | ss_cold | met | comparator extracted | CI 4063995 |
| `offset_sigma` | sigma of the untrimmed HA offset at 1 mV common mode, pin code 16 | at most 3 | 2.0573 | mV | ff_hot, sigma of 20 samples | met | comparator extracted | CI 4063995 |
| `trim_unit_flat` | trim cell's switched capacitance change from Di = 0 to the HA trip level | at most 2 | 15.177 | % | ss_cold | missed | one trim cell, at the trip level of the extracted comparator | CI 4063995 |
| `trim_step_max` | largest offset step between neighbouring pin codes, at both ends of the table and across the array's largest carry | at most 2.8 | 2.7691 | mV | ff_hot | met | comparator extracted | CI 4063995 |
| `trim_forced_residual` | offset left by the tester's search with +30 and -30 mV forced onto the input, worse sign | at most 1.5 | 0.96922 | mV | tt | met | comparator extracted | CI 4063995 |
| `trim_bit_weights` | largest miss of a trim bit's weight against its nominal one, from words that set and clear each bit | at most 0.125 | 0.060582 | units | ff_hot | met | comparator extracted | CI 4063995 |
| `pin_offset_trimmed` | offset after the tester's search through the pins, read from CMP; whole converter in the tester state | at most 1.5 | 0.32514 | mV | tt | met | converter, comparator extracted | CI 4063995 |
| `ha_offset_shift` | HA offset at 29 mV common mode against 1 mV, trimmed | at least -2, at most 2 | 0.8 | mV | ss_cold sample 1 | met | comparator extracted | CI 4063995 |
| `la_ha_offset` | LA offset minus HA offset after trim | at least -8, at most 8 | 1.9 | mV | ss_cold sample 20 | met | comparator extracted | CI 4063995 |
| `energy_ratio_budget` | LA over HA energy per decision, the project's own budget | at most 0.45 | 0.43401 |  | tt | met | comparator extracted | CI 4063995 |
| `latch_energy` | latch, SR latch and clock energy over the LA first-stage energy | at most 1.2 | 1.1192 |  | tt | met | comparator extracted | CI 4063995 |
| `comparator_power` | comparator power at 50 kS/s, five LA and six HA decisions | at most 250 | 682.25 | nW | tt | missed | comparator extracted | CI 4063995 |
| `decision_time` | decision at 0.49 mV and 0.5 V common mode | at most 600 | 439.79 | ns | ss_cold | met | comparator extracted | CI 4063995 |
| `sndr_nominal` | SNDR near Nyquist on the model of the nominal circuit at each corner | at least 56 | 60.99 | dB | ff_hot | met | model, from runs of the extracted comparator and the schematic switches and arrays | CI 4063995 |
<!-- end of results table -->

## Power by supply

The whole converter was simulated as transistors, with the comparator as its extracted core, converting a
+0.5 mV input at 50 kS/s. The power is averaged over the second frame (`power` bench). `make power-scan`
repeats it over the input range.

| Supply | Power at tt, 1.2 V, 27 °C | Run |
|---|---|---|
| VDDA (comparator's LA stage, latch and clock, sampling switches) | 0.327 µW | CI 4063995 |
| VREF (bottom-plate drivers, comparator's HA stage) | 0.532 µW | CI 4063995 |
| VDDA and VREF, against 1 µW | 0.859 µW | CI 4063995 |
| VDDD (logic and its buffers, not counted in the 1 µW) | 0.083 µW | CI 4063995 |

The comparator's energy per decision at tt is 725 fJ in LA and 1670 fJ in HA, of which 342 fJ and 1044 fJ are
its first stage (`energy` bench, CI 4063995), so it draws 682 nW at 50 kS/s.

## Trimmed offset over temperature

The table holds at 1.2 V only. Each of 20 mismatch samples and the nominal circuit at tt and 1.2 V was trimmed
at 27 °C by the tester's search on the extracted core, and its offset was measured again at 0 °C and 70 °C
with the code kept (`make drift` on the tree of commit 4063995).

| Temperature | Worst offset over the 21 runs | Nominal circuit |
|---|---|---|
| 0 °C | 1.23 mV | +0.28 mV |
| 27 °C (trimmed here) | 1.11 mV | +0.32 mV |
| 70 °C | 1.53 mV | +0.33 mV |

At 70 °C one sample keeps 1.53 mV, just over the 1.5 mV to which the trimmed offset is held at each corner.
If that matters in your system, trim at the temperature of use.

A part trimmed at 1.2 V and 27 °C can exceed 1.5 mV at 1.08 V and 0 °C: that case fails.

## Linearity and spectrum

The table below was written by `make linearity` on the tree of commit 3de2b06.

<!-- linearity table: written by tools/datasheet.py -->

Every figure in this table comes from the real-number model, run with the parameters that the model bench
measured on the blocks of the nominal circuit at each corner, so no mismatch draw is included. DNL and
end-point INL come from code density on a ramp from -1.02 V to +1.02 V in 16712 conversions (16 a code), so
they resolve 1/16 LSB. SNDR, ENOB and SFDR come from a coherent sine of 0.95 V (-0.45 dBFS) at 24847.4 Hz in
8192 conversions. The folders are those of the run that wrote the table. The plots below are drawn by
`tools/datasheet.py plots` from the model runs at tt.

| Corner | DNL (LSB) | INL (LSB) | Missing codes | SNDR (dB) | ENOB (bit) | SFDR (dBc) | Parameters | Model run |
|---|---|---|---|---|---|---|---|---|
| tt | -0.19 to +0.19 | -0.11 to +0.17 | none | 61.48 | 9.92 | 85.3 | `build/linearity/runs/spec/model/tt/model/model.params` | `build/linearity/model/tt` |
| ss_cold | -0.12 to +0.13 | -0.11 to +0.12 | none | 61.49 | 9.92 | 84.7 | `build/linearity/runs/spec/model/ss_cold/model/model.params` | `build/linearity/model/ss_cold` |
| ff_hot | -0.31 to +0.19 | -0.24 to +0.36 | none | 60.99 | 9.84 | 73.9 | `build/linearity/runs/spec/model/ff_hot/model/model.params` | `build/linearity/model/ff_hot` |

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
