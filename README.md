# suiva-sar

suiva-sar is a 10-bit, 50 kS/s differential SAR ADC hard macro on IHP SG13G2 for the biopotential channel of
a wearable or implantable sensing chip. It samples a ±1.0 V differential input around 0.5 V onto two
512-unit capacitor arrays and converts it in eleven comparator decisions with generalized non-binary weights,
so the first six decisions carry redundancy. The comparator is a PMOS-input double-tail design that decides
the first five steps in a low-energy mode (LA) and switches about six times the capacitance onto its
integrating nodes for the last six (HA), which lowers its input-referred noise. Its HA tail runs from VREF, so
the input pair's current, and with it the trim slope, changes little between the slow cold and the fast hot
corner. Its latch fires at a level set by two released keepers, so its own mismatch is divided by a
first-stage gain of at least 6 at every corner. Its offset is trimmed in production through five static pins,
which a table maps onto a 9-bit capacitive array of one replicated gate-capacitor cell in equal offset steps.

```
 VIP --[bootstrapped switch]--+-- top plate P --+------------------+
                              | cdac P, 11 caps |  comparator      |-- Q --+--> CMP
                 bp_driver x10 on VREF          |  LA/HA, 9-bit    |       |
 VIN --[bootstrapped switch]--+-- top plate N --+  trim array      |       v
                              | cdac N, 11 caps        ^  ^  ^             sar_logic (SystemVerilog)
                 bp_driver x10 on VREF               clock mode trim        |  D[9:0], DONE
                       ^ switch words, track          |  |  |              |
                       +--------------------------------+--+--+--------------+
 CLK, SAMPLE, RST_N, TRIM[4:0] ------------------------------------------> sar_logic
```

Every analog block is a hand-written SPICE subcircuit in `spice/` on sg13_lv MOS and cap_cmim. The comparator
core is drawn by `layout/comparator.py` from the kit's PCells, and every bench that holds the comparator
simulates its extraction (capacitance only, with the parallel fingers merged). The logic in `rtl/` runs inside
the transistor decks through ngspice's d_cosim (Icarus), and crosses into the analog blocks through
sg13g2_stdcell cells simulated as transistors. It goes through the kit's stock OpenROAD flow (`flow/`) at the
slow and fast Liberty corners. A real-number SystemVerilog model of the converter (`model/`) takes its array
steps, sampling figures, comparator offsets and noise from block runs at each corner and mismatch sample, and
gives the SNDR near Nyquist and the linearity that the transistor runs are too long for.

How to use the macro, its timing, the trim procedure and its measured figures are in the datasheet,
`doc/datasheet.md`.

## Results

Each figure comes from the run named beside it. Run CI 4063995 is `.ci/run` on a clean clone of commit 4063995
on 2026-12-25: `signoff run signoff/suiva_sar.toml`, whose verdict was SIGNOFF OPEN with only the items of
`signoff/pending` open and all four planted faults caught, and `signoff run signoff/comparator.toml`, SIGNOFF
PASS (drc with zero errors, lvs matched, the drawn core's decision time at every corner). It took 26.2 minutes
and 185.7 CPU-minutes on 8 cores. The table is written by `tools/results_table.py` from the run's
`build/signoff/suiva_sar/spec/table.md`. Worst is the value nearest its limit, or over it, over every
corner and mismatch sample that the row runs. `offset_trimmed` runs the tester's search anew at each corner and
sample.

The Netlist column says what was simulated. The comparator is its drawn core, extracted with capacitance and
its fingers merged, in every bench that holds it, the converter benches included. The sampling switches, the
arrays and the drivers are SPICE netlists with junction areas and estimated wire loads, and the stdcell buffers
are the kit's SPICE netlists, so signoff reports those benches as "on the schematic". The model's rows take
their parameters from runs of those same netlists. Rows missed are listed in `signoff/pending` with their
reasons.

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

## Building and testing

The project needs the `signoff` command, ngspice 45 with the IHP SG13G2 models under `$PDK_ROOT`, and Icarus
Verilog. `signoff` is the project's sign-off; its last line is the verdict, and only SIGNOFF PASS is signed
off. SIGNOFF OPEN means that every failing item is listed in `signoff/pending` with its reason.

Run the transistor converter at the typical corner on the eight DC inputs. It runs the tester's trim search
on the comparator, then converts each input and prints the input, the ideal code, the code and the error:

```
tools/setup.sh && make convert
```

Run the unit tests and the whole sign-off, as CI does:

```
tools/setup.sh && make check
```

Other targets are `make rtl` (the logic image for d_cosim), `make logic-tb` (the Icarus testbenches), `make
cdac` (regenerates `spice/cdac.sp`), `make trim-table` (regenerates `rtl/trim_table.svh` from
`suiva_sar/trim.py`), `make layout` (the comparator core's GDS in `build/gds`), `make extracted` (its
extraction with merged fingers, whose wiring per net `python3 layout/wiring.py
build/extracted/comparator_merged.spice` prints), `make layout-rules` (the project's own LU.b and wide-metal
checks), `make layout-png` (the layout picture), `make flow` (the logic through the stock OpenROAD flow, in
`build/flow`), and, outside CI, `make crossings` (each block's bench at the crossings of the supply,
temperature and passive ranges), `make trim-sweep` (forced offsets from -30 to +30 mV at ss_cold and ff_hot),
`make power-scan` (power over the input range), `make drift` (the trimmed offset at 0 C and 70 C with the code
found at 27 C), `make drift-ends` (the same for a part near each end of the trim range), `make linearity` (the
model's DNL, INL, SNDR, SFDR and ENOB at each corner, with their plots) and `make mismatch-plot` (offset and
noise over mismatch, from a sign-off run). `signoff sim signoff/suiva_sar.toml BENCH --corner tt` runs one
bench at one corner. `signoff/comparator.toml` signs off the drawn core alone (drc, lvs, extraction and its
decision time). After a CI run, `python3 tools/results_table.py build/signoff/suiva_sar "CI <commit>" README.md
doc/datasheet.md` writes its results table into both documents.

| Folder | Contents |
|---|---|
| `spice/` | blocks, one subcircuit a file, and the top level `suiva_sar.sp` |
| `rtl/` | conversion logic, its trim table and its Icarus testbenches |
| `model/` | real-number SystemVerilog model of the converter and its testbench |
| `flow/` | OpenROAD flow script, its configuration and the logic's constraints |
| `layout/` | comparator core layout, its finger merge, its wiring report and the LU.b and wide-metal checks |
| `benches/` | ngspice decks and command benches |
| `suiva_sar/` | weights, trim search, offset and noise estimators, code density, SNDR and SFDR, model runner |
| `tools/` | generators of the arrays and the trim table, the datasheet's tables and plots, the drift run |
| `signoff/` | configuration, the locked limits and the pending list |
| `doc/` | datasheet, design review table and design notes |
