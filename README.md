# Divimo

Divimo is a bidirectional current attenuator IP on IHP SG13G2 with the 3.3 V
sg13_hv devices. It divides electrode currents of 25 to 300 nA, of either
sign, by 30 (29.54 dB), so that a dual-slope readout that senses 500 pA to
25 nA can measure them. It runs from 3.0 to 3.6 V and 0 to 70 C. Both
versions below have the same pins and meet the same rows, share the
beta-multiplier bias on rppd and the 6-bit sign-magnitude trim DAC at the
input, and differ in what sets the electrode potential and the ratio.

| Version | Top cell | Input pin | Ratio of 30 from | Delivered as |
|---|---|---|---|---|
| open loop | `divimo` | a diode voltage below vdd, moving by about 25 mV over +-300 nA (81 to 90 kOhm) | size ratios of an unbalanced differential pair with one side in triode | one drawn macro with a LEF abstract, every block drawn and extracted |
| closed loop | `divimo_cl` | held at `vctrl` by a loop, moving by under 5 uV over +-300 nA | mirror ratios | the schematic loop core over the drawn bias and trim DAC; the loop core is not drawn yet and has no model yet |

The open loop is the version to integrate today. The closed loop suits an
electrode whose potential must follow `vctrl` rather than the current, on a
double layer of 0.1 to 10 nF and a solution resistance of 1 to 100 kOhm, and
it settles in milliseconds instead of tenths of a millisecond.

## The open-loop version

```
            vdd ───────────────────────────────────────────────────────
                │            │                  │
       ┌────────┴───┐  ┌─────┴──────────┐  ┌────┴─────────────┐
in ────┤ input_stage├──┤ unbalanced_pair├──┤ output_stage     ├──── out
  │    │ diode, copy│  │ sat | triode   │  │ transconductor,  │   (readout
  │    └────────────┘  │ level device   │  │ shunt, bridging, │    node at
  │                    │ tail sink      │  │ class A source   │    vdd/2)
  │                    └───────┬────────┘  └────┬─────────────┘
  │   ┌──────────┐    vctrl ───┴────────────────┘
  └───┤ trim_dac ├── trim0 .. trim5
      └────┬─────┘
           │ dacref (temperature-flat)
      ┌────┴─────┐
      │  bias    ├── nbias to every mirror
      └──────────┘
```

The open loop's circuit, its ports and its testbenches are described in
[doc/architecture.rst](doc/architecture.rst). The review of the plan is in
[doc/design_review.rst](doc/design_review.rst) and the failures met during
design are in [doc/design_notes.rst](doc/design_notes.rst).

## The closed-loop version

```
             ┌───────────── loop_amp ─────────────┐
vctrl ── (+) ┤ class AB, two NMOS halves, 10 nS,  ├── gn ──┬── gate of xmn
in ─┬─── (−) ┤ 20 pF of MIM on gn                 │        battery (xbn, xbp, xbs)
    │        └────────────────────────────────────┘   gp ──┴── gate of xmp
    ├── source of xmn; drain on dp, 30-unit PMOS diode ─▶ copy ─▶ NMOS fold ── sinks from out
    ├── source of xmp; drain on dn, 30-unit NMOS diode ─▶ copy ─▶ PMOS fold ── sources into out
    ├── trim_dac ── trim0 .. trim5
    └── bias ── nbias, pbias, dacref
```

`loop_core` holds the loop amplifier (`circuits/loop_amp.spice`), the
push-pull source followers with their battery
(`circuits/follower_stage.spice`) and the ratio mirrors with their folds
(`circuits/output_mirrors.spice`). The followers idle at about 300 nA, and an
electrode current into `in` changes the difference of their currents, which
leaves `out` divided by 30. The amplifier's inverting input is a port of the
loop core of its own (`inn`), joined to `in` in `circuits/divimo_cl.spice`,
so the stability testbench can open the loop there. The loop, its node
voltages and its stability across the rated electrode are described in
[doc/architecture.rst](doc/architecture.rst), "The closed-loop version".

## Results

### Open loop

Every figure below comes from `signoff run signoff/divimo.toml` (typical,
slow_cold and fast_hot corners, 30 fixed-seed mismatch samples at typical),
recorded in `runs/record` by `make record`; `.ci/run` repeats it in a clean
clone. The core, the bias and the trim DAC were simulated from their
extracted layouts (capacitance only) under the schematic top level with its
estimated wire loads. The worst value over the corners, the `vctrl` points,
the temperatures and the samples is shown. The verdict of that run is
`SIGNOFF PASS`, and both planted circuit faults (the cut start-up kick and the
level device in two units) were caught. The rows from the DAC span drift down
are the project's own. Every figure, with its minimum, typical and maximum
and its source, is in the datasheet, [doc/datasheet.rst](doc/datasheet.rst).

| Row | Limit | Worst | Unit | Where | Status |
|---|---|---|---|---|---|
| Attenuation, 0 to +300 nA, vctrl nominal and +-10 mV | at least 28, at most 31 | 29.549 | dB | fast_hot vctrl_error=0.01 | met |
| Attenuation, 0 to -300 nA, vctrl nominal and +-10 mV | at least 28, at most 31 | 29.525 | dB | fast_hot vctrl_error=0.01 | met |
| Nonlinearity of full-scale output, 0 to +300 nA | at most 3 | 0.031243 | % | slow_cold | met |
| Nonlinearity of full-scale output, 0 to -300 nA | at most 3 | 0.057266 | % | slow_cold | met |
| Source and sink attenuation difference | at most 1.5 | 0.043701 | dB | slow_cold | met |
| Nonlinearity, source direction, typical (stretch) | at most 1 | 0.024919 | % | typical | met (stretch) |
| Nonlinearity, sink direction, typical (stretch) | at most 1 | 0.041451 | % | typical | met (stretch) |
| Output offset magnitude after trim, at 27 C | at most 50 | 17.716 | pA | typical temp=27 | met |
| Output offset magnitude at 0 and 70 C with the 27 C code | at most 150 | 42.629 | pA | typical temp=0 | met |
| Output offset magnitude at 0 and 70 C with the 27 C code (stretch) | at most 50 | 42.629 | pA | typical temp=0 | met (stretch) |
| Least output magnitude for +-25 nA input with the 27 C code, at 0, 27 and 70 C | at least 500 | 792.66 | pA | typical temp=0 | met |
| Output offset magnitude after trim at 27 C, every mismatch sample | at most 50 | 22.525 | pA | typical temp=27 sample 19 | met |
| Output offset magnitude at 0 and 70 C with the 27 C code, every mismatch sample | at most 150 | 56.19 | pA | typical temp=70 sample 30 | met |
| Output offset magnitude at 0 and 70 C with the 27 C code, every mismatch sample (stretch) | at most 50 | 56.19 | pA | typical temp=70 sample 30 | missed (stretch) |
| Least output magnitude for +-25 nA input with the 27 C code, at 0, 27 and 70 C, every mismatch sample | at least 500 | 777.33 | pA | typical temp=70 sample 28 | met |
| DAC monotonic in every mismatch sample (1 = yes) | at least 1 | 1 |  | typical sample 1 | met |
| DAC range beyond the untrimmed output offset, every mismatch sample | at least 0 | 919.36 | pA | typical sample 18 | met |
| Largest input-referred DAC step | at most 2 | 1.4632 | nA | fast_hot | met |
| Largest input-referred DAC step, every mismatch sample | at most 2 | 1.5562 | nA | typical sample 19 | met |
| Supply power, zero input, after start-up | at most 70 | 15.093 | uW | typical | met |
| Reference current after a 1 us and a 1 ms supply ramp, over the current reached from a start in the on state | at least 0.95, at most 1.05 | 1 |  | typical supply_ramp_us=1 | met |
| Reference settled within 2 % after the supply ramp ends | at most 100 | 14.234 | us | slow_cold supply_ramp_us=1 | met |
| Whole circuit, attenuation error from 29.54 dB, typical | at most 1.5 | 0.031489 | dB | typical | met |
| Whole circuit, attenuation error from 29.54 dB, every corner | at most 1.5 | 0.041175 | dB | slow_cold | met |
| Model against transistors, attenuation in each direction | at most 0.3 | 0.0078974 | dB | fast_hot | met |
| DAC span at 0 and 70 C against its 27 C value | at most 10 | 0.75431 | % | slow_cold | met |
| Output offset after trim at 27 C, vctrl 10 mV off nominal | at most 50 | 18.965 | pA | typical temp=27 vctrl_error=-0.01 | met |
| Least output magnitude for +-25 nA input, vctrl 10 mV off nominal, at 0, 27 and 70 C | at least 500 | 791.37 | pA | typical temp=0 vctrl_error=-0.01 | met |
| DAC range beyond the untrimmed output offset, vctrl 10 mV off nominal, every mismatch sample | at least 0 | 918.12 | pA | typical vctrl_error=0.01 sample 18 | met |
| Sigma of the untrimmed input offset over the mismatch samples | at most 8 | 6.1234 | nA | typical, sigma of 30 samples | met |
| Time to within 1 % after a +3 uA input overload of 2 ms, at +100 nA | at most 3000 | 1804.8 | us | slow_cold | met |
| Time to within 1 % after a -3 uA input overload of 2 ms, at -100 nA | at most 3000 | 727.27 | us | slow_cold | met |
| Time to within 1 % after a 20 us supply dip to 2.5 V, at +100 nA | at most 1000 | 577.09 | us | slow_cold | met |
| Time after each +-300 nA electrode step until the output stays within 1 % of the step | at most 1000 | 513.93 | us | slow_cold | met |
| Charge at out in the first 0.5 ms after a 10 us supply ramp, zero input | at most 25 | 19.71 | pC | fast_hot | met |
| Time after the supply ramp until less than 1 pC of the power-up transient remains | at most 400 | 329.19 | us | slow_cold | met |

The model bench of the same run builds the Python model (`divimo/model.py`)
from block testbenches of the schematic sub-blocks, with the extracted bias
and trim DAC around them, at each corner and runs the whole circuit's sweep
on the extracted cells: the model's attenuation agrees within 0.008 dB in
both directions at every corner. Its offset sigma (model) is 6.62 nA at
typical, and the output noise (model integration of the extracted circuit's
`.noise` density) is 2.30 pA rms over 0.1 to 25 Hz (69 pA referred to the
input), mostly flicker noise of the input copy `xp2`, the class A reference
`xmn` and the transconductor `xmt`.

After a step of 300 nA the output settles to 1 % of the step in 0.44 to
0.51 ms (project row `step_settle`). The function testbench reads each step
over the last millisecond of its 10 ms, long after that.

After power-up the electrode's double layer charges to the level of `in`
through the input, and the attenuator passes that charge to `out` divided by
30: 16 to 20 pC in the first 0.5 ms after a 10 us supply ramp with the
testbench electrode (1 nF). A readout that starts integrating 330 us after
the ramp or later sees less than 1 pC of it (project rows `powerup_charge` and
`powerup_ready`, every corner). The datasheet gives the rule for other
electrodes.

Over 300 mismatch samples at typical (`make dac-mismatch`,
`runs/dac_mismatch.txt`, core, bias and trim DAC extracted) the untrimmed
input offset has a sigma of 6.65 nA and lies from -16.4 to +18.0 nA. The DAC
covers it in every sample with at least 726 pA to spare at the output, it is
monotonic in all 300, and its largest step is 1.70 nA at the input, so no
sample fails a row. Every code sweep restarts each code from the nodesets of
the top cell's restart file (`benches/restart_divimo.spice`), so the 300
samples took 403 s on eight cores and no code had to be solved again (see
the design notes). The 30 CI seeds give
6.12 nA, and the project row `dac_offset_sigma` bounds them at 8.0 nA.

| Cell | Size | Area | Largest tie distance | Least wide-line margin |
|---|---|---|---|---|
| core | 549.9 x 208.4 um | 114623 um2 | 13.7 um | 0.06 um |
| bias | 90.6 x 205.1 um | 18575 um2 | 11.8 um | 0.13 um |
| trim_dac | 286.1 x 189.6 um | 54241 um2 | 15.45 um | 0.06 um |
| divimo (macro) | 947.6 x 216.4 um | 205090 um2 | 15.45 um | 0.06 um |

Every cell and the macro are DRC and LVS clean (`signoff run` on
`signoff/core.toml`, `bias.toml`, `trim_dac.toml` and `macro.toml`, each
`SIGNOFF PASS`), and each cell catches its planted layout fault (a short tie
strip in the core, a mirror drain on the wrong net in the bias, and a unit
of the 16-unit group wired into the 8-unit group in the DAC). The macro
configuration also runs the function testbench on the whole extracted macro
at the three corners, with the top-level wires: the attenuation error is
at most 0.041 dB (`signoff run signoff/macro.toml`, extracted).

The macro places the DAC, the core and the bias in one row. The trim pins
enter on the left edge, `in`, `vctrl` and `out` leave on the top edge, and the
supplies are rings around the macro. The LEF abstract
(`build/lef/divimo.lef`) and the GDS are built by `make
build/gds/divimo.gds`, never committed.

| Pin | Direction | Layer | Edge | Position |
|---|---|---|---|---|
| trim0 .. trim5 | input | Metal3 | left | y = 8.7 to 12.7 um, 0.8 um pitch |
| in | input | Metal4 | top | x = 295.1 um |
| vctrl | input | Metal4 | top | x = 297.1 um |
| out | output | Metal4 | top | x = 755.8 um |
| vss | supply | Metal1 | ring | 2 um wide around the macro |
| vdd | supply | Metal2 | ring | over the vss ring |

![macro outline and pins](doc/divimo_macro.png)

![core layout](doc/core_layout.png)

![bias layout](doc/bias_layout.png)

![trim DAC layout](doc/trim_dac_layout.png)

Figures recorded outside CI: the block testbenches of both versions work at
all twelve corner crossings (`make crossings`, `runs/crossings.txt`,
schematic). The trim
testbench on the 30 mismatch samples in `runs/trim_mismatch.txt` (`make
trim-mismatch`) was recorded before the trim DAC was drawn (core and bias
extracted) and was not run again; the CI run above holds the same trim rows
with all three cells extracted.

### Closed loop

Every figure below comes from `signoff run signoff/closed_loop.toml`
(typical, slow_cold and fast_hot corners, 30 fixed-seed mismatch samples at
typical), recorded in `runs/record_closed_loop` by `make record`; `.ci/run`
repeats it in a clean clone. The bias and the trim DAC were simulated from
their extracted layouts (capacitance only) and the loop core and the top
level as schematics, with junction areas and estimated wire loads. The
worst value over the corners, the parameter points and the samples is
shown. The locked rows are those of the open loop with the same limits,
and the loop's phase margin. The rows from the DAC span drift down are the
project's own. The verdict of that run is `SIGNOFF OPEN`, because the model
row stands in `signoff/pending` (this version has no model yet), and every
other row is met. The planted circuit fault (the compensation capacitor on
the push mirror's gate instead of `gn`) was caught by the locked
phase-margin row.

| Row | Limit | Worst | Unit | Where | Status |
|---|---|---|---|---|---|
| Attenuation, 0 to +300 nA, vctrl nominal and +-10 mV | at least 28, at most 31 | 29.534 | dB | slow_cold vctrl_error=-0.01 | met on the schematic |
| Attenuation, 0 to -300 nA, vctrl nominal and +-10 mV | at least 28, at most 31 | 29.534 | dB | slow_cold vctrl_error=-0.01 | met on the schematic |
| Nonlinearity of full-scale output, 0 to +300 nA | at most 3 | 0.0016176 | % | fast_hot | met on the schematic |
| Nonlinearity of full-scale output, 0 to -300 nA | at most 3 | 0.0011014 | % | slow_cold | met on the schematic |
| Source and sink attenuation difference | at most 1.5 | 0.00018545 | dB | slow_cold | met on the schematic |
| Nonlinearity, source direction, typical (stretch) | at most 1 | 0.0013108 | % | typical | met on the schematic (stretch) |
| Nonlinearity, sink direction, typical (stretch) | at most 1 | 0.00098836 | % | typical | met on the schematic (stretch) |
| Output offset magnitude after trim, at 27 C | at most 50 | 11.681 | pA | typical temp=27 | met on the schematic |
| Output offset magnitude at 0 and 70 C with the 27 C code | at most 150 | 12.819 | pA | typical temp=70 | met on the schematic |
| Output offset magnitude at 0 and 70 C with the 27 C code (stretch) | at most 50 | 12.819 | pA | typical temp=70 | met on the schematic (stretch) |
| Least output magnitude for +-25 nA input with the 27 C code, at 0, 27 and 70 C | at least 500 | 821.54 | pA | typical temp=70 | met on the schematic |
| Output offset magnitude after trim at 27 C, every mismatch sample | at most 50 | 21.74 | pA | typical temp=27 sample 29 | met on the schematic |
| Output offset magnitude at 0 and 70 C with the 27 C code, every mismatch sample | at most 150 | 28.712 | pA | typical temp=70 sample 6 | met on the schematic |
| Output offset magnitude at 0 and 70 C with the 27 C code, every mismatch sample (stretch) | at most 50 | 28.712 | pA | typical temp=70 sample 6 | met on the schematic (stretch) |
| Least output magnitude for +-25 nA input with the 27 C code, at 0, 27 and 70 C, every mismatch sample | at least 500 | 807.31 | pA | typical temp=70 sample 29 | met on the schematic |
| DAC monotonic in every mismatch sample (1 = yes) | at least 1 | 1 |  | typical sample 1 | met on the schematic |
| DAC range beyond the untrimmed output offset, every mismatch sample | at least 0 | 1228.4 | pA | typical sample 23 | met on the schematic |
| Largest input-referred DAC step | at most 2 | 1.4513 | nA | fast_hot | met on the schematic |
| Largest input-referred DAC step, every mismatch sample | at most 2 | 1.5421 | nA | typical sample 14 | met on the schematic |
| Supply power, zero input, after start-up | at most 70 | 8.0591 | uW | typical | met on the schematic |
| Reference current after a 1 us and a 1 ms supply ramp, over the current reached from a start in the on state | at least 0.95, at most 1.05 | 1 |  | typical supply_ramp_us=1 | met on the schematic |
| Reference settled within 2 % after the supply ramp ends | at most 100 | 21.862 | us | slow_cold supply_ramp_us=1 | met on the schematic |
| Whole circuit, attenuation error from 29.54 dB, typical | at most 1.5 | 0.016538 | dB | typical | met on the schematic |
| Whole circuit, attenuation error from 29.54 dB, every corner | at most 1.5 | 0.019464 | dB | slow_cold | met on the schematic |
| Phase margin of the input loop at 0 and +-300 nA input | at least 45 | 87.403 | deg | fast_hot iin=3e-07 | met on the schematic |
| Model against transistors, attenuation in each direction | at most 0.3 | none | dB |  | pending, no model yet |
| Phase margin of the input loop at the four corners of the rated electrode (0.1 and 10 nF, 1 and 100 kohm), at 0 and +-300 nA input | at least 45 | 72.104 | deg | fast_hot double_layer=1e-08 iin=3e-07 solution=1000.0 | met on the schematic |
| DC gain of the input loop at 0 and +-300 nA input | at least 40 | 79.011 | dB | slow_cold iin=-3e-07 | met on the schematic |
| DAC span at 0 and 70 C against its 27 C value | at most 10 | 0.76171 | % | fast_hot | met on the schematic |
| Output offset after trim at 27 C, vctrl 10 mV off nominal | at most 50 | 12.015 | pA | typical temp=27 vctrl_error=-0.01 | met on the schematic |
| Least output magnitude for +-25 nA input, vctrl 10 mV off nominal, at 0, 27 and 70 C | at least 500 | 821.21 | pA | typical temp=70 vctrl_error=-0.01 | met on the schematic |
| DAC range beyond the untrimmed output offset, vctrl 10 mV off nominal, every mismatch sample | at least 0 | 1228 | pA | typical vctrl_error=-0.01 sample 23 | met on the schematic |
| Sigma of the untrimmed input offset over the mismatch samples | at most 8 | 1.7658 | nA | typical, sigma of 30 samples | met on the schematic |
| Largest move of the input pin from its zero-input level over +-300 nA | at most 1 | 0.0047549 | mV | typical | met on the schematic |
| Input pin less vctrl at zero input | at least -3, at most 3 | 0.086528 | mV | fast_hot | met on the schematic |
| Sigma of the input pin less vctrl at zero input over the mismatch samples | at most 3 | 0.80787 | mV | typical, sigma of 30 samples | met on the schematic |
| Input resistance from -25 to +25 nA | at most 1 | -0.002148 | kohm | fast_hot | met on the schematic |
| Time after the supply ramp until the input pin stays within 10 mV of vctrl, 1 us and 1 ms ramps | at most 8000 | 5233.1 | us | slow_cold supply_ramp_us=1 | met on the schematic |
| Time after each +-300 nA electrode step until the output stays within 1 % of the step | at most 5000 | 2658.2 | us | slow_cold | met on the schematic |
| Charge at out in the first 0.5 ms after a 10 us supply ramp, zero input | at most 10 | 4.404 | pC | slow_cold | met on the schematic |
| Time after the supply ramp until less than 1 pC of the power-up transient remains | at most 5000 | 2394.2 | us | slow_cold | met on the schematic |
| Time to within 1 % after a +3 uA input overload of 2 ms, at +100 nA | at most 12000 | 8356.3 | us | slow_cold dip_window_ms=20 sink_lead_ms=20 sink_window_ms=20 source_window_ms=20 | met on the schematic |
| Time to within 1 % after a -3 uA input overload of 2 ms, at -100 nA | at most 12000 | 7380.7 | us | slow_cold dip_window_ms=20 sink_lead_ms=20 sink_window_ms=20 source_window_ms=20 | met on the schematic |
| Time to within 1 % after a 20 us supply dip to 2.5 V, at +100 nA | at most 6000 | 3672.6 | us | fast_hot dip_window_ms=20 sink_lead_ms=20 sink_window_ms=20 source_window_ms=20 | met on the schematic |

The loop crosses over at 57 to 84 Hz with at least 87.4 degrees of phase
margin on the testbench electrode, and at 52 to 84 Hz with at least 72.1
degrees at the corners of the rated electrode (0.1 to 10 nF, 1 to
100 kOhm), and its DC gain is at least 79 dB. `in` stays within 0.1 mV of `vctrl` at zero input at the three
corners, and its offset has a sigma of 0.81 mV over the 30 samples; over
+-300 nA it moves by under 5 uV, at the resolution of the DC solution, so
the input resistance reads -2 to -16 ohm, a few ohms either way against the
row's 1 kOhm. The attenuation is
29.53 dB at every corner, because both followers carry about half of every
input step and each direction reads the mean of the two paths.

The loop pays for this with time. The output settles to 1 % of a 300 nA
step in 2.3 to 2.7 ms, `in` needs 3.7 to 5.2 ms after power-up to come
within 10 mV of `vctrl`, and the recovery after a +-3 uA overload takes 6.1
to 8.4 ms, all of it the double layer recharged through the followers. The
function testbench reads each step over the last millisecond of its 10 ms.

Over 300 mismatch samples at typical (`make dac-mismatch`,
`runs/dac_mismatch_cl.txt`, bias and trim DAC extracted, loop core
schematic) the untrimmed input offset has a sigma of 1.95 nA and lies from
-5.2 to +4.8 nA, a third of the open loop's, because it comes from the two
output paths alone (about 10 nA idle in each output copy). The DAC covers it
in every sample with at least 1133 pA to spare at the output, it is monotonic
in all 300, and its largest step is 1.60 nA at the input, so no sample fails
a row. Three samples ended 4, 9 and 18 codes on a state of early power-up,
and each of those codes was solved again with a shunt on every node (see the
design notes). The 30 CI seeds give 1.77 nA.

## Set-up

The project needs ngspice, KLayout with its Python module, Magic and Netgen,
the IHP SG13G2 PDK under `$PDK_ROOT`, Python 3 with numpy, scipy,
matplotlib, jinja2, pytest and klayout, and `signoff`, the sign-off tool that judges
every figure. Only `SIGNOFF PASS` from `signoff` is signed off. Any other
verdict, `SIGNOFF OPEN` included, is not.

Build the layouts of the three cells and the macro, then run the function
testbench of each version and the closed loop's stability testbench at
typical:

```
make gds
signoff sim signoff/divimo.toml function --corner typical
signoff sim signoff/closed_loop.toml function --corner typical
signoff sim signoff/closed_loop.toml stability --corner typical
```

Run the tests of the measurement code:

```
python3 -m pytest -q tests
```

| Command | What it does |
|---|---|
| `make signoff` | `signoff run` on every configuration in `signoff/` |
| `make sim BENCH=trim CORNER=fast_hot` | one testbench at one corner |
| `make pictures` | the layout pictures of the cells in `doc/` |
| `make macro-picture` | the macro's outline with its pins (`doc/divimo_macro.png`) |
| `make crossings` | the block testbenches at the corner crossings (`runs/crossings.txt`) |
| `make trim-mismatch` | the trim testbench on the 30 mismatch samples (`runs/trim_mismatch.txt`) |
| `make dac-mismatch` | the dac testbench of each version on 300 mismatch samples (`runs/dac_mismatch.txt`, `runs/dac_mismatch_cl.txt`); `SIM_JOBS="-j 4"` limits its cores |
| `make mismatch-breakdown` | the untrimmed offset with mismatch on one device group at a time (`runs/mismatch_breakdown.txt`) |
| `make record` | copies the figures, values and curves of the last `signoff run` of every configuration, and the macro's pins, into `runs/record`, and the closed loop's figures and values into `runs/record_closed_loop` |
| `make datasheet` | `doc/datasheet.rst` and its plots from the committed records |
| `make datasheet-check` | the same into `build/datasheet`, which signoff compares with `doc/datasheet.rst` |

## Logic rows

The specification's rows for logic (a self-checking testbench around the
model, a reset test in Icarus, the kit's OpenROAD flow with its slack, and a
planted logic fault) do not apply. Divimo contains no clocked logic: the six
trim pins are static levels that steer DAC currents directly, and nothing
acts on a clock or a reset during a run.

## Open items

`signoff/pending` lists every row that is not met yet and every part that is
not built yet. CI prints that list. It holds three rows:

- the open loop's stretch row for the offset over temperature on the
  mismatch samples, missed at 56.2 pA;
- the closed loop's model row, because that version has no behavioural model
  yet;
- the closed loop's core, which is not drawn yet and is simulated as a
  schematic, so no row of `signoff/closed_loop.toml` has seen its extraction.

The testbench commands take the top cell from the configuration (`--top
CELL` names another than `divimo`), so both versions run the same decks and
commands, each configuration supplying its own top cell.
