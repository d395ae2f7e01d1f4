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

Each figure comes from the run named beside it. Figures marked schematic are from the SPICE netlists with
junction areas and estimated wire loads. The comparator core is not drawn yet, so no figure comes from an
extracted layout.

Run CI 2892bfb is `.ci/run` on a clean clone of commit 2892bfb on 2026-12-25: `signoff run
signoff/suiva_sar.toml`, whose verdict was SIGNOFF OPEN with only the items of `signoff/pending` open, in 27
minutes on 8 cores with the unit tests beside it. The table is copied from its
`build/signoff/suiva_sar/spec/table.md`; Worst is the value nearest its limit, or over it, over every corner
and mismatch sample that the row runs. Rows missed and rows not measured are listed in `signoff/pending`
with their reasons, except the stretch row `sndr_stretch`, which signoff notes but does not judge.

| Row | What | Limit | Worst | Unit | Where | Status | Run |
|---|---|---|---|---|---|---|---|
| `dc_codes_typ` | eight DC inputs after trim, two on redundancy boundaries; whole converter as transistors | at most 1 | 0 | LSB | tt | met on the schematic | CI 2892bfb |
| `dc_codes_corners` | eight DC inputs after trim at every corner; whole converter as transistors | at most 2 | 1 | LSB | ff_hot | met on the schematic | CI 2892bfb |
| `power` | VDDA plus VREF power at 50 kS/s; whole converter as transistors | at most 1 | 0.5173 | uW | tt | met on the schematic | CI 2892bfb |
| `offset_trimmed` | comparator offset after the tester's trim search; extracted layout | at most 1.5 | 4.2891 | mV | ff_hot sample 16 | missed on the schematic | CI 2892bfb |
| `trim_reach` | untrimmed offset that the trim can cancel, either sign; extracted layout | at least 30 | 37.266 | mV | ss_cold sample 2 | met on the schematic | CI 2892bfb |
| `noise_ha` | high-accuracy mode input-referred noise, estimated from .noise; extracted layout | at most 0.5 | 0.17882 | mV rms | ff_hot | met on the schematic | CI 2892bfb |
| `energy_ratio` | low-accuracy over high-accuracy energy per decision; extracted layout | at most 0.6 | 0.47776 |  | tt | met on the schematic | CI 2892bfb |
| `sndr` | SNDR near Nyquist with capacitor mismatch and the offset shift between modes; model | at least 56 | - | dB | - | not measured | CI 2892bfb |
| `sndr_stretch` | stretch goal; model | at least 59 | - | dB | - | not measured (stretch) | CI 2892bfb |
| `model_agrees` | model codes against transistor codes on the eight DC inputs | at most 1 | - | LSB | - | not measured | CI 2892bfb |
| `logic_bench` | self-checking logic bench around the model, Icarus | at most 0 | 0 |  | tt | met | CI 2892bfb |
| `logic_reset` | outputs still unknown after reset, Icarus | at most 0 | 0 |  | tt | met | CI 2892bfb |
| `flow_violations` | routing violations after the stock OpenROAD flow | at most 0 | - |  | - | not measured | CI 2892bfb |
| `flow_setup` | worst setup slack at the slow and fast corners with a 5% derate | at least 0 | - | ns | - | not measured | CI 2892bfb |
| `flow_hold` | worst hold slack at the slow and fast corners with a 5% derate | at least 0 | - | ns | - | not measured | CI 2892bfb |
| `flow_derate` | on-chip variation derate applied by the flow script, early and late | at least 5 | - | % | - | not measured | CI 2892bfb |
| `sampling_ron` | on-resistance variation over 0 to 1 V; switch alone | at most 600 | 182.26 | ohm | ss_cold | met on the schematic | CI 2892bfb |
| `sampling_droop` | differential hold droop over 18 us at +899.4 mV; switch with its arrays | at most 0.5 | 0.029023 | LSB | ff_hot | met on the schematic | CI 2892bfb |
| `noise_la` | low-energy mode input-referred noise, estimated from .noise | at most 0.6 | 0.25417 | mV rms | ff_hot | met on the schematic | CI 2892bfb |
| `pair_gm_id_1mv` | gm/I of the input pair at 1 mV common mode, weak inversion | at least 15 | 24.014 | 1/V | ff_hot | met on the schematic | CI 2892bfb |
| `pair_gm_id_500mv` | gm/I of the input pair at 0.5 V common mode, weak inversion | at least 15 | 25.009 | 1/V | ff_hot | met on the schematic | CI 2892bfb |
| `trim_step_zero` | offset step between the two codes around zero, across the array's largest carry | at least 0, at most 1.2 | 0.70312 | mV | ff_hot | met on the schematic | CI 2892bfb |
| `trim_forced_residual` | offset left by the tester's search with +30 and -30 mV forced onto the input, worse sign | at most 1.5 | 19.094 | mV | ff_hot | missed on the schematic | CI 2892bfb |
| `pin_offset_trimmed` | offset after the tester's search through the pins, read from CMP; whole converter in the tester state | at most 1.5 | 0.32812 | mV | tt | met on the schematic | CI 2892bfb |
| `ha_offset_shift` | HA offset at 29 mV common mode against 1 mV, trimmed | at least -2, at most 2 | 0 | mV | tt | met on the schematic | CI 2892bfb |
| `la_ha_offset` | LA offset minus HA offset after trim | at least -8, at most 8 | 0.046875 | mV | tt | met on the schematic | CI 2892bfb |
| `energy_ratio_budget` | LA over HA energy per decision, the project's own budget | at most 0.45 | 0.47776 |  | tt | missed on the schematic | CI 2892bfb |
| `latch_energy` | latch, SR latch and clock energy over the LA first-stage energy | at most 1.2 | 0.56049 |  | tt | met on the schematic | CI 2892bfb |
| `comparator_power` | comparator power at 50 kS/s, five LA and six HA decisions | at most 250 | 302.4 | nW | tt | missed on the schematic | CI 2892bfb |
| `decision_time` | decision at 0.49 mV and 0.5 V common mode | at most 600 | 239.91 | ns | ss_cold | met on the schematic | CI 2892bfb |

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
