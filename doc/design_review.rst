Design review
=============

The plan, "surdo-biquad architecture", was reviewed twice, before and during
the first circuit work. Each pass worked concrete cases through it by reading
and arithmetic, and each finding below was then taken to the shortest
simulation that shows it. The severity says what the case would have broken.
The result column gives the figure of the run named there. "Sign-off run" is
``signoff run signoff/biquad.toml`` on the commit that holds this table, and
``core`` is ``signoff sim signoff/biquad.toml core --corner tt,slow,fast
--samples 4``. "Schematic" means that the leaf cells were simulated from their
xschem netlists with junction areas and estimated wire loads, since no layout
exists yet.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 4 26 12 26 32

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run, and its present result
   * - R1
     - An off trim unit with one switched plate still hangs from lp or Z, so the
       span falls to 1.11 or the poles sit near 6 kHz at every code.
     - blocks f0, span, Q
     - Every part has a transmission gate at both plates, and an off part's inner
       plates are held at vcm. Both banks are the same cell.
     - ``bank`` bench (``trim_span``) and ``trim`` bench (``f0_trimmed`` at slow
       and fast). Span 1.750 to 1.764 at the three corners; f0 after trim 7963 to 8046 Hz over every corner, sample and supply (sign-off run, schematic).
   * - R2
     - Rz's poly puts about 0.46 pF on Z, so the -90 degree point reads 8006 Hz
       while the poles sit at 7826 Hz.
     - blocks f0
     - Every bench and the trim fit the complex response from 0.3 f0 to 3 f0
       (``model/fit.py``) and take f0 and Q from the pole pair.
     - ``tests/test_fit.py``: Cz = 0.5 pF with a 100 kHz lag, within 0.1 %.
       Passes.
   * - R3
     - At 1.33 uA a branch the eight devices on Z give 46 to 81 uV, rzo of 1.5
       to 3 Mohm drops Q to 0.5, and the X pair's own conductance puts a zero
       near 15 kHz.
     - blocks noise, Q, function
     - Class-AB X pair at low quiescent current, every Z branch at that current
       with L of 2 um or more and 100 um2 or more per device.
     - ``core`` bench (alpha, rzo, Z noise current), rows ``noise``, ``q`` and
       ``function``. rzo 42, 56 and 35 Mohm and Z noise current 0.77, 0.58 and 1.00 pA/rtHz at tt, slow and fast (``core``); noise 48.1, 43.2 and 51.1 uVrms; Q 0.682 to 0.758; rejection 25.7 dB at tt (sign-off run). All met, schematic.
   * - R4
     - A 40 dB loop puts about 1 H of inductance in Zx, which raises Q by 5 %,
       and the loop gain follows the rail.
     - blocks f0 over supply, Q at slow
     - The loop is sized at slow, and the error amplifier's current is tied to
       nbias through the replica-biased rail vinv.
     - ``xloop`` bench, ``core`` bench (Zx), ``f0_trimmed`` at 1.2 and 1.4 V.
       Over four samples, loop gain at 1 kHz 53.4 to 55.7 dB and unity gain at 140 to 199 kHz at tt, but 45.7 to 48.3 dB and 57 to 80 kHz at slow (``xloop``), and the magnitude of Zx at 8 kHz 92 kohm at slow (``core``), short of the architecture's targets (design notes). The rows it protects are met: f0 7963 to 8046 Hz at 1.2 and 1.4 V, Q at slow 0.738 nominal (sign-off run, schematic).
   * - R5
     - At slow the inverters' gm moves several times over vcm +/- 0.2 V, so the
       follower alone gives -40 to -51 dB.
     - blocks THD
     - A tail on the X-stage pair, the loop sized at slow, and THD held with vin
       DC at vcm +/- 50 mV.
     - ``thd`` bench, both offsets at every corner; ``xloop`` at vcm +/- 0.25 V.
       THD -63.4, -60.7 and -65.2 dB at tt, slow and fast, the worse offset of each (sign-off run, schematic). The first cut gave -31.7 dB at slow from vcm ripple, fixed in inv_bias (design notes).
   * - R6
     - With equal diode and cross-coupled inverters the Nauta load sits at its
       latch boundary, and 1.2 to 2.4 sigma of mismatch flips the gain.
     - breaks a mismatch sample
     - Inv3 and Inv6 are 0.8 of Inv4 and Inv5.
     - ``pm`` row, four samples at each corner; ``core`` bench prints the EA's
       DC gain. The EA's DC gain stayed positive, 4.6 to 9.3 dB, over four samples at each corner (``core``), and pm is 73.6 to 86.6 degrees over twelve samples (sign-off run, schematic).
   * - R7
     - The load, Rx1's poly and Cz do not follow the MIM corner, so the fitted
       span falls under 1.70 with Cu/Cfix of 1.18 %.
     - blocks span, f0 at the ends
     - Cu/Cfix of 1/77 (1.30 %) with Cfix of 77 units, all from one unit cell.
     - ``trim_span`` at every corner. Span 1.750 at slow, the smallest, with the 1 pF load and the fixed capacitance counted (sign-off run, schematic).
   * - R8
     - The inverters' current density moves 13 times from slow to fast, so
       the margin can fall to 28 degrees at slow.
     - costs margin on pm
     - The EA current is tied to nbias, and pm is held at 50 degrees over every
       corner and both Y offsets.
     - ``pm`` row at three corners with four samples. pm 73.6 to 80.3 degrees at fast, 80.5 to 83.0 at tt and 85.0 to 86.6 at slow over four samples each (sign-off run, schematic).
   * - R9
     - A linear bank steps by Cu/Cfix at code 0 and spans at most 1 + 63
       Cu/Cfix, so a step under 1 % caps the span at 1.63 against 1.70.
     - step row out of reach
     - None keeps both. The span and the f0 rows are kept, and the step row
       stays unmet, with three recorded attempts in the design notes.
     - ``bank`` bench. Step 1.195 to 1.221 % against 1 %, listed as open; three banks are recorded in the design notes.
   * - R10
     - vcm tracks vdd, so a start-up timed from 1.1 V fails by construction on
       a 1 ms ramp.
     - startup row
     - The row times from vdd crossing 95 % of its final value.
     - ``startup`` bench, ramps of 1 us and 1 ms. Settling 0 to 16.8 us for both ramps at every corner (sign-off run, schematic).

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 4 26 12 26 32

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run, and its present result
   * - S1
     - The X stage also charges the capacitance on X (Rx1's poly, the EA gate,
       the Miller capacitor), and the Z mirror copies that current. The
       numerator gains a term -s^2 Cx C1z Rx1 Rz, which a fit with one real zero
       cannot follow, so f0 reads 3 to 6 % high.
     - blocks f0 after trim
     - The fit has a free second-order numerator, and ``model/biquad.py``
       carries Cx in its equations.
     - ``tests/test_fit.py``, Cx = 0.5 pF case, within 0.1 %. Passes.
   * - S2
     - The lp load adds to C1, so a part trimmed with 1 pF and used with none
       ends about 2.5 % high, and with res and cap low the bank runs out.
     - blocks f0 after trim
     - Trim is made with the final load on lp, and the datasheet allows
       0.1 pF of change after it. The trim bench runs with 0 and 1 pF.
     - Row ``f0_trimmed_unloaded`` (own row) beside ``f0_trimmed``.
       With no load the trim gives 7957 to 8089 Hz at 1.2 and 1.4 V at every corner. The bank is used end to end: slow with 1 pF trims to code 2, fast with no load to code 63 at 8077 Hz (sign-off run, schematic).
   * - S3
     - A bias that never starts settles at a dead level soon after vdd reaches
       95 %, so the start-up row passes.
     - hides a dead start-up
     - The startup bench prints no settling time below 0.1 uA, and the settled
       bias current and vcm are held in bands around the running point.
     - Rows ``startup_ibias`` and ``startup_vcm`` (own rows), both ramps.
       Bias unit current 0.190 to 0.342 uA and vcm 0.499 to 0.532 V after both ramps at every corner, inside the bands (sign-off run, schematic).
   * - S4
     - The vcm buffer had no stability check and its pin no load limit, and an
       integrator may add 20 to 100 pF.
     - can ring or oscillate
     - The vcm pin is specified for 0 to 100 pF and up to 1 uA DC. The buffer
       and the vinv follower each have a phase-margin bench.
     - Rows ``vcm_pm`` and ``vinv_pm`` (own rows), four samples at each
       corner. vcm buffer 66.8 to 71.4 degrees and vinv follower 86.6 degrees or more (180 degrees in dropout at slow, where its loop gain stays under 1) over twelve samples each (sign-off run, schematic).
