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
