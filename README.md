# surdo-biquad

surdo-biquad is a hard macro for the audio front end of a hearing-aid chip on
SKY130. It is a continuous-time second-order Butterworth low-pass filter with an
8 kHz corner, built on one negative second-generation current conveyor (CCII-)
in the single-CCII- biquad of "Inverter-Based Low-Voltage CCII- Design and Its
Filter Application" (Section 3). The conveyor's error amplifier is made of
inverters, so the filter runs from a zinc-air cell rail of 1.2 to 1.4 V over
0 to 70 C. f0 is trimmed once in production through a six-bit capacitor bank
on static pins.

```
vin ---> Y [ccii_ea] ===> [ccii_xstage] ---> X --Rx1-- lp --+-- C1 [trim_bank] -- vss
         ^ X                  | gp, gn                      +-- C1z [trim_bank] -- Z
         +--------------------+ X                                                |
                    [ccii_zmirror] <-- gp, gn ---> Z ---------Rz------- vcm      |
[bias_gen] --nbias--> xstage, zmirror, inv_bias    [inv_bias] --vinv--> ccii_ea, --vcm--> Rz, banks, pin
```

With an ideal conveyor the response is
lp/vin = 1 / (s^2 C1 C1z Rx1 Rz + s (C1 + C1z) Rx1 + 1), so Q = 0.5 sqrt(Rz/Rx1)
rests on a resistor ratio and the bank moves f0 alone. Rx1 is eight and Rz
sixteen segments of one 87.9 kohm res_high_po unit, and each bank is 77 fixed
and 63 switched units of one 0.18 pF cap_mim_m3_1 cell.

## Pins

| Pin | Direction | Description |
|---|---|---|
| vdd, vss | supply | 1.2 to 1.4 V |
| vin | input | high impedance, DC at vcm within 50 mV |
| lp | output | low-pass output, high impedance, for 0 to 1 pF; trim with the final load in place, and change it by no more than 0.1 pF afterwards |
| vcm | output | analog ground (about 0.5 V) for the upstream stage's reference, for 0 to 100 pF and up to 1 uA DC |
| trim0 to trim5 | input | static CMOS levels, trim5 the MSB; a high bit adds capacitance, so code 0 gives the highest f0 |

## Results

Every figure below is from `signoff run signoff/biquad.toml` on this commit (its
`spec/table.md` and `spec/values.csv` in `build/signoff/biquad/`), over the corners tt
(1.3 V, 27 C), slow (ss, res and cap high, 1.2 V, 0 C) and fast (ff, res and cap low,
1.4 V, 70 C). Every figure is from the schematic: the leaf cells' xschem netlists with
junction areas and estimated wire loads, since the conveyor core is not drawn yet. Open
rows are listed with their reasons in `signoff/pending`.

| Row | Limit | Measured | Status |
|---|---|---|---|
| f0 after trim, 27 C, 1.2 and 1.4 V, every corner and 8 samples | 7840 to 8160 Hz | 7963 to 8046 Hz | met, schematic |
| f0 at 0 and 70 C, code held, every corner and 8 samples | 7360 to 8640 Hz | 7781 to 8155 Hz | met, schematic |
| Q at the trimmed code, every corner and 8 samples | 0.639 to 0.781 | 0.682 to 0.758 | met, schematic |
| Gain at 1 kHz, every corner | -0.3 to 0.3 dB | -0.019 to -0.003 dB | met, schematic |
| Gain at 1 kHz, every corner and 8 samples (own row) | -0.3 to 0.3 dB | -0.74 to +0.81 dB | open, schematic |
| THD, 400 mVpp out at 1 kHz, vin DC at vcm +/- 50 mV | -54 dB at most | -65.2 to -60.7 dB | met, schematic |
| Output noise, 100 Hz to 8 kHz | 60 uVrms at most | 43.2 to 51.1 uVrms | met, schematic |
| X-loop phase margin, Y at vcm and vcm +/- 0.25 V, 4 samples | 50 degrees at least | 73.6 to 86.6 degrees | met, schematic |
| Supply current at tt, idle | 40 uA at most | 30.9 uA | met, schematic |
| Trim span, fitted f0 at code 0 over code 63 | 1.70 at least | 1.750 to 1.764 | met, schematic |
| Largest trim step, codes 0 to 1 | 1 % at most | 1.195 to 1.221 % | open, schematic |
| Rejection of 32 kHz against 1 kHz from power-up, tt | 21 to 27 dB | 25.7 dB | met, schematic |
| Rejection, untrimmed, every corner | 16 dB at least | 20.9 to 30.6 dB | met, schematic |
| Start-up from 95 % of vdd, 1 us and 1 ms ramps | 200 us at most | 0 to 16.8 us | met, schematic |
| Bias current and vcm after start-up (own rows) | 0.15 to 0.40 uA, 0.40 to 0.65 V | 0.190 to 0.342 uA, 0.499 to 0.532 V | met, schematic |
| vcm buffer and vinv follower phase margin, 4 samples (own rows) | 50 degrees at least | 66.8 and 86.6 degrees at worst | met, schematic |
| f0 after trim with no load on lp (own row) | 7840 to 8160 Hz | 7957 to 8089 Hz | met, schematic |
| Model against transistors, trim on the model, dynamic range | 2 %, 7840 to 8160 Hz, 72 dB | not built | open |

At tt the untrimmed filter sits at 7930 Hz at the nominal code 27. The trim
picks code 26, which gives 8003 Hz with Q 0.707 and -0.013 dB at 1 kHz
(`trim` bench at tt in the same run). The plot below is from `make response`.

![Trimmed response at tt](doc/response_tt.png)

## Use

Two commands run the design. The first trims the filter at tt, prints its f0
and Q and the 1 kHz against 32 kHz rejection from power-up, and plots the
trimmed response as `doc/response_tt.png`:

    make response

The second is the test command. It builds every netlist from the xschem
sources, runs the project's own tests (the response fit, the tone and THD
measurement and the trim procedure), then the whole sign-off:

    make test

The project needs these tools on the PATH, none of which it installs itself:
`signoff`, the sign-off command, which runs every bench at every corner and
holds each figure to the specification; ngspice, xschem and Magic; and the sky130A PDK
under `$PDK_ROOT`. Only a run whose last line is `SIGNOFF PASS` is signed off.
`SIGNOFF OPEN` means that everything that failed is on the list of open items,
`signoff/pending`, which `.ci/run` prints first. Python 3 with NumPy and pytest
runs the model and the tests, and matplotlib draws the plot.

## Files

| Folder | Contents |
|---|---|
| `xschem/` | leaf cells: ccii_ea, ccii_xstage, ccii_zmirror, bias_gen, inv_bias and trim_bank (typed out by `gen_trim_bank.py`) |
| `spice/` | ccii_core and biquad_lp, the levels above the leaf cells |
| `layout/` | the Magic Tcl script that draws ccii_core (`make layout`, and `make picture` for `doc/ccii_core.png`) |
| `benches/` | ngspice decks and the Python benches that trim first |
| `model/` | the response fit, the trim procedure, the tone and THD measurement and the biquad's equations |
| `signoff/` | the sign-off configurations (the macro, and the drawn core alone), the locked limits and the open items |
| `doc/` | design review, design notes and plots |
| `tests/` | unit tests, and the planted faults in `tests/faults/` |

## Trim

The production trim runs at 27 C and 1.3 V with the final load on lp. It fits
f0 at codes 16 and 48 from the complex response between 0.3 f0 and 3 f0, takes
1/f0 as a straight line in the code, measures the code nearest 8 kHz and its
neighbour on the far side of the target, and keeps the closer. The procedure is
`model/trim.py`, and the trim bench runs it on the transistors at every corner
and mismatch sample.

The trim bench prints f0 at the nominal code before the trim and at the chosen
code after it, both at 27 C and 1.3 V. Over eight mismatch samples in the
sign-off run (schematic):

| Corner | Before trim, code 27 | After trim |
|---|---|---|
| tt | 7921 to 7941 Hz (6.9 Hz sigma) | 7994 to 8014 Hz (7.1 Hz sigma) |
| slow | 6192 to 6209 Hz (6.7 Hz sigma) | 8003 to 8032 Hz (11.5 Hz sigma) |
| fast | 10496 to 10522 Hz (8.2 Hz sigma) | 7974 to 8027 Hz (23.3 Hz sigma) |

After the trim the spread is set by the code step of about 1.2 %, since each
sample lands on its own code.
