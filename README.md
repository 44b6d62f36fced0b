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

RESULTS_TABLE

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
