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
sg13g2_stdcell cells simulated as transistors. It goes through the kit's stock OpenROAD flow (`flow/`) at the
slow and fast Liberty corners. A real-number SystemVerilog model of the converter (`model/`) takes its array
steps, sampling figures, comparator offsets and noise from block runs at each corner and mismatch sample, and
gives the SNDR near Nyquist and the linearity that the transistor runs are too long for.

How to use the macro, its timing, the trim procedure and its measured figures are in the datasheet,
`doc/datasheet.md`.

## Results

Each figure comes from the run named beside it. Run CI 0000000 is `.ci/run` on a clean clone of that commit:
`signoff run signoff/suiva_sar.toml`, whose verdict was SIGNOFF OPEN with only the items of `signoff/pending`
open, and `signoff run signoff/comparator.toml`. The table is written by `tools/results_table.py` from the
run's `build/signoff/suiva_sar/spec/table.md`. Worst is the value nearest its limit, or over it, over every
corner and mismatch sample that the row runs.

The Netlist column says what was simulated. The comparator is its drawn core, extracted with capacitance and
its fingers merged, in every bench that holds it, the converter benches included. The sampling switches, the
arrays and the drivers are SPICE netlists with junction areas and estimated wire loads, and the stdcell buffers
are the kit's SPICE netlists, so signoff reports those benches as "on the schematic". The model's rows take
their parameters from runs of those same netlists. Rows missed are listed in `signoff/pending` with their
reasons.

<!-- results table: written by tools/results_table.py -->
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

Other targets are `make rtl` (the logic image for d_cosim), `make logic-tb` (the Icarus testbenches),
`make cdac` (regenerates `spice/cdac.sp`), `make trim-table` (regenerates `rtl/trim_table.svh` from
`suiva_sar/trim.py`), `make layout` (the comparator core's GDS in `build/gds`), `make extracted` (its
extraction with merged fingers), `make layout-rules` (the project's own LU.b and wide-metal checks),
`make layout-png` (the layout picture), `make flow` (the logic through the stock OpenROAD flow, in
`build/flow`), and, outside CI, `make crossings` (each block's bench at the crossings of the supply,
temperature and passive ranges), `make trim-sweep` (forced offsets from -30 to +30 mV at ss_cold and ff_hot),
`make power-scan` (power over the input range), `make drift` (the trimmed offset at 0 C and 70 C with the
code found at 27 C), `make linearity` (the model's DNL, INL, SNDR, SFDR and ENOB at each corner, with their
plots) and `make mismatch-plot` (offset and noise over mismatch, from a sign-off run). `signoff sim
signoff/suiva_sar.toml BENCH --corner tt` runs one bench at one corner. `signoff/comparator.toml` signs off
the drawn core alone (drc, lvs, extraction and its decision time). After a CI run, `python3
tools/results_table.py build/signoff/suiva_sar "CI <commit>" README.md doc/datasheet.md` writes its results
table into both documents.

| Folder | Contents |
|---|---|
| `spice/` | blocks, one subcircuit a file, and the top level `suiva_sar.sp` |
| `rtl/` | conversion logic, its trim table and its Icarus testbenches |
| `model/` | real-number SystemVerilog model of the converter and its testbench |
| `flow/` | OpenROAD flow script, its configuration and the logic's constraints |
| `layout/` | comparator core layout, its finger merge and the LU.b and wide-metal checks |
| `benches/` | ngspice decks and command benches |
| `suiva_sar/` | weights, trim search, offset and noise estimators, code density, SNDR and SFDR, model runner |
| `tools/` | generators of the arrays and the trim table, the datasheet's tables and plots, the drift run |
| `signoff/` | configuration, the locked limits and the pending list |
| `doc/` | datasheet, design review table and design notes |
