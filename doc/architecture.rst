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

The output stage turns ``I_9`` back into an output current. A PMOS diode on
``firstout`` carries ``I_9`` and the transconductor ``xmt`` (a quarter of that
diode) sources ``I_9 / 4`` into ``secout``. A sink from the bias sets the total
current of ``secout``, and the rest divides between the shunt ``xms`` and the
two bridging units ``xmba`` and ``xmbb``, all gated by ``vctrl`` with a common
source, so the bridging share is the size ratio 2/3. The bridging devices
draw their current from ``out``. The class A source ``xma`` mirrors a fixed
current from the bias through the fold ``xmn`` and ``xda`` and balances the
bridging current at zero input. The output is

.. math::

   I_{out} = I_A - \tfrac{2}{3}\,\bigl(I_K - \tfrac{1}{4} I_9\bigr)

A rising input current raises ``I_9``, lowers the bridging current and raises
the current out of ``out``, so the attenuator is non-inverting. The
attenuation is ``30 = 1 / (0.2 x 1/4 x 2/3)``, a product of size ratios of
like devices, which is why it moves by less than 0.05 dB over process, supply,
temperature and ``vctrl``.

Every quiescent current is a mirror of the bias unit current. ``vctrl``
reaches only gates: it sets the tail, ``copy`` and ``secout`` levels but no
current. A 10 mV step of ``vctrl`` moves the untrimmed output offset by about
0.7 pA (dac testbench at typical with ``vctrl_error`` of -10, 0 and +10 mV,
schematic).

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
current into ``in``. The LSB is 1.21 nA at typical (trim DAC testbench,
``runs/crossings.txt``, schematic), and it is already referred to the input,
because the DAC injects at the input node.

Block ports
-----------

======================  ================================================  ==========================================
Block                   Ports                                             Current at typical
======================  ================================================  ==========================================
``bias``                vdd vss nbias pbias dacref                        1.4 uA, ``I_DREF`` included
``input_stage``         vdd vss in copy                                   1.3 uA diode, 0.65 uA copy
``unbalanced_pair``     vss vctrl in copy nbias firstout                  2.16 uA tail, 0.22 uA level device
``output_stage``        vdd vss vctrl firstout nbias out                  0.24 uA secout sink, 0.12 uA class A
``trim_dac``            vdd vss in dacref trim0 trim1 ... trim5            0.17 uA
``core``                vdd vss in out vctrl nbias                        input_stage, unbalanced_pair, output_stage
``divimo``              vdd vss in out vctrl trim0 ... trim5              core, bias, trim_dac
======================  ================================================  ==========================================

The currents are from the operating points of the block testbenches at
typical (schematic); the core testbench uses a 250 nA stand-in for the bias.
``pbias`` is used inside the bias block only. Every NMOS mirror of the core
takes ``nbias``, whose unit is ``sg13_hv_nmos w=4u l=20u``.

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
typical      2.406   0.795   0.725   2.190     0.774
slow_cold    2.031   0.618   0.550   1.823     0.598
fast_hot     2.795   0.988   0.912   2.564     0.966
===========  ======  ======  ======  ========  ======

All values are in volts. The tail sink keeps 0.55 V at slow_cold, and the
transconductor keeps more than 1 V between its source and gate.

Testbenches
-----------

Every testbench instantiates the whole circuit through
``benches/fixture.spice``: the electrode as a Randles cell (10 kOhm in series
with 1 nF, 1 GOhm and the faradaic source) returned to vdd/2, ``vctrl`` from
vdd/2 plus ``vctrl_error`` through 50 kOhm, the readout node held at vdd/2
through 10 kOhm with 2 pF, and the trim pins driven through 1 kOhm from a
signed code. A probe device copies ``nbias`` and reports the unit current as
``ibias_na``. Every analysis starts from ``.nodeset`` values of the running
bias, because the beta multiplier also has an unstable operating point near
twice its current that a DC solution can land on.

===========  =================================================================
Testbench    What it runs
===========  =================================================================
linearity    DC sweep of the faradaic current, -300 to +300 nA in 25 nA steps
dac          DC sweep of all signed codes at zero input, then a linearity sweep
             for the slope of the same run
trim         command (``python3 -m divimo.trim``): code search at 27 C, then
             offset and the outputs at +-25 nA at the row's temperature
startup      supply ramp through 1 Ohm against a second copy started in the
             on state
function     transient from power-up with electrode steps of 0, +300 and
             -300 nA and 10 us edges
dac_drift    DAC span at 0, 27 and 70 C
===========  =================================================================

Each DC testbench fails its run when the unit current, the slope or the DAC
span is below half of the value expected at its corner
(``divimo/corners.py``). Block testbenches for the bias, the trim DAC and the
core live in ``benches/blocks`` and run at the corner crossings with
``make crossings``.

Corner crossings
----------------

``make crossings`` ran the bias, trim DAC and core testbenches at the three
corners and at nine crossings: sf and fs, tt at 3.0 and 3.6 V, slow at 70 C,
fast at 0 C, fast and hot at 3.0 V, and the passives at the corner opposite
the transistors. Every block started and worked at each of them
(``runs/crossings.txt``, schematic). The unit current ran from 208 to 317 nA,
``I_DREF`` from 85 to 121 nA, the LSB from 1.21 to 1.22 nA with ``I_DREF``
held at 100 nA, the core attenuation from 29.51 to 29.57 dB, and the
untrimmed core offset stayed within 111 pA at the output.
