# suiva-sar

suiva-sar is a 10-bit, 50 kS/s differential SAR ADC hard macro on IHP SG13G2 for the biopotential channel of
a wearable or implantable sensing chip. It samples a ±1.0 V differential input around 0.5 V onto two
512-unit capacitor arrays and converts it in eleven comparator decisions with generalized non-binary weights,
so the first six decisions carry redundancy. The comparator is a PMOS-input double-tail design that decides
the first five steps in a low-energy mode (LA) and switches a mode capacitor onto its integrating nodes for
the last six (HA), which halves its input-referred noise. Its offset is trimmed in production through five
static pins.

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

Every analog block is a hand-written SPICE subcircuit in `spice/` on sg13_lv MOS and cap_cmim. The logic in
`rtl/` runs inside the transistor decks through ngspice's d_cosim (Icarus), and crosses into the analog
blocks through sg13g2_stdcell cells simulated as transistors.

## Results

Each figure comes from the run named beside it. Figures marked schematic are from the SPICE netlists with
junction areas and estimated wire loads. The comparator core is not drawn yet, so no figure comes from an
extracted layout.

RESULTS_TABLE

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
decisions at each code: a majority of 1 means the code is too low. `suiva_sar.trim.search_trim` is the search
that the benches run: the `trim` bench on the comparator with its array load, and the `pin_trim` bench through
the pins of the whole converter in the tester state.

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
`suiva_sar/trim.py`) and `make crossings` (each block's bench at the crossings of the supply and temperature
ranges, outside CI). `signoff sim signoff/suiva_sar.toml BENCH --corner tt` runs one bench at one corner.

| Folder | Contents |
|---|---|
| `spice/` | blocks, one subcircuit a file, and the top level `suiva_sar.sp` |
| `rtl/` | conversion logic, its trim table and its Icarus testbenches |
| `benches/` | ngspice decks and command benches |
| `suiva_sar/` | weights, trim search, offset and noise estimators, code density, SNDR |
| `signoff/` | configuration, the locked limits and the pending list |
| `doc/` | design review table and design notes |
