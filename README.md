# suiva-sar

suiva-sar is a 10-bit, 50 kS/s differential SAR ADC hard macro on IHP SG13G2 for the biopotential channel of
a wearable or implantable sensing chip. It samples a ±1.0 V differential input around 0.5 V onto two
512-unit capacitor arrays and converts it in eleven comparator decisions with generalized non-binary weights,
so the first six decisions carry redundancy. The comparator is a PMOS-input double-tail design that decides
the first five steps in a low-energy mode (LA) and switches six times the capacitance onto its integrating
nodes for the last six (HA), which halves its input-referred noise. Its latch fires at a level set by two
released keepers, so its own mismatch is divided by a first-stage gain of at least 6 at every corner. Its
offset is trimmed in production through five static pins, which a table maps onto a 9-bit capacitive array
in equal offset steps.

```
 VIP --[bootstrapped switch]--+-- top plate P --+------------------+
                              | cdac P, 11 caps |  comparator      |-- Q --+--> CMP
                 bp_driver x10 on VREF          |  LA/HA, 7-bit    |       |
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
sg13g2_stdcell cells simulated as transistors.

## Results

Each figure comes from the run named beside it. Run CI 3987c93 is `.ci/run` on a clean clone of commit 3987c93
on 2026-12-25: `signoff run signoff/suiva_sar.toml`, whose verdict was SIGNOFF OPEN with only the items of
`signoff/pending` open, and `signoff run signoff/comparator.toml`, SIGNOFF PASS (drc with zero errors, lvs
matched, the drawn core's decision time at every corner). It took 21.0 minutes on 8 cores. The table is copied
from its `build/signoff/suiva_sar/spec/table.md`; Worst is the value nearest its limit, or over it, over every
corner and mismatch sample that the row runs.

The Netlist column says what was simulated. The comparator is its drawn core, extracted with capacitance and
its fingers merged, in every bench that holds it, the converter benches included. The sampling switches, the
arrays and the drivers are SPICE netlists with junction areas and estimated wire loads, and the stdcell buffers
are the kit's SPICE netlists, so signoff reports those benches as "on the schematic". Rows missed or not
measured are listed in `signoff/pending` with their reasons, except the stretch row `sndr_stretch`, which
signoff notes but does not judge.

| Row | What | Limit | Worst | Unit | Where | Status | Netlist | Run |
|---|---|---|---|---|---|---|---|---|
| `dc_codes_typ` | eight DC inputs after trim, two on redundancy boundaries; whole converter as transistors | at most 1 | 1 | LSB | tt | met | converter, comparator extracted | CI 3987c93 |
| `dc_codes_corners` | eight DC inputs after trim at every corner; whole converter as transistors | at most 2 | 1 | LSB | tt | met | converter, comparator extracted | CI 3987c93 |
| `power` | VDDA plus VREF power at 50 kS/s; whole converter as transistors | at most 1 | 0.93047 | uW | tt | met | converter, comparator extracted | CI 3987c93 |
| `offset_trimmed` | comparator offset after the tester's trim search; extracted layout | at most 1.5 | 1.125 | mV | ff_hot sample 19 | met | comparator extracted | CI 3987c93 |
| `trim_reach` | untrimmed offset that the trim can cancel, either sign; extracted layout | at least 30 | 22.146 | mV | ss_cold sample 5 | missed | comparator extracted | CI 3987c93 |
| `noise_ha` | high-accuracy mode input-referred noise, estimated from .noise; extracted layout | at most 0.5 | 0.090513 | mV rms | ff_hot | met | comparator extracted | CI 3987c93 |
| `energy_ratio` | low-accuracy over high-accuracy energy per decision; extracted layout | at most 0.6 | 0.40283 |  | tt | met | comparator extracted | CI 3987c93 |
| `sndr` | SNDR near Nyquist with capacitor mismatch and the offset shift between modes; model | at least 56 | - | dB | - | not measured | model | CI 3987c93 |
| `sndr_stretch` | stretch goal; model | at least 59 | - | dB | - | not measured (stretch) | model | CI 3987c93 |
| `model_agrees` | model codes against transistor codes on the eight DC inputs | at most 1 | - | LSB | - | not measured | converter, comparator extracted | CI 3987c93 |
| `logic_bench` | self-checking logic bench around the model, Icarus | at most 0 | 0 |  | tt | met | Icarus | CI 3987c93 |
| `logic_reset` | outputs still unknown after reset, Icarus | at most 0 | 0 |  | tt | met | Icarus | CI 3987c93 |
| `flow_violations` | routing violations after the stock OpenROAD flow | at most 0 | - |  | - | not measured | OpenROAD | CI 3987c93 |
| `flow_setup` | worst setup slack at the slow and fast corners with a 5% derate | at least 0 | - | ns | - | not measured | OpenROAD | CI 3987c93 |
| `flow_hold` | worst hold slack at the slow and fast corners with a 5% derate | at least 0 | - | ns | - | not measured | OpenROAD | CI 3987c93 |
| `flow_derate` | on-chip variation derate applied by the flow script, early and late | at least 5 | - | % | - | not measured | OpenROAD | CI 3987c93 |
| `sampling_ron` | on-resistance variation over 0 to 1 V; switch alone | at most 600 | 182.12 | ohm | ss_cold | met | schematic | CI 3987c93 |
| `sampling_droop` | differential hold droop over 18 us at +899.4 mV; switch with its arrays | at most 0.5 | 0.0045473 | LSB | ff_hot | met | schematic | CI 3987c93 |
| `noise_la` | low-energy mode input-referred noise, estimated from .noise | at most 0.6 | 0.15827 | mV rms | ff_hot | met | comparator extracted | CI 3987c93 |
| `pair_gm_id_1mv` | gm/I of the input pair at 1 mV common mode, weak inversion | at least 15 | 22.076 | 1/V | ff_hot | met | comparator extracted | CI 3987c93 |
| `pair_gm_id_500mv` | gm/I of the input pair at 0.5 V common mode, weak inversion | at least 15 | 26.312 | 1/V | ff_hot | met | comparator extracted | CI 3987c93 |
| `tail_low` | lowest first-stage tail level over an evaluation and its edges, both modes | at least -50 | 82.53 | mV | ss_cold | met | comparator extracted | CI 3987c93 |
| `tail_high` | margin of the highest first-stage tail level below VDDA, both modes | at least -50 | 25.46 | mV | tt | met | comparator extracted | CI 3987c93 |
| `stage1_gain` | first-stage gain (gm/I) x V_Di with Di at the trip level, worst of both modes and every common mode | at least 6 | 6.8754 |  | ff_hot | met | comparator extracted | CI 3987c93 |
| `noise_mode_ratio` | HA over LA noise estimate at 29 mV common mode, latch noise included | at most 0.55 | 0.61584 |  | ss_cold | missed | comparator extracted | CI 3987c93 |
| `decision_time_ha` | HA decision at 0.49 mV and 1 mV common mode | at most 600 | 496.03 | ns | ss_cold | met | comparator extracted | CI 3987c93 |
| `offset_sigma` | sigma of the untrimmed HA offset at 1 mV common mode, pin code 16 | at most 3 | 1.9824 | mV | ff_hot, sigma of 20 samples | met | comparator extracted | CI 3987c93 |
| `trim_step_max` | largest offset step between neighbouring pin codes, at both ends of the table and across the array's largest carry | at most 2.8 | 2.3286 | mV | ff_hot | met | comparator extracted | CI 3987c93 |
| `trim_forced_residual` | offset left by the tester's search with +30 and -30 mV forced onto the input, worse sign | at most 1.5 | 7.463 | mV | ss_cold | missed | comparator extracted | CI 3987c93 |
| `pin_offset_trimmed` | offset after the tester's search through the pins, read from CMP; whole converter in the tester state | at most 1.5 | 0.020026 | mV | ss_cold | met | converter, comparator extracted | CI 3987c93 |
| `ha_offset_shift` | HA offset at 29 mV common mode against 1 mV, trimmed | at least -2, at most 2 | -1.1875 | mV | ss_cold sample 9 | met | comparator extracted | CI 3987c93 |
| `la_ha_offset` | LA offset minus HA offset after trim | at least -8, at most 8 | 1.9875 | mV | ff_hot sample 9 | met | comparator extracted | CI 3987c93 |
| `energy_ratio_budget` | LA over HA energy per decision, the project's own budget | at most 0.45 | 0.40283 |  | tt | met | comparator extracted | CI 3987c93 |
| `latch_energy` | latch, SR latch and clock energy over the LA first-stage energy | at most 1.2 | 0.97553 |  | tt | met | comparator extracted | CI 3987c93 |
| `comparator_power` | comparator power at 50 kS/s, five LA and six HA decisions | at most 250 | 749.93 | nW | tt | missed | comparator extracted | CI 3987c93 |
| `decision_time` | decision at 0.49 mV and 0.5 V common mode | at most 600 | 499.25 | ns | ss_cold | met | comparator extracted | CI 3987c93 |


## Using the macro

### Ports

| Port | Direction | Level | Function |
|---|---|---|---|
| VIP, VIN | input | 0 to 1.0 V | differential input, ±1.0 V full scale around 0.5 V, through the source's 10 kΩ |
| VREF | supply | 1.0 V | DAC reference, supplies the bottom-plate drivers only |
| VDDA | supply | 1.08 to 1.32 V | comparator and sampling switches |
| VDDD | supply | 1.08 to 1.32 V | logic and its buffers |
| VSS | ground | 0 V | common ground |
| CLK | input | 600 kHz | conversion clock, every register uses its rising edge |
| SAMPLE | input | one period in twelve | starts a conversion at the rising edge it straddles |
| RST_N | input | active low | asynchronous reset |
| TRIM[4:0] | input | static | offset-trim code, offset-binary |
| D[9:0] | output | binary | result, held until the next result |
| DONE | output | one period | high for the period in which a new D is valid |
| CMP | output | | comparator decision, for the trim search |

### Conversion frame

A frame is twelve CLK periods (rising edges r0 to r12). The switches track from r0 to r1. Decision k is
evaluated while CLK is low after r(k) and registered at r(k+1), when capacitor k of the higher side is
switched from VREF to VSS. The comparator changes to HA at r6, while it is held in reset, and D and DONE are
updated at r12. The code is the sum of the weights of the decisions that were 1.

| Decision k | 1 | 2 | 3 | 4 | 5 | 6 | 7 | 8 | 9 | 10 | 11 |
|---|---|---|---|---|---|---|---|---|---|---|---|
| Capacitor switched after k (Cu) | 218 | 134 | 72 | 38 | 20 | 14 | 8 | 4 | 2 | 1 | |
| Weight | 436 | 268 | 144 | 76 | 40 | 28 | 16 | 8 | 4 | 2 | 1 |
| Mode | LA | LA | LA | LA | LA | HA | HA | HA | HA | HA | HA |

### Trimming the offset

Hold SAMPLE high for more than one period to enter the tester state. The sampling switches then stay closed
with every bottom plate at VREF, the comparator is in HA and evaluates once in every period, and CMP gives its
decision. Drive both inputs to 1 mV, and binary-search TRIM (five steps) from the majority of seven CMP
decisions at each code: a majority of 1 means the code is too low. Take the lowest code whose majority is 0.

TRIM selects one of 32 words of the 9-bit trim array (`rtl/trim_table.svh`, generated from
`suiva_sar/trim.py`), spaced in equal offset steps. In the tester state the logic applies a second table whose
words lie half a step toward the next higher code, so the search ends on the code whose offset is within half
a step of zero. A normal frame uses the first table. `suiva_sar.trim.search_trim` is the search that the
benches run: the `trim` bench on the comparator with its array load, and the `pin_trim` bench through the
pins of the whole converter in the tester state.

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

Other targets are `make rtl` (the logic image for d_cosim), `make logic-tb` (the Icarus testbenches),
`make cdac` (regenerates `spice/cdac.sp`), `make trim-table` (regenerates `rtl/trim_table.svh` from
`suiva_sar/trim.py`), `make layout` (the comparator core's GDS in `build/gds`), `make extracted` (its
extraction with merged fingers), `make layout-rules` (the project's own LU.b and wide-metal checks),
`make layout-png` (the layout picture), and, outside CI, `make crossings` (each block's bench at the crossings
of the supply, temperature and passive ranges), `make trim-sweep` (forced offsets from -30 to +30 mV at
ss_cold and ff_hot) and `make power-scan` (power over the input range). `signoff sim signoff/suiva_sar.toml
BENCH --corner tt` runs one bench at one corner. `signoff/comparator.toml` signs off the drawn core alone
(drc, lvs, extraction and its decision time).

| Folder | Contents |
|---|---|
| `spice/` | blocks, one subcircuit a file, and the top level `suiva_sar.sp` |
| `rtl/` | conversion logic, its trim table and its Icarus testbenches |
| `layout/` | comparator core layout, its finger merge and the LU.b and wide-metal checks |
| `benches/` | ngspice decks and command benches |
| `suiva_sar/` | weights, trim search, offset and noise estimators, code density, SNDR |
| `signoff/` | configuration, the locked limits and the pending list |
| `doc/` | design review table and design notes |
