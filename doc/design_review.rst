Design review
=============

The plan, "surdo-biquad architecture", was reviewed five times: before the
first circuit, during it, on its conveyor once it had been measured, for
the band-pass output, the enable and the drawn macro, and for the vcm filter
across dips, supply and temperature with the drawing in steps. Each
pass worked concrete cases through it by reading and arithmetic, and each
finding below was then taken to the shortest simulation that shows it. The
severity says what the case would have broken. The result column gives the
figure of the run named there. In the first three tables "sign-off run" is
``signoff run`` of ``signoff/biquad.toml`` and ``signoff/ccii_core.toml`` on
commit 0d15b91, the first release, before bp, ena and the vcm filter went in;
the last two tables name their own runs. ``core`` is ``signoff sim signoff/biquad.toml core --corner
tt,slow,fast``, at the nominal sample unless the entry says otherwise.
"Extracted core" means that the conveyor core was simulated from the
capacitance-only extraction of its drawn layout, and the bias cells, banks and
resistors from their xschem netlists with junction areas and estimated wire
loads; "schematic" means that every cell was simulated from its netlist.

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
       and fast). Span 1.748 to 1.756 at the three corners; f0 after trim 7943 to 8050 Hz over every corner, sample and supply (sign-off run, extracted core).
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
       ``function``. rzo 33, 39 and 31 Mohm and Z noise current 0.76, 0.61 and 0.91 pA/rtHz at tt, slow and fast (``core``, schematic, nominal); noise 44.5, 40.5 and 46.7 uVrms; Q 0.711 to 0.779; rejection 24.9 dB at tt (sign-off run, extracted core). All met.
   * - R4
     - A 40 dB loop puts about 1 H of inductance in Zx, which raises Q by 5 %,
       and the loop gain follows the rail.
     - blocks f0 over supply, Q at slow
     - The loop is sized at slow, and the error amplifier's current is tied to
       nbias through the replica-biased rail vinv.
     - ``xloop`` bench, ``core`` bench (Zx), ``f0_trimmed`` at 1.2 and 1.4 V.
       Over four samples, loop gain at 1 kHz 54.8 to 56.9 dB and unity gain at 130 to 183 kHz at tt, but 48.7 to 50.7 dB and 71 to 94 kHz at slow (``xloop``, sign-off run), and the magnitude of Zx at 8 kHz 75.5 kohm at slow (``core``, nominal), all extracted and short of the architecture's targets (design notes). The rows it protects are met: f0 7943 to 8050 Hz at 1.2 and 1.4 V, Q at slow 0.754 nominal (sign-off run, extracted core).
   * - R5
     - At slow the inverters' gm moves several times over vcm +/- 0.2 V, so the
       follower alone gives -40 to -51 dB.
     - blocks THD
     - A tail on the X-stage pair, the loop sized at slow, and THD held with vin
       DC at vcm +/- 50 mV.
     - ``thd`` bench, both offsets at every corner; ``xloop`` at vcm +/- 0.25 V.
       THD -66.5, -59.4 and -67.8 dB at tt, slow and fast, the worse offset of each (sign-off run, extracted core). The first cut gave -31.7 dB at slow from vcm ripple, fixed in inv_bias (design notes).
   * - R6
     - With equal diode and cross-coupled inverters the Nauta load sits at its
       latch boundary, and 1.2 to 2.4 sigma of mismatch flips the gain.
     - breaks a mismatch sample
     - Inv3 and Inv6 are 0.8 of Inv4 and Inv5.
     - ``pm`` row, four samples at each corner; ``core`` bench prints the EA's
       DC gain. The present EA keeps Inv3 and Inv6 at 8 units against 10 for Inv4 and Inv5; its DC gain is 6.2 to 7.1 dB at the three corners (``core``, schematic, nominal), and pm is 57.7 to 84.3 degrees over twelve samples (sign-off run, extracted core).
   * - R7
     - The load, Rx1's poly and Cz do not follow the MIM corner, so the fitted
       span falls under 1.70 with Cu/Cfix of 1.18 %.
     - blocks span, f0 at the ends
     - Cu/Cfix of 1/77 (1.30 %) with Cfix of 77 units, all from one unit cell.
     - ``trim_span`` at every corner. Span 1.748 at slow, the smallest, with the 1 pF load and the fixed capacitance counted (sign-off run, extracted core). At the crossing ss with res and cap low the unloaded trim runs out of codes (design notes, Crossings; listed).
   * - R8
     - The inverters' current density moves 13 times from slow to fast, so
       the margin can fall to 28 degrees at slow.
     - costs margin on pm
     - The EA current is tied to nbias, and pm is held at 50 degrees over every
       corner and both Y offsets.
     - ``pm`` row at three corners with four samples. pm 57.7 to 65.5 degrees at fast, 63.9 to 74.2 at tt and 79.6 to 84.3 at slow over four samples each (sign-off run, extracted core).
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
     - ``startup`` bench, ramps of 1 us and 1 ms. Settling 0 to 17.1 us for both ramps at every corner (sign-off run, extracted core).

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
       With no load the trim gives 7949 to 8084 Hz at 1.2 and 1.4 V at every corner. The bank is used end to end: slow with 1 pF trims to code 2, fast with no load to code 63 at 8078 Hz (sign-off run, extracted core).
   * - S3
     - A bias that never starts settles at a dead level soon after vdd reaches
       95 %, so the start-up row passes.
     - hides a dead start-up
     - The startup bench prints no settling time below 0.1 uA, and the settled
       bias current and vcm are held in bands around the running point.
     - Rows ``startup_ibias`` and ``startup_vcm`` (own rows), both ramps.
       Bias unit current 0.190 to 0.342 uA and vcm 0.488 to 0.518 V after both ramps at every corner, inside the bands (sign-off run, extracted core).
   * - S4
     - The vcm buffer had no stability check and its pin no load limit, and an
       integrator may add 20 to 100 pF.
     - can ring or oscillate
     - The vcm pin is specified for 0 to 100 pF and up to 1 uA DC. The buffer
       and the vinv follower each have a phase-margin bench.
     - Rows ``vcm_pm`` and ``vinv_pm`` (own rows), four samples at each
       corner. vcm buffer 65.6 to 69.3 degrees and vinv follower 77.7 degrees or more (180 degrees in dropout at slow, where its loop gain stays under 1) over twelve samples each (sign-off run, extracted core).

Review of the conveyor after the first circuit
----------------------------------------------

The first circuit was measured at every corner with mismatch, and its error
amplifier was revised on paper to a tailed pair. A pass by reading and
arithmetic broke that revision (R11 to R14), and runs of the first circuit and
a fresh set-up gave R15 to R18. "Sign-off run" here is ``signoff run`` of both
configurations on the commit that holds this table, where the conveyor core is
the extraction of its drawn layout and the bias cells and banks are schematics.

.. list-table::
   :header-rows: 1
   :widths: 4 26 12 26 32

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run, and its present result
   * - R11
     - A tail under the two input inverters leaves one half off for part of
       every cycle over vcm +/- 0.25 V, and every offset referred through the
       halved gm appears at X as a step near -59 dB.
     - THD on ordinary samples
     - The tailed revision is withdrawn; the error amplifier stays
       inverter-based and untailed.
     - Own row ``thd_mismatch``, four samples at each corner: -56.4 to -34.0
       dB against -54 dB, open after three recorded attempts (sign-off run,
       extracted).
   * - R12
     - The input area that the tailed pair's handover needs puts 4.5 to 6.5 pF
       on X and a pole below the loop's crossover.
     - pm
     - Withdrawn with R11. The kept EA's input capacitance on X is held under
       0.5 pF.
     - 0.13 to 0.18 pF at tt, slow and fast, from an AC run of the current into
       the EA's x input (scratch deck, schematic). Row ``pm``: 57.7 to 84.3
       degrees over four samples at each corner (sign-off run, extracted).
   * - R13
     - Tailed PMOS inputs have about 3 mV across them at fast with Y at vcm -
       0.25 V.
     - THD at fast
     - Withdrawn with R11; every stage stays in saturation over vcm +/- 0.25 V.
     - Operating points of the ``xloop`` deck at the three Y points and three
       corners (schematic, nominal): every core device has Vds above Vdsat,
       the least by 22 mV (EA input PMOS at fast, vcm - 0.25 V).
   * - R14
     - THD at 4 kHz needs about 46 dB of loop gain at 4 kHz, and the first
       circuit had 25 dB at slow.
     - own 4 kHz row, stretch
     - Loop targets at the worst Y, and THD at 4 kHz as the stretch row
       ``thd_4k``.
     - ``xloop`` prints the loop gain at 4 kHz: 25.1 to 27.5 dB at slow over
       four samples. ``thd_4k``: -40.7 to -38.0 dB, unmet and printed (sign-off
       run, extracted). The loop targets stay unmet after three recorded
       attempts (design notes, X loop attempts).
   * - R15
     - Mismatch between the EA's halves turns the common-mode swing into gain
       error and distortion.
     - THD and gain on real parts
     - Matching-first unit inverters (PMOS at twice the NMOS area), the Nauta
       load and inputs in common centroid with dummies in the drawn core, and
       three recorded attempts.
     - Own rows ``gain_1k_mismatch`` (eight samples) and ``thd_mismatch``
       (four samples) at every corner: -0.43 to +0.80 dB and -56.4 to -34.0
       dB, both open and listed with the attempts (sign-off run, extracted).
   * - R16
     - Near the top of the swing at slow the EA's gain falls and the X pair's
       peak current is only twice its quiescent current.
     - in-band THD at full scale
     - A class-AB X pair driven by an inverter on vinv split at its drains;
       loop targets at the worst Y.
     - ``core`` bench, nominal: the X pair sinks 3.0 to 3.9 uA and sources 4.4
       to 8.6 uA before x leaves y by 20 mV, from 0.13 to 0.24 uA quiescent
       (extracted). ``xloop`` at slow: 48.7 to 50.7 dB at 1 kHz and 71 to 94
       kHz, short of 55 dB and 0.5 MHz (sign-off run, extracted).
   * - R17
     - In a drawn core the X pair's drains and the EA's x input are one net, so
       the loop cannot be broken on the extraction.
     - pm on the extraction
     - The core brings out x and xs, joined by one wire in biquad_lp; the
       xloop deck breaks the loop between them.
     - Row ``pm_core`` of ``signoff/ccii_core.toml``: 57.7 to 84.3 degrees
       over four samples at each corner, DRC clean in both decks and an LVS
       match (sign-off run, extracted). The planted crossed pair fails lvs.
   * - R18
     - ``make response`` stops on a missing matplotlib on a fresh machine.
     - set-up
     - ``requirements.txt``; both README commands install from it, and
       ``.ci/run`` runs both.
     - ``.ci/run``, which CI runs on a clean clone with an empty HOME for
       every landing; it runs ``make response`` and then ``make test``.

The error-and-noise model
-------------------------

The model, its bench and the trim records were checked by the runs below as
they were built. R19 and R20 are faults of the model as first planned, each
shown by a run; R21 to R24 are the checks that came with the model and the
datasheet. "Sign-off run" is as above.

.. list-table::
   :header-rows: 1
   :widths: 4 26 12 26 32

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run, and its present result
   * - R19
     - Rx1 and Rz taken as R with their poly capacitance split at the ends put
       the model's f0 0.7 to 1.0 % below the transistors at tt, because a
       uniform line's series branch carries R^2 C/6 of inductance (0.30 H in
       Rz).
     - model_f0 margin
     - Each string is a pi section whose series R and L come from its own run.
     - Row ``model_f0``: 0.157 to 0.229 % over the three corners (sign-off run,
       extracted core). ``tests/test_model.py`` holds the pi section of a
       uniform line to R^2 C/6 within 1 %.
   * - R20
     - With Cx alone the model misses the X pair's own conductance (33 to 45
       nS), which the loop cancels at the gates and so reaches Z.
     - model Q
     - The core is read as an exact three-port (beta, Zx, alpha, gx + sCx,
       Yz) before the first-order fits.
     - ``tests/test_model.py`` recovers each of ten known parameters within 1
       % from synthetic port data and fails on a swapped Z current; Q model
       against transistors 0.7319 / 0.7337, 0.7504 / 0.7540 and 0.7282 /
       0.7295 at tt, slow and fast (model bench, sign-off run).
   * - R21
     - The trim on the model must pick a code that holds on the transistors.
     - f0 after trim
     - Model bench applies the model's code to the macro at 27 C and each
       corner's supply.
     - Row ``model_trim``: 8008.7 to 8032.8 Hz (sign-off run). On the eight
       samples of each corner 7955.6 to 8052.7 Hz, and 600 model samples land
       within 7953 to 8047 Hz (``make trim-records``, ``doc/trim_records.rst``).
   * - R22
     - A slip in a resistor string must move the model and fail a row.
     - fault coverage
     - Planted fault ``rx1_segment_skipped``: one Rx1 segment left hanging.
       Once the strings were drawn it became ``rx1_unit_shorted``, a strap in
       their layout script (R37).
     - The model's Rx1 falls from 702 to 615 kohm and its Q rises from 0.732
       to 0.788 (transistors 0.790), code 33 (model bench at tt on a patched
       copy). In the sign-off run it fails ``q``: 0.7625 to 0.8501 over the 24
       values, 22 of them over 0.781.
   * - R23
     - The supply rejection was stated nowhere.
     - datasheet
     - ``psrr`` bench, printed only.
     - 28.2 / 27.0 dB at tt, 13.3 / 13.1 dB at slow and 32.6 / 31.0 dB at fast
       from vdd to lp at 217 Hz / 1 kHz (``make curves``, extracted core).
   * - R24
     - The macro holds no logic, so the specification's logic bench, reset
       test, OpenROAD flow and logic fault have nothing to act on.
     - none
     - Stated as not applicable in the README and the datasheet.
     - None to run.

Band-pass output, enable and the drawn macro
--------------------------------------------

The plan for the band-pass output, the enable pin and the drawn macro was
reviewed once more, from the specification and the plan alone, and each
finding was worked through the node equations again before the plan changed.
"Sign-off run" is ``.ci/run`` on a clean clone of commit 3f7025a, whose
conveyor, banks and resistors are those of this table and whose bias cells
carry the bounded vcm filter of the next one; R25 to R28 were first closed on
the run of commit f514a46. R29 belongs to the drawn macro,
which is not built yet and stays listed in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 4 26 12 26 32

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run, and its present result
   * - R25
     - A noise current at Z reaches bp through the whole of Rz below f0, so
       bp cannot meet lp's 60 uV (about 96 uV from the Z current alone).
     - own bp noise row
     - bp has its own row of 125 uVrms.
     - Row ``bp_noise``: 92.9, 102.4 and 109.3 uVrms at slow, tt and fast
       (sign-off run, extracted core). Met.
   * - R26
     - The current gain alpha (1 + gx Rx1) weighs three times on bp's gain at
       f0 as on Q; -Iz/Ix of 1.04 puts bp about 0.9 dB high.
     - own bp gain row
     - alpha (1 + gx Rx1) held within 1 % at every corner, and bp's gain at f0
       held at every corner with its spread over 8 samples.
     - Row ``current_gain``: 1.0249 to 1.0527, unmet after three recorded
       attempts (``doc/attempts/current_gain_*.txt``) and listed. Rows
       ``bp_gain_f0``: 0.82 to 0.98 dB, met, and ``bp_gain_f0_mismatch``:
       -0.09 to +1.80 dB over 8 samples, missed, out of reach after three
       recorded attempts (``doc/attempts/bp_gain_f0_mismatch_*.txt``) and
       listed (sign-off run, extracted core). It read 0.26 to 0.94 dB on
       commit f514a46, before the vcm filter's new devices changed the
       order of the mismatch draws.
   * - R27
     - A vcm reference filtered under 100 Hz has a time constant of 1.6 ms
       or more, so it cannot settle in 200 us by itself.
     - startup, wake
     - The filter's resistor is shorted by a switch from power-up or ena
       until a timer releases it 1 to 2 ms after the bias starts.
     - Rows ``startup``: 32.7 us at worst, and ``wake``: 18.3 to 54.9 us,
       both with the filter in place (sign-off run). Met.
   * - R28
     - A bp load that may range from 0 to 0.2 pF moves f0 by another 1.25 %,
       which the bank's window cannot hold at the crossings.
     - f0 after trim
     - bp drives one stated gate of 0.2 pF, in place in every bench and the
       trim. The bank's fixed part was not moved, because the codes it gives
       keep both ends of the window (design notes, "Band-pass load and the
       bank's window").
     - Rows ``f0_trimmed``: 7951.0 to 8028.2 Hz and ``f0_trimmed_unloaded``:
       7955.6 to 8013.9 Hz, with bp loaded (sign-off run). Met. ``make
       crossings`` gives the crossings.
   * - R29
     - LVS of a drawn macro against a netlist that holds estimated wire
       capacitors counts each one as an unmatched device.
     - LVS of the drawn macro
     - The estimates move to an include that only the decks of
       ``signoff/biquad.toml`` read.
     - Not built: the macro is not drawn yet (``signoff/pending``,
       ``macro_layout``).

The vcm filter across dips, the current under signal, and the drawing in steps
------------------------------------------------------------------------------

"Design review of the architecture" (findings R30 to R38) ran the second
release's circuit through supply dips, short ena pulses, a full-scale tone and
a DC sweep of vdd, and the figures in the failing cases below are quoted from
it as it gives them; the last column gives this project's own runs. R30 to
R35 are built and covered here, and R37 to R39 with the drawn passive leaves;
R39 was found on the drawn bank after its first sign-off.
R36 is built for the bank; the bias cells are not drawn yet and stay listed in
``signoff/pending``. For R30 to R35 "sign-off run" is ``signoff run`` of both
configurations on the circuits and benches of commit dd737ce, where ``make
dips`` also ran (the figures in R30 to R35 are from that run). For R36 to R39
it is the sign-off run named in the datasheet's Characteristics, on the
extracted core, banks and resistors, with each leaf's own configuration.

.. list-table::
   :header-rows: 1
   :widths: 4 26 12 26 32

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run, and its present result
   * - R30
     - The filter's diode-connected PMOS empties the node when trip falls and
       refills it only through its zero-bias current, so a 50 us dip of vdd to
       0.5 V left vcm 81 mV low at fast and 5.3 mV low at tt, with no
       recovery in sight (design review, R30).
     - vcm outside the +/- 50 mV window of the THD rows
     - A window detector in inv_bias compares trip and the filter node and
       empties the timer while they are more than about 19 mV apart, so the
       bypass closes until they agree and the timer then releases it.
     - Own row ``dip_recovery``: 0.088 mV at worst, at fast (0.033 at tt,
       0.015 at slow; sign-off run). Met. On the
       second release's circuit (commit 0defd61, schematic bias cells) the
       same deck printed no figure at any corner and read up to 83.8 mV at
       fast.
   * - R31
     - The class-AB error amplifier draws more as the signal grows: 32.0 uA
       idle and 41.7 uA with 400 mVpp out at 1 kHz at tt (design review,
       R31).
     - budget of the user's cell
     - The locked row stays at idle. An own stretch row and a curve give the
       current under signal.
     - Stretch row ``idd_signal``: 41.65, 30.95 and 52.35 uA at tt, slow
       and fast (sign-off run), unmet at tt and fast. The excess is drawn through the vinv rail, that is by the error
       amplifier (``idd_signal`` prints the rail's share). The curve against
       amplitude is in the datasheet.
   * - R32
     - A sag that keeps the bias running still pulls trip down and the node
       with it, and a reset tied to the start-up branch would not see it.
     - vcm after sags, trains of sags, ena inside a sag
     - The detector watches trip and the node themselves, not the bias, so
       any parting closes the bypass.
     - ``dip_recovery`` holds two 5 ms sags (0.7 and 0.9 V). ``make dips``:
       1 of 22 cases misses at tt (4.97 mV) and at fast (3.74 mV),
       both a dip to 1.1 V for 10 ms, which parts trip and the node by less
       than the detector's threshold; none at slow. The trains and ena
       inside a sag pass at every corner (0.09 mV at worst). Met on the
       row; the shallow long dip is listed in ``signoff/pending``
       (``dips_shallow``).
   * - R33
     - An unbounded resistance holds the trip level of the moment of release
       while trip moves 22 mV at slow from 1.2 to 1.4 V (design review,
       R33).
     - vcm drift with supply and temperature
     - The pseudo-resistor is two long PMOS units whose Vsg is held by a
       replica of sixteen units of the same width, fed from nbias, so its
       conductance follows that current and stays bounded.
     - Own row ``vcm_filter_corner``: 3.27, 5.00 and 9.18 Hz at slow, tt
       and fast (sign-off run). Met.
   * - R34
     - Leakage on the filter node is outside the models, and gmin masks a
       node held by a few pS.
     - vcm offset at 70 C
     - The filter units' and the bypass's wells sit on trip, so no junction
       on the node is biased. The corner is measured with gmin at 1e-15.
       The bounded resistance (1.0 to 2.1 Gohm over the corners) turns the
       plan's 0.2 pA at 70 C into 0.2 mV at fast, and 1.06 mV at the
       row's 1.5 Hz bound with 20 pF.
     - ``vcm_filter_corner`` (gmin at 1e-15). The leakage itself is an
       estimate, not a simulation, and the well layout waits for the drawn
       bias cells.
   * - R35
     - A bypass that never opens reads 0 mV, a reading against vcm before
       the dip cancels the switch's injection, and a late release passes
       while still bypassed.
     - a broken filter passing dip_recovery
     - The deck reads vcm against its operating point at that supply and
       prints no figure unless the bias is back within 2 %, the release fell
       during the disturbance and rose at least 0.5 ms after vdd was back
       (the timer runs 1 to 2 ms from empty), and it is high at the reading.
     - On the second release's circuit the deck prints no figure at any
       corner (release never fell, or rose with vdd's edge). On the present
       one it prints 0.033, 0.015 and 0.088 mV at tt, slow and fast.
   * - R36
     - The kit's models are binned by width and Netgen merges parallel
       devices, so a row of units drawn for one device matches in LVS while
       its current differs.
     - bias currents of the drawn cells
     - Devices that will be drawn as units are entered as unit instances
       before drawing.
     - The bank's switches are entered as one set a unit (378 devices) and
       the rows were closed again on that schematic before the drawing: span
       1.744 to 1.751, unloaded f0 7954 to 8038 Hz (``trim`` and ``bank`` at
       the three corners, nominal sample; design notes, Passive leaves
       drawn). The drawn bank matches that schematic in LVS
       (``signoff/trim_bank.toml``, sign-off run). The bias cells are not
       drawn yet (``signoff/pending``, ``bias_layout``); their new filter
       and detector devices are entered as units already.
   * - R37
     - The skipped-segment fault patches resistor subcircuits that a drawn
       filter_res would replace.
     - the q fault reaching no bench
     - filter_res is a drawn leaf, which biquad_lp and the model bench both
       instance. The fault ``rx1_unit_shorted`` is a metal2 strap over one
       Rx1 unit in its layout script.
     - Fault run of the sign-off run: with the strap, Q reads 0.7612 to
       0.8386 over the corners and eight samples, 17 of 24 over 0.781, so
       ``rx1_unit_shorted`` is caught by q. The model bench reads the same
       extracted leaf.
   * - R38
     - Both banks put their metal3 plate on lp; the plan's wish for vss in
       C1 would put C1's switches on lp.
     - f0 on the drawn banks
     - No metal3 plate sits on Z, and the fixed part is re-centred on the
       extracted banks (77 to 69 units). With a switch set on both plates of
       every unit, C1 puts one set on lp whichever way it faces, and the
       drawn bank's top shunt (598 fF at code 0) is larger than its bottom
       shunt (262 fF), so C1 faces its plates to vss after all. A 0.17 pF
       unit on Z balances what lp still carries.
     - LVS of the drawn bank matches (522 devices, 11 ports) and its own row
       ``bank_span`` reads 1.9152 to 1.9161 (``signoff/trim_bank.toml``);
       ``f0_trimmed`` on the extracted banks reads 7941.9 to 8051.0 Hz over
       every corner, supply and sample (sign-off run). Met.
   * - R39
     - Magic counts each MIM unit's metal4 patch as 8.4 fF of wiring, so on
       silicon fast runs past code 63.
     - f0 at fast, no load
     - One small contact a unit; side 9.4 to 9.7 um.
     - ``f0_trimmed_unloaded_mismatch``: 7975.2 to 8025.6 Hz, met.
