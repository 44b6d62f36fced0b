# Divimo

Divimo is a bidirectional current attenuator IP on IHP SG13G2 with the 3.3 V
sg13_hv devices. It divides electrode currents of 25 to 300 nA, of either
sign, by 30 (29.54 dB), so that a dual-slope readout that senses 500 pA to
25 nA can measure them. It is the open-loop attenuator on an unbalanced
differential pair with one side in triode, biased by a beta multiplier on
rppd, with a 6-bit sign-magnitude trim DAC at the input. It runs from 3.0 to
3.6 V and 0 to 70 C.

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

Every figure below comes from the schematic, in the run `signoff run signoff/divimo.toml` of `.ci/run` (typical, slow_cold and fast_hot corners, 30 fixed-seed mismatch samples at typical). No block is drawn yet, so no figure is from an extracted layout. The worst value over the corners, the `vctrl` points and the samples is shown. The verdict of that run is `SIGNOFF OPEN`, because the model row is open. In the same run the untrimmed input offset has a sigma of 13.2 nA and lies between -25.4 and +23.2 nA over the 30 samples of the dac testbench.

| Row | Limit | Worst | Unit | Where | Status |
|---|---|---|---|---|---|
| Attenuation, source, vctrl +-10 mV | at least 28, at most 31 | 29.559 | dB | fast_hot vctrl_error=0.01 | met, schematic |
| Attenuation, sink, vctrl +-10 mV | at least 28, at most 31 | 29.534 | dB | fast_hot vctrl_error=0.01 | met, schematic |
| Nonlinearity, source | at most 3 | 0.032087 | % | slow_cold | met, schematic |
| Nonlinearity, sink | at most 3 | 0.06054 | % | slow_cold | met, schematic |
| Source and sink difference | at most 1.5 | 0.045607 | dB | slow_cold | met, schematic |
| Nonlinearity, source, typical (stretch) | at most 1 | 0.025882 | % | typical | met, schematic |
| Nonlinearity, sink, typical (stretch) | at most 1 | 0.043739 | % | typical | met, schematic |
| Offset after trim, 27 C | at most 50 | 18.894 | pA | fast_hot temp=27 | met, schematic |
| Offset at 0 and 70 C, 27 C code | at most 150 | 32.366 | pA | typical temp=70 | met, schematic |
| Offset at 0 and 70 C (stretch) | at most 50 | 32.366 | pA | typical temp=70 | met, schematic |
| Least output at +-25 nA | at least 500 | 800.33 | pA | typical temp=70 | met, schematic |
| DAC monotonic, 30 samples | at least 1 | 1 |  | typical sample 1 | met, schematic |
| DAC covers offset, 30 samples | at least 0 | 392.8 | pA | typical sample 24 | met, schematic |
| Largest DAC step | at most 2 | 1.3821 | nA | fast_hot | met, schematic |
| Largest DAC step, 30 samples | at most 2 | 1.7924 | nA | typical sample 13 | met, schematic |
| Power, typical | at most 70 | 13.264 | uW | typical | met, schematic |
| Start-up, bias ratio | at least 0.95, at most 1.05 | 1 |  | typical supply_ramp_us=1 | met, schematic |
| Start-up, settling | at most 100 | 65.479 | us | slow_cold supply_ramp_us=1 | met, schematic |
| Function, typical | at most 1.5 | 0.021677 | dB | typical | met, schematic |
| Function, every corner | at most 1.5 | 0.031828 | dB | slow_cold | met, schematic |
| Model against transistors | at most 0.3 | none | dB |  | open, model not built |
| DAC span drift (project row) | at most 10 | 0.8737 | % | slow_cold | met, schematic |
| Offset after trim, vctrl +-10 mV (project row) | at most 50 | 19.36 | pA | fast_hot temp=27 vctrl_error=0.01 | met, schematic |
| Least output, vctrl +-10 mV (project row) | at least 500 | 799.84 | pA | typical temp=70 vctrl_error=-0.01 | met, schematic |
| DAC covers offset, vctrl +-10 mV (project row) | at least 0 | 392.1 | pA | typical vctrl_error=0.01 sample 24 | met, schematic |

Figures recorded outside CI, also from the schematic: the trim testbench on 30 mismatch samples gives at most 106 pA of offset at 70 C and 65 pA at 0 C with the 27 C code, and at least 724 pA at +-25 nA (`make trim-mismatch`, `runs/trim_mismatch.txt`). The block testbenches work at all twelve corner crossings (`make crossings`, `runs/crossings.txt`).

## Set-up

The project needs ngspice, the IHP SG13G2 PDK under `$PDK_ROOT`, Python 3
with numpy and pytest, and `signoff`, the sign-off tool that judges every
figure. Only `SIGNOFF PASS` from `signoff` is signed off. Any other verdict,
`SIGNOFF OPEN` included, is not.

Run the function testbench at typical:

```
signoff sim signoff/divimo.toml function --corner typical
```

Run the tests of the measurement code:

```
python3 -m pytest -q tests
```

`make signoff` runs `signoff run` on every configuration in `signoff/`,
`make sim BENCH=trim CORNER=fast_hot` runs one testbench at one corner,
`make crossings` runs the block testbenches at the corner crossings, and
`make trim-mismatch` records the trim testbench on 30 mismatch samples.
The specification names scipy as well; the measurement code needs only
numpy, so scipy is not installed.

## Open items

`signoff/pending` lists every row that is not met yet and every part that is
not built yet: the layouts of core and bias with their extraction, the
model and its testbench, the datasheet, and the planted layout and model
faults. CI prints that list.
