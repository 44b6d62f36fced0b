Design review
=============

The plan was reviewed before design work, a second set of cases was worked
through it later, and the first cut and the plan for mismatch, layout and
the model were reviewed after that. Each row gives the failing case, its
severity, the fix or the reason for none, and the test or run that covers it.
Each figure names its run and says whether it comes from the schematic or
from extracted layouts. "CI run" means ``signoff run signoff/divimo.toml`` in
``.ci/run``. Rows up to L7 quote the CI run of their time, with the core and
the bias extracted and the trim DAC as schematic, except where a row says
that all three cells were extracted. Rows D3, D5 and D7 quote the CI run with
the core, the bias and the trim DAC extracted, and rows D1, D2, D4 and D6 the
CI run of ``signoff/closed_loop.toml``, with the bias and the trim DAC
extracted and the loop core as a schematic.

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
     - The bridging units and the class A source idle at 100 nA. The output
       stage is current mode (mirrors and a fixed size split), so its swing
       does not enter the gain. Nonlinearity is below 0.06 % and the
       source/sink difference below 0.05 dB at every corner (CI run).
     - rows nonlinearity_source, nonlinearity_sink and source_sink_difference
       (``signoff run``); model_agreement is pending until the model exists.
   * - R2
     - A 1.5 nA LSB with 5 % units exceeds the 2 nA step at the major carry
       under mismatch.
     - serious
     - LSB ``I_DREF / 77``, 1.30 to 1.31 nA with 100 nA of ``I_DREF``
       (``make crossings``, schematic), units of 144 um2 (NMOS) and 48 um2
       (PMOS). Worst step 1.70 nA over 300 samples (``make dac-mismatch``)
       and 1.46 nA without mismatch at fast_hot (CI run), all three cells
       extracted.
     - rows dac_step and dac_step_mismatch.
   * - R3
     - Small matching areas gave 18 to 24 nA of random input offset.
     - serious
     - The output-stage sinks mirror a strong-inversion sink reference, and
       the output devices are long and wide (see M1). The untrimmed offset
       is 6.65 nA sigma at the input over 300 samples, below the 8.4 nA of
       the plan (``make dac-mismatch``, core, bias and trim DAC extracted).
     - row dac_covers_offset (30 samples), project row dac_offset_sigma,
       ``runs/dac_mismatch.txt``.
   * - R4
     - Attenuation as a fitted slope hides curvature, so 25 nA could give
       less than 500 pA after offset.
     - serious
     - Curvature is below 0.06 %, and the least output at +-25 nA with the
       27 C code is 792 pA on the nominal die and 771 pA over the 30
       samples at 0, 27 and 70 C (CI run).
     - row main_figure; ``make trim-mismatch`` records 30 samples.
   * - R5
     - A weak-inversion transconductor made the gain follow rppd and
       temperature by up to 0.9 dB.
     - serious
     - The gain is a product of size ratios (``2ak / (1 + k + 2a)``, the
       transconductor mirror and the bridging split), so it holds within
       29.50 to 29.55 dB at every corner and both ``vctrl`` extremes (CI
       run).
     - attenuation rows at three corners; ``make crossings`` with the
       passives at the corner opposite the transistors.
   * - R6
     - Output-stage bias hung on ``vctrl``, so the zero-input output moved
       by over 100 nA.
     - serious
     - Every quiescent current is a mirror of the bias unit. ``vctrl`` moves
       the trimmed output offset by about 1.2 pA per 10 mV (trim testbench
       at typical in the CI run, core, bias and trim DAC extracted).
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
       to 70 C). The DAC span moves by at most 0.75 % (CI run, all three
       cells extracted).
     - project row dac_span_drift; locked row
       offset_over_temperature_mismatch (worst 56.2 pA at 70 C over the 30
       samples, CI run, all three cells extracted).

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
       trimmed offset moves by about 1.2 pA per 10 mV (trim testbench at
       typical in the CI run, core, bias and trim DAC extracted).
     - project rows offset_trimmed_vctrl, main_figure_vctrl and
       dac_covers_offset_vctrl.
   * - S3
     - Rows required on the extracted core could be judged on the schematic
       core when both definitions of core are loaded.
     - moderate
     - No testbench includes a circuit file (see D5): each writes its deck
       from the netlist of the configuration, and core, bias and trim_dac
       come from it with their layout keys, so every row of
       ``signoff/divimo.toml`` runs on their extractions. Every testbench
       command and the trim command fail their run when a subcircuit is
       defined twice.
     - tests ``test_second_definition_through_nested_include_fails`` and
       ``test_bench_body_refuses_a_top_of_its_own``; the notes of ``signoff
       run signoff/divimo.toml`` name the extracted cells.

First-cut review
----------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 32 24

   * - Row
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - M1
     - 300 samples at typical gave 16.8 nA sigma of untrimmed input offset
       and 9 dies that the DAC could not trim, while the 30 CI seeds read
       13.2 nA and all passed.
     - serious
     - A breakdown by device group showed the output stage as the source
       (split 11.4, class A 9.9, secout sink 6.1 nA of 14.7 nA over 100
       seeds). The sinks now mirror a strong-inversion sink reference whose
       errors cancel in the output, the output devices are longer and
       wider, and the bridging path and class A source idle at 100 nA. The
       DAC LSB rose 7.8 % with units of twice the area. Over 300 samples the
       sigma is 6.65 nA, the offset lies from -16.4 to +18.0 nA, every die
       is covered with at least 726 pA to spare at the output, and the
       worst step is 1.70 nA (core, bias and trim DAC extracted). The dac
       testbench solved one code of one sample again on its own, after
       the sweep had landed on a stray solution there (design notes, "Stray
       operating point in the code sweep").
     - ``make dac-mismatch`` (``runs/dac_mismatch.txt``), ``make
       mismatch-breakdown`` (``runs/mismatch_breakdown.txt``), project row
       dac_offset_sigma, row dac_covers_offset.
   * - M2
     - The trim rows judged only the nominal die, and the make target that
       ran them on 30 samples marked its 150 pA row as stretch.
     - serious
     - The locked rows offset_trimmed_mismatch,
       offset_over_temperature_mismatch, its stretch and
       main_figure_mismatch run in CI on the 30 fixed seeds, each die with
       its own 27 C code. ``make trim-mismatch`` runs the same rows from
       ``signoff/divimo.toml`` and marks nothing as stretch.
     - the four locked rows.
   * - M3
     - The dead-circuit floors were keyed by corner name, so every testbench
       failed at a corner of any other name.
     - moderate
     - The floors are the least values over process, supply and
       temperature, whatever the corner is called.
     - test ``test_floors_serve_a_corner_of_any_name``.
   * - M4
     - The readout node sat at vdd/2 while vdd ramped from 0 V, so -7.6 uA
       flowed at ``out`` at t = 0.
     - minor
     - The half-supply references and the trim levels follow the bench
       supply. The output current at t = 0 is now 0 A (function testbench,
       typical, extracted core).
     - rows function_typical, function and startup_bias.

Review of the mismatch, layout and model plan
---------------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 32 24

   * - Row
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - L1
     - A circuit fault that patches only the schematic of a drawn block
       stops reaching any run once the block is simulated from its
       extraction.
     - serious
     - ``startup_cut`` patches ``circuits/bias.spice`` and ``layout/bias.py``
       alike and rebuilds the GDS, so LVS still matches and the extraction
       carries the cut kick. ``level_two_units`` patches
       ``circuits/unbalanced_pair.spice`` and ``layout/core.py`` alike and
       rebuilds the core's GDS. The start-up testbench takes its running
       reference from an operating point, so a dead start fails the row
       instead of voiding the run.
     - faults check of ``signoff run signoff/divimo.toml``: startup_cut on
       row startup_bias, and level_two_units (a second unit of the level
       device in the schematic and in ``layout/core.py``, so a = 1, 26.4 dB
       on the model and on the extracted core) on row attenuation_source.
   * - L2
     - The kit's LU.b deck passes an N+ area of which any part lies within
       20 um of a tie, so a long device tied at one end passes.
     - serious
     - ``python3 -m divimo.layout_rules`` measures the distance from every
       part of every N+ area outside a well, and the wide-line spacing, on
       each drawn cell. Project rows hold them at 20 um and at the rule.
     - rows tie_distance and wide_space_margin in ``signoff/core.toml`` and
       ``signoff/bias.toml``; planted layout fault ``core_tie_short`` (tie
       strips 20 um long, 150 um measured) on row tie_distance; planted
       fault ``bias_mirror_drain`` on LVS.
   * - L3
     - The core's mirrors of the bias unit cannot share its unit geometry,
       and quantising the class A reference moves the offset by up to
       37 nA.
     - moderate
     - The core copies ``nbias`` once and its sinks mirror the local
       reference ``xnr``. Every NMOS copy is drawn in the bias unit's
       orientation, and ``xmka``, ``xmn`` and ``xmkb`` form one
       common-centroid group with ``xmn`` centred along its length. The
       class A reference keeps its exact length (368.6 um on the grid).
     - 300-sample run on the extracted netlist (``runs/dac_mismatch.txt``).
   * - L4
     - The model's block benches cannot find the tail, secout and class A
       currents in the flat extracted core.
     - moderate
     - The model bench runs the schematic sub-blocks at the same corner with
       the extracted bias and the trim DAC around them, each swept alone
       with its neighbours' nodes held at the whole circuit's operating
       point. The whole circuit's own sweep uses the extracted core. The
       noise ranking finds the flat core's devices by their terminal nets
       and sizes to give their schematic names.
     - locked row model_agreement at the three corners: 0.0054, 0.0056 and
       0.0079 dB (CI run, model against the extracted core).
   * - L5
     - The readout's 10 kOhm resistor would give most of the integrated
       noise.
     - moderate
     - The noise deck makes the resistor noiseless (``noisy=0``) and fails
       if it shows among the contributors. Read as the current of the
       source that holds the virtual node, the resistor would add only
       12 aA rms, because ``out`` is a high-impedance current output; the
       1.29 pA/rtHz holds only for a reading of v(out) over 10 kOhm.
     - the model bench's noise ranking, whose three largest contributors are
       ``xp2``, ``xmn`` and ``xmt`` (13.7, 10.0 and 8.6 % of the output noise
       power at typical, CI run); the rppd resistors and the MOS devices must
       both be present or the run fails.
   * - L6
     - 30 seeds read 0.79 of the 300-sample sigma on the first cut, so a
       30-sample bound could pass a design that fails over 300 samples.
     - moderate
     - The ratio was measured again with the core, the bias and the trim DAC
       extracted: the 30 seeds give 6.12 nA (CI run) against 6.65 nA over
       300, a ratio of 0.92. The project row bounds the 30-sample sigma at
       8.0 nA, which stands for about 8.7 nA over 300 samples, the most
       that the least DAC half-span (35.3 nA at slow_cold) allows for four
       sigma beside the systematic offset.
     - project row dac_offset_sigma, ``make dac-mismatch``.
   * - L7
     - The datasheet's input under ``build/`` is emptied by every run.
     - moderate
     - ``make record`` copies the values, every printed figure and the
       curves of the last ``signoff run`` into ``runs/record``, and
       ``tools/datasheet.py`` reads only committed files.
     - rebuilt check of ``signoff/divimo.toml``: ``make datasheet-check`` in
       ``.ci/run`` regenerates ``doc/datasheet.rst`` into ``build/datasheet``
       and signoff compares the two.

Review of the macro and closed-loop plan
----------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 32 24

   * - Row
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - D1
     - A loop amplifier that delivers 2 nA slews the follower gates over
       3 to 27 ms after power-up, and the battery's feed and return copies
       differ by more than it can absorb.
     - serious
     - The loop amplifier is a class-AB transconductor of two identical
       NMOS halves: about 10 nS at a small error, 59 nA at 0.3 V and 250 nA
       at 1 V of error (loop amplifier testbench, schematic). The battery is
       a follower chain (``xbn``, ``xbp``) fed by the sink ``xbs``, so its
       feed and return are one current and it draws nothing from ``gn``.
       ``in`` is within 10 mV of ``vctrl`` 3.7 to 5.2 ms after a 1 us or
       1 ms supply ramp (CI run of ``signoff/closed_loop.toml``, schematic
       loop core).
     - project row ``input_settle`` (startup testbench, both ramps, every
       corner); ``benches/blocks/loop_amp_tb.sp`` at the corner crossings
       (``make crossings``).
   * - D2
     - The function testbench reads the closed loop 0.9 ms after each edge,
       before it settles.
     - serious
     - The zero step of the function testbench lasts until 15 ms and the
       +300 and -300 nA steps 10 ms each, for both versions, and the
       testbench fails a run whose output is still outside 1 % of its step
       7.5 ms after the edge. The output settles to 1 % in 2.3 to 2.7 ms in
       the closed loop and in 0.47 ms in the open loop at typical (CI runs).
       The closed loop's overload recovery is 6.1 to 8.4 ms and its supply
       dip recovery 0.6 to 3.7 ms, with every hold of the recovery
       testbench at 20 ms.
     - project rows ``step_settle`` of both configurations, the function
       rows, and the closed loop's recovery rows (CI runs).
   * - D3
     - With the trim DAC drawn, the model bench read two DAC units by their
       schematic names, which a flat extraction does not have, and
       model_agreement would fail at every corner.
     - serious
     - The model bench flattens the simulated ``trim_dac`` and takes the
       first device of the unit's kind and size (within 1 %) whose drain or
       source, gate, other terminal and bulk sit on the top bit's nets
       (``src4``, ``dacref``, ``vdd``; ``snk4``, ``ngate``, ``vss``), in
       the schematic and in the extraction alike. model_agreement is met at
       0.0054, 0.0056 and 0.0079 dB with the DAC extracted.
     - locked row model_agreement (CI run, all three cells extracted); unit
       tests on the schematic, on a flat extraction with a swapped drain and
       a 1 % narrow decoy, and on a netlist without the sink unit, which must
       fail.
   * - D4
     - A crossover set against the bench electrode leaves 24 to 45 degrees
       of phase margin on electrodes of 5 to 20 nF.
     - serious
     - The rated electrode is 0.1 to 10 nF of double layer and 1 to
       100 kOhm of solution resistance. The followers idle at 289 nA at
       typical (follower testbench, ``make crossings``), and the 10 nS
       amplifier into 20 pF crosses over at 52 to 84 Hz over the rated
       range. The phase margin is at least 87.4 degrees with the testbench
       electrode and at least 72.1 degrees at the corners of the rated
       range (fast_hot, 10 nF, 1 kOhm, +300 nA), and the DC loop gain at
       least 79.0 dB (CI run, schematic loop core).
     - locked row ``loop_phase_margin``; project rows
       ``loop_phase_margin_rated_electrode`` (four electrode corners, three
       currents, every corner) and ``loop_dc_gain``.
   * - D5
     - Every testbench included ``circuits/divimo.spice``, so a
       configuration whose extraction defines ``divimo`` again met a second
       definition, and a closed-loop configuration could not supply its own
       top cell.
     - moderate
     - No testbench includes a top-level file. Every testbench is a command
       that writes its deck from the netlist of the configuration, which
       lists the top cell with the leaves, and adds one instance of the top
       cell (``--top CELL`` names another). ``signoff/divimo.toml`` gives the
       schematic top level over the extracted leaves and
       ``signoff/macro.toml`` the extraction of the drawn macro. Every
       command fails its run on a second definition, and a testbench body
       that includes anything but the fixture is refused.
     - the function row of ``signoff/macro.toml`` on the extracted macro at
       the three corners and every row of ``signoff/divimo.toml`` (CI run);
       unit tests of the single-definition check, of the testbench body and
       of the top option.
   * - D6
     - The stability testbench's break point between ``in`` and the
       amplifier's inverting gate vanishes in a flat extraction of the loop
       core.
     - moderate
     - ``inn`` is a port of ``loop_core`` of its own, joined to ``in`` only
       in ``divimo_cl``. The stability command writes an opened copy of the
       configuration's top cell with the loop core's ``inn`` on an extra
       port, so it runs on whatever netlist the configuration gives for the
       loop core. The loop core is not drawn yet, so the testbench has run
       on the schematic only (``loop_core_layout`` in ``signoff/pending``).
     - the stability rows (CI run); unit tests of the opened top cell on
       small netlists, with a top defined twice, a loop core missing or
       found twice, and a top that already uses the name ``inn``.
   * - D7
     - Without its estimated wire loads, ``circuits/divimo.spice`` would leave
       the schematic top level unloaded in every row of
       ``signoff/divimo.toml``.
     - minor
     - The loads (``nbias`` 16 fF, ``dacref`` 50 fF, the top-level wires of
       the extracted macro) are in
       ``circuits/divimo_loaded.spice``, the simulated top of
       ``signoff/divimo.toml`` only, and ``circuits/divimo.spice`` stays free
       of ideal elements for the macro's LVS. A unit test holds the two
       files to the same instances and allows only ``cw_`` loads beside
       them.
     - every row of ``signoff/divimo.toml`` (CI run); LVS of
       ``signoff/macro.toml``.

