# Divimo

Divimo is a bidirectional current attenuator IP on IHP SG13G2 with the 3.3 V
sg13_hv devices. It divides electrode currents of 25 to 300 nA, of either
sign, by 30 (29.54 dB), so that a dual-slope readout that senses 500 pA to
25 nA can measure them. It is the open-loop attenuator on an unbalanced
differential pair with one side in triode, biased by a beta multiplier on
rppd, with a 6-bit sign-magnitude trim DAC at the input. It runs from 3.0 to
3.6 V and 0 to 70 C, and it is delivered as one drawn macro, `divimo`, with a
LEF abstract for place and route.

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

The circuit, its ports and its testbenches are described in
[doc/architecture.rst](doc/architecture.rst). The review of the plan is in
[doc/design_review.rst](doc/design_review.rst) and the failures met during
design are in [doc/design_notes.rst](doc/design_notes.rst).

## Results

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
| Whole circuit, attenuation error from 29.54 dB, typical | at most 1.5 | 0.031086 | dB | typical | met |
| Whole circuit, attenuation error from 29.54 dB, every corner | at most 1.5 | 0.040495 | dB | slow_cold | met |
| Model against transistors, attenuation in each direction | at most 0.3 | 0.0078974 | dB | fast_hot | met |
| DAC span at 0 and 70 C against its 27 C value | at most 10 | 0.75431 | % | slow_cold | met |
| Output offset after trim at 27 C, vctrl 10 mV off nominal | at most 50 | 18.965 | pA | typical temp=27 vctrl_error=-0.01 | met |
| Least output magnitude for +-25 nA input, vctrl 10 mV off nominal, at 0, 27 and 70 C | at least 500 | 791.37 | pA | typical temp=0 vctrl_error=-0.01 | met |
| DAC range beyond the untrimmed output offset, vctrl 10 mV off nominal, every mismatch sample | at least 0 | 918.12 | pA | typical vctrl_error=0.01 sample 18 | met |
| Sigma of the untrimmed input offset over the mismatch samples | at most 8 | 6.1234 | nA | typical, sigma of 30 samples | met |
| Time to within 1 % after a +3 uA input overload of 2 ms, at +100 nA | at most 3000 | 1804.8 | us | slow_cold | met |
| Time to within 1 % after a -3 uA input overload of 2 ms, at -100 nA | at most 3000 | 727.28 | us | slow_cold | met |
| Time to within 1 % after a 20 us supply dip to 2.5 V, at +100 nA | at most 1000 | 577.09 | us | slow_cold | met |
| Charge at out in the first 0.5 ms after a 10 us supply ramp, zero input | at most 25 | 19.779 | pC | fast_hot | met |
| Time after the supply ramp until less than 1 pC of the power-up transient remains | at most 400 | 316.55 | us | slow_cold | met |

The model bench of the same run builds the Python model (`divimo/model.py`)
from block testbenches of the schematic sub-blocks, with the extracted bias
and trim DAC around them, at each corner and runs the whole circuit's sweep
on the extracted cells: the model's attenuation agrees within 0.008 dB in
both directions at every corner. Its offset sigma (model) is 6.62 nA at
typical, and the output noise (model integration of the extracted circuit's
`.noise` density) is 2.30 pA rms over 0.1 to 25 Hz (69 pA referred to the
input), mostly flicker noise of the input copy `xp2`, the class A reference
`xmn` and the transconductor `xmt`.

After power-up the electrode's double layer charges to the level of `in`
through the input, and the attenuator passes that charge to `out` divided by
30: 16 to 20 pC in the first 0.5 ms after a 10 us supply ramp with the
testbench electrode (1 nF). A readout that starts integrating 320 us after
the ramp or later sees less than 1 pC of it (project rows `powerup_charge` and
`powerup_ready`, every corner). The datasheet gives the rule for other
electrodes.

Over 300 mismatch samples at typical (`make dac-mismatch`,
`runs/dac_mismatch.txt`, core, bias and trim DAC extracted) the untrimmed
input offset has a sigma of 6.65 nA and lies from -16.4 to +18.0 nA. The DAC
covers it in every sample with at least 726 pA to spare at the output, it is
monotonic in all 300, and its largest step is 1.70 nA at the input, so no
sample fails a row. Every code sweep restarts each code from the nodesets of
`benches/restart.spice`, so the 300 samples took 403 s on eight cores and no
code had to be solved again (see the design notes). The 30 CI seeds give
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
at most 0.040 dB and the power-up rows hold as above.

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

Figures recorded outside CI: the block testbenches work at all twelve corner
crossings (`make crossings`, `runs/crossings.txt`, schematic). The trim
testbench on the 30 mismatch samples in `runs/trim_mismatch.txt` (`make
trim-mismatch`) was recorded before the trim DAC was drawn (core and bias
extracted) and was not run again; the CI run above holds the same trim rows
with all three cells extracted.

## Set-up

The project needs ngspice, KLayout with its Python module, Magic and Netgen,
the IHP SG13G2 PDK under `$PDK_ROOT`, Python 3 with numpy, scipy,
matplotlib, jinja2, pytest and klayout, and `signoff`, the sign-off tool that judges
every figure. Only `SIGNOFF PASS` from `signoff` is signed off. Any other
verdict, `SIGNOFF OPEN` included, is not.

Build the layouts of the three cells and the macro, then run the function
testbench at typical:

```
make gds
signoff sim signoff/divimo.toml function --corner typical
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
| `make dac-mismatch` | the dac testbench on 300 mismatch samples (`runs/dac_mismatch.txt`); `SIM_JOBS="-j 4"` limits its cores |
| `make mismatch-breakdown` | the untrimmed offset with mismatch on one device group at a time (`runs/mismatch_breakdown.txt`) |
| `make record` | copies the figures, values and curves of the last `signoff run` of every configuration, and the macro's pins, into `runs/record` |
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
not built yet. CI prints that list. It holds two rows: the stretch row for
the offset over temperature on the mismatch samples, missed at 56.2 pA, and
the closed-loop version, which is not built yet. Its limits are copied into
`signoff/closed_loop.limits.toml`, which no configuration includes yet.

The testbench commands take the top cell from the configuration
(`--top CELL` names another than `divimo`), so a later configuration of the
closed-loop version can reuse every testbench as it is.
