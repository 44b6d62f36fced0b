Design notes
============

Failures met while the circuit was brought up, drawn and extracted, each with
its cause and fix. Figures are from the schematic unless a note says
otherwise.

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

Untrimmed offset of 16.8 nA sigma
   The first core gave 16.8 nA sigma of untrimmed input offset over 300
   samples (dac testbench at typical), so about 3 % of dies could not be
   trimmed. A breakdown with mismatch on one device group at a time
   (``python3 -m divimo.breakdown``, 100 seeds, schematic) gave 14.7 nA in
   all, of which 11.4 nA came from the shunt and bridging split, 9.9 nA from
   the class A source and 6.1 nA from the secout sink. The output stage idles
   at 100 to 240 nA against a full-scale output of 10 nA, so every 0.1 % of
   its mismatch is 3 nA at the input. Two effects dominated: the 4/40 um
   split units ran at a gm/I of 12.9 /V, and the kit's 3 nm width spread,
   which does not shrink with length, was 0.12 % on the 2.5 um wide class A
   devices. The output-stage NMOS copies now mirror a local sink reference
   ``xnr`` in strong inversion (gm/I near 5 /V), which also feeds the tail,
   so the errors of the reference chain cancel in the output. The split,
   class A and secout devices were widened and lengthened, and the bridging
   path and class A source idle at 100 nA, the least that the plan allows.
   The same breakdown now gives 6.3 nA, with the pair (3.6 nA) the largest
   term (``runs/mismatch_breakdown.txt``), and 300 samples on the extracted
   core and bias gave 6.65 nA, as they do with the trim DAC extracted too
   (``runs/dac_mismatch.txt``).

Split ratio and common centroid
   A 1:5 split with a 1:5 transconductor mirror gave 6.6 nA in the
   breakdown, but a group of one and five units has no common centroid
   without halving a unit, and a halved unit doubles the width term of the
   mismatch. The core keeps the 2:4 split and the 1:4 mirror, which centre
   without halves, and pays for it with longer split units.

Class A reference width off the grid
   The offset null at typical once asked for ``xmn`` 7.409 um wide, which is
   not on the 5 nm grid, and the PCell silently floors it to 7.405 um, which
   moved the output by 57 pA. The null is now set by the length of ``xmn``
   (368.6 um), and every width and length is on the grid.

Offset drift of 250 pA over temperature
   The first repaired core drifted from +195 pA at 0 C to -245 pA at 70 C
   untrimmed (operating point at tt, schematic), so a die trimmed at 27 C
   would have missed the 150 pA row. The 4 um wide reference ``xnr`` gains
   current against the wide sinks as it warms, and the 12 um fold diode
   against its 6 um source halves. The fold diode is now two 6 um halves,
   ``xnr`` is 8/188 um, and the secout sink halves are 9 um wide against
   6.2 um for ``xmn``, which balances the drift of the tail and of the pair
   identity. The untrimmed offset now stays within +-102 pA at every
   crossing (``runs/crossings.txt``, 250 nA bias stand-in), and the trimmed
   offset within 62 pA at 0 and 70 C over the 30 samples (CI run).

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

Reference current on the extracted bias
   ``I_DREF`` reads 99.3 nA on the extracted bias against 100.5 nA on the
   schematic at typical (bias testbench). The common-centroid layout halves
   ``xm3``, ``xm4`` and ``xpd`` into 2 um units, and their narrow-width
   effect moves their ratio to the unsplit 1 um ``xpps``. The spread over
   0 to 70 C stays within 0.4 %, so the halves were kept for their matching
   and the DAC LSB is 1.2 % lower on the extracted circuit.

Trim DAC
--------

Range against the repaired offset
   Four sigma of the repaired offset plus the systematic offset of +3.7 nA
   at slow_cold left too little of the 35 nA half-span at that corner. The
   reference is now split 77 ways instead of 83, which raises the LSB by
   7.8 %, and the unit sources and sinks have twice the area
   (2.83/17 um PMOS, 8.5/17 um NMOS), so the step at the major carry stays
   below 2 nA under mismatch.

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

Layout
------

Resistor pitch in the bias array
   At a 1.3 um pitch the contact heads of the shorter core strips sat within
   0.2 um of the SalBlock of the branch strips (Sal.d, Sal.e). The strips are
   now on a 1.85 um pitch.

Well ties inside thick oxide
   An ntap1 inside thick oxide needs 0.62 um of NWell around it, and the
   PCell draws 0.24 um (NW.e1). Both scripts draw the NWell 0.7 to 0.8 um
   around every well tie. The thick-oxide borders of stacked PCells also
   ended too close together (TGO.e), so one thick-oxide region is drawn over
   each cell.

Spacing to the wells
   A substrate tie 0.2 um from a PMOS well broke NW.f, and an nBuLay 0.8 um
   from a turned tie row broke NBL.b. The bias column moved 1 um and the top
   row of the core 3.5 um.

Gate contacts on the wrong device
   Adding an offset along the length to centre ``xmn`` reused ``x`` as the
   loop variable of the gate contacts, so every terminal after the loop was
   drawn at the last contact and the core came out 1043 um wide. The loop
   variable was renamed and the core is 550 um wide.

Tie strips beside the gates
   Drawn lying down, ptap1 and ntap1 put their Metal1 0.03 um from the Activ
   edge. The gate strip of each device then keeps 0.28 um from the next tie
   against 0.22 um for M1.e, which is the 0.06 um margin of the core's
   wide-line row.

Steering row of the trim DAC
   At a 2.2 um pitch the minimum PMOS PCells of the steering cells left only
   0.16 um between their pSD shapes, against 0.31 um (pSD.b). The row is now
   drawn at a 2.4 um pitch, with one steering cell every 20 um.

Well ties between PMOS columns of the trim DAC
   The well ties of neighbouring PMOS columns ended 1.32 um apart, which left
   their nBuLay 0.84 um apart against 1.5 um for the same net (NBL.b). Each
   column's tie now runs the full 21 um column pitch, so neighbouring ties
   abut.

Wiring capacitance
   The extracted core carries 4.8 pF of wiring and the bias 1.2 pF, against
   the 0.3 pF that the schematic estimates held. The kit's Magic deck counts
   the gate area as poly-to-substrate capacitance, so most of it sits on
   gate nets (``nsink`` 1.6 pF, ``vctrl`` 1.4 pF). DC figures do not move,
   and start-up still settles within 14 us of the 1 us ramp.

Planted fault build stopped in a clean clone
   In a clean-clone CI run the build of the planted level fault stopped
   with ``FileNotFoundError`` on ``rfnmosHV_code_pre.py`` and then "no
   PCell ptap1 in SG13_dev". When KLayout starts, the kit's PCell library
   writes each preprocessed module into the temporary folder under a fixed
   name, imports it and deletes it. signoff builds the faults' copies at the
   same time and CI set one ``TMPDIR`` for all of them, so two KLayout starts
   deleted each other's modules. It had passed before only because the
   starts did not overlap. Every KLayout run of the Makefile now gets a
   temporary folder of its own, which the fault builds inherit because they
   call ``make``.

Testbenches
-----------

Wire loads on the testbench instance
   The top level's estimated wire loads were first hung on ``xdut.nbias``
   and ``xdut.dacref`` from a file that the configuration gives to every
   simulation. In the model's output-stage block testbench, which has no
   ``xdut``, the two capacitors were left on nodes of their own, and the
   first point of its DC sweep landed on an operating point with the class A
   source off, so the currents at ``out`` did not add up and the model bench
   failed. The loads now sit inside the simulated top level
   (``circuits/divimo_loaded.spice``), which only the top's own testbenches
   see.


Flat transfer under another BLAS kernel
   Least squares on a flat transfer gave a slope of -8.8e-22 with the
   machine's OpenBLAS settings and +1.7e-21 without them, so a dead output
   printed an attenuation of 420 dB in one environment and failed in the
   other. A slope below 1e-5 (100 dB) now counts as no transfer.

Start-up reference copy dead with the kick cut
   Once the half-supply references of the fixture followed the ramped
   supply, the operating point of the start-up testbench no longer
   converged with one copy unpowered, ngspice fell back to a transient
   operating point, and the copy meant to start in the on state sat at zero
   current whenever the start-up kick was cut. The planted start-up fault
   then voided its runs instead of failing the row. The testbench now takes
   the running current from an operating point with the supply held on and
   the ``.nodeset`` of the fixture, and runs the ramp from 0 V on every node
   (``uic``).

Simulation time of the drawn trim DAC
   With the trim DAC simulated from its extraction, one code sweep of the
   dac testbench took about 30 s against 5 s on the schematic, because
   Newton failed at 22 of the 62 code steps and ngspice fell back to
   dynamic gmin stepping, which sets every node to zero and steps gmin down
   from 1e-2 (about 1.3 s a code, against 0.04 s for a code that converges).
   Every step that turns a source group off failed, and so did the
   turn-offs of the 4-, 8- and 16-unit sink groups, while no turn-on
   failed. In the failing iterate ``select`` has risen while ``deselect``
   has not yet fallen, so both switches of the cell are off, the unit node
   floats, and the kit's PSP model has no voltage limiting: after 100
   iterations ``in`` stood at -19 V and one unit node at -116 V. Decks with
   every node set to the new code's values except the logic, or the logic
   except ``deselect``, failed the same way. The extraction's
   ``pre_layout=0`` on the ten switches ``xswin`` tips the steps over (with
   ``pre_layout=1`` on them alone 3 steps fail, and the currents agree
   within 0.001 pA), but it does not change their DC current, so the
   switches have no defect and stay as drawn. These did not remove the
   failures (dac sweep at typical on one thread): itl2 of 500 (21
   failures, 64 s), gmin and abstol of 1e-12, vntol 1e-5, pivtol and pivrel,
   gminfactor 100, the extracted capacitors removed, spice3 gmin stepping
   (318 s) and source stepping (364 s), both of which ended in the transient
   operating point with currents 2.4 nA off, and ``optran`` from the failed
   state (timestep too small at the electrode). A code sweep as a transient
   with the trim pins stepped by 1 us edges and 1 ms a code needed about
   170 time points a code, because the logic switches in nanoseconds and
   the electrode settles with about 90 us, took 30 s for the first 16 codes
   and stopped with timestep too small at code -16. Every code sweep now
   restarts each code from the nodesets of ``benches/restart.spice`` as the
   outer step of a nested DC analysis, which holds ``in``, the dump node
   and the unit nodes while the logic settles, with codes from 0 upward and
   codes below 0 downward. KLU keeps the restarts cheap (with Sparse the
   same sweep took 9 to 11 s). The currents agree with the gmin-stepped
   sweep within 0.08 pA at every code of the three corners and of 17
   mismatch samples, and no code of the dac, dac_ends or dac_drift
   testbench falls back at the corners or on the 30 samples of
   ``signoff/divimo.toml``. The 300 samples of ``make dac-mismatch`` took
   403 s on eight cores, against about 15 minutes before, and 21 of their
   18,900 codes and 300 slope sweeps still fell back, in 12 samples, none
   onto a stray solution. Their figures are the same as before: sigma
   6.65 nA, offset -16.4 to +18.0 nA, cover margin at least 726 pA and the
   largest step 1.70 nA. The trim search still falls back once in
   2 of its 117 runs of ``signoff/divimo.toml``, at the first operating
   point of the check at 0 and 70 C in sample 20. Nodesets 50 mV below the
   running levels gave such a fallback at typical, so these runs most
   likely start too far from their own levels, which was not examined
   further.

   ``signoff run signoff/divimo.toml -j 5`` was run before and after on one
   machine, each beside other work of up to three cores. The times per run
   are from the run folders:

   ==========  ==============================  ==============================
   Testbench   Before: runs, gmin fallbacks,   After: runs, gmin fallbacks,
               mean time                       mean time
   ==========  ==============================  ==============================
   dac         93, 3361, 48.9 s                33, 0, 8.0 s
   dac_ends    none                            60, 0, 1.6 s
   trim        117, 971, 13.4 s                117, 2, 4.7 s
   dac_drift   3, 18, 9.6 s                    3, 0, 1.9 s
   ==========  ==============================  ==============================

   The spec check of the whole configuration took 1326 s before and 304 s
   after. The whole of ``.ci/run`` in a clean clone with an empty home then
   took 394 s on eight cores, of which ``signoff run`` took 10 s for
   ``bias``, 26 s for ``core``, 222 s for ``divimo``, 63 s for ``macro`` and
   50 s for ``trim_dac``.

   The dac testbench reads every code because monotonicity, the largest
   step, the LSB and the untrimmed offset need them all, while the row
   ``dac_covers_offset_vctrl`` at the ``vctrl`` extremes needs only codes
   -31 and +31, so it has the dac_ends testbench with the same definition
   of the figure. The trim command reads codes -31, 0 and +31, puts a
   straight line through them and searches a window of seven codes around
   its estimate, moving on while the least output lies at an end of the
   window, which finds the code of the full sweep (unit test with bowed
   transfers). Every dac and trim figure of that run is the same as before
   within 0.03 pA and 0.0001 nA.

Time step of the recovery testbench
   The recovery testbench ran its 10.4 ms transient with a largest step of
   2 us, 6779 time points and about 50 s a run. Its figures are times to
   within 1 % of hundreds of microseconds, and the corners of the stimulus
   set breakpoints at every edge, so the largest step is now 10 us. At
   typical, with core, bias and trim DAC extracted, the run takes 16 s with
   1580 points, and the three recovery times move by 2.6, 3.0 and 2.0 us
   (1517.1, 695.2 and 570.4 us before).

Stray operating point in the code sweep
   The first ``make dac-mismatch`` on the extracted core, bias and trim DAC
   missed dac_monotonic and dac_step_mismatch in 1 of 300 samples. In
   sample 200 the sweep gave -1.128 nA at code +6, between 0.287 nA at +5
   and 0.372 nA at +7, which is a step of 45 nA at the input. Newton failed
   at that point, and dynamic gmin stepping ended on a solution whose bias
   probe read 270.3 nA against 256.5 nA at every other code. Decks on the
   same sample's extracted netlist at typical showed the rest. The same code
   solved alone from the fixture's running state gives 0.329 nA at
   256.5 nA, and so does an operating point given the stray solution's node
   voltages as ``.nodeset``. A 2 nA kick into ``nbias`` for 20 us then
   leaves it on the running state for 3 ms. The DAC is monotonic in that
   sample, and the stray point belongs to the sweep, not to the circuit.
   The dac testbench and the trim search now solve every code whose bias
   probe lies more than 1 % from the median of its sweep again, by an
   operating point of its own, and print how many (``codes_solved_again``).
   A code that is still off when solved alone fails the run (unit tests
   with a stray code, with its own solution missing or garbled, and with
   one still off). The first run gave a sigma of 6.65 nA, an offset of
   -16.4 to +18.0 nA and a cover margin of at least 726 pA, with 1 of 300
   samples missed on the stray point. The run again with the repaired
   testbench (``runs/dac_mismatch.txt``) gives the same sigma, offset and
   margin, solves code +6 of sample 200 again and no other code, and
   every sample passes, with the largest step 1.70 nA in sample 268. The
   restart sweeps of ``benches/restart.spice`` no longer step gmin from
   zero, and the run again with them solves no code again, but the guard
   stays for a code that still falls back. The band is now checked on the
   merged sweep, because the median of a two-code sweep moves with its
   stray code (unit test with a stray end of the dac_ends testbench).

Record of a run that kept no figures
   ``make record`` wrote the letters of a file name into
   ``runs/record/figures.csv`` once drawn cells were recorded beside the
   run, because the loop over the drawn cells reused the name of the figure
   list. The datasheet generator refused the record. The name is now its
   own, and a unit test records a small run with a drawn cell.

Recorded DAC curve after the restart sweeps
   Once the dac testbench wrote its codes as two restart sweeps
   (``dac_codes_up.dat`` and ``dac_codes_down.dat``), ``make record`` stopped
   on the missing ``dac_codes.dat``, which it copied for the datasheet's DAC
   plot. The record now keeps both sweeps, and the datasheet generator reads
   them back in code order through the same reader as the testbench (unit
   test with one sweep missing).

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

Model
-----

Device currents constant over a sweep
   The output-stage block testbench read the same secout sink and class A
   currents at every point of its DC sweep. An ``@device[ids]`` vector that
   is not saved before the analysis holds only the value of the last
   operating point. The block testbenches now save every device quantity
   they use before the sweep.

Block sweep too short for the planted level fault
   The block sweeps first spanned a fixed fraction of the operating current.
   With the level device in two units the model needed 418 nA in the output
   stage against a sweep that ended at 249 nA, and the model bench failed
   instead of moving its figure. The sweeps now reach a fixed current on each
   side of the operating point (600 nA in the input stage, 400 nA in the
   pair, 250 nA in the output stage), more than 300 nA at the input can move
   them.

Level current of one unit
   The operating point took ``I_9`` from ``xm9`` alone, so a second unit
   beside it halved the current that the sweeps were centred on. Every block
   current is now the sum over the devices of its role, found by name
   pattern (``xm9``, ``xm9b``).

Input balance outside the sweep
   The large-signal solve first bracketed the diode current between the
   ends of the input-stage sweep. At the ends the copy current fell outside
   the pair's sweep and the bracket failed. The balance is now a fixed-point
   iteration from the middle of the sweep, which converges in a few steps
   because the pair draws nearly the same current whatever the diode does.

Last point of a block sweep
   A DC sweep whose step is a rounded fraction of its span gave 80 of its
   81 points. The block testbenches accept 80 or 81 points starting at the
   first current, and fail otherwise.

Noise totals of the kit's devices
   ngspice 45 prints wrong integrated totals for the OSDI devices in the
   ``noise2`` plot (13.2 pA for ``xm7a`` against 0.87 pA from its own
   generator lines). The contributors are ranked by the root-sum-square of
   their generator lines, whose sum agrees with the printed total within
   1 %. A decade sweep from 0.1 Hz ends at 22.39 Hz, so the band is
   integrated from a linear sweep of 0.1 to 25 Hz. The faradaic source has
   no AC magnitude in the fixture, and the noise deck sets one with
   ``alter``.

Overload held too briefly
   After a 1 ms overload of +3 uA the input node was still rising by
   0.9 V/ms at fast_hot, because the electrode's 1 nF charges until the
   input diode's drain junctions clamp ``in`` 0.4 to 0.5 V above vdd. The
   recovery testbench holds the overload for 2 ms, after which ``in`` moves
   by less than 0.1 mV over the last 0.2 ms at every corner.

Closed-loop version
-------------------

Loop amplifier weak at a moderate error
   The first amplifier took its push from an NMOS pair of devices and its
   pull from a PMOS pair. It gave 26 nA of push and 13 nA of pull at 0.3 V
   of error and reached 250 nA only near 0.9 V, so power-up and overload
   still slewed slowly, and its systematic offset moved from -0.9 mV at
   slow_cold to +7.9 mV at fast_hot because the two halves track process
   and temperature differently. These figures are from runs of the first
   cut outside the repository (the loop amplifier testbench and operating
   points of the closed loop, schematic), which were not recorded. Both halves are now the same NMOS pair with
   the gates swapped (``xfa``/``xxa`` and ``xfb``/``xxb``). The loop
   amplifier testbench gives 59 nA at 0.3 V and 250 nA at 1 V of error, and
   the systematic offset is within 0.09 mV of vctrl at the three corners
   (``benches/blocks/loop_amp_tb.sp``, schematic).

Battery sink on the bias line
   With the battery sink ``xbs`` on ``nbias``, the locked start-up row read
   122.7 us against 100 us at typical with the 1 us ramp
   (``signoff sim signoff/closed_loop.toml startup``). At power-up ``gp``
   slews by about 1 V while ``xbs`` is still in triode, and the channel
   capacitance of its 4/80 um gate pushed about 5 nA into ``nbias``, which
   moved the bias reference by 2 %. ``xbs`` now mirrors a diode of its own
   (``xbd``) fed by a quarter unit from ``pbias`` (``xbf``), and the
   reference settles in 18 to 22 us at the three corners.

Code sweeps from the open-loop start points
   With the nodesets of the open loop (``in`` a diode below vdd), the first
   dac run of the closed loop fell back to gmin stepping 64 times, took
   7.5 minutes at typical, and ended code 29 on an operating point with the
   bias reference 10 % high. Every top cell now has its own start points
   (``benches/restart_divimo.spice``, ``benches/restart_divimo_cl.spice``),
   and those of the closed loop hold ``in`` at vdd/2 and the loop core's
   nodes ``gn``, ``gp``, ``dp`` and ``dn`` near their running levels. The
   same run then took 17 s with no fallback.

Stray operating points on mismatch samples
   The first full run of ``signoff/closed_loop.toml`` still left five fresh
   solves on a state with the bias reference 10 to 25 % high and ``in``
   about 0.2 V below ``vctrl``: codes 14 to 16 of sample 27 in the dac
   testbench, code -31 of sample 10 in dac_ends, and the 70 C check of
   sample 13 in the trim testbench, which read 32 nA of offset. Newton
   failed from the start points, gmin and source stepping failed too, and
   ngspice kept the end of its 10 us transient operating point, a state
   early in power-up. Each of these was tried on the failing decks and on
   the whole configuration: a shunt of 1e14 ohm on every node (``rshunt``)
   mended those five but broke 16 codes of sample 15, 1e15 ohm broke
   sample 27 again, start points on the loop core's inner nodes and the bias
   block's labelled nets mended all but sample 27, and turning gmin and
   source stepping off made the transient operating point more frequent and
   wrong at slow_cold. A shunt of 1e13 ohm solved every one of these decks
   with no fallback, so the closed loop's restart file sets it. It draws
   0.17 pA from a node at half supply, and it moves the output of the dac
   testbench by 0.5 to 1.0 pA on sample 15, less than the 43 pA step and
   well inside the 50 pA offset rows. Every testbench command other than
   the code sweeps also runs a deck once more with a shunt of 1e14 ohm when
   its log shows a transient operating point, and fails if the rerun falls
   back again, and a code sweep solves each code whose bias probe leaves
   the running state again with that shunt.

Recovery holds too short for the loop
   The recovery testbench holds 4 ms after the source overload and 2 ms
   after the sink step, the sink overload and the supply dip. The closed
   loop pulls ``in`` back to vctrl with its small-signal time constant and
   passes the double layer's recharge to ``out``, so its output was still
   4 % off 2 ms after the sink step and the run failed. The closed loop's
   recovery rows set every hold to 20 ms (``at`` of the rows), and the
   open loop keeps its shorter and cheaper holds.

Function steps shorter than the loop's settling
   The function testbench's steps lasted 1 ms and were read 0.9 ms after
   each edge. The closed loop settles to 1 % in 2.3 to 2.7 ms after a
   300 nA step and needs 4 to 5 ms after power-up to bring ``in`` within
   10 mV of vctrl. The zero step now lasts until 15 ms and each of the two
   current steps 10 ms, for both versions, and the testbench fails a run
   whose output is still outside 1 % of its step 7.5 ms after the edge.

False operating point of the stability testbench
   On one mismatch sample in about a hundred the operating point of the
   opened loop fell back to the transient operating point, which ends after
   10 us, long before the 20 pF at ``gn`` settles, and left ``in`` 210 mV
   from vctrl. The stability testbench now fails a run whose operating
   point leaves ``in`` more than 50 mV from vctrl, instead of measuring a
   loop that is not at its operating point.

Input pin's move read as a missing prefix
   ``signoff`` refused the row ``input_shift`` because the figure, 0.0048 mV
   against a bound of 1 mV, looked like a value printed without its unit's
   prefix. The loop holds ``in`` to a few microvolts, so the value is right,
   and the closed loop's linearity testbench lists ``input_shift_mv`` under
   ``as_printed``.
