# Design notes

Each entry is a failure met while the converter was built, with its cause and the fix. Figures name the run
that made them.

## Converter operating point does not converge

The converter deck at -899.4 mV stopped with "Transient op failed, timestep too small" after gmin and source
stepping, while the other seven inputs converged. The logic's outputs are undefined before the first event, so
the bridges drive every stdcell buffer input at mid-supply, and the top plates float behind off switches. The
converter decks now start with `uic` from all nodes at 0 V while RST_N is low, so every latch and the logic
start from reset and no operating point is needed. (Run: hand run of the converter deck at tt, -899.4 mV,
trim code 16.)

## Transient ran twice and the second run read as zeros

A `run` command in the control section of a batch deck ran the transient a second time. The Icarus image
behind d_cosim can run only once ("This VVP simulation has already run"), so the second run held every D
output at 0 V and the measurements of the last run were read. The control sections of the converter decks
now hold only settings, and the `.tran` card runs once. The measures of the output bits were also renamed
from d0..d9 to bit0..bit9, because a measure named like a node was read back as the wrong vector.

## Plain sampling gate misses both switch budgets

The plain CMOS transmission gate (NMOS 2/0.13 um, PMOS 4/0.13 um) meets the typical corner but not the two
budgets of the sampling switch. Its on-resistance varies by 22.2 kohm over 0 to 1 V at ss_cold (limit 600
ohm), because both devices are near threshold at mid-scale, and the hold droop at ff_hot on +899.4 mV is 1.8
LSB (limit 0.5 LSB), from the NMOS subthreshold current with 0.95 V across it. The bootstrapped NMOS gate of
the plan is the fix, and both rows stay open until it is built. (Run: `signoff sim signoff/suiva_sar.toml
sampling --corner ss_cold` and `--corner ff_hot`.)

## Mode changed before the comparator clock fell

At r6 the MODE and CLKC outputs leave d_cosim at the same instant. The light buffer on MODE was about 20 ps
faster than the buffer that drives CLKC into its 30 fF, so MODE rose while the comparator was still
evaluating decision 5. MODE now passes through `sg13g2_dlygate4sd3_1`, which leaves 0.24 to 0.35 ns between
the fall of CLKC and the change of MODE over the three corners. The cosim deck measures this margin as
`mode_after_clkc_ns`. (Run: `benches/logic_cosim.sp` at tt, ss_cold and ff_hot.)

## Missing logic image ran silently

With the Icarus image missing, ngspice ran the cosim deck to its end with exit status 0 and every logic output
low. The cosim deck now counts departures from the expected sequence in a `failures` figure, and the
converter benches check that every output bit sits at a rail, so a run in which the logic did not run fails.

The CI run of 258b176 on a 2-core machine then stopped in the test of this case: ngspice 45 with no image
sometimes stops at the first time point and waits for ever, idle (seen in 1 of 4 and 1 of 8 runs here,
and in that CI run, which the 900 s limit of the test ended). The converter benches already check the
image in `link_cosim` before ngspice starts; a test of that check was added, and the cosim test now counts
a wait past 240 s, like a run with failures, as the run not passing.

## Stale trim include

The trim table in `suiva_sar/trim.py` changed while the trim array was sized, and the committed
`rtl/trim_table.svh` no longer matched it. The logic testbench runner now fails on a stale include, and the
Makefile regenerates the include whenever the Python table changes.

## Testbench traps

An X to 0 change at time 0 counts as a negative edge in Icarus and started a false frame in the frame
testbench, so its watchers are gated by RST_N. A slip that held DONE high left the frame testbench waiting
forever, so every testbench stops after a fixed number of clock periods. Random inputs are placed off the
code edges, which fall on multiples of 1/8 uV.

## Plain sampling gate replaced by a bootstrapped switch

The bootstrapped switch places two 2/0.13 um NMOS devices in series with a 0.5 um PMOS across them. Their
gates are boosted from a 150 fF capacitor, and the middle node is grounded while holding, a few ns after r1.
It meets both switch budgets at every corner (`sampling` bench: R_on variation 87, 182 and 44 ohm at tt,
ss_cold and ff_hot; droop 0.001, 0.0004 and 0.029 LSB). Several failures were met on the way.

- The input collapsed at r1 (VIP fell to 0.2 V, a -1.6 mV plate error), because the boost capacitor was
  grounded by TRACKN while the input-side device was still on. The capacitor is now grounded from a delayed
  TRACK.
- The input still collapsed at r1, because the charge pump that recharges the boost capacitor was kicked by
  TRACKN and discharged into VDDA while the switch was on. Its high side is now kicked from the delayed
  signal, its low side from TRACK, and its charger was made weak (0.3 um).
- The boost capacitor went to -0.37 V when tracking started, about 1.6 V across the oxide of its neighbours,
  because it was released before the gate had risen. It is now released late, through the delayed signal.
- A DC sweep of R_on means nothing for a bootstrapped gate, because the boost charge has no DC solution. The
  bench now ramps the input from 0 to 1 V during a real track period and measures R_on in the transient.
- A plain two-device stack with a floating middle node cut the hold leakage by only 1.8 times (466 pA against
  850 pA for one 1 um device at ff_hot), so the middle node is grounded while holding.

Three points stay open. The planned negative hold gate is not built, because every way found to take the
gate below VSS put a neighbouring oxide above 1.32 V at ff_hot. The gate oxides see up to 1.43 V at ff_hot
for well under a nanosecond at the switching edges. The first track after power-up is boosted less (0.93 V
at tt, 0.72 V at ss_cold), so a converter bench should not judge the first conversion after reset at the
slow corner. (Runs: `signoff sim signoff/suiva_sar.toml sampling` at each corner.)

## Comparator tail too strong

A 0.5/1 um tail charged the integrating nodes in about 10 ns, and the latch hung midway at zero input. The tail
is now 0.15/10 um at full gate drive, which also keeps the input pair in weak inversion (gm/I of 28 /V at
1 mV and 29 /V at 0.5 V common mode at tt, `noise` bench).

## SR latch loaded the latch by its state

A NAND SR latch on the latch nodes gave a 6 mV imbalance at the start of evaluation that depended on the
stored decision. Each latch node now drives one inverter of its own, and the inverters feed a NOR SR latch,
so the latch sees the same load whatever the SR latch holds.

## Trim unit too small for the reach

A 0.3/0.13 um gate-capacitor unit switches 0.18 fF but carries 0.24 fF that never switches, and the reach was
only 13 to 16 mV. The unit is now a 0.15/0.5 um PMOS whose channel is driven to VDDA (counted) or VSS
(removed). It switches about 0.65 fF with 0.23 fF fixed, and the reach is 43 mV at tt and 37 mV at ss_cold
(`trim` bench, nominal).

## Stopping the tail after the decision

Two ways to stop the first-stage tail once the latch had decided were tried to save energy, and both were
removed. A series stop PMOS left a small internal node on which gear stopped with "timestep too small". A
NAND on the tail gate could turn the tail off while both latch nodes were still falling together, and the
latch then hung midway at ff_hot.

## Step limit damped the latch

With a 5 ns step limit, gear damped the regeneration of the latch. LA at ff_hot hung metastable at 1 mV input,
and the trim step read 0.36 mV instead of 0.62 mV. Every decision transient now uses a 1 ns step limit.
Gear still stops now and then with "timestep too small" near a decision, so each comparator run adds a
1 Tohm shunt on every node, and the trim bench reruns a failed run once at a 0.7 ns limit and says so.

## Trim drivers made the array non-monotone

With minimum-size drivers, the 300 fF of bit 6 had an RC of a few ns while the integrating nodes ramped, so
the bit acted 0.2 unit short at tt and 0.7 unit short at ff_hot, and the 63 to 64 carry went non-monotone at
ff_hot. 9.6 um drivers on every bit leaked too much at ff_hot, so the drivers now scale in W/L with their bit.

## Comparator over its energy budgets

The comparator meets the specification's rows on the schematic but misses two of its own budgets. It draws
302 nW at tt against 250 nW, because the fixed capacitance of the trim array makes the LA load about 68 fF a
side instead of 30. Its LA over HA energy is 0.478 at tt against 0.45 (the specification's limit is 0.60),
because in HA the trim parts and the HA switch stop following the integrating nodes near the rail, so the HA
first-stage energy is 2.5 times the LA energy instead of 4. Both rows are listed as open. (Run:
`signoff sim signoff/suiva_sar.toml energy --corner tt`.)

## Trim bench too slow for CI

The first trim bench took about 5 minutes for each mismatch sample, 5 hours of CPU for the 60 samples of the
two trim rows. The mismatch samples now measure only the four offsets that the rows need, the inputs settle
for 0.5 us instead of 1.2 us, and the static mode and word inputs are driven through 1 kohm instead of
stdcell buffers. That brought a sample to about 2.2 minutes at tt, but a whole sign-off on 8 cores was still
running after 40 minutes, over the 30 minutes that CI may take.

Timing one bisection deck at tt showed that the operating point costs only 0.7 s of the 3 s of a decision:
the rest is the transient, one time point per nanosecond under the 1 ns step limit. Three changes followed:

- each run of the bisection and of the search holds all of its decisions as consecutive clock cycles of one
  transient, the state of each set while the comparator is in reset, instead of one transient per decision;
- the search stops after four agreeing decisions, which settle the majority of seven, and runs all seven only
  when they disagree;
- the step limit is 2 ns. With it, every offset of the nominal bench at ff_hot matched the 1 ns run within
  the 0.05 mV resolution (`signoff sim signoff/suiva_sar.toml trim --corner ff_hot --samples 0`, run at both
  limits); the wide offsets are bisected to 0.5 mV instead of 0.2 mV.

A mismatch sample now takes about 86 s and the nominal bench at tt about 3.5 minutes, with the offsets of the
old bench at tt repeated within the resolution (`signoff sim signoff/suiva_sar.toml trim --corner tt
--samples 2`).

The converter transient of one DC input is the longest single run: 92 to 104 s of ngspice time per input,
with eight inputs running at once on 8 cores (`signoff sim signoff/suiva_sar.toml dc_codes --corner
ss_cold`, and the same at ff_hot). The dc_codes bench of one corner takes about 6 minutes.

With these changes `.ci/run` on a clean clone took 29.6 minutes with the unit tests run before the sign-off
(commit 3739c36), and 27.0 minutes with the unit tests run beside it (commit 2892bfb); the sign-off itself
took 24.9 and 26.4 minutes. The trim benches of the three nominal corners and the pin search, which start
after the mismatch samples, end the run.

## Coarse outer trim steps leave a large residual

The trim table grows its steps toward the ends (1 unit near zero, then 25 and 38 units between the last
codes) so that its 31 steps reach beyond 30 mV while the step near zero stays under 1.2 mV. A sign-only search
leaves up to one step, so a part far from zero keeps far more than 1.5 mV. The trim bench now searches with
+30 mV and -30 mV forced onto the input, which adds to the comparator's own offset, and measures what is left
at the found code: 13.6 mV at tt, where the search stops between the 38 and 63 unit codes. (Run: `signoff
sim signoff/suiva_sar.toml trim --corner tt --samples 0`.) The row `trim_forced_residual` is listed as open.
Equal steps with a half-step shift of the array word during the search would leave half a step either way,
but steps wide enough to reach 30 mV at ss_cold are about 2.7 mV at tt, over the project's 1.2 mV row on the
step near zero. Keeping a few 1-unit steps near zero with 4-unit steps outside needs half-unit shifts, so the
array would need a half-unit least significant part. Neither is built.

## Untrimmed offset spreads at ff_hot

Over the 20 mismatch samples the untrimmed offset has a sigma of 1.6 mV at ss_cold but 10.3 mV at ff_hot,
from -23.4 to +15.6 mV. Offsets that large fall on the coarse outer steps of the trim table, so the sign-only
search leaves up to 4.29 mV (sample 16), and 5 of the 20 samples miss the 1.5 mV of `offset_trimmed` at
ff_hot; ss_cold stays under 0.49 mV. (Run: `signoff sim signoff/suiva_sar.toml trim --corner ff_hot`, and
the same at ss_cold.) The nominal search through the pins leaves 0.23 to 0.33 mV at the three corners
(`pin_trim` bench), so the tester state itself is not the cause.

Sample 16 alone, bisected at code 16 in HA on the comparator bench with its corner files edited: -23.5 mV at
70 C and -6.8 mV at 27 C, -27.0 mV at 1.2 V, and -8.8 mV in LA. With the PMOS mismatch parameters set to
zero it reads -9.0 mV at 70 C and -3.5 mV at 27 C; with the NMOS ones at zero, +1.3 mV. The parts do not add
up, so the device draws may not stay the same when a group is zeroed, and these runs only show that the
NMOS side of the comparator and the temperature dominate. By hand estimate, the first-stage gain
(gm/I) x V_trip is only about 5 to 8 at ff_hot, so the latch's NMOS mismatch is referred to the input with
little division; this is not yet simulated. Larger latch devices would cost LA
energy and power, which are already over the comparator's own budgets; no fix is built yet, and the row is
listed as open.

## Mode-capacitor slip not caught

The planted fault that drives the mode capacitors' ground switches from the inverted mode signal was meant
to fail `energy_ratio`, but it moves LA over HA only from 0.478 to 0.565 at tt, under the 0.6 limit, and LA
first-stage energy only from 221 to 267 fJ. The two 17 fF mode capacitors are a small part of the HA load;
most of it is the HA trim parts behind the HA switches. The fault stays in and is listed as a miss. A second
planted fault drives the HA switches from the inverted mode signal; it takes LA over HA to 1.68 and fails
`energy_ratio`. (Runs: the faults check of `signoff run signoff/suiva_sar.toml`, in CI and with
`--only faults`.)

## Latch fired on leakage at fast and hot corners

The second stage had no current of its own to overcome: its NMOS inputs pulled the small latch nodes
down from VDDA as soon as they conducted, so the latch fired on subthreshold current integrated from Di = 0.
On the nominal ff comparator at 1 mV common mode in HA, the latch nodes left VDDA when Di had reached 31 mV
at 70 C (98 mV at 27 C), and the decision came at Di = 128 mV (178 mV), a first-stage gain of about 3 at
ff_hot. (Run: a hand trip deck on the comparator of commit 3733fa4, the latch nodes and Di from the start of
evaluation.) The untrimmed offset then spread to a sigma of 10.3 mV at ff_hot, and the trip level fell with
the slower HA ramp, which is why HA did not halve the noise.

Each latch node now has a keeper, a 0.15/10 um PMOS from VDDA that its own output inverter releases once the
node falls. The latch cannot leave VDDA until an input carries more than the keeper current, so it fires at a
Di level set by that balance and not by the ramp rate. The inputs became 0.3/1 um, the same gate area on Di as
before, so the trim array sees the same fixed load. `benches/trip.sp` prints the levels at every corner; at
ff_hot the latch nodes now leave VDDA at Di = 138 mV at 70 C and 181 mV at 27 C, and decide at 379 and 406 mV
(`signoff sim signoff/suiva_sar.toml trip --corner ff_hot`, and the same with `--at temp=27`). Over 8 mismatch
samples in HA at 1 mV common mode the untrimmed offset sigma is 1.10 mV at ff_hot and 0.99 mV at ss_cold
(hand bisection runs on the `_mismatch` model sections, seeds 1 to 8).

The trimmed offset's drift with temperature shows the same cause. On the ff process, four mismatch samples were
trimmed at 27 C by the tester's search rule (lowest code whose decision at zero input is 0) and their offset
was bisected at that code at 27 C and at 70 C:

| Sample | Drift before, mV | Drift after, mV |
|---|---|---|
| 16 | -15.97 | -0.37 |
| 1 | +6.39 | -0.23 |
| 2 | +5.46 | +0.00 |
| 3 | -5.00 | +0.19 |

Before is the comparator and trim table of commit 3733fa4, after is this design with its 9-bit tables. (Hand
runs on the `_mismatch` model sections at 1.32 V in HA at 1 mV common mode, seeds 16, 1, 2 and 3, one decision
per search step.)

## Tail node pulled below VSS

The 0.15/10 um tail was clocked at its gate. As its long channel formed at each evaluation edge, the model
drew part of the channel charge from the small tail node, which fell to -0.78 V at ff_hot, so up to 1.8 V
stood across the input pair's gate oxide with an input at 1.0 V. A first fix kept the long gate at VSS and
clocked a short switch above it, but then the long device's source jumped at each edge and the tail node fell
to -1.45 V. The long sources now conduct all the time from VDDA, and the short switch below them does the
clocking, so the long channel never changes. The tail stays between 82 mV and VDDA at every corner, rows
`tail_low` and `tail_high` (`signoff sim signoff/suiva_sar.toml trip`).

## HA did not halve the noise

With the trip level fixed, HA noise was still 0.664 of LA at 29 mV common mode at tt, because the input
pair's flicker noise (corner near 300 kHz) does not average down over the longer HA window, and HA carried only
about 3.6 times the LA charge. Three attempts, each run with the noise deck at tt, ss_cold and ff_hot:

1. A trip level that does not depend on the mode (the keepers above), with HA capacitance at four times LA:
   0.664 at tt.
2. A 8/0.5 um input pair (4 um2 a side, half the flicker noise) and five parts per trim unit with the mode
   capacitor grown to match, so HA carries five times the LA capacitance: 0.565, 0.573 and 0.560.
3. A second keeper switched in for HA, which lifts the HA trip level and so the HA charge. A 3.3 um keeper gave
   0.525 to 0.528, but at ss_cold its HA trip of 520 mV left the input pair in triode at 1 mV common mode, and one
   mismatch sample read 13.9 mV untrimmed (sigma 4.1 mV over 8 samples). A 5 um keeper gave 0.538, 0.530 and
   0.537 with the latch's own noise included, and a sigma of 0.99 mV at ss_cold, but 0.561 at the ss_cold crossing
   at 1.32 V, where the stronger LA keeper leaves the HA trip only 8% above LA's.
4. Six parts per trim unit, with the mode capacitor grown to 4.25 um a side, so HA carries six times the LA
   capacitance, and the 5 um HA keeper kept: 0.517, 0.532 and 0.500 at tt, ss_cold and ff_hot, and 0.545 at the
   ss_cold crossing at 1.32 V (`signoff sim signoff/suiva_sar.toml noise`, and the same with `--corner ss_cold
   --at vdd=1.32`). This is the design.

A second tail source switched in for HA doubles the first-stage current there, which holds the HA decision at
0.49 mV to 474 ns at ss_cold with the six-part array, its source shortened to 7 um. Without it the HA
window at ss_cold would be about 600 ns.

The noise deck now also gives the latch's own noise: a third copy holds Di at the trip level and the latch nodes
where they leave VDDA, its noise is weighted by the time from the latch nodes leaving VDDA to the decision, and
it is referred to the input through the first-stage gain. A first version left the latch nodes free at their
balance point, but at ss_cold in HA its operating point settled latched, with almost no gain, and the estimate
read 113 mV. With the nodes held, the latch adds 1 to 5% of the noise power.

## HA over LA noise and the HA decision on the extracted core

On the extracted core the ratio rose to 0.583, 0.605 and 0.557 at tt, ss_cold and ff_hot, and the HA decision
took 680 ns at ss_cold, because each Di node carries about 70 fF of wiring that is not switched with the mode,
and the HA nodes another 215 fF (noise deck on the merged extraction, 7 um HA tail source).
Hand runs of the generated noise decks with the extracted netlist edited gave:

| Change | Ratio, tt / ss_cold / ff_hot | HA decision at ss_cold |
|---|---|---|
| 4 um HA tail source instead of 7 um | 0.596 / 0.617 / 0.570 | 492 ns |
| the same, and twice the mode capacitor | 0.589 / 0.609 / 0.563 | 517 ns |
| 3 um HA tail source and three times the mode capacitor | 0.591 / 0.614 / 0.565 | 452 ns |

More HA capacitance barely moves the ratio, because the HA estimate is held up by the input pair's flicker noise
and by the latch, while the wiring lowers the LA noise. The 4 um HA tail source is built, so the HA decision meets
its row, and `noise_mode_ratio` is listed. A trim array of fewer, longer fingers would carry less wiring on Di.

## Comparator over its power budget

The six times heavier HA load, the 4 um2 input pair and the HA keeper and tail raise the comparator's power
at tt to 495 nW against its own budget of 250 nW (302 nW before), and the row stays listed. The first stage
still charges Di to the rail after each decision, which is about 70% of its energy. The HA over LA energy is
0.32 at tt, so the project's own budget of 0.45 is now met, and the latch energy is 0.64 of the LA first stage.
(Run: `signoff sim signoff/suiva_sar.toml energy`.)

## Top-plate parasitic over one unit

The 4 um2 input pair raised the comparator's input capacitance in reset from 6.0 to 11.7 fF a side (hand AC
run at tt), so the top-plate parasitic, about 9.9 fF before, came to about 15.6 fF, more than the 14 fF unit that
the 4.1 fF dummy and the parasitic were meant to make together. The dummy plate is removed, and the parasitic
alone stands for the last unit. The remaining excess of about 1.6 fF is a gain error near 0.02%, or 0.1 LSB at
full scale.

## Energy bench split the energy through device probes

The energy bench took the first-stage charge from the tail device's current, so with the HA tail source added it
counted that current as latch energy (748 fJ in HA at tt instead of 343 fJ), until it summed both sources. On the
extracted core the devices are renumbered and those probes do not exist, so the bench failed and voided every
energy row. It now prints only what the supply currents give (LA and HA energy, their ratio, the comparator's
power and the decision time), and the row on the latch's share of the energy is listed as not measured.

The finger merge now names each merged device after the schematic device with the same model, gate, bulk,
drain and source nets and length (118 of 119; the one left is the input pair's dummies, which the schematic does
not hold). The energy bench probes the clocked tail switch XTSW, which carries the current of both tail sources,
on the schematic and the extraction alike: on the extracted core at tt the first stage takes 382 fJ in LA and
1311 fJ in HA, and the latch, SR latch and clock 372 fJ, so `latch_energy` reads 0.98 against 1.2 (`signoff sim
signoff/suiva_sar.toml energy --corner tt`).

## Mode-capacitor slip caught by the energy budget

With the mode capacitors' switches on the inverted mode, LA over HA energy moves from 0.32 to 0.42 at tt, still
under the 0.6 of `energy_ratio`, because most of the HA load is the HA trim parts. HA over LA noise moves from
0.517, 0.532 and 0.500 to 0.597, 0.624 and 0.569 at tt, ss_cold and ff_hot, so the fault now names
`noise_mode_ratio`. The HA-switch slip still fails `energy_ratio` (LA over HA 1.50 at tt). (Hand runs of the
energy and noise decks that signoff wrote, with the patched comparator.) On the extracted core
`noise_mode_ratio` already misses without the slip, so the slip cannot turn it from met to missed. There the
slip moves LA over HA energy from 0.403 to 0.458 at tt, past the project's 0.45 budget (`signoff sim` of the
energy bench on a patched copy after `make extracted`), so the fault now names `energy_ratio_budget`. The margin
is small: the slip moves about 27 fF of mode capacitance on each Di node (18 um2 of MIM), against an HA load
of which most is the HA trim parts.

## Trim step and reach budgets do not close together

The trim array follows T(w) = K ln((A + W - w)/(A + w)). On the schematic the nominal trim bench fits A = 59.7
units and K = 32.7 mV at ss_cold, and A = 57.8 units and K = 45.5 mV at ff_hot, so K grows 1.39 times between
those corners against about 1.35 in the plan. Fifteen steps of at most 2.8 mV at ff_hot then span only 30.3 mV
at ss_cold, even with exact words, and with quarter-unit words a table held to the step and residual budgets
reaches only 28.1 to 28.6 mV at ss_cold. Other weights for the quarter and half bits (0.15 to 0.66 units) gave no
better table. The table builder puts the specification's reach first and widens the step and residual budgets
together, never past the specification's 1.5 mV residual. On the schematic the best table reached 29.67 mV at
ss_cold with a largest step of 3.00 mV at ff_hot (`signoff sim signoff/suiva_sar.toml trim --corner
ss_cold,ff_hot --samples 0`), and `make trim-sweep` left at most 1.32 mV at ff_hot and 0.92 mV at ss_cold over
forced offsets from -30 to +30 mV.

The table with the best reach first put zero offset halfway between codes 15 and 16, so a part with no offset
kept 1.43 mV at ff_hot. The middle code now takes the word nearest zero offset, at a cost of 0.07 mV of reach.

## Trim reach lost to the extracted Di wiring

On the extracted core each Di node carries about 70 fF of wiring, against about 77 fF of LA capacitance on the
schematic, mostly to the trim array's n-well (25 fF) and to the other Di node (13 fF). The fit on the extracted
core gives A = 126 units at ss_cold and 122 at ff_hot, about twice the schematic's, and K ln((A + W)/A) at the
ends of the array falls to about 23 mV at ss_cold. With the table fitted on the schematic, the reach read 19.0
mV at ss_cold and 27.5 mV at ff_hot, and the search with 30 mV forced left 11.2 mV at ss_cold (`signoff sim` of
the trim bench on the extracted core, no samples). The array model is refitted on the extracted core (A = 132,
130 and 128 units, K = 35.4, 43.5 and 51.3 mV at ss_cold, tt and ff_hot). Where the budgets cannot give the
reach, the table builder now spreads the codes over the whole array in equal steps, with code 16 on the word
nearest zero offset: steps of 1.42 to 1.58 mV at ss_cold and 2.10 to 2.34 mV at ff_hot, and a reach of 22.5,
28.0 and 33.3 mV at ss_cold, tt and ff_hot (nominal trim bench on the extracted core). A first spread put zero
offset between codes 15 and 16, and the converter at tt then read -1 LSB on six of the eight inputs. A trim unit of longer fingers, with fewer of them, would carry less wiring
for the same capacitance; it is not built.

## Gain error from the extracted input wiring

On the extracted core the comparator's inputs carry about 6.9 fF more wiring each, so the top-plate parasitic
exceeds one unit by about 8.5 fF, a gain error near 0.12%. At tt the -899.4 mV input reads code 50 against 51,
within the 1 LSB of `dc_codes_typ`, and the other seven inputs are exact (`signoff sim signoff/suiva_sar.toml
dc_codes --corner tt`).

## Mismatch samples over their CPU budget

Measuring the mode and common-mode shifts on every sample took an ff_hot sample from about 86 s to 111 to 114 s
(`--samples 2`). Each bracket is now 8 mV either side of what the array model expects (3.2 mV for the found
code), a wide bracket is tried only for a key whose threshold falls outside, and the shifts are bisected to 0.25
mV. A sample takes 82 to 89 s at ff_hot and ss_cold on the schematic.

## Trim testbench traps

tb_trim reported every loaded word as unknown when `$isunknown` read an array element by an indexed expression
inside an automatic task, and a reset that started low through its declaration gave no edge, so the new tester
register stayed unknown. Reading the element into a local variable and pulsing the reset fixed both. They were
changed together, so which fix cured which symptom was not separated. (Run: `rtl/tb/run.py`.)

## Pin bench reads the shifted word

In the tester state CMP gives the offset at the shifted word, which lies between minus one step and zero
(-1.17 mV at tt), while a conversion uses the normal word. The pin bench adds the found code's shift from the
array model (1.27 mV at tt on the schematic) and prints the measured part as `offset_tester_mv`, so its
`offset_after_mv` rests partly on the model.

## Extracted core too slow to simulate

Magic extracts every trim finger as its own device, 1,644 MOS in all against about 130 in the schematic, and the
benches ran ten to twenty-five times slower on that netlist (the noise bench 24 minutes at tt against 1 minute).
`layout/merge_fingers.py` writes every set of parallel fingers (same model, gate, bulk, source and drain pair,
length and finger width) as one multi-finger device with the summed width and junctions, 119 devices, and the
benches simulate that netlist. On the trip bench at tt the merged and the unmerged extraction agree within 0.4%
on the trip levels, and the merged one runs in 8.8 s against 97 s.

## Power bench input

The power row converted +100.6 mV, although the reference charge of monotonic switching depends on the code. A
scan over eleven inputs at tt (`make power-scan`) shows VREF power highest at mid-scale: 0.2186 uW at +0.5 mV
against 0.1467 uW at +-899.4 mV, because the decisions then switch the two arrays in turn and each step finds
more capacitance still on VREF. VDDA varies only between 0.295 and 0.301 uW. The bench now converts +0.5 mV.
(Scan on the comparator of commit 3733fa4, whose power at +0.5 mV was 0.5173 uW.)

## Sampling bench operating point

The sampling bench's operating point converged only through ngspice's transient fallback, for the transient
and both AC analyses. Gmin and source stepping fail even for one switch alone in hold, because the boost and
charger nodes hold only charge, and the fallback left DH at 1.17 V and CT at 0.93 V at tt. The bench now starts
with uic from every node at 0 V, with the supplies and inputs ramped over 50 ns, and reads the switch
capacitance from 20 mV up and down ramps instead of AC (a single ramp read 6% high at ff_hot, because the held
switch leaks about 2 nA at 1 V, so the bench takes the difference of the up and down currents). From a real
power-up the first boost is 0.75 V at tt, 0.57 V at ss_cold and 0.95 V at ff_hot.

## Saved vectors

Every converter deck now saves only what its measures read. One DC input at tt took the same iterations, memory
and time with and without the saves (68.0 and 65.2 s CPU), so the converter's run time is the transient itself.

## Passives against transistors

The kit's MIM corner is a parameter of its model library, which `--at` cannot set, and the locked corners pair
each process with its own passive corner. `benches/crossings.toml` adds two corners (ss transistors with
best-case passives, ff with worst-case) for `make crossings` alone, outside CI.

## Layout

The first drawing followed an earlier netlist, and LVS found 76 PMOS against 80 and two missing nets. The device
table is now compared with the netlist device by device before each rebuild. The first DRC found Metal3 and
Metal4 pads of the mode capacitors' via stacks under 0.144 um2 (M3.d, M4.d) and TopMetal1 narrower than 1.64 um
over a half capacitor (TM1.a); stacks of more than one cut now get 0.4 um pads, and TopMetal1 covers the whole
MIM of each piece. The first extraction put 339 fF of wiring on DP, because crossing the trim rows gave DP parts
on both sides of the axis and every DP track ran the full width, the Di parts were spread over all trim rows,
and the well taps' VDDA tracks ran beside Di. The Di parts now sit in two rows next to the core, the Di and HA
node spines in reserved columns beside the axis, and only bit 8 of the Di parts is crossed; DP carries 70.7 fF.
With the DP and DN spines at 2.8 um from the axis, LVS merged DP, DN and CLKB, because the spines ran through
the mode capacitors' via stack pads; the spines are now at 2.1 um, and the script stops if a stack pad touches
another net's spine. (Runs: `signoff run signoff/comparator.toml --only drc,lvs,pex`.)

## CI time with the extracted core

`.ci/run` on a clean clone of commit de5004c, with an empty HOME and eight cores, took 23.5 minutes of wall time
and 175 CPU-minutes (`time`), the unit tests beside the sign-off. The unit tests took 7.1 minutes under that
load. The 60 trim mismatch samples on the extracted core are the largest part, and the CPU time is over the
150 CPU-minutes aimed at. That run failed only the faults check, because the HA-switch slip
patched the schematic alone and no longer matched the drawn core; both circuit slips now patch the schematic
and the layout together. The next run, on commit 258b176, ended SIGNOFF OPEN with only listed items (and
SIGNOFF PASS on the drawn core's own configuration) in 29.9 minutes of wall time and 195.5 CPU-minutes, the unit
tests taking 7.9 minutes beside the sign-off. On a 2-core machine that is about 100 minutes, inside CI's 120
minutes but with little room for the model and the flow, and over the 150 CPU-minutes aimed at.

Nearly every step of the trim bench is taken at its 2 ns limit, so its cost follows the simulated time. Its
reset phase, which only has to let the inputs and the comparator settle, was the converter's 833 ns; the
inputs are now driven through 1 kohm instead of 10 kohm (7.7 ns onto the array capacitance), the reset phase
is 150 ns, and the first evaluation starts at 200 ns instead of 500 ns, while the evaluation keeps the
converter's 833 ns. Every offset at tt, ss_cold and ff_hot (nominal, and three samples at each) stayed within
one or two steps of its bisection (`signoff sim signoff/suiva_sar.toml trim --samples 3`, against the CI run of
258b176 and a run at a 250 ns reset). A trim sample at ss_cold took 72 s instead of 105 s. `.ci/run` on a clean
clone of f723c3f, with a 250 ns reset, took 23.0 minutes of wall time and 155.4 CPU-minutes, the unit tests
6.7 minutes beside the sign-off; the 150 ns reset took another 8% off the trim bench at ss_cold. The clean
clone of 44e6786 (150 ns) took 22.8 minutes and 154.4 CPU-minutes.

The bisection of the offsets decided both ends of every bracket before it halved them, two evaluations a key,
which was a sixth of the evaluations of a trim sample. A bisection whose last interval lies between two inputs
that it decided has already shown that the threshold lies inside the bracket, so only the ends that its last
interval still touches are now decided, after the halving; a wrong bit there sends the key to its wide bracket
as before. The trim bench gave the same offsets, one ngspice run fewer and 15% less CPU time at tt (nominal and
three samples), the same offsets at ss_cold, and the pin bench the same offset at tt with one converter run
fewer.
`.ci/run` on a clean clone of 3987c93, with an empty HOME and eight cores, ended SIGNOFF OPEN with only listed
items and SIGNOFF PASS on the drawn core's configuration, in 21.0 minutes of wall time and 143.4 CPU-minutes
(`time`), the unit tests taking 9.2 minutes beside the sign-off. On a 2-core machine that is about 72 minutes.

The crossings (`make crossings`) were first run on the schematic comparator: HA over LA noise 0.545 at ss_cold
and 1.32 V, the other comparator rows met there, and the sampling bench met both rows at all four crossings
(82 and 80 ohm, 0.0001 and 0.077 LSB at the supply crossings; 186 and 45 ohm at the passive ones). On the
extracted core (`make crossings`, 6.8 minutes, every run kept going after a missed row):

| Crossing | Missed rows, with their figures | Met |
|---|---|---|
| ss_cold at 1.32 V | noise_mode_ratio 0.635; comparator_power 866 nW | sampling (82 ohm, 0.0002 LSB), noise, stage1_gain 8.33, decision_time_ha 305 ns, energy_ratio 0.402, latch_energy 0.88, tail_low 117 mV, tail_high 11 mV |
| ff_hot at 1.08 V | noise_mode_ratio 0.552; latch_energy 1.47; comparator_power 703 nW | sampling (80 ohm, 0.061 LSB), stage1_gain 7.00, energy_ratio 0.439, tail_low 138 mV, tail_high 75 mV |
| ss_cold, MIM bcs, 1.08 V | noise_mode_ratio 0.617; comparator_power 514 nW | sampling 186 ohm, decision_time_ha 491 ns, energy_ratio 0.405, latch_energy 0.91 |
| ff_hot, MIM wcs, 1.32 V | noise_mode_ratio 0.567; energy_ratio_budget 0.453; latch_energy 1.58; comparator_power 1178 nW | sampling 45 ohm and 0.013 LSB, stage1_gain 6.88 |

The energy rows hold at tt only and the noise ratio already misses at the nominal corners. The latch share grows
at ff and 70 C; which currents make it grow was not run down.

## Model bench over the CPU budget

The model bench makes its own block runs at every corner and mismatch sample, 63 runs in all, so it could not
simply repeat the trim bench. Its first cut took 48 s for the comparator alone at tt on an idle machine (the
tester's search and seven offsets at a 2 ns step limit), and a CI run loads every core, which made the trim
bench's samples take 1.7 times their idle time in the CI run of 3987c93 (86 s against 51 s). Sixty of those
would have taken the whole CI past 200 CPU-minutes. Four changes followed, each checked against a run of the
earlier version:

- Gear at a 5 ns step limit gave exactly the offsets of the 2 ns limit in the model bench's comparator runs,
  nominal circuit at tt, ss_cold and ff_hot, and 35% less CPU time (a hand run of `comparator_offsets` on
  the decks that signoff wrote, both limits). A run that leaves an output undecided or stops on a timestep
  too small is taken again at 2 ns and then at 0.7 ns, so a damped regeneration costs a rerun, never a wrong
  bit. The trim bench uses the same ladder: at 5 ns it printed exactly the figures of CI 3987c93 for the
  nominal circuit and two samples each at ff_hot and ss_cold (`signoff sim signoff/suiva_sar.toml trim
  --corner ff_hot,ss_cold --samples 2`), with no rerun, and a sample took 40 s instead of 51 s.
- The LA offsets are bisected only to 2 mV in a 4 mV bracket, because every LA decision carries at least 10
  LSB of redundancy; the HA offsets to 0.125 mV at 1 mV and 0.25 mV at 29 mV common mode.
- The noise estimate runs one clocked transient for the window and trip level of both modes and one deck of
  held copies for .noise, with a logarithmic sweep of 50 points a decade, instead of the noise bench's three
  copies in every transient. At tt it gave 0.071 mV in HA and 0.126 mV in LA, against 0.076 and 0.127 mV from
  the noise bench (run 3987c93).
- The sine has 1024 conversions (509 periods), which the model converts in about 1.7 s.

A nominal model run now takes about 36 s idle: 3 s for the switches and arrays, 1 s for the hold leakage,
24 s for the search and the offsets, 5 s for the noise estimate and 2 s for the model. Eight runs at ss_cold
and ff_hot (nominal and three samples each) took 312 s of CPU on a loaded machine (`signoff sim
signoff/suiva_sar.toml model --corner ff_hot,ss_cold --samples 3 -j 3`), with SNDR from 60.8 to 61.5 dB.

## Model against the transistors at the end of the range

At tt the -899.4 mV input converts to 50 on the transistors and to 51 on the model, one LSB apart and within
the 1 LSB of `model_agrees`; the other seven inputs agree, and all eight agree at ss_cold and ff_hot (`signoff
sim signoff/suiva_sar.toml dc_codes`, all three corners). The transistors see the 0.12% gain error of the
extracted input wiring. The model's measured steps hold 0.096% of it (step 1 reads 0.42537 V against
0.42578 V), short of the 0.11% that moves the centre of code 51 across its lower edge. Its arrays are
measured with both plates falling from 1 V, and the charge that the switches inject when they open, which
depends on the input, is not modelled. Neither was run down further.

## Capacitor-size slip in the array generator

The planted circuit fault for the model (`tests/faults/cdac_swapped_sizes.patch`) makes the array generator
type its own table of sizes with the last two swapped, so capacitor 9 holds 1 Cu and capacitor 10 holds 2 Cu
while the logic still weighs them 4 and 2. The model bench measures the steps from the regenerated arrays, and
its nominal SNDR falls from 60.8 to 61.3 dB to 52.3 to 52.5 dB at the three corners, under the 56 dB of
`sndr_nominal` (`signoff run signoff/suiva_sar.toml --only faults` on a copy that held this fault alone,
stopped once the fault's three runs had ended). Swapping capacitors 6 and 7 instead took the model of the tt
parameters to 33.7 dB, so the smaller slip was kept as the one that the row must still see.

## Comparator clock gate not timed

The first flow put a combinational generated clock on the clkc port, so OpenSTA timed the mode, the trim word
and the comparator's decision against it, but not the race at the gate between the enable register and CLK.
The synthesised gate had a generated name, OpenSTA infers no gating check on a gate that drives no register,
and check_setup listed clkc as unconstrained; by hand the enable reached the gate 0.2 to 0.4 ns after CLK. The
gate is now the kit's sg13g2_nor2b_1 placed by name (`comparator_clock_gate`), and two data checks at its pins
require the enable to change after CLK rises there and before it falls, with a multicycle pair that puts them
on those edges. Their slacks are 0.56 ns (hold) at the slow corner and 0.24 ns at the fast one, and both enter
the printed slacks: a scratch run with 900 ns added to the enable gave a setup slack of -112 ns, and one with
1 ns added to CLK's path to the gate a hold slack of -0.76 ns (`signoff sim signoff/suiva_sar.toml flow`).
The kit's latch-based gate sg13g2_lgcp_1 was not used, because its latch has no reset, so after power-up with
CLK idling low the comparator clock could sit high. The flow ends with no routing violation, a worst setup
slack of 8.72 ns (the 10 ns bound on RST_N) and a worst hold slack of 0.11 ns, with a 5% derate at both
corners, in about 2 CPU-minutes.

## Registers assigned twice at one edge

In the tester state the logic assigned track, track_n, mode and enable low and then high again at the same
edge. Synthesis keeps the last assignment, but Icarus showed a pulse of zero width, which the model's top
plates took for a sample (86 such events on the committed logic in the frame and tester testbenches). The
sequencer now assigns each register once an edge, and a Yosys equivalence check against the earlier logic
proved all 61 compared points equal. Every logic testbench now fails on an output event without a change.

## Logic bench around the model

The logic bench runs the model with ideal parameters around the logic on 525 frames: both ends of the range
and over range, a quarter LSB either side of 57 thresholds of decisions 1 to 6, a reset in mid frame, the
tester state in both signs followed by a normal frame, and 400 random inputs. Slips of the model were tried
one at a time on scratch copies (kT/C counted twice, LA and HA noise swapped, the leak's sign, the leak read
at the wrong voltage, R_on read at the plate, the common mode, the offset's sign), and each failed a test of
`tests/test_model.py`. The planted logic fault (`tests/faults/weight_six_binary.patch`, decision 6 summed
with weight 32) gave 433 failures, 279 of them from the model bench, and a copy that held this fault alone
gave PASS on `signoff run signoff/suiva_sar.toml --only faults`.

## Flow under an outer make

The flow ran alone through `signoff sim`, but in CI, where `make -j2 check` starts the sign-off, ORFS's make
inherited the jobserver, ran its stages side by side and stopped on a missing `2_1_floorplan.sdc`, so every
flow row was left without a value (`.ci/run` on a clean clone of 5540fd2). `flow/run.py` now removes the outer
make's variables before it starts ORFS, and a run under `make -j2` ended with the same four figures.

## Block run stopped on a timestep too small

In the same CI run the model bench of tt sample 6 stopped in its block run with a timestep too small on the
input node at 1.2018 us, as the measured track began, so `sndr` had no value for that sample. The same deck
passed at a 5 ns step limit. The block, leakage and window runs of the model bench now take the next shorter
step limit when gear stops (20, 5 and 2 ns for the block run), as the comparator runs already did; sample 6
then passed at 5 ns (`signoff sim signoff/suiva_sar.toml model --corner tt --samples 6`).
A first cut of that retry passed its step limit under the name of a loop variable of the deck writer, so every
block run got a limit of 11 s and stopped at once; a test now checks the transient line of each deck.

## Layout builds side by side

A clean-clone CI run of 171240c ended SIGNOFF FAIL, because the planted fault `ha_switch_polarity` could not
build its layout. The kit's PCell loader writes each PCell module with its defines into Python's temporary
folder as `<module>_pre.py`, imports it and deletes it, and signoff builds the faults side by side, so one build
deleted another's file and KLayout stopped with FileNotFoundError. The Makefile now gives every layout build a
temporary folder of its own, the script writes the GDS without timestamps through a partial file that it then
renames, and `tests/test_layout_build.py` starts three builds at once in three copies under one TMPDIR and
checks that they give the same bytes and leave nothing in that folder. A green run of that test proves no
absence of the race, only that the builds no longer share the loader's folder.

## Trim array redrawn

The first drawn array had 1,640 single 0.15 x 0.5 um fingers spread over about 170 um, and its wiring doubled
the fixed Di capacitance. Bits 4 to 8 are now 1, 2, 4, 8 and 16 copies of one 0.3 x 1.15 um cell of four units,
bits 0 to 3 single fingers of the same width, each bit's HA part six times its Di part, and the array is a
compact block right below the input pair. The cell's overlap and off-state capacitance is 0.24 of its switched
part, against 0.38 for the old finger (C-V runs of single cells at ss_cold, tt and ff_hot). Wiring on the merged
extraction of the final core (`python3 layout/wiring.py build/extracted/comparator_merged.spice`):

| Net | First drawn core (fF) | Redrawn core (fF) | Largest couplings on the redrawn core (fF) |
|---|---|---|---|
| DP | 70.7 | 27.4 | VDDA 10.6, VSS 4.1, DN 3.5, TAIL 2.0 |
| DN | 69.8 | 26.1 | VDDA 10.9, VSS 4.1, DP 3.5, MN 1.6 |
| HP | 215.3 | 65.6 | VDDA 48.3, TWB8 6.6, TWB7 3.3 |
| HN | 216.2 | 65.6 | VDDA 48.3, TWI8 6.6, TWI7 3.3 |
| LP | 25.8 | 18.6 | VDDA 7.4, VSS 3.4 |
| LN | 26.7 | 19.7 | VDDA 8.3, VSS 3.9 |
| INP | 6.9 | 3.0 | VDDA 2.0, DP 0.5 |
| INN | 6.2 | 3.1 | VDDA 2.2, DN 0.4 |

DP to DN couples 3.5 fF (13.1 fF before) and HP to HN 0.06 fF (44 fF). Without the DP to DN coupling, which
carries no current while both nodes ramp together, DP carries 23.9 fF against the layout budget of 25 fF. The
HA nodes stay under their 80 fF. The core is 113 x 187 um; the HA rows are 80 um wide and the row that holds
the small bits' HA parts 106 um. The model bench's `gain_error_pct`, taken from the measured array steps with
the top-plate parasitic, reads 0.045% at tt nominal and 0.028 to 0.053% over the corners and samples in the
sign-off run of a6ac196 (0.12% on the first drawn core), so the parasitic lies 0.14 to 0.27 of a unit over the
one-unit budget: within the quarter unit aimed at at tt and ss_cold, and up to 0.02 unit over it at ff_hot. Two faults of the first redraw are recorded from its runs: LVS found 36 unmatched
nets when a row never drew the joined gate bar of its trim parts, and DRC found 10 V1.c1 errors where the via
of a single-finger part stuck out past its strap; both are mended in the script.

## Latch source node beside the clock spine

With the redrawn array the trip bench and the noise bench at ff_hot stopped with "di_leave found nothing". XP,
the source node of the DP-side latch pair, ran a spine two columns from the CLKB spine over most of the core's
height and coupled 8.2 fF to it, while XN coupled almost nothing to any clock. At the evaluation edge CLKB fell,
XP dropped from 1.07 to 0.70 V and pulled LP 130 mV below VDDA, so the latch nodes' mean had already left VDDA
by the 20 mV that the benches measure from, and then crept back to just under it (hand run of the trip deck that
signoff wrote, ff_hot, LA). The spine placement now keeps the latch nodes and their sources, like Di, the HA
nodes and the inputs, two columns from every clock, mode and trim word spine; XP to CLKB is 2.0 fF and both
benches measure at ff_hot.

## Trim cell loses capacitance near the trip

With its channel at VDDA, a PMOS gate-capacitor cell is only about 0.1 V above threshold at the HA trip level at
ss_cold (515 mV with VDDA at 1.08 V), so its switched capacitance falls from 3.24 fF at Di = 0 to 2.75 fF at
the trip, 15.2% (`trim_unit` bench, ss_cold; 3.4% at tt and 0.4% at ff_hot). Ten geometries from 0.15 x 0.5 um
to 10 x 1 um lost 14.8 to 20% at a 523 mV trip (C-V runs of single cells at ss_cold), and every cell stays within
2% only up to about 0.22 V. A lower trip at ss_cold does not close it, because the NMOS-input latch's trip falls
from ss_cold to ff_hot (515, 449 and 385 mV HA), and ff_hot needs at least 0.27 V for `stage1_gain`. A three
times weaker LA keeper and a stronger HA keeper moved the LA trip by 4 mV. The row `trim_unit_flat` is listed;
closing it needs a trip level that rises from ss_cold to ff_hot.

## Trim slope across corners

The fitted slope K grew 1.44 times from ss_cold to ff_hot on the redrawn array with the VDDA tails (34.6 and
50.0 mV, nominal trim bench), while fifteen steps of at most 2.8 mV at ff_hot reach 30 mV at ss_cold only for
about 1.32 with the spread of A counted. The pair's gm/I at 1 mV common mode fell from 30.2 to 22.1 /V, because
the tail's current rises at ff and 1.32 V. Attempts, each on the nominal benches at ss_cold and ff_hot:

1. A wide, long tail of 1 x 40 um cut the ff_hot over ss_cold current only from 1.88 to about 1.74 times and puts
   about 1 pF of channel on the tail node, which kicks Di at every evaluation edge. Rejected.
2. A 16 x 0.25 um pair reached a gm/I ratio for K of 1.334, but adds about 5 fF of input capacitance. Rejected.
3. Half the tail current gave 1.343 and broke the HA decision time. Rejected.
4. The HA source alone from a 1.0 V source, 0.15 x 3 um, gave K ratio 1.339 and 491 ns at ss_cold (scratch copy
   on the schematic with the layout's wiring budget).
5. The whole HA tail from VREF, with the LA source switched off in HA, gave gm/I 30.9 and 24.2 /V, K ratio
   1.285 and A of 59.9 and 55.7 units (hand runs of the signoff decks on the edited extraction). Both tails from
   VREF gave a ratio of 1.273, but the LA decision at 0.5 V common mode took 735 ns at ss_cold, because the
   pair then has too little headroom below 1.0 V. The comparator has a VREF pin, its HA tail is a 0.15 x 1.8 um
   PMOS from VREF, and LA keeps its VDDA source.

On the final core K is 34.9, 39.1 and 44.4 mV at ss_cold, tt and ff_hot (ratio 1.27) and A is 64.1, 58.9 and
57.5 units (nominal trim bench in the sign-off run of a6ac196; the refit before it gave 34.5 and 44.9 mV), so
W/A is 1.99 at ss_cold. A is 7% larger in units at ss_cold,
because the cell loses capacitance there while the mode capacitor and the wiring do not, and that adds about
4% to the ratio of the steps between the corners.

## LA over HA energy after the redraw

With the HA tail on VREF and the old 28 fF mode capacitors, LA over HA energy rose from 0.403 to 0.474 at tt
against the project's 0.45 (energy bench), because the cut HA wiring and the 1.0 V HA supply lowered the HA
energy more than the LA energy. A 9 um mode capacitor (about 120 fF) took it to 0.427, but raised A to 88 units
at ss_cold and made the best table reach only 29.6 mV, with a 2.9 mV step at ff_hot. Six HA parts per trim unit
in place of five, with 46 fF mode capacitors and the HA source shortened to 1.8 um, give 0.434 at tt and a table
of 30.2 mV reach (energy and trim benches, nominal, on the extraction of each).

## Fine trim bits light

The first refit of the trim table on the redrawn core failed its own check: the three finest bits weighed 0.16 to
0.19, 0.39 and 0.89 units against 0.25, 0.5 and 1 (nominal trim bench, words with one bit toggled), so the four
fine bits summed to 3.4 units, 0.6 unit short of bit 4, and the word grid had a hole. Their switched part follows
L - 0.095 um on the extracted core, not the L - 0.065 um assumed. The fingers are now 0.16, 0.23, 0.36 and 0.615
um long, the largest miss is 0.061 unit (`trim_bit_weights`), and the table is built from the nominal weights.

## Trim bench measurements

The LA threshold at word 388 moved from between 10 and 12 mV to 4 mV when the cycle before it ran at word 0, so
the first LA fit had an rms error of 2.5 mV and codes 24 and 31 did not repeat. Each bisection step now orders
its cycles by word, HA before LA; the HA offsets were the same in both orders. The converter holds its word
static, so this is a bench effect. Fitting the bit weights one after another did not converge in a synthetic
test, so all weights are fitted together and scaled to the nominal total (with one bit held, its own 0.44 mV
step set the scale of bit 8 to about 2%). A bracket of exactly a power of two resolutions took one halving too
many from rounding, which cost the pin bench one converter run a corner. The nominal trim runs stall now and
then with a timestep too small at 5 ns and pass at 2 ns.

## Crossings on the redrawn core

`make crossings` on the tree of a6ac196 (every run kept going after a missed row):

| Crossing | Missed rows, with their figures | Met |
|---|---|---|
| ss_cold at 1.32 V | noise_mode_ratio 0.561, decision_time_ha 648 ns, energy_ratio_budget 0.469, comparator_power 735 nW | sampling, stage1_gain, energy_ratio, latch_energy 1.02, decision_time 211 ns, tail levels |
| ff_hot at 1.08 V | latch_energy 1.67, comparator_power 693 nW | sampling, noise rows, stage1_gain, energy_ratio, tail levels |
| ss_cold, MIM bcs, 1.08 V | noise_mode_ratio 0.581, comparator_power 496 nW | sampling, decision times, energy_ratio, energy_ratio_budget, latch_energy |
| ff_hot, MIM wcs, 1.32 V | energy_ratio_budget 0.513, latch_energy 1.87, comparator_power 1090 nW | sampling, noise rows, stage1_gain |

The HA decision at ss, 0 C and 1.32 V is new: the HA tail runs from VREF, so its current does not follow the
supply while the keepers lift the HA trip level. Each missed crossing is listed in `signoff/pending` under a
`crossings:` key.

## Trim sweep and drift on the redrawn core

`make trim-sweep` on the tree of d76aadc forced offsets from -30 to +30 mV in 5 mV steps onto the nominal
comparator: the search left at most 1.07 mV at ss_cold (codes 1 to 31) and 1.35 mV at ff_hot (codes 5 to 27).
`make drift-ends` trimmed the nominal part with -30 and +30 mV forced at 27 C (codes 3 and 29, 0.97 and 0.43 mV
left) and measured it again with the code kept: -1.03 and +1.48 mV at 0 C, +4.29 and -3.71 mV at 70 C, about
the tenth of the cancelled offset that a slope following the absolute temperature gives over 43 K.
`make drift` on the tree of 4063995 (20 samples and the nominal circuit at tt, each trimmed at 27 C) left at most
1.11 mV at 27 C, 1.23 mV at 0 C and 1.53 mV at 70 C, one sample just over the 1.5 mV to which the trimmed offset
is held at each corner (0.94 and 1.28 mV on the first drawn core).

## Rows still open, with their attempts

Each row below is listed in `signoff/pending` and printed by every sign-off with its figure. The figures are
those of CI 4063995, which gave the same figures as the sign-off run of a6ac196, unless a run is named.

| Row | Best figure | Attempts recorded above |
|---|---|---|
| `trim_reach` (specification, 30 mV) | 29.80 mV at worst over the ss_cold samples, 58 of 60 samples at 30 mV or more, 30.19 mV nominal | on the first core the table on the schematic (29.7 mV), the same table on the extracted core (19.0 mV) and the array spread over the whole table (22.1 mV); on the redrawn array the VDDA tails (K ratio 1.44, 29.2 mV at best for a 2.8 mV step), the HA tail from VREF with 28 fF mode capacitors (30.4 mV in the table, LA over HA energy 0.47), with 120 fF mode capacitors (29.6 mV), and with six HA parts and 46 fF (30.2 mV in the table, 29.8 to 30.2 mV measured), under "Trim slope across corners" and "LA over HA energy after the redraw" |
| `trim_unit_flat` (project, 2%) | 15.2% at ss_cold | ten cell geometries, a lower LA trip and a stronger HA keeper, under "Trim cell loses capacitance near the trip" |
| `noise_mode_ratio` (project, 0.55) | 0.511 to 0.579 | four on the schematic under "HA did not halve the noise", three on the first extracted core under "HA over LA noise and the HA decision on the extracted core", and on the redrawn core 28, 85, 110 and 120 fF mode capacitors with five HA parts (0.577 to 0.596 at ss_cold) and 28 and 46 fF with six (0.579 to 0.582), hand runs of the noise decks that signoff wrote and `signoff sim` of the noise bench |
| `comparator_power` (project, 250 nW) | 682 nW at tt | two ways to stop the tail after the decision, both removed, under "Stopping the tail after the decision"; the redrawn array lowered it from 750 nW |

`trim_forced_residual` is met on the redrawn core, 0.97 mV at worst with +30 and -30 mV forced. The reach misses
on two ss_cold samples by at most 0.2 mV. With five pins the reach at ss_cold and the largest step at ff_hot pull
against each other: fifteen steps of at most 2.8 mV at ff_hot span 30 mV at ss_cold only while the steps grow
at most 1.4 times between the corners, and on the redrawn core they grow about 1.33 times at the middle of the
array and 1.36 times near its ends. The table widens its residual budget toward the specification's 1.5 mV to
reach 30 mV, so it leaves up to 1.49 mV at ff_hot in the model, and `offset_trimmed` reads 1.22 mV at worst.

## CI time of the redrawn core

`.ci/run` on a clean clone of d76aadc, with an empty HOME and eight cores, ended SIGNOFF OPEN for
`signoff/suiva_sar.toml` with only listed items and all four faults caught, but SIGNOFF FAIL for the drawn core's
own configuration: its decision deck fed the new VREF pin from `{vref}`, which that configuration's corners did
not define, so ngspice stopped. Its corners now give the 1.0 V reference. That run took 28.4 minutes and 189.2
CPU-minutes (`time`: 187.3 user, 1.9 system), while other runs shared the machine for part of it. `.ci/run` on a
clean clone of 4063995, alone on the machine, ended SIGNOFF OPEN with only listed items and all four faults
caught, and SIGNOFF PASS for the drawn core, in 26.2 minutes of wall time and 185.7 CPU-minutes (`time`: 183.7
user, 2.0 system), the unit tests (472 passed, 1 xfailed) taking 7.6 minutes beside the sign-off. That is over
the 150 CPU-minutes aimed at; on a 2-core machine it comes to about 95 minutes, inside CI's 120.

The benches' own processor times (the `ngspice CPU` line of each command bench, sign-off run of a6ac196) were
53.9 minutes for the trim bench (63 runs, about 40 s a mismatch sample and 3.5 to 4 minutes a nominal run),
46.8 minutes for the model bench (63 runs, about 45 s each), 37.6 minutes for dc_codes and 12.1 minutes for the
pin bench. The trim and model benches each make their own search and bisections on every sample, because a
bench gives figures under its own name only (a throw-away configuration whose bench printed another bench's
figure gave that figure no value). A trim evaluation costs about 0.8 s of processor time, and half or more of
each 983 ns cycle lies after the HA decision (505, 430 and 325 ns at ss_cold, tt and ff_hot). The bit weights and the LA fit added about 50 s to each
nominal trim run, and the wider brackets of the larger steps one bisection step to the found code and to the
pin bench. The changes of the benches that this CI carries (brackets from where the search ended, states
measured once, a 2 ns window run in the model bench, one halving fewer on brackets of a power of two) took
about 18 CPU-minutes off on the first drawn core.

## CI time with the model bench

`.ci/run` on a clean clone of ce114a1, with an empty HOME and eight cores, ended SIGNOFF OPEN with only the
rows of `signoff/pending` open and all four faults caught, and SIGNOFF PASS on the drawn core's
configuration, in 23.3 minutes of wall time and 159.2 CPU-minutes (`time`: 157.4 user, 1.7 system), the unit
tests taking 6.6 minutes beside the sign-off. The 63 model runs took 43 minutes of run time in all (41 s
each, one of them rerun at 5 ns in its block run), the trim bench 62 minutes (91 in CI 3987c93, before the
5 ns step limit), dc_codes 21 minutes and the flow 1.7 minutes. On a 2-core machine the whole CI takes about
80 minutes.

## Linearity and spectrum on the model

`make linearity` on the tree of 5540fd2 ran the model bench on the nominal circuit at the three corners (81 s
on two cores) and then the model on a ramp of 16712 conversions (16 a code) and a sine of 8192 conversions at
each corner (69 s). DNL was -0.19 to +0.13 LSB at tt and ss_cold and -0.37 to +0.19 LSB at ff_hot, INL at most
0.33 LSB, no code was missing, SNDR 61.49, 61.51 and 61.05 dB and SFDR 83.1, 84.4 and 74.3 dBc; the table is
in the datasheet. The model bench's own 1024-point SNDR of the same runs was within 0.22 dB of these. With the
ideal parameters the same steps gave DNL 0 to +0.06 LSB and 61.53 dB, against 61.51 dB for an ideal 10-bit
converter at -0.45 dBFS. No run failed. A garbled, missing or incomplete parameter file, a bench log without
its SNDR, a model run that stops and a missing table marker each stopped the script with a message (runs by
hand on copies); these cases are not committed tests.
