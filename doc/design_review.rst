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
     - Bootstrapped NMOS gate, taken below VSS while holding. The first cut uses a plain gate, which meets the
       typical corner only; the bootstrap is listed as open.
     - ``sampling`` bench, rows ``sampling_ron`` (at most 600 ohm at ss_cold) and ``sampling_droop`` (at most
       0.5 LSB at ff_hot on +899.4 mV).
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
     - ``trim`` bench figure ``ha_offset_shift_mv`` (HA offset at 29 mV against 1 mV common mode).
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
