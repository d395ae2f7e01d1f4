Design review
=============

The plan was reviewed before design work by reviewers who had only the specification and the plan. Each
finding below has a failing case, a severity, the fix taken into the design and the test or run that covers
it. Budgets that the specification does not name are the project's own rows in ``signoff/suiva_sar.toml``,
outside the locked limits.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - ID
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - DR-1
     - A plain transmission gate at ss, 1.08 V, 0 C is near threshold at mid-scale, so R_on varies by tens of
       kilohms. Widening it raises the hold leakage at ff, 1.32 V, 70 C to tens of LSB of droop.
     - fatal
     - Bootstrapped NMOS gate, taken below VSS while holding.
     - ``sampling`` bench, rows ``sampling_ron`` (at most 600 ohm at ss_cold) and ``sampling_droop`` (at most
       0.5 LSB at ff_hot on +899.4 mV), and the ``model`` bench, whose model takes R_on(V) and the hold
       leakage from a run of the switches of every sample (row ``sndr``).
   * - DR-2
     - A wide switch and the comparator input add 45 fF to a 12 fF unit, which is a 0.54% gain error and 2.5
       LSB at the ends of the range.
     - serious
     - Small switch, Cu about 14 fF, a dummy sized so that dummy plus parasitic make one Cu.
     - The -899.4 mV and +899.4 mV inputs of ``dc_codes`` at every corner.
   * - DR-3
     - The smallest cap_cmim gives a 3 mV trim step, twice the 1.5 mV limit after a sign-only search.
     - serious
     - Trim units are sg13_lv gate capacitors of a few tenths of a fF, behind a monotone table with fine
       steps near zero.
     - ``trim`` bench figures ``step_zero_mv`` and ``offset_after_mv``.
   * - DR-4
     - A strong-inversion input pair at 1 mV common mode has gm/I near 2 /V, which triples the noise and makes
       the trim step depend on common mode.
     - serious
     - Starved first-stage tail, so the pair stays in weak inversion.
     - ``noise`` bench figures ``gm_id_1mv`` and ``gm_id_500mv``.
   * - DR-5
     - A clock gate that idles low leaves the comparator evaluating during tracking, and freezes the input
       pair's channel charge onto the top plates at the end of tracking (1.1 to 1.3 LSB at both ends of the
       range), with a twelfth evaluation in each frame.
     - serious
     - The comparator clock is the inverted CLK gated by the conversion enable, so it idles in reset.
     - Icarus frame bench (exactly eleven evaluations per frame, none during tracking, idle in reset) and the
       +-899.4 mV inputs of ``dc_codes``.
   * - DR-6
     - The trim is searched at 1 mV common mode, but the HA steps start at 29 mV with no redundancy, so a trim
       effect that moves with common mode shifts the step-6 threshold.
     - serious
     - Step 6 switches 14 Cu, which leaves 2 LSB of redundancy, and the weak-inversion pair keeps the trim
       effect nearly independent of common mode.
     - ``trim`` bench figure ``ha_offset_shift_mv`` (HA offset at 29 mV against 1 mV common mode), and the
       ``model`` bench, whose model takes the HA offset at 29 mV and 1 mV common mode of every sample and
       interpolates it at each step's common mode (rows ``sndr`` and ``sndr_nominal``).
   * - DR-7
     - The mode released at r12 while the Di nodes were still high, so the mode capacitor kept a charge.
     - minor
     - The mode returns to LA at r1 and goes to HA at r6, both while the comparator is held in reset.
     - Icarus frame bench (mode changes only while the comparator clock is low).
   * - DR-8
     - The energy target of 0.45 did not follow from the rule for the latch energy, and the open mode branch
       adds load in LA.
     - minor
     - Latch, SR latch and clock energy held to 1.2 times the LA first-stage energy; mode capacitor sized for
       an HA-to-LA Di capacitance of 4.0 with the open branch counted.
     - ``energy`` bench figures for the first stage and the latch apart.

A second reading of the plan and the specification found two more cases. Neither was simulated when it was
found.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - ID
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - DR-9
     - The tester could not run the trim search through the macro's pins. With both inputs at 0.5 V the
       first decision is made in LA, and the DAC has moved by the HA decisions, so the raw CMP bit of a
       normal frame does not give the sign of the HA offset at 1 mV common mode.
     - serious
     - A tester state: SAMPLE held high past r1 keeps the switches closed with the plates at VREF, puts the
       comparator in HA and clocks it in every period, and CMP follows its decision. The tester drives both
       inputs to 1 mV and searches as usual.
     - Icarus testbench ``tb_tester`` (switches closed, HA, one evaluation per period, a normal frame after
       release), and the ``pin_trim`` bench: the whole converter as transistors with its logic in the tester
       state, the search on TRIM[4:0] from CMP with both inputs at 1 mV, then the offset left at the found
       code bisected through the pins, row ``pin_offset_trimmed``. At tt it finds code 16, as the
       comparator bench does, and leaves 0.33 mV (``signoff sim signoff/suiva_sar.toml pin_trim --corner
       tt``).
   * - DR-10
     - A sign-only search leaves up to one trim step, and the steps toward the ends of the table are coarse,
       so a part with an untrimmed offset of about 25 mV can keep more than 1.5 mV after trim. Mismatch
       seeds that stay near zero use only the fine steps and cannot show it.
     - serious
     - Not fixed yet. Equal steps with a half-step shift of the array word during the search would leave at
       most half a step either way, but equal steps wide enough for ±30 mV at ss_cold are about 2.7 mV at
       tt, which breaks the project's row on the step near zero (at most 1.2 mV); keeping fine steps near
       zero needs half-unit shifts, so a half-unit part in the array as well.
     - ``trim`` bench, row ``trim_forced_residual``: the search with +30 and -30 mV forced onto the input
       leaves 13.6 mV at tt (``signoff sim signoff/suiva_sar.toml trim --corner tt --samples 0``). The
       mismatch samples show it too at ff_hot, where the untrimmed offset spreads to a sigma of 10.3 mV and
       5 of 20 samples keep more than 1.5 mV, up to 4.29 mV (row ``offset_trimmed``, ``signoff sim
       signoff/suiva_sar.toml trim --corner ff_hot``). Both rows are listed as open.

A second review covered the comparator and the trim after the first transistor design had converted every DC
input. DR-11, DR-12 and DR-17 came from reading the benches and their logs, the others from budgets and hand
calculation.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - ID
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - DR-11
     - The latch fired on its inputs' leakage, at Di = 128 mV at ff_hot (305 mV at ss_cold), so the latch's
       mismatch reached the input with a gain of about 3 and the untrimmed offset spread to a sigma of 10 mV at
       ff_hot. The tail node fell to -0.8 V at each evaluation edge.
     - serious
     - A keeper on each latch node, released by the node's own inverter, so the latch fires where an input
       carries more than the keeper current. Long tail sources that conduct all the time, clocked by a short
       switch below them.
     - ``trip`` bench at every corner, rows ``tail_low`` and ``tail_high``; ``noise`` bench, row
       ``stage1_gain`` (at least 6); ``trim`` bench on 20 samples, row ``offset_sigma`` (at most 3 mV). At ff_hot
       the latch nodes leave VDDA at Di = 138 mV at 70 C and 181 mV at 27 C (31 and 98 mV before), ``signoff sim
       signoff/suiva_sar.toml trip --corner ff_hot`` and the same with ``--at temp=27``. The drift of the
       trimmed offset from 27 C to 70 C is in the design notes.
   * - DR-14
     - HA noise was 0.66 of LA at tt, because the noise follows the charge at the decision and HA fired at a
       lower Di.
     - serious
     - A trip level set by the keepers, a 5 um keeper added in HA, a 4 um2 input pair against flicker noise, and
       six times the LA capacitance in HA (five HA parts per trim unit and a larger mode capacitor).
     - ``noise`` bench, row ``noise_mode_ratio`` (HA over LA at 29 mV common mode, at most 0.55, every
       corner), with the latch's own noise in the estimate. The mode-capacitor slip moves this row, but on the
       extracted core the row already misses, so the slip's planted fault is caught by ``energy_ratio_budget``.
   * - DR-15
     - Four times the LA charge and a higher trip could leave the HA decision unfinished within the 833 ns for
       which CLK is low at ss_cold.
     - serious
     - A second tail source switched in for HA, which halves the HA ramp time at no cost in noise.
     - ``noise`` bench, row ``decision_time_ha`` (HA decision at 0.49 mV and 1 mV common mode, at most 600 ns,
       every corner).
   * - DR-12
     - The LA-minus-HA offset and the HA offset change from 29 mV to 1 mV common mode were measured on the
       nominal circuit, where they are zero by symmetry.
     - serious
     - Both are bisected on every mismatch sample at every corner.
     - ``trim`` bench on 20 samples at every corner, rows ``la_ha_offset`` (within 8 mV) and
       ``ha_offset_shift`` (within 2 mV), and the ``model`` bench, which bisects the LA offset at the five LA
       common modes and the HA offset at 29 mV and 1 mV on every sample after the tester's search (row
       ``sndr``, 20 samples at every corner).
   * - DR-13
     - With half-unit words the trim table either missed the reach or left more than 1.5 mV, and the step near
       zero bounded only a search without a shift.
     - serious
     - A 9-bit array with quarter- and half-unit bits, and a table of equal offset steps built from the quantized
       words with a fitted array model. The bound on the step near zero gave way to a bound on every step.
     - ``trim`` bench, row ``trim_step_max`` (at most 2.8 mV between neighbouring codes, at both ends of the
       table and across the largest carry); unit tests of the tables against the model at ss_cold, tt and ff_hot;
       ``make trim-sweep`` (forced offsets from -30 to +30 mV in 5 mV steps at ss_cold and ff_hot on the
       schematic, worst residual 1.32 mV at ff_hot). The reach misses on the extracted core and is listed.
   * - DR-16
     - A half-step shift of the wrong sign ends the search one code away, between half and one and a half steps
       from zero.
     - serious
     - In the tester state the logic applies a second table whose words lie half a step toward the next higher
       code, and the search takes the lowest code whose majority is 0.
     - Unit tests with planted offsets at +-0.3 and +-0.7 of a step from a code, in both signs, each ending
       within half a step; Icarus ``tb_tester`` (shift present in the tester state only) and ``tb_trim`` (both
       tables against the Python words); ``pin_trim`` bench through the pins.
   * - DR-17
     - The power row converted one mid-scale input, while the reference energy depends on the code, and the
       sampling bench's operating point came only from ngspice's transient fallback.
     - minor
     - A scan over eleven inputs at tt found the most power at mid-scale (0.5173 uW at +0.5 mV against 0.4415 uW
       at -899.4 mV), and the power bench converts +0.5 mV. The sampling bench starts with uic from every node at
       0 V, with its supplies and inputs ramped over 50 ns.
     - ``make power-scan``; ``power`` and ``sampling`` benches at every corner, with no fallback in their logs.

A third review covered the trim and the comparator's energy after the core was drawn, with a table search on
the trim model, C-V runs of single trim fingers, a clean-clone CI run and ten fresh DC inputs. DR-19, DR-20 and
DR-22 concern the first-stage stop, which is not built yet, and stay open.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - ID
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - DR-18
     - With K growing 1.38 times from ss_cold to ff_hot, no quarter-unit table gives 30 mV of reach, a 2.8 mV
       largest step and a 1.4 mV residual together; the 0.15 x 0.5 um unit lost switched capacitance near the
       HA trip at ss_cold.
     - serious
     - The HA tail runs from VREF, so the pair's current no longer rises at ff and 1.32 V, and the array is one
       replicated 0.3 x 1.15 um cell. K grows 1.27 to 1.30 times. The cell still loses 15% of its switched capacitance
       up to the trip at ss_cold; no cell geometry avoids it at that trip level, and that row is listed.
     - Nominal ``trim`` bench (A and K of each mode at its trip level, each bit's weight) at every corner;
       ``trim_unit`` bench, row ``trim_unit_flat`` (listed); rows ``trim_reach`` (listed, 29.8 mV at worst),
       ``trim_step_max``, ``trim_forced_residual`` and ``offset_trimmed`` over 20 samples.
   * - DR-19
     - At 0.1 mV and ff_hot both latch nodes fall together, so the first inverter to switch is no completion,
       and a stop on it would leave the latch hung.
     - serious
     - Open: the stop on completion (skewed detectors, not latched) is not built yet.
     - Not run yet.
   * - DR-20
     - Once the first stage stops, the latch, SR latch and clock energy (372 fJ a decision) puts
       ``latch_energy`` at 2.4 to 2.7 against 1.2.
     - serious
     - Open: the latch and clock energy is not cut yet; the row holds at 1.12 at tt without the stop.
     - ``energy`` bench, row ``latch_energy``.
   * - DR-21
     - Large fingers of another geometry are not binary across corners (bit 8 of 1 x 2 um fingers 64.9 units at
       ss_cold, 63.35 at ff_hot), which makes the middle carry non-monotone.
     - serious
     - Bits 4 to 8 are 1 to 16 copies of one cell, and bits 0 to 3 single fingers of the same width, their
       lengths set from the measured weights.
     - Nominal ``trim`` bench, row ``trim_bit_weights`` (largest miss 0.061 unit against 0.125 at ss_cold and
       ff_hot).
   * - DR-22
     - The stop alone leaves the comparator at about 400 to 550 nW against its 250 nW budget.
     - serious
     - Open: the budget stays at 250 nW and ``comparator_power`` stays listed (682 nW at tt).
     - ``energy`` bench, row ``comparator_power`` (listed).
   * - DR-23
     - Two layout builds at once under one TMPDIR break the kit's PCell loader, and a planted fault could not
       build its layout.
     - serious
     - Every layout build gets a temporary folder of its own, and the GDS is written without timestamps.
     - ``tests/test_layout_build.py``: three builds at once in three copies under one TMPDIR give the same
       bytes; the faults check of the sign-off.
   * - DR-24
     - The extracted input wiring put the top-plate parasitic 8.5 fF over one unit, a 0.12% gain error, and a
       fresh input 0.3 LSB above a step-3 threshold read one code low.
     - minor
     - The inputs run on short tracks inside the Di spines, 3.0 and 3.1 fF a side against 6.9 and 6.2 fF. The
       parasitic lies 0.14 to 0.27 of a unit over the one-unit budget, within a quarter unit at tt and ss_cold
       and up to 0.02 unit over it at ff_hot.
     - ``model`` bench figure ``gain_error_pct`` at every corner and sample (0.028 to 0.053%); ``dc_codes`` at
       every corner.
