Design notes
============

Failures met while the first circuit was brought up, each with its cause and
fix. Figures are from the schematic.

Core
----

Untrimmed offset of 70 nA
   The first core gave -2.35 nA at the output at zero input (core testbench,
   typical), about 70 nA at the input and twice the trim range. The tail
   (L = 30 um) and the output mirrors (L = 120 um) do not copy the 20 um bias
   unit in the ratio of their W/L. The class A reference ``xmn`` was resized
   so that the output is near zero at typical. What remains at the other
   corners is within the trim range.

Offset drift of 154 pA over temperature
   With pair units of 6/48 um the trimmed offset reached 154 pA at fast_hot
   and 70 C, against 150 pA (``signoff sim signoff/divimo.toml trim``). At
   0.3 V of overdrive the mobility reduction of the pair breaks the current
   identity ``I_9 = a (I_7 - I_8)`` by about 9 %, and that error drifts by
   1.9 % over 0 to 70 C. Pair units of 24/48 um bring the overdrive near
   0.15 V, where the identity holds. The trimmed offset is now at most 35 pA
   over temperature at every corner.

Input resistance of 137 kOhm
   The input node moved by 137 kOhm times the input current at typical
   (linearity testbench of the CI run, schematic), against 100 kOhm in the
   plan, because the 8/30 um input units ran at 0.3 V of overdrive. Units of
   24/30 um raise the diode's gm, and the input resistance is now 81 to
   90 kOhm over the three corners (core testbench). The random offset of the
   input pair is unchanged, because gm and the gate area rose together.

Bias
----

Operating point at twice the unit current
   The code sweep of the dac testbench showed 472 nA of unit current on
   some codes. The beta multiplier has an unstable operating point near
   twice its current, and a DC solution can land on it. A transient started
   there returns to 250 nA within 2 ms, so the circuit itself is sound. The
   fixture now gives ``.nodeset`` values of the running bias, and every DC
   analysis starts there.

Start-up pull-up current
   A single long PMOS in the start-up branch would have drawn about 60 nA at
   typical. A long PMOS diode in its source brings it near threshold and to
   3.7 nA.

Threshold-referenced branch
   Generating the threshold-referenced part of ``I_DREF`` directly at tens of
   nA needs about 10 MOhm of rppd. The branch runs at about 430 nA on 3000
   squares and is mirrored down 12.5:1.

``I_DREF`` level and slope
   The first sum gave 112 nA at typical and fell with temperature. The
   threshold-referenced copy was narrowed and the constant-gm copy lengthened,
   which gives 100.5 nA and a spread within 1 % over 0 to 70 C.

Trim DAC
--------

Unit matching
   NMOS units of 60 um2 gave 2.6 % sigma. Units and their diode were raised
   to 6/12 um (72 um2), which gives 2.4 %.

Dump sink current
   The 2 um standing sink of the dump node gives about half the current that
   its W/L suggests. It was sized from simulation, because its value is not
   critical.

Dump node below ``in``
   After the input units were widened, ``in`` sat about 0.1 V higher and the
   dump node ended up to 0.23 V below it at code +31 (fast_hot, schematic),
   against 0.2 V. A 1.5 um wide dump diode brings the gap to -0.03 to
   +0.11 V over the three corners and all codes.

Testbenches
-----------

Fault run voided by a message
   The start-up post first wrote an error line when the ramped copy stayed
   dead. signoff voids a run whose post prints an error, so the planted
   start-up fault failed as not measured instead of as a missed row. The
   post now leaves out only the power figure in that case.

Trim pin bits
   The fixture first derived the trim bits from ``floor()`` of a solved node
   voltage, and a magnitude of 16 solved as 15.99999 lost its MSB. The bits
   are now taken from the code source with half a code of margin.

Settling window of the function testbench
   The averaging window of a settled step included the first sample of the
   next step. The window now ends before the edge. A unit test found this.

Plot-scoped vectors in ngspice
   A vector made by ``let`` belongs to the current plot and is not seen after
   the next analysis, so the span drift is computed from ``dc1``, ``dc2``
   and ``dc3`` by name.

Brace expressions in control lines
   ``tran`` inside ``.control`` does not evaluate ``{...}``, so the start-up
   testbench runs a fixed 1.7 ms, which covers the 1 ms ramp with 700 us to
   spare.

``>`` in a ``let``
   ngspice reads ``>`` in a ``.control`` line as output redirection. The DAC
   block testbench uses ``gt``.
