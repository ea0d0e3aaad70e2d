# surdo-biquad

surdo-biquad is a hard macro for the audio front end of a hearing-aid chip on
SKY130. It is a continuous-time second-order Butterworth low-pass filter with an
8 kHz corner, built on one negative second-generation current conveyor (CCII-)
in the single-CCII- biquad of "Inverter-Based Low-Voltage CCII- Design and Its
Filter Application" (Section 3). The conveyor's error amplifier is made of
inverters, so the filter runs from a zinc-air cell rail of 1.2 to 1.4 V over
0 to 70 C. f0 is trimmed once in production through a six-bit capacitor bank
on static pins. The conveyor's Z node comes out as a band-pass output, bp, and
an enable pin, ena, powers the macro down.

```
vin ---> Y [ccii_ea] ===> [ccii_xstage] ---> X --Rx1-- lp --+-- C1 [trim_bank] -- vss
         ^ X                  | gp, gn                      +-- C1z [trim_bank] -- Z
         +--------------------+ X                                                |
                    [ccii_zmirror] <-- gp, gn ---> Z ---------Rz------- vcm      |
[bias_gen] --nbias--> xstage, zmirror, inv_bias    [inv_bias] --vinv--> ccii_ea, --vcm--> Rz, banks, pin
          ^ ena                                           ^ ena                                   Z = bp
```

With an ideal conveyor the response is
lp/vin = 1 / (s^2 C1 C1z Rx1 Rz + s (C1 + C1z) Rx1 + 1), so Q = 0.5 sqrt(Rz/Rx1)
rests on a resistor ratio and the bank moves f0 alone. Rx1 is eight and Rz
sixteen segments of one 87.9 kohm res_high_po unit, and each bank is 69 fixed
and 63 switched units of one 9.7 um cap_mim_m3_1 cell (0.195 pF at tt, model
bench in the sign-off run named under Results, extracted bank). The X stage
drives the X pair class AB from an inverter on the EA's rail split at its
drains, so the pair idles at 0.13 to 0.24 uA (operating point of the `xloop`
deck, schematic) and delivers 3.0 to 8.6 uA either way (`core` bench at the
three corners, extracted core). The conveyor core, the trim bank and the resistor strings
are drawn, each by its own Magic script in `layout/`, and simulated from
their capacitance-only extractions; the bias cells and the top level stay
schematic, with estimated wire loads for the top level's wires.

| Drawn leaf | Size | Area | Own row, worst figure |
|---|---|---|---|
| ccii_core | 363 x 120 um | 43,573 um2 | X-loop phase margin, 58.6 degrees (at least 50) |
| trim_bank (C1 and C1z) | 207 x 170 um | 35,245 um2 | capacitance at code 63 over code 0, 1.915 (at least 1.70) |
| filter_res | 53 x 394 um | 20,895 um2 | Rz over Rx1, 1.9982 to 2.0008 (1.99 to 2.01) |

Each is DRC clean in the kit's KLayout and Magic decks and matches its
schematic in LVS, in its own configuration of the sign-off run named under
Results.

![Conveyor core layout](doc/ccii_core.png)

![Trim bank layout](doc/trim_bank.png) ![Resistor strings layout](doc/filter_res.png)

The datasheet, `doc/datasheet.rst`, gives the pins, the operating conditions,
the trim procedure, every row with its worst figure, corner, source and run, the
supply rejection and current at each corner, the model's parameters, the curves
and the limitations.

The macro holds no logic: the trim pins drive the bank switches directly. The
specification's logic bench, reset test, OpenROAD flow and logic fault
therefore do not apply, and the project has none.

## Pins

| Pin | Direction | Description |
|---|---|---|
| vdd, vss | supply | 1.2 to 1.4 V |
| vin | input | high impedance, DC at vcm within 50 mV |
| lp | output | low-pass output, high impedance, for 0 to 1 pF; trim with the final load in place, and change it by no more than 0.1 pF afterwards |
| bp | output | band-pass output (Z), inverting, about 0 dB at f0, unbuffered, for one gate of about 0.2 pF, which must be in place during the trim |
| vcm | output | analog ground (about 0.5 V) for the upstream stage's reference, for 0 to 100 pF and up to 1 uA DC |
| ena | input | static CMOS level, active high |
| trim0 to trim5 | input | static CMOS levels, trim5 the MSB; a high bit adds capacitance, so code 0 gives the highest f0 |

With ena high the macro filters. With ena low bias_gen and inv_bias stop,
nbias, vinv and vcm are held at vss, the conveyor carries nothing and the
macro draws leakage only (25 nA at most, at fast with every trim bit high;
`idd_off`). When ena rises the bias starts as at power-up and settles within
55 us (`wake`). The trim pins keep their code in both modes, so no new trim is
needed after a wake.

vcm comes from the inverters' trip level through a filter with a corner of 3.3
to 9.2 Hz (`vcm_filter_corner`), a bounded pseudo-resistor of long PMOS units.
A window detector shorts the filter whenever trip and the filter node part by
more than about 19 mV (n Ut ln 2, by design), as in a supply dip or sag, and
the timer opens it again once they agree. After dips to 0.3 and 0.5 V and sags
to 0.7 and 0.9 V, vcm is back within 0.088 mV 3 ms after the supply returns
(`dip_recovery`, limit 2 mV). The figures of these two paragraphs, but the
last, are from the sign-off run named under Results (extracted core, banks
and resistors, bias cells as schematics). A sag to 1.1 V for 10 ms parts trip and the node by
less than the detector's threshold, and leaves vcm 4.97 mV off at tt after 3
ms (`make dips` on commit dd737ce, schematic bias cells; the datasheet's
Supply dips).

## Results

Every figure below is from `signoff run signoff/biquad.toml` and `signoff run
signoff/ccii_core.toml` (and the configurations of the drawn bank and
resistors for their own rows) as `.ci/run` ran them on a clean clone of commit
54aad3f, whose circuits and benches are those of this commit (`spec/table.md`
and `spec/values.csv` in `build/signoff/biquad/` and
`build/signoff/ccii_core/`), over the corners tt
(1.3 V, 27 C), slow (ss, res and cap high, 1.2 V, 0 C) and fast (ff, res and
cap low, 1.4 V, 70 C), unless the row names another run. "Extracted" means that
the conveyor core, both banks and the resistor strings are Magic's
capacitance-only extractions of their drawn layouts, while the bias cells are
schematics with junction areas and the top level's wires carry estimated
loads; every bench of the macro's configuration runs that way. The sign-off
command's own table says "schematic" for these runs, because the bias cells
are schematics. Open rows are listed with their reasons in `signoff/pending`.

| Row | Limit | Measured | Status |
|---|---|---|---|
| f0 after trim, 27 C, 1.2 and 1.4 V, every corner and 8 samples | 7840 to 8160 Hz | 7941.9 to 8051.0 Hz | met, extracted |
| f0 at 0 and 70 C, code held, every corner and 8 samples | 7360 to 8640 Hz | 7759.5 to 8154.9 Hz | met, extracted |
| Q at the trimmed code, every corner and 8 samples | 0.639 to 0.781 | 0.712 to 0.774 | met, extracted |
| Gain at 1 kHz, every corner | -0.3 to 0.3 dB | 0.007 to 0.018 dB | met, extracted |
| Gain at 1 kHz, every corner and 8 samples (own row) | -0.3 to 0.3 dB | -0.33 to +0.49 dB | open, out of reach after three recorded attempts, extracted |
| THD, 400 mVpp out at 1 kHz, vin DC at vcm +/- 50 mV | -54 dB at most | -68.2 to -59.7 dB | met, extracted |
| THD at 1 kHz, every corner and 4 samples (own row) | -54 dB at most | -54.25 to -44.07 dB | open, out of reach after three recorded attempts, extracted |
| THD, 400 mVpp out at 4 kHz (own stretch row) | -54 dB at most | -41.2 to -38.4 dB | unmet, stretch, extracted |
| Output noise at lp, 100 Hz to 8 kHz | 60 uVrms at most | 32.0 to 35.5 uVrms | met, extracted |
| X-loop phase margin, Y at vcm and vcm +/- 0.25 V, 4 samples | 50 degrees at least | 58.6 to 85.4 degrees | met, extracted |
| X-loop phase margin of the drawn core alone (pm_core), 4 samples | 50 degrees at least | 58.6 to 85.4 degrees | met, extracted; DRC clean in KLayout and Magic, LVS match |
| Supply current at tt, idle, ena high | 40 uA at most | 32.05 uA | met, extracted |
| Trim span, fitted f0 at code 0 over code 63 | 1.70 at least | 1.809 to 1.812 | met, extracted |
| Largest trim step, codes 0 to 1 | 1 % at most | 1.285 to 1.288 % | unmet, out of reach after three recorded banks |
| Rejection of 32 kHz against 1 kHz from power-up, tt | 21 to 27 dB | 25.3 dB | met, extracted |
| Rejection, untrimmed, every corner | 16 dB at least | 21.0 to 29.4 dB | met, extracted |
| Start-up from 95 % of vdd, 1 us and 1 ms ramps | 200 us at most | 0 to 32.7 us | met, extracted |
| Bias current and vcm after start-up (own rows) | 0.15 to 0.40 uA, 0.40 to 0.65 V | 0.190 to 0.342 uA, 0.488 to 0.519 V | met, extracted |
| vcm buffer and vinv follower phase margin, 4 samples (own rows) | 50 degrees at least | 74.9 and 76.6 degrees at worst | met, extracted |
| f0 after trim with no load on lp (own row) | 7840 to 8160 Hz | 7968.6 to 8037.3 Hz | met, extracted |
| f0 after trim with no load on lp, fast, 8 samples (own row) | 7840 to 8160 Hz | 7975.2 to 8025.6 Hz | met, extracted |
| bp gain at f0, every corner (own row) | -1 to +1 dB | 0.74 to 0.98 dB | met, extracted |
| bp gain at f0, every corner and 8 samples (own row) | -1 to +1 dB | -0.15 to +1.72 dB | open, out of reach after three recorded attempts, extracted |
| bp noise, 100 Hz to 8 kHz (own row) | 125 uVrms at most | 92.2 to 108.6 uVrms | met, extracted |
| bp THD, 400 mVpp at f0 (own stretch row) | -54 dB at most | -32.1 to -28.5 dB | unmet, stretch, extracted |
| Current gain -Iz/Ix at 1 kHz (own row) | 0.99 to 1.01 | 1.025 to 1.053 | open, out of reach after three recorded attempts, extracted |
| Supply current with ena low, code 63 (own row) | 100 nA at most | 0.93 to 24.86 nA | met, extracted |
| Wake from ena rising (own row) | 200 us at most | 18.3 to 54.9 us | met, extracted |
| Model against transistors on f0, codes 0, 27, 63 and the model's code | 2 % at most | 0.226 to 0.277 % | met, model and extracted |
| Trim on the model, its code on the transistors at 27 C | 7840 to 8160 Hz | 7962.2 to 8003.0 Hz | met, model and extracted |
| Model against transistors on bp gain at f0 (own row) | 0.3 dB at most | 0.014 to 0.017 dB | met, model and extracted |
| Corner of the vcm filter, trip to vcm, gmin 1e-15 (own row) | 1.5 to 15 Hz | 3.27 to 9.18 Hz | met, schematic bias cells |
| vcm error 3 ms after four dips and sags of vdd (own row) | 2 mV at most | 0.015 to 0.088 mV | met, schematic bias cells |
| Supply current with 400 mVpp at lp at 1 kHz (own stretch row) | 40 uA at most | 30.95 to 52.35 uA | unmet at tt and fast, stretch, extracted |
| Dynamic range, 400 mVpp over the model's noise (stretch) | 72 dB at least | 72.06 to 72.99 dB | met, stretch, model |

The X loop at slow, the worst of Y at vcm and vcm +/- 0.25 V, reaches 48.2 to
51.5 dB at 1 kHz, 24.8 to 28.2 dB at 4 kHz and a crossover of 67 to 103 kHz over
four samples (extracted, `xloop` in the sign-off run), short of the
architecture's 55 dB, 40 dB and 0.5 MHz; `doc/design_notes.rst` gives the
reasons and the three attempts.

At tt the untrimmed filter sits at 7700 Hz at the nominal code 27. The trim
picks code 23, which gives 8003 Hz with Q 0.7317, 0.012 dB at 1 kHz and 0.84
dB at bp at f0 (`trim` bench at tt in the same run). The plot below is from
`make response` in the same CI run.

![Trimmed response at tt](doc/response_tt.png)

## Use

Two commands run the design. The first installs the Python packages of
`requirements.txt`, trims the filter at tt, prints its f0 and Q and the 1 kHz
against 32 kHz rejection from power-up, and plots the trimmed response as
`doc/response_tt.png`:

    make response

The second is the test command. It builds every netlist from the xschem sources
and the drawn leaves' layouts from their Magic scripts, runs the project's own
tests (the response fit, the tone and THD measurement, the trim procedure, the
readers behind the datasheet's curves and the generated schematics), then the
whole sign-off of each drawn leaf and of the macro:

    make test

Both work on a fresh clone with an empty HOME, and `.ci/run` runs both. The
project needs these tools on the PATH, none of which it installs itself:
`signoff`, the sign-off command, which runs every bench at every corner and
holds each figure to the specification; ngspice, xschem and Magic; and the
sky130A PDK under `$PDK_ROOT`. Only a run whose last line is `SIGNOFF PASS` is
signed off. `SIGNOFF OPEN` means that everything that failed is on the list of
open items, `signoff/pending`, which `.ci/run` prints first. Python 3 runs the
model and the tests; `make response` and `make test` install NumPy, pytest and
matplotlib from `requirements.txt`.

`make crossings` runs each block's shortest bench once at four crossings of the
corners' ranges (ss at 1.4 V, ff at 1.2 V, and each with the passives at the
other end), outside CI; `doc/design_notes.rst` records its results.

`make curves` runs the benches behind the datasheet's curves at tt, slow and
fast on the nominal sample, outside CI: the supply current and rejection
(`psrr`, from vdd to lp, to vcm and to lp - vcm), the trimmed response, the
output noise density, THD at lp from 250 Hz to 8 kHz, THD at bp at f0, f0
at every trim code, and the supply current against the output amplitude from
0 to 400 mVpp at 1 kHz (`benches/curves.toml`). It prints their figures
to `build/curves/figures.md` and redraws the plots in the table below. The last
one reads the mismatch samples of a sign-off run,
`build/signoff/biquad/spec/values.csv` unless `SIGNOFF_VALUES` names another,
and fails when that file lacks a row.

| Plot | Contents |
|---|---|
| `doc/response_corners.png` | trimmed response, with the code, f0 and Q at each corner |
| `doc/bp_response_corners.png` | band-pass response at bp at each corner, at the trimmed code |
| `doc/noise_density.png` | output noise density at the trimmed code, 100 Hz to 8 kHz |
| `doc/thd_frequency.png` | THD for 400 mVpp at lp against the tone frequency, and at bp at f0 |
| `doc/f0_code.png` | fitted f0 against the trim code at 27 C, with the 7840 to 8160 Hz band |
| `doc/idd_amplitude.png` | average supply current against the output amplitude at 1 kHz |
| `doc/mismatch_spread.png` | gain at 1 kHz and THD of each mismatch sample against their limits |

`make dips` runs the vcm reference through a grid of supply dips at tt, slow
and fast on the nominal sample, outside CI: depths of 0.3 to 1.1 V for 10 us,
100 us, 1 ms and 10 ms, a train of 20 sags to 0.7 V, and ena rising inside a
sag (`benches/dips.toml`). It writes each case's vcm error 3 ms after vdd
returns, and whether the release and the bias came back, to
`build/dips/summary.md`; the datasheet gives the figures.

`make trim-records` runs the trim on the model over 200 mismatch samples at
each corner, with each sample's model built from its own block runs, and the
model against the transistors on the eight samples that the sign-off run draws,
outside CI. It writes `doc/trim_records.rst` and `doc/trim_records.png`.

`make thd-records` runs THD at 1 kHz over 32 mismatch samples at tt and at
slow, outside CI, and writes the median, the worst sample and the share at or
under -54 dB to `build/thd_records/summary.md`; the datasheet gives the figures.

## Files

| Folder | Contents |
|---|---|
| `xschem/` | leaf cells: ccii_ea, ccii_xstage, ccii_zmirror, bias_gen, inv_bias, trim_bank and filter_res; ccii_ea, trim_bank and filter_res are typed out by `gen_ccii_ea.py`, `gen_trim_bank.py` and `gen_filter_res.py` through the shared writer `sheet.py` |
| `spice/` | ccii_core and biquad_lp, the levels above the leaf cells |
| `layout/` | the Magic Tcl scripts that draw ccii_core, trim_bank and filter_res (`make layout`, and `make picture` for `doc/ccii_core.png`, `doc/trim_bank.png` and `doc/filter_res.png`) |
| `benches/` | ngspice decks, the Python benches that trim first, the model bench, and the ngspice session and bench fixture they share |
| `model/` | the error-and-noise model (conveyor, bank and filter), its parameters from block runs, the response fit, the trim procedure, and the tone and THD measurement |
| `signoff/` | the sign-off configurations (the macro, and each drawn leaf alone), the locked limits and the open items |
| `doc/` | datasheet, trim records, design review, design notes, the attempt records of the rows that stay out of reach (`doc/attempts/`), and plots with their scripts |
| `tests/` | unit tests, and the planted faults in `tests/faults/` |

## Trim

The production trim runs at 27 C and 1.3 V with the final load on lp. It fits
f0 at codes 16 and 48 from the complex response between 0.3 f0 and 3 f0, takes
1/f0 as a straight line in the code, measures the code nearest 8 kHz and its
neighbour on the far side of the target, and keeps the closer. The procedure is
`model/trim.py`, and the trim bench (`benches/trim.py`) runs it on the transistors at every corner
and mismatch sample.

The trim bench prints f0 at the nominal code before the trim and at the chosen
code after it, both at 27 C and 1.3 V, with 1 pF on lp and 0.2 pF on bp.
Over eight mismatch samples in the sign-off run (extracted core, banks and
resistors):

| Corner | Before trim, code 27 | After trim |
|---|---|---|
| tt | 7673 to 7738 Hz (29.0 Hz sigma) | 7964 to 8038 Hz (26.4 Hz sigma) |
| slow | 6045 to 6098 Hz (24.2 Hz sigma) | 7956 to 8044 Hz (30.0 Hz sigma) |
| fast | 10085 to 10166 Hz (35.6 Hz sigma) | 7980 to 8030 Hz (16.9 Hz sigma) |

After the trim the spread is set by the code step of about 1.3 %, since each
sample lands on its own code.

The model bench runs the same procedure on the error-and-noise model, whose
parameters come from runs of the blocks at 27 C and 1.3 V, and applies the
code to the transistors. Over 200 model samples a corner the trimmed f0 spans
7953 to 8047 Hz, against 6137 to 10537 Hz at code 27 (`doc/trim_records.rst`,
made on the first release's circuit without bp's load and not run again).

## Model

`model/` describes the conveyor by its ports: beta and alpha each with one
pole, Zx as rx + s lx, the X pair's uncopied gx and Cx, and rzo and Cz at Z.
The banks are a fixed part and six parts with their switch junctions, each
resistor string a pi section, and the filter is solved node by node. The noise
part carries Rx1, Rz, the source, the core's input-referred and Z current noise
and the vcm noise, and integrates the output from 100 Hz to 8 kHz. Z is the
band-pass output, with bp's 0.2 pF load on it. The model bench
(`benches/model_bench.py`) takes every parameter from runs of the blocks at the
corner, prints them beside the transistors' f0, Q, gain, bp's gain at f0 and
noise, prints each noise share, and gives the rows model_f0, model_trim,
model_bp and dynamic_range. The planted fault `rx1_unit_shorted`, a metal2
strap over one Rx1 unit in the resistors' layout script, moves the model's Rx1
and Q and fails q, and `kick_switch_on_disable`, the start-up kick's
series switch driven from the wrong level, fails wake.

At tt the model's 33.2 uVrms at lp (transistors 33.4 uVrms) splits into the Z
current 27.5 uV, the error amplifier 14.0 uV, Rx1 9.0 uV, vcm 7.0 uV, Rz 4.2
uV and the source 1.1 uV (model bench, sign-off run). Before the vcm reference
was filtered, vcm gave 28.7 uV of 44.3 uV.
