Divimo architecture
===================

Divimo is an open-loop current attenuator. It divides a bidirectional
electrode current of 25 to 300 nA by 30 (29.54 dB) and delivers the result
into the virtual node of a dual-slope readout held at half supply. It runs
from 3.0 to 3.6 V and 0 to 70 C on the sg13_hv devices of IHP SG13G2, and its
technique is the unbalanced differential pair with one side in triode, as in
"CMOS Current Attenuator for Electrochemical Sensing Applications"
(Section II).

Signal path
-----------

The electrode current enters ``in``, the drain and gate of the PMOS input
diode. The diode supplies the saturated half of an NMOS pair (``xm7``). The
other half (``xm8``) has the same size and gate, but is fed by a PMOS copy of
the input diode at half its size, so it carries less current than the
saturated half and sits in triode. The tail sink fixes the sum of both
halves. The level device ``xm9`` has the pair's size ratio ``a = 1/2``, its
gate on ``vctrl`` and its source on the triode drain (``copy``).

In a bulk-referenced charge model the drain current of a device is the
difference of a forward and a reverse component, each a function of the gate
and of one channel end. Because ``xm7`` and ``xm9`` are saturated and share
the gate with ``xm8``, the level device then carries exactly

.. math::

   I_9 = a\,(I_7 - I_8)

in every inversion level and with body effect. With the copy ratio ``k`` and
the tail current ``I_t``, the current balance at ``in`` and ``copy`` gives

.. math::

   I_9 = a\,\frac{(1-k)\,I_t + 2k\,I_{in}}{1 + k + 2a}

so ``I_9`` is linear in the input current with a gain of
``2ak / (1 + k + 2a) = 0.2`` for ``k = a = 1/2``. The triode device is what
makes the two halves unequal; without it the difference current would not
exist.

The output stage turns ``I_9`` back into an output current. A PMOS diode of
four units on ``firstout`` carries ``I_9`` and the transconductor ``xmt`` (one
unit) sources ``I_9 / 4`` into ``secout``. The secout sink ``xmka``/``xmkb``
sets the total current of ``secout``, and the rest divides between the two
shunt units ``xmsa``/``xmsb`` and the four bridging units ``xmba`` to ``xmbd``,
all gated by ``vctrl`` with a common source, so the bridging share is the size
ratio 2/3. The bridging devices draw their current from ``out``. The class A
source ``xmaa``/``xmab`` mirrors a fixed current through the fold ``xmn`` and
``xda`` and balances the bridging current at zero input. The output is

.. math::

   I_{out} = I_A - \tfrac{2}{3}\,\bigl(I_K - \tfrac{1}{4} I_9\bigr)

A rising input current raises ``I_9``, lowers the bridging current and raises
the current out of ``out``, so the attenuator is non-inverting. The
attenuation is ``30 = 1 / (0.2 x 1/4 x 2/3)``, a product of size ratios of
like devices, which is why it moves by less than 0.05 dB over process, supply,
temperature and ``vctrl``.

Every quiescent current is a mirror of the bias unit current. The core
copies ``nbias`` once (``xmc``) and folds it into a local sink reference
``xnr``, a long NMOS diode in strong inversion (gm/I near 5 /V). The tail
``xm10``, the secout sink and the class A reference ``xmn`` all mirror
``nsink``. Because the output is the difference of these three currents,
which is zero by design, an error of the reference chain scales all three
alike and cancels. What remains are the errors of the copies themselves,
about half of what a copy of the weakly inverted bias unit would give. The
bridging path and the class A source idle at 100 nA, ten times the
full-scale output. ``vctrl`` reaches only gates: it sets the tail, ``copy``
and ``secout`` levels but no current.

Bias and trim
-------------

The bias block is a beta multiplier on rppd (K = 4) with a static start-up
branch. Its unit current ``I_U`` is 250 nA at typical, 208 nA at slow_cold
and 317 nA at fast_hot (bias testbench, ``runs/crossings.txt``, schematic).
A second output sinks the DAC reference ``I_DREF``
(about 100 nA) from ``dacref``. ``I_DREF`` is the sum of a constant-gm part
and a threshold-referenced part on rppd, weighted so that it stays within 1 %
over 0 to 70 C. The offset that the DAC cancels is of the form gm x dVt,
which is nearly flat over temperature at constant gm, so a flat DAC current
keeps the trimmed offset flat as well.

The trim DAC is 6-bit sign-magnitude and binary weighted. 31 PMOS unit
sources and 31 NMOS unit sinks, each a separate instance, run all the time
and are steered either into ``in`` or into a dump node held near the level
of ``in``, within 0.11 V at every corner and code. ``trim5`` set adds
current into ``in``. The reference ``I_DREF`` is split 77 ways, so the LSB is
``I_DREF / 77``, about 1.3 nA at typical, and it is already referred to the
input, because the DAC injects at the input node. The unit sources
(2.83/17 um PMOS) and sinks (8.5/17 um NMOS) are sized for the step at the
major carry under mismatch.

Block ports
-----------

======================  ================================================  ==========================================
Block                   Ports                                             Current at typical
======================  ================================================  ==========================================
``bias``                vdd vss nbias pbias dacref                        1.4 uA, ``I_DREF`` included
``input_stage``         vdd vss in copy                                   1.3 uA diode, 0.65 uA copy
``unbalanced_pair``     vdd vss vctrl in copy nbias firstout nsink        2.33 uA tail, 0.24 uA level device, 0.5 uA reference
``output_stage``        vdd vss vctrl firstout nsink out                  0.21 uA secout sink, 0.10 uA class A
``trim_dac``            vdd vss in dacref trim0 trim1 ... trim5            0.17 uA
``core``                vdd vss in out vctrl nbias                        input_stage, unbalanced_pair, output_stage
``divimo``              vdd vss in out vctrl trim0 ... trim5              core, bias, trim_dac
======================  ================================================  ==========================================

The currents are from the operating points of the block testbenches at
typical (schematic); the core testbench uses a 250 nA stand-in for the bias.
In the open loop ``pbias`` is used inside the bias block only. The core takes ``nbias``, whose
unit is ``sg13_hv_nmos w=4u l=20u``, once, and every NMOS sink of the core
mirrors ``nsink``.

Pins
----

=========  =========  =======================  =============================================
Pin        Direction  Level                    Function
=========  =========  =======================  =============================================
vdd        supply     3.0 to 3.6 V             analog supply
vss        supply     0 V                      ground and substrate
in         input      about vdd - 0.9 V        electrode current, positive into the pin
out        output     held at vdd/2 outside    attenuated current, positive out of the pin
vctrl      input      vdd/2 +- 10 mV           level control, gate load only
trim5      input      0 or vdd, static         trim sign, 1 adds current into in
trim4..0   input      0 or vdd, static         trim magnitude, trim4 is the MSB
=========  =========  =======================  =============================================

Node voltages
-------------

The transconductor ``xmt`` is a PMOS with its source on vdd and its gate on
``firstout``, so it keeps at least 0.9 V of gate drive at every corner. The
table lists the operating point of the core testbench
(``benches/blocks/core_tb.sp`` run by ``make crossings``, schematic, zero
input, 250 nA bias stand-in).

===========  ======  ======  ======  ========  ======
Corner       in      copy    tail    firstout  secout
===========  ======  ======  ======  ========  ======
typical      2.399   0.793   0.721   2.239     0.656
slow_cold    2.025   0.616   0.546   1.870     0.483
fast_hot     2.788   0.985   0.908   2.616     0.841
===========  ======  ======  ======  ========  ======

All values are in volts. The sinks on ``nsink`` saturate near 0.28 V at
slow_cold, so the tail keeps 0.27 V and the secout sink 0.2 V of margin, and
the transconductor keeps more than 1 V between its source and gate.

Testbenches
-----------

Every testbench instantiates the whole circuit through
``benches/fixture.spice``: the electrode as a Randles cell (10 kOhm in series
with 1 nF, 1 GOhm and the faradaic source) returned to vdd/2, whose
solution resistance and double layer are the parameters ``solution`` and
``double_layer``, ``vctrl`` from
vdd/2 plus ``vctrl_error`` through 50 kOhm, the readout node held at vdd/2
through 10 kOhm with 2 pF, and the trim pins driven through 1 kOhm from a
signed code. The testbench supply ``vdd_set`` feeds ``vdd`` through 1 Ohm, and
the half-supply references and the trim levels follow ``vdd_set``, so they
come up with the supply as on the chip. A probe device copies ``nbias`` and
reports the unit current as ``ibias_na``. Every DC analysis starts from
``.nodeset`` values of the running bias, because the beta multiplier also has
an unstable operating point near twice its current that a DC solution can
land on.

No testbench includes a top-level file. Every testbench is a command
(``python3 -m divimo.bench NAME``, ``divimo.trim`` or ``divimo.agreement``)
that writes its deck from the corner header, the netlist that the
configuration supplies, the fixture, one instance ``xdut`` of the top cell and
the testbench body in ``benches/NAME.sp``. The configuration lists the top cell
with the leaves, so each configuration supplies exactly one definition of it:

=============================  ==========================================================
Configuration                  Top cell simulated
=============================  ==========================================================
``signoff/divimo.toml``        ``circuits/divimo_loaded.spice``, the schematic top level
                               with its estimated wire loads, over the extracted leaves
``signoff/macro.toml``         the extraction of the drawn macro
``signoff/closed_loop.toml``   ``circuits/divimo_cl.spice`` (``--top divimo_cl``), the
                               closed-loop version's schematic top level, over the
                               extracted bias and trim DAC and the schematic loop core
=============================  ==========================================================

``circuits/divimo.spice`` is the same top level without the wire loads, which
LVS compares with the drawn macro, and a unit test holds the two files to the
same instances. A top cell of another name is given with ``--top CELL``.
Every command fails its run when a subcircuit is defined twice in the deck it
wrote, because ngspice would silently keep the first definition.

===========  =================================================================
Testbench    What it runs
===========  =================================================================
linearity    DC sweep of the faradaic current, -300 to +300 nA in 25 nA steps,
             with the input pin against ``vctrl`` (offset at zero input and the
             largest move over the sweep) and the input resistance
dac          DC sweep of all signed codes at zero input, then a linearity sweep
             for the slope of the same run
dac_ends     codes -31 and +31 alone at zero input, for the DAC range beyond
             the untrimmed offset at the ``vctrl`` extremes
trim         command (``python3 -m divimo.trim``): code search at 27 C, then
             offset and the outputs at +-25 nA at the row's temperature
startup      operating point with the supply held on (the running state), then
             a supply ramp from 0 V on every node, 13 ms long, with the time
             after the ramp until ``in`` stays within 10 mV of ``vctrl`` where
             it gets there (the closed loop)
function     transient from power-up with electrode steps of 0 (to 15 ms),
             +300 and -300 nA (10 ms each) and 10 us edges, read over the last
             tenth of each step, with the time after each current step until
             the output stays within 1 % of the step, the charge at ``out`` in
             the first 0.5 ms after the supply ramp and the time after which
             less than 1 pC of the power-up transient remains
dac_drift    DAC span at 0, 27 and 70 C
recovery     transient with a 20 us supply dip to 2.5 V at +100 nA, then
             +-3 uA overloads of 2 ms, each followed by +-100 nA; the closed
             loop's rows hold every step for 20 ms
stability    command (``python3 -m divimo.stability``): AC analysis of the
             closed loop opened at the amplifier's inverting input
model        command (``python3 -m divimo.agreement``): the block testbenches,
             the model, the whole circuit's linearity sweep and the noise
             analysis at the same corner
===========  =================================================================

The power-up charge is the electrode's own. The supply ramp leaves the
double layer charged to about the level of the fixture's half supply, and the
input diode then charges it to the level of ``in``, about 0.75 V higher, with
the time constant of the double layer over the solution and input
resistances (about 95 us). The attenuator passes that charge to ``out``
divided by 30, as it passes any electrode current, so 16 to 20 pC reach the
readout in the first 0.5 ms (CI run, every corner). The circuit cannot reduce
it without moving ``in`` towards the electrode's return, which only the
closed-loop version does, so the datasheet tells integrators when the readout
may start, and project rows hold both figures at every corner.

Every code sweep (dac, dac_ends, dac_drift and the trim search) is the
outer sweep of a nested DC analysis over a dummy source (``vrestart`` in
``benches/restart.spice``), so that each code starts again from the
``.nodeset`` values of the top cell's own restart file
(``benches/restart_divimo.spice`` or ``benches/restart_divimo_cl.spice``)
for ``in``, the DAC's dump node and its ten unit nodes, and in the closed
loop for ``gn``, ``gp``, ``dp`` and ``dn`` as well, with the logic solved
first and the analog nodes released after it. The closed loop's file also
sets a shunt of 1e13 ohm from every node to ground (``rshunt``), which moves
its output by about 1 pA, because without it some codes of some mismatch
samples ended on a state of early power-up (see the design notes). Every
testbench command other than the code sweeps runs a deck once more, with a
shunt of 1e14 ohm, when its log shows that ngspice took an operating point
from its 10 us transient, and fails when the second run falls back again.
In the dac testbench and the trim search, codes from 0 run upward and codes
below 0 downward. A plain step from one code to the next fails in Newton at
most steps that turn a steering cell off, because
``select`` rises one iterate before ``deselect`` falls, the unit node floats,
and the kit's PSP model has no voltage limiting, so the iterates run tens of
volts off. ngspice then falls back to gmin stepping from zero, which took
about a second a code on the extracted DAC and once ended on a stray
operating point (see the design notes). A code whose bias probe still lies
over 1 % from its sweep's median is solved again by an operating point of its
own, with a shunt of 1e14 ohm on every node, and a run whose merged sweep
still has such a code fails.

Each DC testbench fails its run when the unit current, the slope or the DAC
span is below half of its least value over process, supply and temperature
(``divimo/corners.py``), so the same floors hold at a corner of any name.
Block testbenches for the bias, the trim DAC, the core and the three blocks
of the closed loop's core live in ``benches/blocks`` and run at the corner
crossings with ``make crossings``.

Mismatch
--------

The untrimmed offset is referred to the input, where the DAC cancels it. Its
random part comes mostly from the quiescent currents of the output stage,
which are ten to twenty times the full-scale output, so the output devices
are long, wide and in strong inversion. ``python3 -m divimo.breakdown`` runs
the dac operating point with the kit's mismatch on one device group at a
time (``mm_ok=0`` on every other device), and ``make mismatch-breakdown``
records 100 seeds of it at typical in ``runs/mismatch_breakdown.txt``
(schematic):

=================  ==========================================  =========
Group              Devices                                     Sigma, nA
=================  ==========================================  =========
all                every device                                6.30
pair               xm7a, xm7b, xm8a, xm8b, xm9                 3.61
class_a            xmn, xdaa, xdab, xmaa, xmab                 3.41
input_stage        xp1a, xp1b, xp2                             2.11
split              xmsa, xmsb, xmba to xmbd                    2.06
secout_sink        xmka, xmkb                                  1.74
firstout_mirror    xdpa to xdpd, xmt                           1.49
tail               xm10                                        1.01
bias               every bias device and resistor              0.34
sink_reference     xmc, xpr, xpc, xnr                          0.13
=================  ==========================================  =========

The DAC must hold four sigma of this offset, with the sigma from 300 samples,
plus the systematic offset of each corner, inside its least half-span.
``make dac-mismatch`` runs the 300 samples on the extracted core, bias and
trim DAC and records them in ``runs/dac_mismatch.txt``: 6.65 nA sigma, and
every sample covered. The least half-span is the nominal span of each
corner, less the 5.3 % that mismatch took from the least of the 300 spans at
typical.

=========  =========  ==========  ==========  ===========
Corner     Span, nA   Least half  Systematic  Four sigma
                      span, nA    offset, nA  plus offset
=========  =========  ==========  ==========  ===========
typical    80.6       38.2        -0.76       27.4
slow_cold  74.5       35.3        -0.34       26.9
fast_hot   89.9       42.6        +0.34       26.9
=========  =========  ==========  ==========  ===========

The spans and systematic offsets are from the dac testbench in the CI run of
``signoff run signoff/divimo.toml`` (core, bias and trim DAC extracted). The
30 CI seeds give 6.12 nA on the same netlist, 0.92 of the 300-sample sigma,
so the project row dac_offset_sigma bounds their sigma at 8.0 nA, which
stands for about the 8.7 nA that slow_cold allows over 300 samples.

Model
-----

The model in ``divimo/model.py`` is the circuit's current balance written
out. With ``I_p1`` the diode current, the copy ``k I_p1``, the halves ``I_7``
and ``I_8`` and the level current ``I_9``:

.. code-block:: text

   I_9 = a (r I_7 - I_8),   I_7 + I_8 = I_t,   I_7 = I_p1 + I_in,   I_8 = k I_p1 + I_9

   I_9 = a ((r - k) I_t + (1 + r) k I_in) / (1 + k + a (1 + r))

   I_out = I_A - f (I_sk - m I_9)

``r`` is the strength of the triode half over the saturated half, 1 by
design, so that ``I_9 = a ((1 - k) I_t + 2k I_in) / (1 + k + 2a)``. ``m`` is
the transconductor mirror (1/4), ``f`` the bridging share of the split (2/3),
``I_sk`` the secout sink and ``I_A`` the class A source. The output offset is
the sum of three named terms, ``I_A``, ``-f I_sk`` and the quiescent
``f m I_9``, which cancel by design.

The model bench takes every parameter from block testbenches that it runs at
the same corner. The extracted core is one flat cell whose devices are
renamed, and no port carries the tail, secout or class A current, so the
block testbenches run the schematic sub-blocks with the extracted bias and
the trim DAC around them. A capacitance-only extraction leaves DC unchanged.
An operating point of the whole circuit on the schematic core gives the node
voltages where the blocks meet and each device's current and gm/I. Each
block is then swept alone with its neighbours' nodes held at those voltages:

==================  ================================  ==============================
Block testbench     Swept                             Read
==================  ================================  ==============================
input_stage         diode current, ``copy`` held      ``k``
pair                current into ``copy``, ``in``      ``a`` and ``I_t``
                    and ``firstout`` held
output_stage        current out of ``firstout``,      ``m``, ``f``, ``I_sk``, ``I_A``
                    ``out`` held at vdd/2
trim_dac            each bit of either sign alone     the twelve element currents
==================  ================================  ==============================

The large-signal transfer solves the balance at each input point with the
ratios and currents interpolated at that point's own operating currents, so
the attenuation and the nonlinearity come from the 13 points of each
direction, fitted as the transistors are. The same bench runs the whole
circuit's linearity sweep on the extracted core and prints
``agreement_db``, the larger of the two directions' differences in
attenuation.

The offset sigma of each device group is the sensitivity of the input
offset to each device's strength error, times that error's sigma from the
kit's sg13_hv mismatch coefficients (threshold and mobility over the square
root of the area, 3 nm of width and length) with the device's gm/I from the
operating point. A copy's error is its own less its reference's, scaled by
the ratio of their gm/I. The DAC's levels are the sums of the measured
element currents, from which the model takes the LSB, the span and the
largest step, and the sigma of the major-carry step from the unit's
mismatch.

=========  ==========  ==========  =========  =========  =========
Corner     Model, dB   Extracted,  Model,     Extracted  Agreement,
           source      dB source   sink, dB   sink, dB   dB
=========  ==========  ==========  =========  =========  =========
typical    29.540      29.545      29.508     29.511     0.0054
slow_cold  29.540      29.546      29.499     29.502     0.0056
fast_hot   29.541      29.549      29.523     29.525     0.0079
=========  ==========  ==========  =========  =========  =========

The table is from the model bench of the recorded CI run (``runs/record``).
The level ratio ``a`` reads 0.528 as a ratio of totals at the operating
point, against 0.5 by size, and it falls with the pair's current, which is
why the model solves the balance point by point instead of using the gain at
the quiescent point. The model's nonlinearity (0.023 to 0.063 %) is of the
order of the simulator's tolerance on the internal currents (``reltol`` of
1e-4 on about 2 uA), so it bounds the nonlinearity rather than predicts it.

The offset sigma of each group agrees with the recorded breakdown:

==================  ===========================  ============================
Group               Model, typical, nA           Breakdown, 100 seeds, nA
==================  ===========================  ============================
all                 6.62                         6.30
pair                3.93                         3.61
class_a             3.56                         3.41
input_stage         2.11                         2.11
split               2.07                         2.06
secout_sink         1.89                         1.74
firstout_mirror     1.51                         1.49
tail                1.05                         1.01
sink_reference      0.004                        0.13
==================  ===========================  ============================

The model's figures are from the model bench of the recorded CI run; the
breakdown is ``runs/mismatch_breakdown.txt`` (schematic), and the 300-sample
run of the extracted core, bias and trim DAC gives 6.65 nA in all. The model
leaves out the bias block's own mismatch, which scales every current alike.

The noise is the ``.noise`` density of the whole circuit with the electrode
and the readout (sparse solver, as KLU has no noise analysis), integrated over
0.1 to 25 Hz, the noise bandwidth of a 20 ms integration over a 10 s record.
The readout resistor is noiseless in the noise deck (``noisy=0``). It would
add little anyway, because ``out`` is a high-impedance current output and the
readout current is taken from the source that holds the virtual node.

Layout
------

The core, the bias and the trim DAC are drawn by ``layout/core.py``,
``layout/bias.py`` and ``layout/trim_dac.py`` from the kit's PCells, and
``make gds`` writes their GDS files under ``build/gds``. Each schematic device
is one PCell device, or as many unit devices as its ``m`` or ``ng`` says, so
the extracted netlist has the schematic's devices. Extraction is capacitance
only.

=====  =====================  ==========  ===========================================
Cell   Size                   Area        Common-centroid groups, dummies at the ends
=====  =====================  ==========  ===========================================
core   549.9 x 208.4 um       114623 um2  xmka xmn xmkb; xmba xmsa xmbb xmbc xmsb
                                          xmbd; xmaa xdaa xdab xmab; xdpa xdpb xmt
                                          xdpc xdpd; xm7a xm8a xm9 xm8b xm7b;
                                          xp1a xp2 xp1b
bias   90.6 x 205.1 um        18575 um2   xm2a xm2b xm1 xm2c xm2d (with the start-up
                                          unit halves outside); the pbias copies
                                          around xpps; the two rppd strings
                                          interdigitated
dac    286.1 x 189.6 um       54241 um2   every bit group about the centre of its
                                          array: 31 sources with the 77 reference
                                          and 8 fold units in a 5 x 25 PMOS array,
                                          31 sinks with the 8 diode units in a
                                          3 x 13 NMOS array, each in a ring of
                                          dummies
=====  =====================  ==========  ===========================================

The areas are the ``area_um2`` figures of ``signoff run signoff/core.toml``,
``signoff/bias.toml`` and ``signoff/trim_dac.toml``. Because 77 is odd, one
reference unit of the DAC pairs with an inner dummy, which moves the
reference's centroid by 1/77 of a column pitch. The steering cells and the
sign inverter sit in a row of small devices below each array. Every NMOS that copies a gate voltage
from another cell or from ``xnr`` is drawn in the orientation of the bias
unit. The kit's LU.b deck passes an N+ area of which any part lies within
20 um of a substrate tie, so ``python3 -m divimo.layout_rules`` measures the
distance from every part of every N+ area outside a well, and the wide-line
spacing of M1.e, M1.f, Mn.e, Mn.f and TM2.bR, and the analog configurations
hold both. The largest tie distance is 13.7 um in the core, 11.8 um in
the bias and 15.45 um in the DAC, and the least wide-line margin is 0.06 um
in the core and the DAC and 0.13 um in the bias.

.. image:: core_layout.png

.. image:: bias_layout.png

.. image:: trim_dac_layout.png

The macro
~~~~~~~~~

``layout/divimo.py`` reads the three GDS files, places the cells in one row
(DAC, core, bias, bottoms aligned) in the top cell ``divimo`` and draws the
top-level nets as straight wires with vias. ``in`` joins the core's input
diode and the DAC's steering switches in the 8 um gap between them, and
``dacref`` runs from the bias to the DAC on Metal5 over the core. Before it
writes anything, the script checks that every top-level wire keeps 0.3 um
from every other net. The same script writes the LEF abstract
(``build/lef/divimo.lef``), with every pin on its metal and obstructions over
Metal1 to Metal5. ``make build/gds/divimo.gds`` builds both.

=========  =========  ======  ===============================================
Pin        Layer      Edge    Position
=========  =========  ======  ===============================================
trim0..5   Metal3     left    y = 8.7 to 12.7 um, 0.8 um pitch
in         Metal4     top     x = 295.1 um
vctrl      Metal4     top     x = 297.1 um
out        Metal4     top     x = 755.8 um
vss        Metal1     ring    2 um wide around the macro
vdd        Metal2     ring    over the vss ring
=========  =========  ======  ===============================================

The macro is 947.56 x 216.44 um (205090 um2, ``divimo.area_um2`` of
``signoff run signoff/macro.toml``). That configuration runs DRC, LVS against
``circuits/divimo.spice``, the capacitance extraction, signoff's lef check,
the layout rules (15.45 um tie distance, 0.06 um wide-line margin) and the
function testbench on the whole extraction at the three corners.

.. image:: divimo_macro.png

The closed-loop version
-----------------------

The closed-loop version, top cell ``divimo_cl``, has Divimo's pins and rows
and holds ``in`` at ``vctrl`` with a loop, so ``vctrl`` sets the electrode
potential and the electrode current does not move it. Its ratio of 30 comes
from mirrors. It shares the bias block and the trim DAC with the open loop,
unchanged, and puts the loop core ``loop_core`` in place of ``core``.

::

              +----------------- loop_amp -----------------+
   vctrl --(+)| push half xfa/xxa/xsa, mirror xpd/xpc       |-- gn --+-- gate of xmn
   inn ----(-)| pull half xfb/xxb/xsb, 20 pF of MIM on gn   |        | battery xbn, xbp, xbs
              +---------------------------------------------+   gp --+-- gate of xmp
   in --+-- source of xmn (nmos), drain on dp: 30-unit pmos diode xdp, copy xcp, fold xdn2/xcr sinks from out
        +-- source of xmp (pmos, well on in), drain on dn: 30-unit nmos diode xdn, copy xcn, fold xdp2/xcq sources into out
        +-- trim_dac

The push-pull followers ``xmn`` and ``xmp`` of ``follower_stage`` have both
sources on ``in``. ``xmn`` supplies ``in`` from the PMOS diode on ``dp`` and
``xmp``, in its own well tied to ``in`` so that it has no body effect, sinks
``in`` into the NMOS diode on ``dn``. A current into ``in`` is taken by
``xmp`` and leaves ``out`` divided by 30: ``output_mirrors`` copies 1/30 of
``dn`` into the PMOS fold ``xdp2``, which sources into ``out``, and 1/30 of
``dp`` into the NMOS fold ``xdn2``, which sinks from ``out``. Each path has
one ratio mirror and one 1:1 fold, because a direct copy would invert. At
zero input both followers idle at ``Iq``, so each output copy carries
``Iq / 30``, about 10 nA, and the two cancel.

The battery holds ``gp`` one gate-voltage pair below ``gn``. The follower
``xbn``, matched to ``xmn`` and with its source near ``in`` so that the body
effect matches too, and the diode ``xbp``, matched to ``xmp`` with its well
on its source, carry the current of the sink ``xbs`` from vdd to ``gp``.
Feed and return are the same current, and the chain draws nothing from
``gn``, so the amplifier does not have to absorb the difference of two
copies. In weak inversion ``I(xmn) x I(xmp)`` stays near ``Iq`` squared,
five times the battery current, and the idle follower keeps 140 to 206 nA
at +-300 nA over the twelve corner crossings (follower testbench, ``make
crossings``). ``xbs`` mirrors a diode of its own fed from ``pbias``, so the
battery's swing at power-up does not reach ``nbias``.

The loop amplifier is a class-AB transconductor of two identical NMOS
halves. In the push half the follower ``xfa`` (gate on ``inn``) and the
small device ``xxa`` (gate on ``vctrl``) share a source node sunk by one
bias unit, and the PMOS mirror ``xpd``/``xpc`` copies the current of
``xxa`` into ``gn``. The pull half has the same devices with the gates
swapped, and ``xxb`` pulls ``gn`` directly. ``xxa`` and ``xxb`` are 1/3000
of their followers in W/L, so each idles near 0.2 nA and the small-signal
transconductance is about 10 nS, while a large error steers the whole bias
unit of its half into ``gn``: 59 nA at 0.3 V and 250 nA at 1 V of error
(loop amplifier testbench). The 20 pF on ``gn`` set the crossover, and the
two halves' systematic offsets cancel at every corner.

======================  ================================================  ==========================================
Block                   Ports                                             Current at typical
======================  ================================================  ==========================================
``loop_amp``            vdd vss inp inn gn nbias                          0.5 uA, two bias units
``follower_stage``      vdd vss in gn gp dp dn pbias                      0.29 uA each follower, 1/4 unit battery
``output_mirrors``      vdd vss dp dn out                                 10 nA in each output copy
``loop_core``           vdd vss in inn out vctrl nbias pbias              loop_amp, follower_stage, output_mirrors
``divimo_cl``           vdd vss in out vctrl trim0 ... trim5              loop_core, bias, trim_dac
======================  ================================================  ==========================================

The currents are from the block testbenches at typical (``make crossings``,
schematic, 250 nA bias stand-in). ``inn``, the amplifier's inverting input, is
a port of ``loop_core`` of its own and is joined to ``in`` only in ``divimo_cl``, so the stability
testbench can open the loop there on any netlist of the loop core. The whole
version draws 2.4 uA at typical (8.06 uW, CI run).

Node voltages of the loop
~~~~~~~~~~~~~~~~~~~~~~~~~

The table lists the operating points of the three block testbenches at zero
input (``make crossings``, schematic, 250 nA bias stand-in). ``in`` sits at
vdd/2. ``gn`` is from the loop amplifier testbench, where a follower holds
``in`` at ``vctrl``, ``gp`` from the follower testbench, and the mirror nodes
from the output mirror testbench with 300 nA into each diode.

===========  ======  ======  ======  ======  ======  ======  ======
Corner       in      gn      gp      dp      dn      foldn   foldp
===========  ======  ======  ======  ======  ======  ======  ======
typical      1.650   2.556   1.059   2.467   0.707   0.675   2.464
slow_cold    1.500   2.456   0.820   2.091   0.777   0.745   2.088
fast_hot     1.800   2.636   1.325   2.860   0.622   0.588   2.857
===========  ======  ======  ======  ======  ======  ======  ======

All values are in volts. At slow_cold ``gn`` stays 0.54 V below vdd, and the
amplifier keeps its full push current up to 2.91 V. ``xmn`` keeps 0.53 V of
drain-source voltage under ``dp`` and ``xmp`` 0.68 V above ``dn`` at
+-300 nA, the least over the crossings.

Stability
~~~~~~~~~

The stability testbench opens the loop at ``inn``. ``in`` reaches that gate
through 1 GH, which closes the loop at DC and opens it in AC, and an AC
source drives it through 1 F. The command writes an opened copy of the
configuration's top cell with ``inn`` on an extra port, and the loop gain is
``-v(in)/v(inn)`` from 0.1 mHz to 100 kHz. The dominant pole is at ``gn``,
near 7 mHz, which is the crossover over the DC gain. The second is the
follower pole ``gm_f / (2 pi Cdl)``, with ``gm_f`` of 13.4 to 16.9 uS at zero
input over the twelve crossings (follower testbench, ``make crossings``), about 250 Hz at 10 nF and
2.5 kHz at the testbench's 1 nF. The crossover lies at 57 to 84 Hz with the
testbench electrode and at 52 to 84 Hz over the rated range, at most a third
of the lowest follower pole.

======================================  ===========  ===========  ===========
Electrode, least over 0 and +-300 nA    typical      slow_cold    fast_hot
======================================  ===========  ===========  ===========
1 nF, 10 kOhm (testbench)               87.7 deg     87.9 deg     87.4 deg
0.1 nF, 1 kOhm and 100 kOhm             89.2 deg     89.3 deg     89.1 deg
10 nF, 100 kOhm                         77.5 deg     77.8 deg     77.4 deg
10 nF, 1 kOhm                           73.6 deg     74.9 deg     72.1 deg
DC loop gain                            80.3 dB      79.0 dB      79.4 dB
======================================  ===========  ===========  ===========

The phase margins and DC gains are from ``signoff run
signoff/closed_loop.toml`` (schematic loop core, extracted bias and trim
DAC). The phase passes -180 degrees inside the sweep only with 1 kOhm of
solution resistance, where the gain margin is 45.8 to 49.7 dB at 10 nF and
75.4 to 78.5 dB at 0.1 nF. With the testbench electrode and with 100 kOhm
the phase stays above -180 degrees up to 100 kHz, so no gain margin is
printed. The
electrode is rated over this range, a double layer of 0.1 to 10 nF and a
solution resistance of 1 to 100 kOhm.

Settling
~~~~~~~~

A step of electrode current first moves ``in`` by the step over the
followers' transconductance, and the loop pulls it back with its own time
constant. On the way the double layer recharges through the followers, and
that current reaches ``out``, so the output settles to 1 % of a 300 nA step
in 2.3 to 2.7 ms (function testbench, CI run). After power-up ``in`` comes
within 10 mV of ``vctrl`` after 3.7 to 5.2 ms (startup testbench, CI run).
After a +-3 uA overload of 2 ms the output is back within 1 % after 6.1 to
8.4 ms, and after a 20 us supply dip to 2.5 V after 0.6 to 3.7 ms. The
overload stays inside the loop's range, so the recovery is again the
double layer's recharge.

Offset and trim
~~~~~~~~~~~~~~~

Each output copy idles at ``Iq / 30``, about 10 nA, so the untrimmed output
offset is the difference of two such copies, and the amplifier's offset only
moves ``in``. Over 300 mismatch samples (``make dac-mismatch``,
``runs/dac_mismatch_cl.txt``, bias and trim DAC extracted, loop core
schematic) the untrimmed offset has a sigma of 1.95 nA referred to the input,
against 6.65 nA in the open loop, and the DAC covers it in every sample with
at least 1133 pA to spare at the output. ``in`` now sits at vdd/2 instead of
a diode below vdd, so the DAC's units steered to ``in`` see another drain
voltage, and its largest step over the samples is 1.60 nA. The trimmed
offset is at most 12.8 pA at the three corners and 28.7 pA on the 30
samples over 0 to 70 C (CI run).

Corner crossings
----------------

``make crossings`` ran the bias, trim DAC and core testbenches at the three
corners and at nine crossings: sf and fs, tt at 3.0 and 3.6 V, slow at 70 C,
fast at 0 C, fast and hot at 3.0 V, and the passives at the corner opposite
the transistors. Every block started and worked at each of them
(``runs/crossings.txt``, schematic). The unit current ran from 208 to 317 nA,
``I_DREF`` from 85 to 121 nA, the LSB from 1.30 to 1.31 nA with ``I_DREF``
held at 100 nA, the core attenuation from 29.50 to 29.55 dB, and the
untrimmed core offset stayed within 102 pA at the output with the 250 nA
bias stand-in. The blocks of the closed loop's core worked at every crossing
too: the loop amplifier's transconductance ran from 9.0 to 12.0 nS and its
push at 1 V of error from 249 to 250 nA, the follower idle current from 286
to 293 nA, and each mirror path's ratio from 29.94 to 29.98 at 300 nA.
