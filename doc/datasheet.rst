surdo-biquad datasheet
======================

surdo-biquad is a hard macro for the audio front end of a hearing-aid chip on
SKY130 (sky130A). It is a continuous-time second-order Butterworth low-pass
filter with an 8 kHz corner, built on one negative second-generation current
conveyor (CCII-) in the single-CCII- biquad of "Inverter-Based Low-Voltage CCII-
Design and Its Filter Application" (Section 3). It runs from a zinc-air cell
rail of 1.2 to 1.4 V over 0 to 70 C, and f0 is trimmed once in production
through a six-bit capacitor bank on static pins. The conveyor's Z node is a
second output, bp, with the band-pass response on the same poles, and the pin
ena powers the macro down.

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
(1.41 Mohm) sixteen segments of one res_high_po unit, and each bank is 69 fixed
and 63 switched units of one 9.7 um cap_mim_m3_1 cell (0.195 pF at tt, model
bench, sign-off run, extracted bank). One trim code sets both banks, so the
trim moves f0 and leaves Q alone.

The conveyor's error amplifier (EA) is made of nfet_01v8_lvt and pfet_01v8_lvt
inverters on a rail vinv that a replica in inv_bias sets, with a Nauta load. A
differential-to-single-ended stage drives a class-AB X output pair from an
inverter split at its drains, and copies of that pair drive Z through a
cross-connected mirror without cascodes.

The conveyor core (EA, X stage and Z mirror), the trim bank and the two
resistor strings are drawn in Magic, each by its own script, and simulated from
their capacitance-only extractions. The bias generator, the vcm reference and
the top level stay schematic with junction areas, and the top level's wires
carry estimated loads. C1 faces its metal3 plates to vss and C1z to lp, so no
metal3 plate sits on Z, and a 0.17 pF MIM unit on Z balances the banks' wiring
on lp (design notes, Passive leaves drawn).

.. list-table::
   :header-rows: 1

   * - Drawn leaf
     - Size
     - Area
     - LVS
     - Own row, worst figure
   * - ccii_core
     - 363 x 120 um
     - 43,573 um2
     - 139 devices, 8 ports
     - X-loop phase margin, 58.6 degrees (at least 50)
   * - trim_bank, used for C1 and C1z
     - 207 x 170 um
     - 35,245 um2
     - 522 devices, 11 ports
     - capacitance at code 63 over code 0, 1.915 at worst (at least 1.70)
   * - filter_res, Rx1 and Rz
     - 53 x 394 um
     - 20,895 um2
     - 24 devices, 5 ports
     - Rz over Rx1, 1.9982 to 2.0008 (1.99 to 2.01)

Each leaf is DRC clean in the kit's KLayout and Magic decks and matches its
schematic in LVS, in its own configuration of the sign-off run (named under
Characteristics). The bank's 132 units sit in a 12 by 11 array inside a ring
of dummies, each bit's units spread point-symmetrically about the centre and
each with its own switches in the channel beside it. The resistor strings are
one row of 26 units, Z X Z eight times between two dummies.

.. image:: ccii_core.png

.. image:: trim_bank.png

.. image:: filter_res.png
   :height: 400px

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
   * - bp
     - output
     - band-pass output (the conveyor's Z node), inverting, unbuffered, for one gate of about 0.2 pF that is in place during the trim
   * - vcm
     - output
     - analog ground (about 0.5 V) for the upstream stage's reference, 0 to 100 pF and up to 1 uA DC
   * - ena
     - input
     - static CMOS level, active high; low powers the macro down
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
   * - Load on bp
     - one gate of about 0.2 pF, in place during the trim
   * - ena
     - vdd for on, vss for off

Every figure below is held at three corners: tt (1.3 V, 27 C), slow (ss, res
and cap high, 1.2 V, 0 C) and fast (ff, res and cap low, 1.4 V, 70 C). The
benches feed vin through 10 kohm from a source referred to vcm, load lp with
1 pF and bp with 0.2 pF, and hold ena high unless they test it.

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

Band-pass output
----------------

bp is the conveyor's Z node. Working the nodes with an ideal conveyor gives

.. math::

   \frac{bp - vcm}{vin} = \frac{-s C_1 R_z}{s^2 C_1 C_{1z} R_{x1} R_z + s (C_1 + C_{1z}) R_{x1} + 1}

an inverting band-pass on the low-pass poles whose gain at f0 is C1 Rz / ((C1 +
C1z) Rx1) = 1 with C1 = C1z and Rz = 2 Rx1. With the conveyor's voltage gain
beta and current gain 1 - e the gain at f0 is beta (1 - 2e) / (1 + e), so the
current gain weighs three times as much on bp as on Q. The present core copies
X to Z with -Iz/Ix of 1.025 to 1.053 (own row current_gain, open), which puts
bp 0.74 to 0.98 dB high at f0 over the corners (sign-off run, extracted). The
drawn banks carry more wiring on lp than on Z, which lifts bp's gain, and a
0.17 pF unit on Z balances it.

Under mismatch the samples spread by about +/-0.95 dB around that, -0.15 to
+1.72 dB over eight a corner (own row bp_gain_f0_mismatch, out of reach; see
`Limitations`_).

bp is unbuffered. Its load adds to the capacitance on Z and lowers f0 and bp's
gain at f0 by Cz/C, so it must be one stated gate of about 0.2 pF, in place
during the trim; the trim then removes its f0 shift. Its DC level is vcm plus
Rz times the Z offset current. bp is noisier than lp, because a noise current
at Z reaches bp through the whole of Rz below f0: 92.2 to 108.6 uVrms from 100
Hz to 8 kHz (own row bp_noise, limit 125 uVrms). For 400 mVpp at bp at f0 the
THD is -28.5 to -32.1 dB (stretch row bp_thd), so bp suits a detector or a
level estimate better than a signal path at full scale.

Enable
------

ena is a static CMOS input, active high, at vdd or vss. Low, bias_gen and
inv_bias stop: nbias, vinv and vcm are held at vss, the conveyor carries no
current, and the macro draws leakage only. Rising, the bias starts through its
start-up branch as at power-up, and the vcm reference's filter is bypassed until
the bias has settled. It is bypassed again whenever trip and the filter node
part, as in a supply dip (see `Supply dips`_). The trim pins keep their code in both modes.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - slow
     - fast
   * - Supply current with ena high (uA)
     - 32.0
     - 22.7
     - 43.9
   * - Supply current with ena low, code 63 (nA)
     - 2.36
     - 0.93
     - 24.9
   * - Wake: ena at vdd/2 to bias and vcm within 2 % (us)
     - 32.8
     - 54.9
     - 18.3

The currents with ena low and the wake times are from the sign-off run
(``idd_off`` and ``wake``, extracted, nominal sample); the supply current
with ena high is the ``supply`` bench, at tt in the sign-off run and at slow and
fast in ``make curves`` on commit dd737ce (extracted core, schematic banks and
resistors), which was not run again on the drawn leaves. ``wake`` times the worse of a first rise after
power-up with ena low and a second rise after ena was low again.

Supply dips
-----------

The vcm reference is filtered at a few hertz so that trip's noise does not
reach the analog ground. The filter's resistor is a pair of long PMOS units
whose gate a replica holds at a fixed Vsg, so its corner stays between 3.3
and 9.2 Hz over the corners (``vcm_filter_corner``, limit 1.5 to 15 Hz,
sign-off run, schematic bias cells). A window detector compares trip with the
filter node. Whenever the two part by more than about 19 mV (n Ut ln 2 by
design; 14 to 25 mV over twelve mismatch samples at tt in a prototype deck,
not kept), as in a dip, a sag, a bias that stopped or ena rising inside a
sag, it shorts the filter and restarts the timer, which opens it again 1 to
2 ms after they agree. After a dip that fires the detector, vcm is back within
2 mV of its settled value 3 ms after vdd returns:

.. list-table::
   :header-rows: 1

   * - Disturbance (ena high, 10 us edges)
     - tt (mV)
     - slow (mV)
     - fast (mV)
   * - 50 us to 0.3 V, 50 us to 0.5 V, 5 ms to 0.7 V and 5 ms to 0.9 V, worst
       of the four (``dip_recovery``, limit 2 mV)
     - 0.033
     - 0.015
     - 0.088
   * - to 0.3, 0.5, 0.7 or 0.9 V for 10 us, 100 us, 1 ms or 10 ms, worst of
       the sixteen
     - 0.04
     - 0.01
     - 0.09
   * - to 1.1 V for 10 us, 100 us or 1 ms, worst of the three
     - 0.60
     - 0.01
     - 0.49
   * - to 1.1 V for 10 ms
     - 4.97, miss
     - 0.01
     - 3.74, miss
   * - 20 sags to 0.7 V for 5 ms, 50 ms apart, read after the last
     - 0.03
     - 0.01
     - 0.07
   * - a sag to 0.7 V for 5 ms, ena rising 1 ms before vdd returns
     - 0.04
     - 0.01
     - 0.09

The first row is the sign-off run's ``dip`` bench (schematic bias cells,
nominal sample), whose release rose 0.94 to 1.84 ms after vdd returned. The
rest are ``make dips`` on commit dd737ce at tt, slow and fast (nominal sample,
schematic bias cells, 22 cases a corner); the tree's plots had been redrawn by
``make curves`` beside it, which the dips runs do not read. A dip that parts
trip and the filter node by less than the detector's threshold does not bypass
the filter, so its error decays with the filter's own time constant (17 to 50
ms). A dip to 1.1 V does that at tt and fast, where trip moves only 0.038 and
0.022 of vdd (an .ac probe deck, see `Limitations`_), and misses 2 mV when it
lasts 10 ms. At slow trip moves 0.22 of vdd, the detector fires, and the filter
is bypassed as for a deep dip.

Characteristics
---------------

Every row of the specification and every own row of the project is listed with
its limit, its worst figure and where that figure was found. "Sign-off run"
is ``signoff run`` of ``signoff/biquad.toml``, ``signoff/ccii_core.toml``,
``signoff/trim_bank.toml`` and ``signoff/filter_res.toml`` as ``.ci/run`` ran
them on a clean clone of commit 54aad3f, with an empty HOME, whose circuits and
benches are those of the present commit. "Extracted" means that the conveyor
core, both banks and the resistor strings are simulated from their extractions,
the bias cells from their schematics, and the top level's wires from estimated
loads. sign-off's own table labels these runs "schematic" because the bias
cells are schematics.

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
     - 7941.9 Hz (7941.9 to 8051.0)
     - slow, 1.2 V, sample 3
     - extracted
     - sign-off run
   * - f0_temp: f0 at 0 and 70 C, code held, 8 samples
     - 7360 to 8640 Hz
     - 7759.5 Hz (7759.5 to 8154.9)
     - tt, 70 C, sample 8
     - extracted
     - sign-off run
   * - q: Q at the trimmed code, 8 samples
     - 0.639 to 0.781
     - 0.7739 (0.7121 to 0.7739)
     - slow, sample 7
     - extracted
     - sign-off run
   * - gain_1k: gain at 1 kHz at the trimmed code
     - -0.3 to 0.3 dB
     - 0.018 dB (0.007 to 0.018)
     - slow
     - extracted
     - sign-off run
   * - thd: 400 mVpp out at 1 kHz, vin DC at vcm +/- 50 mV
     - -54 dB at most
     - -59.7 dB (-68.2 to -59.7)
     - slow
     - extracted
     - sign-off run
   * - noise: output noise at lp, 100 Hz to 8 kHz
     - 60 uVrms at most
     - 35.5 uVrms (32.0 to 35.5)
     - fast
     - extracted
     - sign-off run
   * - pm: X-loop phase margin, Y at vcm and vcm +/- 0.25 V, 4 samples
     - 50 degrees at least
     - 58.6 degrees (58.6 to 85.4)
     - fast, sample 2
     - extracted
     - sign-off run
   * - pm_core: the same on the drawn core alone
     - 50 degrees at least
     - 58.6 degrees (58.6 to 85.4)
     - fast, sample 2
     - extracted
     - sign-off run (ccii_core)
   * - idd: supply current, idle, ena high
     - 40 uA at most, tt
     - 32.05 uA
     - tt
     - extracted
     - sign-off run
   * - trim_span: f0 at code 0 over f0 at code 63
     - 1.70 at least
     - 1.809 (1.809 to 1.812)
     - tt
     - extracted
     - sign-off run
   * - trim_step: largest step between adjacent codes
     - 1 % at most
     - 1.288 % (1.285 to 1.288), unmet
     - fast
     - extracted
     - sign-off run
   * - function_typ: 32 kHz against 1 kHz from power-up, nominal code
     - 21 to 27 dB, tt
     - 25.3 dB
     - tt
     - extracted
     - sign-off run
   * - function: the same, untrimmed
     - 16 dB at least
     - 21.0 dB (21.0 to 29.4)
     - fast
     - extracted
     - sign-off run
   * - startup: from vdd at 95 %, ramps of 1 us and 1 ms
     - 200 us at most
     - 32.7 us (0 to 32.7)
     - slow, 1 us ramp
     - extracted
     - sign-off run
   * - model_f0: model against transistors on f0
     - 2 % at most
     - 0.277 % (0.226 to 0.277)
     - tt
     - model and extracted
     - sign-off run
   * - model_trim: the model's code on the transistors at 27 C
     - 7840 to 8160 Hz
     - 7962.2 Hz (7962.2 to 8003.0)
     - slow
     - model and extracted
     - sign-off run
   * - dynamic_range: 400 mVpp over the model's noise (stretch)
     - 72 dB at least
     - 72.06 dB (72.06 to 72.99), met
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
     - 0.488 V (0.488 to 0.519)
     - fast, 1 us ramp
     - extracted
     - sign-off run
   * - vcm_pm (own): vcm buffer, 0 and 100 pF, 4 samples
     - 50 degrees at least
     - 74.9 degrees
     - slow, sample 1
     - extracted
     - sign-off run
   * - vinv_pm (own): vinv rail follower, 4 samples
     - 50 degrees at least
     - 76.6 degrees
     - tt, sample 1
     - extracted
     - sign-off run
   * - f0_trimmed_unloaded (own): trimmed and used with no load on lp
     - 7840 to 8160 Hz
     - 8037.3 Hz (7968.6 to 8037.3)
     - tt, 1.4 V
     - extracted
     - sign-off run
   * - f0_trimmed_unloaded_mismatch (own): the same at fast, 8 samples
     - 7840 to 8160 Hz
     - 8025.6 Hz (7975.2 to 8025.6)
     - fast, 1.4 V, sample 3
     - extracted
     - sign-off run
   * - gain_1k_mismatch (own): gain at 1 kHz, 8 samples
     - -0.3 to 0.3 dB
     - +0.49 dB (-0.33 to +0.49), open, out of reach
     - slow, sample 6
     - extracted
     - sign-off run
   * - thd_mismatch (own): THD at 1 kHz, 4 samples
     - -54 dB at most
     - -44.07 dB (-54.25 to -44.07), open, out of reach
     - slow, sample 4
     - extracted
     - sign-off run
   * - thd_4k (own, stretch): 400 mVpp out at 4 kHz
     - -54 dB at most
     - -38.4 dB (-41.2 to -38.4), unmet
     - slow
     - extracted
     - sign-off run
   * - bp_gain_f0 (own): gain from vin to bp at f0
     - -1 to +1 dB
     - 0.98 dB (0.74 to 0.98)
     - fast
     - extracted
     - sign-off run
   * - bp_gain_f0_mismatch (own): the same, 8 samples
     - -1 to +1 dB
     - +1.72 dB (-0.15 to +1.72), open, out of reach
     - slow, sample 6
     - extracted
     - sign-off run
   * - bp_noise (own): output noise at bp, 100 Hz to 8 kHz
     - 125 uVrms at most
     - 108.6 uVrms (92.2 to 108.6)
     - fast
     - extracted
     - sign-off run
   * - bp_thd (own, stretch): 400 mVpp at bp at f0
     - -54 dB at most
     - -28.5 dB (-32.1 to -28.5), unmet
     - slow
     - extracted
     - sign-off run
   * - current_gain (own): -Iz/Ix at 1 kHz
     - 0.99 to 1.01
     - 1.053 (1.025 to 1.053), open, out of reach
     - fast
     - extracted
     - sign-off run
   * - idd_off (own): supply current with ena low, code 63
     - 100 nA at most
     - 24.9 nA (0.9 to 24.9)
     - fast
     - extracted
     - sign-off run
   * - wake (own): from ena rising to settled bias and vcm
     - 200 us at most
     - 54.9 us (18.3 to 54.9)
     - slow
     - extracted
     - sign-off run
   * - model_bp (own): model against transistors on bp's gain at f0
     - 0.3 dB at most
     - 0.017 dB (0.014 to 0.017)
     - tt
     - model and extracted
     - sign-off run
   * - vcm_filter_corner (own): corner from trip to vcm, gmin 1e-15
     - 1.5 to 15 Hz
     - 3.27 Hz (3.27 to 9.18)
     - slow
     - schematic bias cells
     - sign-off run
   * - dip_recovery (own): vcm 3 ms after four dips and sags
     - 2 mV at most
     - 0.088 mV (0.015 to 0.088)
     - fast
     - schematic bias cells
     - sign-off run
   * - idd_signal (own, stretch): supply current, 400 mVpp at lp at 1 kHz
     - 40 uA at most
     - 52.35 uA (30.95 to 52.35), unmet at tt and fast
     - fast
     - extracted
     - sign-off run

The planted faults of the sign-off run are caught: the crossed Z mirror (a CCII+)
fails function_typ, a metal2 strap over one Rx1 unit in the resistors' layout
fails q, the start-up kick's series
switch driven from the wrong level fails wake, and the crossed pair in the
layout fails lvs.

Supply current and rejection
~~~~~~~~~~~~~~~~~~~~~~~~~~~~

From ``make curves`` on commit dd737ce (``supply`` and ``psrr`` benches,
nominal sample, extracted core with schematic banks and resistors, at the
nominal code 27), not run again on the drawn leaves. The rejection is the
ripple on vdd over the ripple that reaches lp or vcm against ground, and lp
against vcm as the next stage sees it when it takes its reference from vcm.
Only the supply current at tt is a row.

.. list-table::
   :header-rows: 1

   * - Corner
     - idd (uA)
     - vdd to lp, 217 Hz / 1 kHz (dB)
     - vdd to vcm, 217 Hz / 1 kHz (dB)
     - vdd to lp - vcm, 217 Hz / 1 kHz (dB)
   * - tt
     - 32.0
     - 52.1 / 37.2
     - 56.4 / 40.4
     - 60.2 / 47.0
   * - slow
     - 22.7
     - 51.7 / 34.4
     - 56.5 / 37.9
     - 47.8 / 43.6
   * - fast
     - 43.9
     - 55.0 / 39.8
     - 59.2 / 43.3
     - 62.3 / 49.2

The filtered vcm reference does not follow vdd above its 3 to 9 Hz corner, so the
rejection at lp and vcm rose from 13 to 33 dB in the first release to 34 to 59
dB. At 217 Hz it is 2 to 6 dB higher than on the second release's circuit
(49.7, 46.0 and 53.2 dB at lp, ``make curves`` on commit f514a46). The new
filter's wells and the bypass's sit on trip instead of the node; which change
gave the rise was not isolated. Most of what reaches lp also reaches vcm, so a stage that takes vcm as its
reference sees 44 to 62 dB.

Curves
~~~~~~

The plots are drawn by the scripts in ``doc/`` from ``make curves`` on commit
dd737ce (nominal sample, extracted core with schematic banks and resistors),
which was not run again on the drawn leaves, except the mismatch spread, which
comes from the sign-off run's ``values.csv``. The drawn leaves moved f0 at
tt at code 27 from 7858 to 7700 Hz and the trimmed f0 from 8002 to 8003 Hz
(``trim`` at tt, sign-off runs of commits 3f7025a and 54aad3f).

Trimmed response at each corner, trimmed at 27 C and 1.3 V and shown at the
corner's own supply and temperature:

.. image:: response_corners.png

Band-pass response at bp at each corner, under the same conditions. Below f0
bp levels out near -25 dB instead of falling on, because the X pair's own
output conductance (33 to 45 nS) copies vin into Z:

.. image:: bp_response_corners.png

Output noise density at lp at the trimmed code (34.3, 32.7 and 36.4 uVrms from
100 Hz to 8 kHz at tt, slow and fast):

.. image:: noise_density.png

THD for 400 mVpp at lp against the tone frequency, with bp's THD at f0 as one
marker a corner. lp meets -54 dB up to 1 kHz at every corner and up to 2 kHz at
tt and fast (-54.1 and -54.7 dB), and falls to -30.5 to -31.5 dB at 8 kHz. bp
at f0 gives -28.4 to -31.9 dB, about what lp gives at the same frequency:

.. image:: thd_frequency.png

Fitted f0 against the trim code at 27 C. The codes that land within 7840 to
8160 Hz are 23 to 27 at tt, 0 to 3 at slow and 58 to 63 at fast:

.. image:: f0_code.png

Average supply current over 1 ms against the output amplitude at lp, a 1 kHz
tone at the nominal code after it has settled, at each corner's own supply and
temperature (``idd_amplitude``; the 400 mVpp point is the stretch row
idd_signal). The error amplifier is class AB and draws the whole excess through
its vinv rail (100 to 101 % of it, ``idd_signal``); the peak at 400 mVpp is
58.6, 44.6 and 68.1 uA at tt, slow and fast:

.. image:: idd_amplitude.png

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
the blocks on their own at the corner (the extracted core, one extracted bank
at every part, each string of the extracted resistor leaf, and the wire loads
with Z's balance unit), at 27 C and 1.3 V for the trim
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
     - 1.0010, 8.5 MHz
   * - alpha, its pole
     - 1.0076, 420 kHz
     - 0.9944, 363 kHz
     - 1.0173, 451 kHz
   * - rx, lx
     - 4.00 kohm, 0.699 H
     - 7.15 kohm, 1.468 H
     - 2.92 kohm, 0.400 H
   * - gx, Cx
     - 39.9 nS, 0.277 pF
     - 33.0 nS, 0.269 pF
     - 45.0 nS, 0.290 pF
   * - rzo, Cz
     - 33.6 Mohm, 0.054 pF
     - 39.3 Mohm, 0.054 pF
     - 30.8 Mohm, 0.054 pF
   * - EA input noise, white and corner
     - 64.2 nV/rtHz, 9.6 kHz
     - 81.4 nV/rtHz, 6.3 kHz
     - 55.6 nV/rtHz, 14.2 kHz
   * - Z current noise, white and corner
     - 0.70 pA/rtHz, 151 Hz
     - 0.57 pA/rtHz, 131 Hz
     - 0.84 pA/rtHz, 163 Hz
   * - vcm noise, white and corner
     - 61.8 nV/rtHz, 1.13 kHz
     - 66.9 nV/rtHz, 780 Hz
     - 55.6 nV/rtHz, 2.02 kHz
   * - Rx1, Rz
     - 702 kohm, 1.405 Mohm
     - 783 kohm, 1.566 Mohm
     - 618 kohm, 1.236 Mohm
   * - Bank fixed part, unit
     - 13.46 pF, 0.195 pF
     - 15.28 pF, 0.222 pF
     - 11.75 pF, 0.171 pF

The model beside the transistors at the code that the trim on the model picks,
at each corner's own supply and temperature (sign-off run):

.. list-table::
   :header-rows: 1

   * - Corner
     - Code
     - f0 model / transistors (Hz)
     - Q model / transistors
     - Gain at 1 kHz model / transistors (dB)
     - bp at f0 model / transistors (dB)
     - Noise model / transistors (uVrms)
     - Worst f0 error over codes 0, 27, 63 and the code
   * - tt
     - 23
     - 7990 / 8003
     - 0.7303 / 0.7317
     - 0.021 / 0.012
     - 0.826 / 0.843
     - 33.20 / 33.39
     - 0.277 %
   * - slow
     - 2
     - 8027 / 8043
     - 0.7475 / 0.7504
     - 0.033 / 0.018
     - 0.726 / 0.741
     - 31.70 / 31.99
     - 0.226 %
   * - fast
     - 55
     - 7773 / 7789
     - 0.7267 / 0.7278
     - 0.015 / 0.007
     - 0.963 / 0.977
     - 35.28 / 35.47
     - 0.231 %

The model's noise is 0.56, 0.93 and 0.55 % under the transistors' at tt, slow
and fast, so it misses the 0.5 % that the dynamic range asks of it at every
corner (own item model_noise_agreement). Its dynamic range is 72.59, 72.99 and
72.06 dB at tt, slow and fast, which meets the 72 dB stretch row (35.5 uVrms at
most). It was 71.84 dB at fast in the sign-off run of commit 3f7025a; the
drawn banks' extra capacitance on lp and Z lowered the Z current's share. The noise shares at lp, each integrated from 100 Hz to 8 kHz (model
bench, sign-off run):

.. list-table::
   :header-rows: 1

   * - Share (uVrms)
     - tt
     - slow
     - fast
   * - Z current
     - 27.51
     - 24.97
     - 29.77
   * - Core, input-referred (EA, X stage and bias)
     - 14.05
     - 15.09
     - 14.42
   * - Rx1
     - 8.98
     - 9.13
     - 8.94
   * - vcm
     - 6.97
     - 7.12
     - 7.14
   * - Rz
     - 4.22
     - 4.26
     - 4.32
   * - 10 kohm source
     - 1.08
     - 1.04
     - 1.14
   * - In all (model / transistors)
     - 33.20 / 33.39
     - 31.70 / 31.99
     - 35.28 / 35.47

Before the vcm reference was filtered and its buffer made quieter, vcm gave
28.7 of 44.3 uVrms at tt and the dynamic range was 69.7 to 70.9 dB. The third
release's filter, with its corner at 3 to 9 Hz, raised vcm's share at tt from
6.76 to 6.96 uV (sign-off runs of commits f514a46 and 3f7025a). The Z
current is now the largest share, and it falls only with less current noise in
the eight Z devices, which share the X pair's gates and so trade against the
loop's speed. The noise bench on the transistors itemises only the resistors
(ngspice gives no per-device noise for the kit's transistors): Rx1 9.0 uV, Rz
4.2 uV and the source 1.1 uV at tt, which agree with the model's shares.

THD over 32 samples
-------------------

The sign-off run holds THD under mismatch on four samples a corner, which
understates its spread. ``make thd-records`` runs the ``thd`` bench (400 mVpp
at lp at 1 kHz, the worst of vin DC at vcm +/- 50 mV, trimmed code, extracted
core) over 32 mismatch samples at tt and at slow, outside CI. It ran on the
circuits and benches of commit f514a46 (the summary was written on a9982ca,
which changed only documents and plot scripts):

.. list-table::
   :header-rows: 1

   * - Corner
     - Median
     - Worst (sample)
     - At or under -54 dB
   * - tt
     - -48.6 dB
     - -39.0 dB (20)
     - 6 of 32 (19 %)
   * - slow
     - -47.4 dB
     - -38.4 dB (20)
     - 3 of 32 (9 %)

So most parts miss the specification's -54 dB at 1 kHz once mismatch is in,
although the nominal sample meets it at every corner (-59.4 dB at worst).
The records were not taken again on the present circuit, whose added devices
in inv_bias change the order of the draws; its sign-off run reads -54.25 to
-44.07 dB over four samples a corner. This
is the own row thd_mismatch, out of reach after three recorded attempts.

Trim records
------------

``make trim-records`` runs outside CI. It ran the trim on the model for 200
mismatch samples at each corner (seeds 1 to 200), each model built from the
block runs of its own sample at 27 C and 1.3 V, and compared the model with the
transistors on the eight samples that the sign-off run draws. The results, and
the run that made them, are in the generated ``doc/trim_records.rst``. Those
records are of the first release's circuit, before bp's load, ena and the vcm
filter, and were not run again for this one.

.. image:: trim_records.png

Limitations
-----------

- trim_step is unmet and out of reach: a linear six-bit bank that spans the
  kit's R C spread of 1.70 and the drawn banks' own wiring takes its largest
  step, 1.29 %, between codes 0 and 1. Three banks are recorded in
  ``doc/attempts/``.
- Magic's extraction counts the metal4 over a MIM unit's capm as wiring
  between its plates, which the device model already holds (8.4 fF a unit
  under the kit generator's full contact patch). Each unit of the bank is
  therefore drawn with one small capm contact, and the extracted banks that
  the sign-off simulates carry each unit's plate capacitance once. Of the
  0.56 fF that the extraction puts beside each switched unit, about 0.26 fF
  is that contact's own metal4, still counted twice, 0.13 % of a unit (own
  item mim_extraction).
- Under mismatch the gain at 1 kHz spreads by -0.33 to +0.49 dB and THD at 1
  kHz reaches -44.1 dB over the sign-off run's samples (own rows
  gain_1k_mismatch and thd_mismatch, out of reach after three recorded
  attempts). Beta is the gm ratio of the EA's two input inverters, and mismatch
  turns the common-mode swing into a moving offset. See `THD over 32 samples`_.
- The conveyor's current gain -Iz/Ix is 1.025 to 1.053 (own row current_gain,
  out of reach after three recorded attempts), so bp sits 0.7 to 1.0 dB high
  at f0, and at ff with res and cap high 1.21 dB (own item
  crossings_bp_gain). Under mismatch it reads -0.15 to +1.72 dB over the
  sign-off run's eight samples a corner (extracted), and 8 of the 24 are over +1 dB (own row
  bp_gain_f0_mismatch, out of reach after three recorded attempts). The
  second release's run read 0.26 to 0.94 dB: the vcm filter's new devices
  come before the core in the netlist and change the order of the draws, and
  the spread of about +/-0.95 dB around the nominal fills the +/-1 dB window
  on any draw.
- THD at 400 mVpp meets -54 dB only up to 1 to 2 kHz at lp, is -38 to -41 dB
  at 4 kHz (stretch row thd_4k), and at bp at f0 is -28 to -32 dB (stretch row
  bp_thd).
- The X loop at slow reaches 48.2 to 51.5 dB at 1 kHz and a crossover of 67 to
  103 kHz, short of the architecture's 55 dB and 0.5 MHz (own item
  x_loop_targets).
- The supply current is about 44 uA at fast, over the 40 uA that the
  specification sets at tt.
- The model's noise is 0.55 to 0.93 % under the transistors' (own item
  model_noise_agreement), against the 0.5 % that the dynamic range asks of
  it; the dynamic range on the model meets its 72 dB stretch row with 72.06 dB
  at fast.
- The vcm reference's filter node sits behind the filter's resistance, 1.0 to
  2.1 Gohm over the corners (1 / (2 pi fc C) from the measured corners and the
  capacitor, about 20 pF, scaled at each corner as the bank's unit). Leakage there is not in the models.
  The filter units and the bypass have their wells on trip, so no junction on
  the node is biased. 0.2 pA at 70 C, by arithmetic from the kit's junction
  parameters, would move vcm by 0.2 mV behind fast's 1.0 Gohm, 0.43 mV even
  behind slow's 2.1 Gohm, and 1.06 mV at the row's 1.5 Hz bound with 20 pF.
  This was not simulated.
- A dip that parts trip and the filter node by less than the detector's
  threshold (about 19 mV, 14 to 25 mV over twelve mismatch samples) is not
  bypassed and recovers with the filter's own time constant, 17 to 50 ms.
  ``make dips`` finds this at 1.1 V for 10 ms at tt and fast (see `Supply
  dips`_).
- At slow 0.22 of vdd's ripple reaches trip (0.038 at tt, 0.022 at fast; an
  .ac probe deck on the bias cells, not kept). By arithmetic, a ripple above
  about 86 mV peak (64 to 113 mV over the threshold's spread) parts trip and
  the node and bypasses the filter while it lasts, and vcm then follows trip.
  This was not simulated as a transient.
- The error amplifier is class AB: with 400 mVpp at lp at 1 kHz the supply
  current rises to 41.66, 30.95 and 52.35 uA at tt, slow and fast (stretch row
  idd_signal, 40 uA, unmet at tt and fast, sign-off run, extracted; see
  `Supply current and rejection`_).
- The model treats its noise sources as uncorrelated, and reads the core with Y
  and Z at the vcm level, so it holds for small signals only.
