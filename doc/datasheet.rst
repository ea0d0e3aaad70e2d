surdo-biquad datasheet
======================

surdo-biquad is a hard macro for the audio front end of a hearing-aid chip on
SKY130 (sky130A). It is a continuous-time second-order Butterworth low-pass
filter with an 8 kHz corner, built on one negative second-generation current
conveyor (CCII-) in the single-CCII- biquad of "Inverter-Based Low-Voltage CCII-
Design and Its Filter Application" (Section 3). It runs from a zinc-air cell
rail of 1.2 to 1.4 V over 0 to 70 C, and f0 is trimmed once in production
through a six-bit capacitor bank on static pins.

Design
------

.. code-block:: text

   vin ---> Y [ccii_ea] ===> [ccii_xstage] ---> X --Rx1-- lp --+-- C1 [trim_bank] -- vss
            ^ X                  | gp, gn                      +-- C1z [trim_bank] -- Z
            +--------------------+ X                                                |
                       [ccii_zmirror] <-- gp, gn ---> Z ---------Rz------- vcm      |
   [bias_gen] --nbias--> xstage, zmirror, inv_bias    [inv_bias] --vinv--> ccii_ea, --vcm--> Rz, banks, pin

The input drives Y of the conveyor, and X follows it. Rx1 runs from X to the
output lp, C1 from lp to ground, C1z from lp to Z, and Rz from Z to the analog
ground vcm. With an ideal conveyor

.. math::

   \frac{lp}{vin} = \frac{1}{s^2 C_1 C_{1z} R_{x1} R_z + s (C_1 + C_{1z}) R_{x1} + 1}

so the gain is +1 at DC, f0 is 1/(2 pi C sqrt(Rx1 Rz)) with C1 = C1z = C, and
Q = 0.5 sqrt(Rz/Rx1) rests on a resistor ratio. Rx1 (703 kohm) is eight and Rz
(1.41 Mohm) sixteen segments of one res_high_po unit, and each bank is 77 fixed
and 63 switched units of one 0.18 pF cap_mim_m3_1 cell. One trim code sets both
banks, so the trim moves f0 and leaves Q alone.

The conveyor's error amplifier (EA) is made of nfet_01v8_lvt and pfet_01v8_lvt
inverters on a rail vinv that a replica in inv_bias sets, with a Nauta load. A
differential-to-single-ended stage drives a class-AB X output pair from an
inverter split at its drains, and copies of that pair drive Z through a
cross-connected mirror without cascodes. The conveyor core (EA, X stage and Z
mirror) is drawn in Magic and simulated from its capacitance-only extraction.
The bias generator, the vcm reference, the banks and the resistors stay
schematic with junction areas and estimated wire loads.

.. image:: ccii_core.png

The drawn core is 363 by 120 um (43,573 um2), DRC clean in the kit's KLayout
and Magic decks, and matches its schematic in LVS (139 devices, 8 ports), in the
sign-off run of ``signoff/ccii_core.toml``.

The macro holds no logic: the trim pins drive the bank switches directly. The
specification's logic bench, reset test, OpenROAD flow and logic fault therefore
do not apply to it.

Pins
----

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Description
   * - vdd, vss
     - supply
     - 1.2 to 1.4 V
   * - vin
     - input
     - high impedance, DC at vcm within 50 mV, from a source of 10 kohm or less
   * - lp
     - output
     - low-pass output, high impedance, for a load of 0 to 1 pF
   * - vcm
     - output
     - analog ground (about 0.5 V) for the upstream stage's reference, 0 to 100 pF and up to 1 uA DC
   * - trim0 to trim5
     - input
     - static CMOS levels, trim5 the MSB; a high bit adds capacitance, so code 0 gives the highest f0

Operating conditions
--------------------

.. list-table::
   :header-rows: 1

   * - Condition
     - Range
   * - Supply
     - 1.2 to 1.4 V
   * - Temperature
     - 0 to 70 C
   * - Output swing
     - 400 mVpp around vcm
   * - Load on lp
     - 0 to 1 pF, in place during the trim and within 0.1 pF of it afterwards

Every figure below is held at three corners: tt (1.3 V, 27 C), slow (ss, res
and cap high, 1.2 V, 0 C) and fast (ff, res and cap low, 1.4 V, 70 C). The
benches feed vin through 10 kohm from a source referred to vcm and load lp with
1 pF.

Trim procedure
--------------

The trim runs once in production at 27 C and 1.3 V, with the final load on lp.

1. Measure the response lp/vin at 15 frequencies from 2.4 to 24 kHz at codes 16
   and 48, and fit each to a biquad with one real zero and one real pole. f0 is
   the natural frequency of the fitted pole pair.
2. Take 1/f0 as a straight line in the code through the two points, and pick the
   code at which it reaches 8 kHz.
3. Measure that code and its neighbour on the far side of 8 kHz, and keep the
   closer of the two.

That is four fitted responses. The procedure is ``model/trim.py``. It runs on
the transistors in the trim bench at every corner and mismatch sample, and on
the model for the trim records. Over 600 model samples it leaves f0 within 7953
to 8047 Hz at 27 C and 1.3 V (see `Trim records`_).

Characteristics
---------------

Every row of the specification and every own row of the project is listed with
its limit, its worst figure and where that figure was found. "Sign-off run"
is ``signoff run signoff/biquad.toml`` and ``signoff run
signoff/ccii_core.toml`` as ``.ci/run`` ran them on a clean clone of commit
0d15b91, with an empty HOME. "Extracted" means that the conveyor core is simulated from
its extraction and every other cell from its schematic. sign-off's own table
labels these runs "schematic" because three of the four cells are schematics.

.. list-table::
   :header-rows: 1
   :widths: 28 14 14 16 14 14

   * - Row
     - Limit
     - Worst
     - Where
     - Source
     - Run
   * - f0_trimmed: f0 after trim at 1.2 and 1.4 V, 27 C, 8 samples
     - 7840 to 8160 Hz
     - 7943 Hz (7943 to 8050)
     - slow, 1.2 V, sample 7
     - extracted
     - sign-off run
   * - f0_temp: f0 at 0 and 70 C, code held, 8 samples
     - 7360 to 8640 Hz
     - 7760 Hz (7760 to 8155)
     - slow, 70 C, sample 7
     - extracted
     - sign-off run
   * - q: Q at the trimmed code, 8 samples
     - 0.639 to 0.781
     - 0.7794 (0.7111 to 0.7794)
     - slow, sample 1
     - extracted
     - sign-off run
   * - gain_1k: gain at 1 kHz at the trimmed code
     - -0.3 to 0.3 dB
     - 0.021 dB (0.011 to 0.021)
     - slow
     - extracted
     - sign-off run
   * - thd: 400 mVpp out at 1 kHz, vin DC at vcm +/- 50 mV
     - -54 dB at most
     - -59.4 dB (-67.8 to -59.4)
     - slow
     - extracted
     - sign-off run
   * - noise: output noise, 100 Hz to 8 kHz
     - 60 uVrms at most
     - 46.7 uVrms (40.5 to 46.7)
     - fast
     - extracted
     - sign-off run
   * - pm: X-loop phase margin, Y at vcm and vcm +/- 0.25 V, 4 samples
     - 50 degrees at least
     - 57.7 degrees (57.7 to 84.3)
     - fast, sample 3
     - extracted
     - sign-off run
   * - pm_core: the same on the drawn core alone
     - 50 degrees at least
     - 57.7 degrees (57.7 to 84.3)
     - fast, sample 3
     - extracted
     - sign-off run (ccii_core)
   * - idd: supply current, idle
     - 40 uA at most, tt
     - 31.5 uA
     - tt
     - extracted
     - sign-off run
   * - trim_span: f0 at code 0 over f0 at code 63
     - 1.70 at least
     - 1.748 (1.748 to 1.756)
     - slow
     - extracted core, schematic banks
     - sign-off run
   * - trim_step: largest step between adjacent codes
     - 1 % at most
     - 1.208 % (1.193 to 1.208), unmet
     - fast
     - extracted core, schematic banks
     - sign-off run
   * - function_typ: 32 kHz against 1 kHz from power-up, nominal code
     - 21 to 27 dB, tt
     - 24.9 dB
     - tt
     - extracted
     - sign-off run
   * - function: the same, untrimmed
     - 16 dB at least
     - 20.4 dB (20.4 to 29.3)
     - fast
     - extracted
     - sign-off run
   * - startup: from vdd at 95 %, ramps of 1 us and 1 ms
     - 200 us at most
     - 17.1 us (0 to 17.1)
     - fast, 1 us ramp
     - extracted
     - sign-off run
   * - model_f0: model against transistors on f0
     - 2 % at most
     - 0.229 % (0.157 to 0.229)
     - slow
     - model and extracted
     - sign-off run
   * - model_trim: the model's code on the transistors at 27 C
     - 7840 to 8160 Hz
     - 8032.8 Hz (8008.7 to 8032.8)
     - fast
     - model and extracted
     - sign-off run
   * - dynamic_range: 400 mVpp over the model's noise (stretch)
     - 72 dB at least
     - 69.66 dB (69.66 to 70.92), unmet
     - fast
     - model
     - sign-off run
   * - startup_ibias (own): bias current after start-up
     - 0.15 to 0.40 uA
     - 0.190 uA (0.190 to 0.342)
     - slow, 1 us ramp
     - extracted
     - sign-off run
   * - startup_vcm (own): vcm after start-up
     - 0.40 to 0.65 V
     - 0.488 V (0.488 to 0.518)
     - fast, 1 us ramp
     - extracted
     - sign-off run
   * - vcm_pm (own): vcm buffer, 0 and 100 pF, 4 samples
     - 50 degrees at least
     - 65.6 degrees
     - slow, sample 1
     - extracted
     - sign-off run
   * - vinv_pm (own): vinv rail follower, 4 samples
     - 50 degrees at least
     - 77.7 degrees
     - fast, sample 1
     - extracted
     - sign-off run
   * - f0_trimmed_unloaded (own): trimmed and used with no load
     - 7840 to 8160 Hz
     - 8084 Hz (7949 to 8084)
     - fast, 1.4 V
     - extracted
     - sign-off run
   * - gain_1k_mismatch (own): gain at 1 kHz, 8 samples
     - -0.3 to 0.3 dB
     - +0.80 dB (-0.43 to +0.80), open
     - tt, sample 2
     - extracted
     - sign-off run
   * - thd_mismatch (own): THD at 1 kHz, 4 samples
     - -54 dB at most
     - -34.0 dB (-56.4 to -34.0), open
     - slow, sample 2
     - extracted
     - sign-off run
   * - thd_4k (own, stretch): 400 mVpp out at 4 kHz
     - -54 dB at most
     - -38.0 dB (-40.7 to -38.0), unmet
     - slow
     - extracted
     - sign-off run

The planted faults of the sign-off run are caught: the crossed Z mirror (a CCII+)
fails function_typ, the skipped Rx1 segment fails q, and the crossed pair in the
layout fails lvs.

Supply current and rejection
~~~~~~~~~~~~~~~~~~~~~~~~~~~~

From ``make curves`` (``supply`` and ``psrr`` benches, nominal sample,
extracted core, at the nominal code 27). The rejection is the ripple on vdd over
the ripple that reaches lp or vcm, both against ground. Only the supply current
at tt is a row.

.. list-table::
   :header-rows: 1

   * - Corner
     - idd (uA)
     - vdd to lp, 217 Hz / 1 kHz (dB)
     - vdd to vcm, 217 Hz / 1 kHz (dB)
   * - tt
     - 31.5
     - 28.2 / 27.0
     - 28.3 / 27.5
   * - slow
     - 22.2
     - 13.3 / 13.1
     - 13.1 / 13.1
   * - fast
     - 43.2
     - 32.6 / 31.0
     - 32.8 / 31.7

vcm follows vdd, and lp follows vcm because the bench refers vin to it, so the
two figures nearly agree. Where the upstream stage takes its reference from vcm,
as the pin is meant for, the ripple is common to the signal and its reference.

Curves
~~~~~~

The plots are drawn by the scripts in ``doc/`` from ``make curves`` (nominal
sample, extracted core), except the mismatch spread, which comes from a
sign-off run's ``values.csv``.

Trimmed response at each corner, trimmed at 27 C and 1.3 V and shown at the
corner's own supply and temperature:

.. image:: response_corners.png

Output noise density at the trimmed code (44.5, 40.5 and 46.7 uVrms from 100 Hz
to 8 kHz at tt, slow and fast):

.. image:: noise_density.png

THD for 400 mVpp out against the tone frequency. It meets -54 dB up to 1 kHz at
every corner and up to 2 kHz at tt and fast (-54.0 and -54.6 dB), and reaches
-50.4 dB at 2 kHz and -38.0 dB at 4 kHz at slow:

.. image:: thd_frequency.png

Fitted f0 against the trim code at 27 C. The codes that land within 7840 to
8160 Hz are 24 to 28 at tt, 1 to 3 at slow and 59 to 63 at fast:

.. image:: f0_code.png

Gain at 1 kHz and THD of each mismatch sample at the trimmed code against their
limits:

.. image:: mismatch_spread.png

Error-and-noise model
---------------------

The model in ``model/`` describes the conveyor by its three ports,

.. code-block:: text

   Vx = beta(s) Vy - Zx(s) Ix
   Iz = -alpha(s) (Ix + (gx + s Cx) Vx) - Yz(s) Vz

with beta(s) and alpha(s) each a gain with one pole, Zx = rx + s lx and
Yz = 1/rzo + s Cz. gx and Cx are the current that the X pair carries with no
current out of X, which the mirror copies to Z. The banks are a fixed part and
six parts, each part adding its MIM capacitance and its switch junctions at
either plate. Each resistor string is a pi section with R + sL between half its
poly capacitance at each end. The filter is solved node by node at each
frequency (``model/filter.py``) and fitted like the transistors. The noise part
adds the thermal noise of Rx1, Rz and the source, the core's input-referred
noise and its Z current noise (each white with a 1/f corner), and the vcm
noise, uncorrelated, and integrates the output from 100 Hz to 8 kHz.

The model bench (``benches/model_bench.py``) takes every parameter from runs of
the blocks on their own at the corner (the extracted core, one bank at every
part, each resistor string and the wire loads), at 27 C and 1.3 V for the trim
and at the corner's own conditions for the comparison, and then runs the macro's
transistors with the same sample. Its figures at each corner's own supply and
temperature (sign-off run):

.. list-table::
   :header-rows: 1

   * - Parameter
     - tt
     - slow
     - fast
   * - beta, its pole
     - 1.0016, 5.5 MHz
     - 1.0024, 3.8 MHz
     - 1.0011, 8.4 MHz
   * - alpha, its pole
     - 1.0074, 423 kHz
     - 0.9943, 365 kHz
     - 1.0171, 455 kHz
   * - rx, lx
     - 3.99 kohm, 0.697 H
     - 7.14 kohm, 1.465 H
     - 2.91 kohm, 0.399 H
   * - gx, Cx
     - 40.2 nS, 0.278 pF
     - 33.1 nS, 0.269 pF
     - 45.4 nS, 0.289 pF
   * - rzo, Cz
     - 33.3 Mohm, 0.054 pF
     - 39.2 Mohm, 0.054 pF
     - 30.5 Mohm, 0.054 pF
   * - EA input noise, white and corner
     - 64.2 nV/rtHz, 9.7 kHz
     - 81.4 nV/rtHz, 6.3 kHz
     - 55.6 nV/rtHz, 14.4 kHz
   * - Z current noise, white and corner
     - 0.70 pA/rtHz, 152 Hz
     - 0.57 pA/rtHz, 131 Hz
     - 0.85 pA/rtHz, 165 Hz
   * - vcm noise, white and corner
     - 218 nV/rtHz, 2.2 kHz
     - 198 nV/rtHz, 1.7 kHz
     - 218 nV/rtHz, 2.5 kHz
   * - Rx1, Rz
     - 702 kohm, 1.405 Mohm
     - 783 kohm, 1.566 Mohm
     - 618 kohm, 1.236 Mohm
   * - Bank fixed part, unit
     - 14.05 pF, 0.182 pF
     - 15.97 pF, 0.207 pF
     - 12.25 pF, 0.159 pF

The model beside the transistors at the code that the trim on the model picks,
at each corner's own supply and temperature (sign-off run):

.. list-table::
   :header-rows: 1

   * - Corner
     - Code
     - f0 model / transistors (Hz)
     - Q model / transistors
     - Gain at 1 kHz model / transistors (dB)
     - Noise model / transistors (uVrms)
     - Worst f0 error over codes 0, 27, 63 and the code
   * - tt
     - 26
     - 7995 / 8009
     - 0.7319 / 0.7337
     - 0.022 / 0.015
     - 44.3 / 44.5
     - 0.175 %
   * - slow
     - 2
     - 8076 / 8094
     - 0.7504 / 0.7540
     - 0.034 / 0.021
     - 40.2 / 40.5
     - 0.229 %
   * - fast
     - 61
     - 7815 / 7823
     - 0.7282 / 0.7295
     - 0.015 / 0.011
     - 46.5 / 46.7
     - 0.157 %

The model's dynamic range is 70.1, 70.9 and 69.7 dB at tt, slow and fast,
short of the 72 dB stretch row, which needs 35.5 uVrms. At tt the model splits
its 44.3 uVrms as follows: the Z current noise 29.0 uV, the vcm noise 28.7 uV
(through vin, which the bench refers to vcm, and through Rz), the core's
input-referred noise 14.1 uV, Rx1 9.0 uV, Rz 4.4 uV and the 10 kohm source 1.1
uV (model bench, tt). In the passband lp follows vin and so vcm, so an output
read against vcm would see less of the vcm share. That case was not simulated.

Trim records
------------

``make trim-records`` runs outside CI. It ran the trim on the model for 200
mismatch samples at each corner (seeds 1 to 200), each model built from the
block runs of its own sample at 27 C and 1.3 V, and compared the model with the
transistors on the eight samples that the sign-off run draws. The results, and
the run that made them, are in the generated ``doc/trim_records.rst``.

.. image:: trim_records.png

Limitations
-----------

- trim_step is unmet and out of reach: a linear six-bit bank that spans the
  kit's R C spread of 1.70 takes its largest step, 1.2 %, between codes 0 and
  1. Three banks are recorded in ``doc/attempts/``.
- Under mismatch the gain at 1 kHz spreads by -0.43 to +0.80 dB and THD at 1
  kHz reaches -34 dB (own rows gain_1k_mismatch and thd_mismatch, open). Beta
  is the gm ratio of the EA's two input inverters, and mismatch turns the
  common-mode swing into a moving offset.
- THD at 400 mVpp meets -54 dB only up to 1 to 2 kHz, and is -38 to -41 dB at
  4 kHz (stretch row thd_4k).
- The X loop at slow reaches 48.7 to 50.7 dB at 1 kHz and a crossover of 71 to
  94 kHz, short of the architecture's 55 dB and 0.5 MHz (own item
  x_loop_targets).
- At ss with res and cap low, 1.2 V and 0 C (a crossing outside the three
  corners), the trim with no load runs out of codes and gives 8212 to 8248 Hz
  (own item crossings_bank_end).
- The supply current is 43.2 uA at fast, over the 40 uA that the specification
  sets at tt.
- Supply rejection at slow is about 13 dB at 217 Hz and 1 kHz.
- The dynamic range on the model is 69.7 to 70.9 dB against the 72 dB stretch
  row.
- The model treats its noise sources as uncorrelated, and reads the core with Y
  and Z at the vcm level, so it holds for small signals only.
