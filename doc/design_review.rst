Design review
=============

The plan was reviewed before design work, and a second set of cases was
worked through the plan later. Each row gives the failing case, its severity,
the fix or the reason for none, and the test or run that covers it. Figures
are from the schematic; the run is named in each row.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 32 24

   * - Row
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - A bridging path idling at 20 nA against 11.9 nA of full-scale output
       swings by +-60 % and gives several dB between source and sink.
     - serious
     - The bridging units and the class A source idle at 120 nA. The output
       stage is current mode (mirrors and a fixed size split), so its swing
       does not enter the gain. Nonlinearity is below 0.07 % and the
       source/sink difference below 0.05 dB at every corner.
     - rows nonlinearity_source, nonlinearity_sink and source_sink_difference
       (``signoff run``); model_agreement is pending until the model exists.
   * - R2
     - A 1.5 nA LSB with 5 % units exceeds the 2 nA step at the major carry
       under mismatch.
     - serious
     - LSB 1.21 nA at typical, units of 72 um2 (NMOS) and 24 um2 (PMOS)
       with about 2.4 % sigma. Worst step 1.79 nA over 30 samples.
     - rows dac_step and dac_step_mismatch.
   * - R3
     - Small matching areas gave 18 to 24 nA of random input offset.
     - serious
     - The pair, the input devices and the output mirrors are long and large
       (pair units 24/48 um, output mirrors at L = 100 to 120 um). The
       measured random offset is 13.2 nA sigma at the input, above the 8.4 nA
       of the plan, and the DAC still covers the worst of 30 samples with
       393 pA to spare at the output.
     - row dac_covers_offset (30 samples) and the untrimmed offset printed by
       the dac testbench.
   * - R4
     - Attenuation as a fitted slope hides curvature, so 25 nA could give
       less than 500 pA after offset.
     - serious
     - Curvature is below 0.07 %, and the least output at +-25 nA with the
       27 C code is 800 pA or more on the nominal die at 0, 27 and 70 C.
     - row main_figure; ``make trim-mismatch`` records 30 samples.
   * - R5
     - A weak-inversion transconductor made the gain follow rppd and
       temperature by up to 0.9 dB.
     - serious
     - The gain is a product of size ratios (``2ak / (1 + k + 2a)``, the
       transconductor mirror and the bridging split), so it holds within
       29.51 to 29.56 dB at every corner and both ``vctrl`` extremes.
     - attenuation rows at three corners; ``make crossings`` with the
       passives at the corner opposite the transistors.
   * - R6
     - Output-stage bias hung on ``vctrl``, so the zero-input output moved
       by over 100 nA.
     - serious
     - Every quiescent current is a mirror of the bias unit. ``vctrl`` moves
       the untrimmed output offset by about 0.7 pA per 10 mV.
     - attenuation rows at ``vctrl_error`` +-10 mV, offset_trimmed at every
       corner, project rows offset_trimmed_vctrl and main_figure_vctrl,
       ``make crossings`` at tt 3.0 V and 3.6 V.
   * - R7
     - The planned transconductor was cut off at slow_cold and the chain
       inverted.
     - serious
     - The transconductor is a PMOS mirror of the ``firstout`` diode, with
       its source on vdd, so it keeps its gate drive at every corner. The
       chain is non-inverting by construction (architecture, signal path).
     - tests ``test_no_attenuation_raises`` and
       ``test_function_inverted_fails``; linearity rows at slow_cold.
   * - R8
     - A dead bias passed six DC rows with zero offset and a flat DAC.
     - moderate
     - Each DC testbench fails its run when the unit current, the slope or
       the DAC span is below half of the expected value. ``monotonic``
       needs every step positive. The start-up row compares a ramped start
       with a start in the on state.
     - planted fault ``startup_cut`` (startup_bias row); tests of the
       dead-circuit guard in ``tests/test_guard.py`` and
       ``tests/test_bench.py``.
   * - R9
     - A constant-gm DAC unit rises 13 to 20 % from 27 to 70 C, so a die
       trimmed with a large code drifts past 150 pA.
     - moderate
     - The DAC reference is temperature flat (``I_DREF`` within 1 % over 0
       to 70 C). The DAC span moves by 0.64 % at typical.
     - project row dac_span_drift; ``make trim-mismatch`` records the trim
       testbench on 30 samples at 0 and 70 C (worst 106 pA at 70 C).

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 32 24

   * - Row
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - S1
     - With only constant-gm references, a die trimmed with 28 nA drifts by
       130 to 205 pA at the output at 70 C, while the nominal-die drift row
       passes.
     - serious
     - The bias block has a temperature-flat DAC reference with its own port
       ``dacref``.
     - project row dac_span_drift (at most 10 % at 0 and 70 C against 27 C,
       every corner).
   * - S2
     - The allowed +-10 mV on ``vctrl`` could move the offset beyond the trim
       range, and no row ran offset or coverage off nominal ``vctrl``.
     - serious
     - ``vctrl`` drives gates only and every current is a mirror, so the
       offset moves by about 0.7 pA per 10 mV (dac testbench, typical,
       schematic).
     - project rows offset_trimmed_vctrl, main_figure_vctrl and
       dac_covers_offset_vctrl.
   * - S3
     - Rows required on the extracted core could be judged on the schematic
       core when both definitions of core are loaded.
     - moderate
     - Not built yet, because no block is drawn. When core is drawn, the
       testbenches take core from the configuration only, an analog
       configuration runs the linearity and 27 C trim rows on the extracted
       core, and a second definition of core fails the run.
     - open item ``extracted_core`` in ``signoff/pending``.
