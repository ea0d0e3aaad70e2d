Design notes
============

These notes keep what went wrong on the way to the present circuit, why, and
what was changed. Each figure names the bench and corner that made it and
whether it came from the schematic (xschem netlists with junction areas and
estimated wire loads) or the extracted core (the conveyor core extracted from
its drawn layout, with the other cells as schematics): a bench name such as
``core`` marks a run of ``signoff sim signoff/biquad.toml BENCH`` at the state
of the design that the note describes, and "sign-off run" marks ``signoff
run`` of both configurations on the present commit. Figures from a prototype deck that was not kept say so. Corners
are tt (1.3 V, 27 C), slow (ss, res and cap high, 1.2 V, 0 C) and fast (ff, res
and cap low, 1.4 V, 70 C).

Departures from the architecture
--------------------------------

These depart from "surdo-biquad architecture" where a simulation showed it
wrong or short.

X stage
   The architecture's X stage (Blocks and ports) was a PMOS pair driving the
   class-AB X pair through two diode mirrors. On its own that gave about 37
   dB of loop gain at 1 kHz and a Zx near 10 % of Rx1 at tt, on a prototype
   deck of the conveyor that was not kept. We put a gain stage in front of it:
   a PMOS pair with an NMOS mirror load (stage A). Its output v1 drives stage
   B, an inverter on vinv split at its drains: the NMOS half pulls current out
   of the gp diode and the PMOS half pushes current into the gn diode. Each
   diode is three units of the X-pair device, so the X pair runs at a third of
   stage B's current. Compensation is 17 pF from v1 to vss and 17 pF from v1
   to vinv, both behind 16 kohm of res_high_po (a lead zero near 0.28 MHz).

X pair current
   At its trip point the split inverter carries what an inverter on vinv
   carries, so the X pair's quiescent current follows the replica that sets
   vinv: 0.13, 0.18 and 0.24 uA at slow, tt and fast (operating point of the
   ``xloop`` deck, schematic, nominal sample). Off the trip point one half
   grows exponentially while the other falls, so the pair is class AB in fact.
   The ``core`` bench loads X with a swept DC current and reads the current at
   which x leaves y by 20 mV: 3.2 uA sunk and 8.5 uA sourced at slow, 4.2 and
   7.4 uA at tt, 2.9 and 4.5 uA at fast (schematic, nominal sample, with the
   first error amplifier). The first circuit's push-pull pair gave exactly
   twice its quiescent current, 0.4 uA.

Error amplifier current
   inv_bias regulates vinv so that its rail replica, four of the EA's unit
   inverters, carries 8 IB (about 2 uA at tt). The error amplifier holds 46 units
   (Inv1 and Inv2 five each, Inv4 and Inv5 ten each, Inv3 and Inv6 eight each),
   so it draws 18 to 24 uA at tt over eight samples (``core``) instead of the
   12 uA of the block table. The macro draws 31.5 uA at tt against 40 uA
   (``supply``, tt, sign-off run, extracted core).

Loop targets
   The architecture (Headroom and the X loop) sizes the X loop at slow, at the
   worst Y of vcm and vcm +/- 0.25 V, for 55 dB at 1 kHz, 40 dB at 4 kHz, a
   unity-gain frequency of 0.5 MHz or more and Zx at 8 kHz under 7 kohm. They
   are not met. Over four samples at slow the loop reaches 48.7 to 50.7 dB at 1
   kHz, 25.1 to 27.5 dB at 4 kHz and 71 to 94 kHz (``xloop``, extracted core,
   sign-off run; 49.2 to 50.4 dB, 25.8 to 27.1 dB and 77 to 92 kHz on the
   schematic), and Zx is 75.5 kohm at slow (``core``, extracted, nominal). The first circuit gave
   45.7 to 48.3 dB and 57 to 80 kHz. Three limits meet here. The X node has a
   pole of its own near 0.75 MHz (Rx1 against about 0.3 pF of drains, Rx1's
   poly and the EA's input). The gp and gn diodes, with the X pair and the Z
   copies on them, sit near 1 to 2 MHz, and with every Z branch held at 100
   um2 and 0.1 to 0.2 uA they cannot move much higher (a unit's gm over its
   gate capacitance is about 1.3 MHz for the NMOS at slow). And the error
   amplifier's gain grows two to three times from Y = vcm to vcm + 0.25 V,
   so the crossover moves four to eight times between the lowest-gain case
   (slow, Y at vcm) and the highest (tt and fast, vcm + 0.25 V). A crossover
   of 0.5 MHz at the first leaves the second above every one of those poles.
   The three attempts are below, under "X loop attempts". Every row that the
   targets protect is met: Q and f0 over supply and temperature hold at every
   corner and sample (``trim``).

Trim with the load in place
   The lp load adds directly to C1. A part trimmed with 1 pF on lp and used
   with none would end about 2.5 % high, so the trim is made with the final
   load connected, and the load may change by no more than 0.1 pF afterwards.
   The bank covers loads of 0 to 1 pF: the own row ``f0_trimmed_unloaded``
   trims and measures with no load at every corner.

Band-pass load and the bank's window
   bp carries one stated load, the next stage's gate of 0.2 pF, in every bench
   and in the trim. It adds to the capacitance on Z and moves every trimmed
   code down by about one. At the nominal sample the trim picks code 2 at slow
   and 60 at fast with 1 pF on lp, and 4 and 63 with no load on lp (``trim``,
   slow and fast, extracted core, with bp loaded, before the enable and the
   vcm filter went in). The bank's fixed part was not re-centred: removing one fixed unit
   would move every code up by one, and the unloaded trim at fast already uses
   code 63, while the loaded trim at slow keeps two codes in hand.
   On the drawn banks the fixed part was re-centred on the extraction, from
   77 to 69 units, and the unit's side then grew from 9.4 to 9.7 um once the
   extraction carried each unit's plate capacitance once (Passive leaves
   drawn, below).

C1's plates on vss
   The architecture (Layout) faces the metal3 plates of both banks to lp. On
   the drawn bank that puts 845 fF of top shunt on lp twice, which lifted
   bp's gain at f0 at fast to 1.18 dB. C1 now faces its plates to vss, so lp
   carries C1's bottom shunt and C1z's top shunt. No metal3 plate sits on Z.

Z balance capacitor
   biquad_lp holds one 0.17 pF MIM unit from Z to vss, which the plan does not
   have. It offsets the banks' larger shunt on lp, which would otherwise lift
   bp's gain at f0 at fast to 1 dB and over (Passive leaves drawn, below).

Conveyor core layout
--------------------

The conveyor core is the one drawn cell. ``layout/ccii_core.tcl`` draws it in
Magic from the kit's own device generators, and ``make layout`` writes
``build/layout/ccii_core.gds``; ``make picture`` draws ``doc/ccii_core.png``
from it. The cell is 363 by 120 um (43,573 um2), of which the two compensation
capacitors take about 210 by 97 um. Every port is a labelled metal2 spine
between the transistors and the capacitors, with x and xs on neighbouring
spines so that biquad_lp can join them with a short wire.

.. image:: ccii_core.png

Floorplan
   The transistors sit in fourteen rows on the left, one group of identical
   unit devices a row. Each row has its tap rail underneath, and above it one
   metal1 track for each net that the row uses. Every terminal that is not on
   the row's body net drops to its track on metal2, and sources on the body
   net run straight down to the rail on metal1. Tracks and rails run right to
   one metal2 spine a net, which joins the rows. Right of the spines stand R1
   (16 kohm of res_high_po, 1.41 by 70 um, upright) and the two 17 pF
   capacitors side by side, C1 next to R1 and C2 beyond it. The kit's MIM
   generator stops at 30 um a side, so each 92 um plate of the schematic is a
   4 by 4 array of 23 um units with exactly its area. Each array's bottom
   plates are joined into one metal3 plane, on vss for C1 and on vinv for C2,
   and the top plates of both arrays are joined on metal4 along their upper
   edge as vc, where R1's upper head meets them. C1's plane reaches the vss
   spine on metal3 halfway up, and C2's plane reaches the vinv spine on a
   metal3 strip that runs under C1.

Rows
   From the bottom up:

   ==========  ===========  ==============================================
   Row         Unit W/L     Devices
   ==========  ===========  ==============================================
   z_n         N 4/16       MNDZ and MNZ, two units each
   out_n       N 10/5       gn diodes (6 units), MNX (2), MNCZ (2)
   split_n     N 3/4        MBN
   mirror_n    N 1/4        stage A's mirror, two units a side
   bias_n      N 2/4        the two nbias units
   z_p         P 4/16       MPDZ and MPZ, two units each
   out_p       P 10/5       gp diodes (6 units), MPX (2), MPC (2)
   tail_p      P 4/2        pb diodes (2) and stage A's tail (2)
   pair_p      P 6/1        stage A's pair, two units a side
   load_n      N 1.2/2      Inv4 and Inv5 (10 each), Inv3 and Inv6 (8 each)
   in_n        N 1.2/2      Inv1 and Inv2, 5 each
   in_p        P 2.4/2      Inv1 and Inv2, 5 each
   load_p      P 2.4/2      Inv4 and Inv5 (10 each), Inv3 and Inv6 (8 each)
   split_p     P 6/4        MBP
   ==========  ===========  ==============================================

   A resize is an edit of the row table at the top of the script (unit W and
   L, the letters of the row, and each letter's drain, gate and source).

Units
   Every ratio is a count of identical units, and the schematic repeats the
   same units, so that LVS matches device for device and the simulated
   circuit is the drawn one. The error amplifier already is its unit
   inverter repeated. In the X stage the X-pair device (W = 20, L = 5) is two
   units of 10/5, so the gp and gn diodes are six units each, MPX and MNX two
   each, and MPC and MNCZ in the Z mirror two each. Stage A's pair (W = 12,
   L = 1) is two units of 6/1 a side and its mirror (W = 2, L = 4) two units
   of 1/4 a side. MBN, MBP, the tails and the bias devices are drawn as they
   are in the schematic. The nbias devices keep the bias block's own W = 2 um,
   because a split into W = 1 um halves left them in another model bin than
   bias_gen's diode (see below). The compensation capacitors stay single
   92 um devices in the schematic, since LVS merges the 16 parallel units
   and the extraction carries the units themselves.

Matching
   Every row has a dummy at each end, tied off on its body net. Pairs are drawn
   ABBA. The X-pair rows hold their 6 : 2 : 2 groups as
   ``D P X C P P P P C X P D``, which puts each group's centroid at the row's
   centre. The Nauta load rows hold 36 units, mirrored about the centre, so
   every group's centroid is the centre, and the half was picked so that the
   second moments about the centre also agree (Inv4 1226.5 against Inv5
   1230.5, Inv3 and Inv6 714 each, in place widths squared). The input rows
   are harder. Two groups of five cannot share a centre in a mirrored row,
   because with a dummy in the middle every exchange of a place for its
   mirror moves a group's place sum by an even number while the sum must
   move by an odd one. The rows are therefore ``D A B B A B D A A B A B D``,
   Inv1 at places 1, 4, 7, 8 and 10 and Inv2 at 2, 3, 5, 9 and 11, which puts
   both centroids on the middle dummy (second moments 50 and 60).

Wells
   The error amplifier's PMOS rows and MBP share one n-well on vinv at the top
   of the cell. The X stage's and the Z mirror's PMOS share another on vdd,
   below the error amplifier's two NMOS rows. NMOS bodies are the vss taps,
   and nothing else taps the substrate.

Results
   The sign-off run of ``signoff/ccii_core.toml`` (25 s with three jobs) gives:

   ===========================  =============================================
   Check                        Result
   ===========================  =============================================
   DRC, KLayout deck            no violation
   DRC, Magic (full rules)      no violation
   LVS                          139 devices and 8 ports match
   Wiring capacitance (Magic)   2945 fF, of it 822 fF from vc to vss and
                                797 fF from vc to vinv
   pm_core, extracted core      tt 63.9 to 74.2, slow 79.6 to 84.3, fast
                                57.7 to 65.5 degrees (4 samples each)
   Layout fault                 crossed stage A input gates, caught by LVS
   ===========================  =============================================

   pm_core is judged on the extracted core, with bias_gen and inv_bias as the
   xloop deck's own fixture: the deck includes their xschem netlists, and
   signoff keeps that include because ``signoff/ccii_core.toml`` does not list
   the cells. ``signoff/biquad.toml`` lists them, so there signoff drops the
   include and the same deck takes the listed cells.

   The same benches through ``signoff/biquad.toml`` (``signoff sim
   signoff/biquad.toml xloop core``, every corner, xloop over 4 samples, core
   at the nominal sample) give on the extracted core, and on the schematic
   with ``--schematic``:

   =========================  ==============  ==============  ==============
   Figure                     tt              slow            fast
   =========================  ==============  ==============  ==============
   pm, extracted (degrees)    63.9 to 74.2    79.6 to 84.3    57.7 to 65.5
   pm, schematic (degrees)    66.4 to 75.1    87.1 to 89.9    60.5 to 68.2
   alpha, extracted           1.042           1.025           1.053
   alpha, schematic           1.039           1.023           1.050
   zx_8k_ohm, extracted       36,633          75,537          21,366
   zx_8k_ohm, schematic       34,676          71,310          20,259
   X sink peak, extracted     3.94 uA         3.90 uA         3.00 uA
   X sink peak, schematic     3.93 uA         3.20 uA         2.99 uA
   X source peak, extracted   7.19 uA         8.59 uA         4.40 uA
   X source peak, schematic   7.17 uA         8.56 uA         4.39 uA
   =========================  ==============  ==============  ==============

   The drawn core costs 2 to 8 degrees of margin, most of it at slow, and
   raises Zx at 8 kHz by about 6 %.

Failures met in the layout
   Phase-margin row held open. While ``signoff/ccii_core.toml`` listed
   bias_gen and inv_bias as cells with no layout, signoff held pm_core unmet
   whatever the extraction gave, and the row stood as a 'tool:' item. The
   bias cells are the bench's fixture, not what the row judges, so they are
   now included by the deck instead of listed (see Results).

   Dummy letter reused. The load rows once named Inv5's units D, the letter
   for a dummy, so all its units were drawn as dummies and LVS left outp and
   outn unmatched. Dummies now own D alone.

   Compensation capacitor area. Sixteen 23.6 um units once came to 8911 um2
   against a 95 um plate's 9025 um2, outside LVS's 1 %. The unit is now
   chosen as the plate's side over four, 23 um for the present 92 um plates.

   Z mirror ratio. Output devices of 7.7/8 of their diodes cannot be built
   from units, so both are two units of 4/16 in the schematic too. Equal
   units leave alpha above 1 (1.042 at tt on the extraction, table above),
   and on the earlier circuit's extraction Q read 0.702 to 0.812 with three
   slow samples above the 0.781 limit (``trim``, sign-off run at that
   commit). The q row has not been rerun on the present layout.

   X stage current on the extraction. With the nbias devices drawn as W = 1
   um halves, the X stage drew 2.98 uA against 3.39 uA on the schematic at tt
   and Q rose to 0.80 at slow (``trim``, extracted, no mismatch), because the
   halves sit in another model bin than bias_gen's W = 2 um diode. They are
   drawn in the bias block's own unit since.

   Error amplifier current on the extraction. The earlier error amplifier was
   drawn in halves of another model bin than the replica in inv_bias, and drew
   20.9 uA through vinv against 18.8 uA on the schematic at tt. The present
   one is the replica's own unit inverter repeated, and draws 20.85 uA
   through vinv extracted against 20.84 uA on the schematic (``core``, tt).

   Z mirror fault out of reach. The planted CCII+ fault once patched only the
   Z mirror's schematic, which the filter benches no longer simulate once they
   take the extracted core. It makes the same slip in the layout table too,
   and is rebuilt with ``make netlists layout``. On the present tables the
   patched copy gives 5.4 dB of rejection against 24.9 dB unpatched
   (``function`` at tt, extracted core), so function_typ still catches it.

   Capacitance over the MIM arrays. Magic counts the top plates' metal4 over
   each metal3 plane as wiring: 822 fF from vc to vss and 797 fF from vc to
   vinv, on top of the two 17 pF devices, so the extracted compensation is
   about 5 % heavier than the schematic's on each side.

Failures and fixes
------------------

Error amplifier and X stage
~~~~~~~~~~~~~~~~~~~~~~~~~~~

Loop gain flat above 100 kHz
   Stage B's reference gate was first tied to stage A's diode node, which
   carries half the signal, so the signal bypassed stage A's output. Stage B's
   reference now comes from its own replica diode.

Miller compensation from X
   A Miller capacitor from X to stage A's output did not split the poles,
   because the X pair's gain into Rx1 is only about 4 (5.6 uS times 0.7 Mohm),
   and its right-half-plane zero sat low. It was replaced by a shunt capacitor
   with a series resistor at stage A's output.

Error amplifier gain moves with Y
   The EA's gain is 2.1 at vcm and 5.0 at vcm + 0.25 V, because the output
   common mode falls to 0.34 V. That case sets the phase margin, so the
   compensation was sized there (``xloop``, Y at vcm + 0.25 V).

Alpha 3 to 7 % high
   Every copy leg from X to Z runs at a higher drain voltage than the device it
   copies. The Z mirror uses L = 16 um devices. The first circuit trimmed alpha
   with output devices of 7.7/8 of their diodes; the drawn core builds every
   ratio from equal units, so that trim went and alpha reads 1.022, 1.038 and
   1.046 at slow, tt and fast (``core``, schematic, nominal). Part of that
   reading is the X pair's own output conductance, which the copies do not
   see. Running the Z mirror's PMOS side at 100 um2 and L = 20, which brings its
   drain voltages closer, lowered alpha by 0.005 only,
   and L = 10 or 20 for the X pair and its copies moved it by 0.01 to 0.02
   but cost 5 to 20 degrees of margin (``core`` and ``xloop``, scratch
   copies, nominal), so both were dropped.

Q under mismatch with equal Z units
   With equal Z units and the first error amplifier, Q at slow rose to 0.735
   to 0.786 over eight samples (limit 0.781), against 0.709 to 0.754 with the
   7.7/8 trim on the same netlists (``trim``, slow, eight samples). The present
   error amplifier holds Q at 0.734 to 0.748 over the same samples at slow
   (``trim``, schematic), so equal units stay.

Alpha and EA gain read wrong
   In the filter, Z moves, so the 20 to 40 Mohm of rzo draws current and alpha
   read low. The core bench now reads alpha with Z held. The EA gain read wrong
   in closed loop because the offset between x and y turns the common mode into
   a differential output, so the bench solves two runs together for the
   differential gain.

Stage A tail out of saturation
   At slow with Y at vcm - 0.25 V the tail of a W = 4 um pair left saturation.
   The pair is now W = 12 um.

Stage B fed from vinv bypassed the loop
   With the split inverter's PMOS on vinv and the compensation to vss alone,
   the margin with Y at vcm + 0.25 V at fast fell to 14 to -40 degrees over
   four samples, whatever the compensating capacitor (``xloop``, fast, four
   samples). X moves the error amplifier's supply current, vinv follows
   through the rail's impedance, and the PMOS half turns that into current at
   gn, a path around stage A that the compensation never sees. Holding that
   PMOS's source on a copy of vinv with no AC on it brought the margin back to
   62 degrees (a diagnostic netlist that was not kept). The fix returns half of
   the compensation to vinv: v1 then moves half as much as vinv, so the two
   halves of the split inverter see equal and opposite drive and the ripple
   cancels at X.

vinv rail impedance peak
   With 7.2 pF on vinv the rail's impedance peaked at about 12.5 kohm near 1
   MHz with the error amplifier drawing its largest current (Y at vcm + 0.25
   V, fast; a prototype deck that was not kept), which put a notch in the X
   loop there. The rail now has 31 pF. A damping resistor in series with the
   rail capacitor did not help.

make response on a fresh clone
   Once the core was listed with its layout, the response bench needed the
   joined core netlist that ``make layout`` writes, and ``make response`` on a
   fresh clone stopped with no such file. ``make response`` and ``make
   crossings`` now build the layout first, as ``make test`` does.

Stale core netlist while designing
   The core's schematic for signoff is ``build/layout/ccii_core.spice``, which
   ``make netlists`` alone does not rewrite, so a run after editing a leaf cell
   simulated the previous X stage. Rebuild it with ``make layout`` (or that
   file's own target) before any run.

Peak-current sweep read no current
   The first version of the ``core`` bench's DC sweep asked ngspice for the
   swept source's current by name, which a DC sweep of a current source does
   not provide, and then printed nothing. The load now runs through a 0 V
   source whose branch current the sweep reads.

X loop attempts
   Each attempt below was measured with ``xloop`` at every corner, four
   samples, on the schematic.

   .. list-table::
      :header-rows: 1

      * - Attempt
        - Change
        - Slow, worst Y: loop gain at 1 and 4 kHz, crossover
        - Worst margin
      * - 1
        - split inverter on vinv, 20 pF to vss behind 46 kohm
        - 53.3 dB, 30.9 dB, 217 kHz (nominal sample)
        - 14 to -40 degrees at fast, vcm + 0.25 V
      * - 2
        - current subtraction (stage B's tail pair with fixed currents
          taken off each diode) and diodes degenerated by res_high_po, as
          class-AB drives without vinv
        - subtraction: the diodes cut off at slow, since the quiescent current
          is a difference of two large ones; degeneration: quiescent current of
          0.24 to 0.88 uA over the corners (prototype decks, not kept)
        - 18 degrees at fast, vcm + 0.25 V (degenerated diodes, nominal)
      * - 3
        - split inverter on vinv, 17 pF to vss and 17 pF to vinv behind 16
          kohm (kept)
        - 49.2 dB, 25.8 dB, 77 kHz
        - 60.1 degrees at fast

   A smaller capacitor or a larger resistor raises the loop gain at slow (for
   example 50.3 dB, 27.1 dB and 92 kHz with 14.5 pF each behind 18 kohm) but
   took the margin at fast under mismatch to 54.9 degrees, too little for the
   drawn core, which costs six to eleven degrees more.

Bias and references
~~~~~~~~~~~~~~~~~~~

vinv loop could not reach its gate level
   A PMOS copy running from vinv cannot pull the pass device's gate above vinv,
   but at fast that gate must sit near 1.05 V with vinv at 0.84 V. The replica
   current is now copied by an NMOS and mirrored up from vdd.

Class-A vcm buffer
   A two-stage Miller buffer with a PMOS common-source output at 1.25 uA gave
   28 degrees with 100 pF on vcm, and a single-stage OTA would need about 6 uA
   to reach 14 kohm. The output stage became a copy of the replica inverter,
   class AB, which gives about 70 degrees at 100 pF with 7.2 pF of Miller
   capacitance (``vcmloop``).

Replica current off by 15 %
   The W = 0.5 um sense copy conducts more than W/6 of the replica, so the
   replica ran at 2.31 uA with a 3/4 mirror. The mirror is now 2.3/4.

Bias spread from the PMOS mirror
   With a W = 4, L = 2 um PMOS mirror in the beta multiplier, nbias moved by
   4 mV sigma. W = 8, L = 4 um halved it on the same seed.

Trim bank
~~~~~~~~~

Switch resistance at slow
   At slow both halves of a transmission gate are weak a little above vcm, so
   part 5 peaked at 33 kohm with equal widths. The PMOS is now twice the NMOS,
   which gives 20.8 kohm, 0.7 % of that part's reactance at 8 kHz
   (``bankcap``, slow). Wider gates add channel charge on lp and Z.

Leakage read from gmin
   The first leakage figure was exactly 83 Gohm, 12 junctions times ngspice's
   default gmin of 1 pS. The bench now sets ``.option gmin=1e-15``.

Filter
~~~~~~

THD set by vcm
   The first whole-filter THD was -47.1 dB at tt and -31.7 dB at slow
   (``thd``). A transient of the macro with 400 mVpp at 1 kHz (a prototype
   deck that was not kept, slow) showed X following vin cleanly, but vin
   itself already distorted: the inverters' supply current rises on both
   sides of their trip point, vinv carries a 2 kHz ripple (5 mV at slow,
   where vinv is in dropout), and vcm followed it by 4.9 mV because the
   replica that set vcm ran from vinv. The bench's source is referred to
   vcm, as the upstream stage will be. vcm now takes its reference from a
   second, half-size replica fed with 4 IB from vdd, and the buffer's output
   stage is a PMOS common source from vdd with a sink from nbias. On the
   same deck vcm's second harmonic fell from 780 to 0.4 uV at tt and from
   4.9 mV to 0.7 uV at slow, and THD is -63.4, -60.7 and -65.2 dB at tt,
   slow and fast (sign-off run). The conveyor now sets it (Z carries 0.37 to
   0.58 mV of second harmonic). The fix costs 1.7 uA.

Wide mirror copy in another model bin
   A single W = 8 um PMOS copied only 2.3 times its W = 2 um diode's current,
   not 4, because the two widths fall in different model bins, so the new
   replica ran at half density and vcm sat 27 mV below the EA's trip point.
   Four repeated W = 2 um devices fixed it (0.525 V against 0.527 V at tt, on
   a prototype deck that was not kept).

vcm output impedance at slow
   With a 14 pF Miller capacitor vcm's output impedance at 8 kHz was 14.8 to
   17.4 kohm at slow, and a smaller capacitor alone cost margin (54 degrees at
   fast). A 400 kohm res_high_po in series let the capacitor fall to 4.4 pF,
   which gives 66.8 degrees or more and 6.3 kohm at most (``vcmloop``).

vcm loop bench lost its figure
   The bench reads the loop gain as H/(1 - H) from the follower's response.
   Far below crossover H is within 1e-4 of 1, and under mismatch it can sit
   just above 1, which flipped the sign of the loop gain at 1 Hz and made the
   bench skip its margin (slow, sample 2). It now tests only the magnitude at
   1 Hz and reads the margin at the crossover, and prints nothing when there is
   no valid crossing. The vinv bench also prints the peak loop gain, because in
   dropout at slow it has no crossover and reads 180 degrees.

Fit with a free cubic denominator
   The first response fit took a general cubic over a quadratic. On an ideal
   biquad the spare pole and zero landed in the right half plane and cancelled,
   and the pole pair read a factor of pi low from a unit slip. The fit now
   searches the lag on a log scale and solves the rest linearly for each trial
   lag (``tests/test_fit.py``).

THD offsets read the same
   The THD bench first set its DC offset on the source's dc value, which a
   transient never sees, so both offsets gave -47.76 dB. The offset now goes
   into the sine itself.

Error-and-noise model
~~~~~~~~~~~~~~~~~~~~~

Model f0 low with lumped resistor strings
   The first model took each resistor string as R with half its poly
   capacitance at each end, and read f0 0.7 to 1.0 % below the transistors
   at codes 0, 27 and 63 (model bench at tt, extracted core), and 0.65 to
   1.2 % below with an ideal conveyor in its place (a scratch script that was
   not kept). A uniform RC line's series branch is not a pure resistor: to first
   order it is R + sR^2C/6, which is 0.30 H in Rz at tt, 15 kohm at 8 kHz. The
   model bench now reads R and L of each string's series branch from its own
   run (``-1/Y21`` at 8 kHz), and the error fell to 0.16 to 0.23 % over the
   three corners (model bench, extracted core).

X current copied to Z is not only capacitive
   With Y driven and no current out of X, Z still carries about 40 nS times
   Vx in phase with it, besides the capacitive part (model bench, tt). That is
   the X pair's own output conductance: the loop cancels its current at the
   pair's gates, which the copies share, so Z sees it with the opposite sign.
   The model first held only Cx. It now carries gx beside Cx, and with beta,
   Zx, alpha, gx + sCx and Yz it describes the core's three ports exactly at
   each frequency before the first-order fits. The fits alone move f0 by
   0.04 to 0.06 % against the tabulated port data (the same scratch script, tt).

Trim records plot cut off the untrimmed samples
   The first ``doc/trim_records.png`` binned f0 from 6.8 to 9.4 kHz, so the
   untrimmed samples at slow (6137 to 6248 Hz) and fast (10370 to 10537 Hz)
   fell outside every bin and the plot showed them as missing. The bins now
   run from 6.0 to 10.7 kHz.

Bench shadowed the model package
   A bench script named ``benches/model.py`` put its own folder first on
   Python's path, so ``import model`` found the script and failed on a
   circular import. It is ``benches/model_bench.py``.

Error amplifier under mismatch
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The EA has no tail, so the loop balances the outputs of Inv1 and Inv2, and the
signal reaches both as common mode. Over the 400 mVpp swing each input inverter
hands its current from the PMOS to the NMOS, so the offset that the loop must
hold between x and y moves from the PMOS threshold mismatch to the NMOS one in
every cycle. That moving offset is the gain error and the distortion. Two more
shares add to it: the Nauta load's own mismatch, referred through the input gm,
and the X stage's input offset divided by the EA gain, which itself moves from
about 2 to 5 over the swing.

We split the shares on a scratch deck (the core with its filter load, Y driven
at 1 kHz and 200 mV peak with 50 mV of either offset, THD of x, the first
circuit, eight seeds at tt and slow). Mismatch was turned off group by group by
raising each device's mult, which only scales the kit's mismatch term. With
every device mismatched the worst THD was -34.2 dB at tt and -33.2 dB at slow.
Without the EA's mismatch it was -47.5 and -45.2 dB, and without the EA's or the
X stage's, -64.3 and -58.4 dB. The input inverters and the load gave about the
same share. With the EA matched, raising the cross-coupled ratio from 0.8 to 0.9
moved the X stage's share from -45.2 to -50.4 dB at slow, because the EA gain
doubled.

Every attempt rebuilt the EA from one repeated unit inverter typed out by
``xschem/gen_ccii_ea.py``, with the PMOS at twice the NMOS area. That split
gives the least offset for the area, since the kit's threshold slopes are 5.5
mV um (nfet_01v8_lvt) and 10.9 mV um (pfet_01v8_lvt) in the models that sign-off
uses. The rail replica in inv_bias became four units, its vcm reference two,
and the sense device one unit NMOS with a 1:2 mirror, so the replica still runs
at 8 IB and vcm stays at the EA's trip point.

Each attempt was run in a scratch copy of the project with the commands below,
on the default seeds, schematic. THD is ``signoff sim signoff/biquad.toml thd
--samples 4 --corner tt,slow,fast -j 3``, and the gain is from ``signoff sim
signoff/biquad.toml trim --samples 8 --corner C -j 3`` (the same samples come
from one ``signoff sim signoff/biquad.toml trim thd --corner tt,slow,fast -j 3``
run). The phase margin is ``xloop`` with four samples at every corner.

.. list-table::
   :header-rows: 1

   * - Attempt
     - EA
     - Worst THD, tt / slow / fast
     - Gain at 1 kHz, tt / slow / fast
     - Other rows
   * - first circuit
     - one input unit of 3 um2 (NMOS) and 6 um2 (PMOS) at L = 1, load 2 and 1.6 units
     - -35 to -53 dB over eight samples
     - -0.74 to +0.81 dB
     - the other rows met
   * - 1
     - quarter units at L = 3 (NMOS 2.25 um, PMOS 4.5 um), input 4, diode 10, cross 8;
       81 um2 per input inverter
     - -47.67 / -46.56 / -49.16 dB
     - -0.240 to +0.211 / -0.165 to +0.279 / -0.237 to +0.172 dB
     - pm 42.8 degrees at fast (missed), q 0.7809 at slow
   * - 2
     - the units of attempt 1 at L = 2 (NMOS 1.5 um, PMOS 3 um); 36 um2 per input inverter
     - -43.48 / -42.86 / -45.14 dB
     - -0.294 to +0.334 / -0.291 to +0.456 / -0.271 to +0.273 dB
     - q 0.7823 at slow (missed), pm 58.7 degrees
   * - 3
     - fifth units at L = 2 (NMOS 1.2 um, PMOS 2.4 um), input 5, diode 10, cross 8,
       the first circuit's ratios; 36 um2 per input inverter
     - -38.40 / -37.66 / -41.09 dB
     - -0.383 to +0.534 / -0.390 to +0.560 / -0.324 to +0.427 dB
     - every row met, pm 58.6 degrees

Attempt 1 met the gain row at every corner and gained about 12 dB of THD, but
its 81 um2 input inverter put 0.30 to 0.39 pF on X (tt and slow, Y at vcm and
vcm +/- 0.25 V), which with Rx1 sets a pole near 0.5 MHz and took the X loop to
42.8 to 44.1 degrees at fast. The X stage's compensation could not change here,
so the input area is capped by the phase margin well before the 0.5 pF limit
(on a scratch copy, 56 um2 gave 50.5 degrees). Attempt 2 kept the margin but
lowered the EA gain to about 2 (4 input units against a differential load of 2),
so the closed-loop X impedance rose at slow and Q reached 0.7823 on sample 2.
Raising the ratio to 0.9 instead (scratch copy, xloop only) gave 43.0 degrees at
fast. Attempt 3 restored the first circuit's ratios of 1 : 2 : 1.6 in fifth
units.

Attempt 3 is kept, because it is the only one that holds every row met before
(pm 58.6 to 80.1 degrees, q 0.688 to 0.762, idd 32.2 uA, noise 39.3 to 47.7
uVrms with 39.3 uVrms at slow), with 0.14 to 0.16 pF on X at slow and 0.13 to
0.17 pF at tt. Its figures differ from attempts 1 and 2 partly by the draw,
since each netlist of a different device count draws other thresholds for the
same seed. Both rows stay open. Closing them takes more input area than the X
loop's margin allows with the present X stage, or a larger EA gain against the
X stage's offset, which the same margin also limits.

Trim step out of reach
----------------------

A linear bank steps by Cu/Cfix at code 0 and spans at most 1 + 63 Cu/Cfix, so
a step under 1 % caps the capacitance span at 1.63, while the kit's R C spread
needs 1.70 in f0 after the fixed capacitance that does not follow the MIM
corner. Three banks were run through the ``bank`` bench at tt, slow and fast,
each in a scratch copy of the project with the generator's unit size and fixed
count changed and everything else as committed:

.. list-table::
   :header-rows: 1

   * - Attempt
     - Bank
     - Largest step (fast)
     - Smallest span (slow)
   * - 1
     - 77 fixed units of 9.4 um (Cu/Cfix 1.30 %), the present design
     - 1.221 %
     - 1.750
   * - 2
     - 100 fixed units of 8.23 um (Cu/Cfix 1.00 %)
     - 0.951 %
     - 1.579
   * - 3
     - 88 fixed units of 8.79 um (Cu/Cfix 1.14 %)
     - 1.074 %
     - 1.657

Only the first holds the span and f0 rows, so it stays, and ``trim_step``
stays listed as unmet at 1.221 %. The fitted span stays 3 to 4 % under the
capacitance ratio 1 + 63 Cu/Cfix in every attempt, so holding 1.70 takes
Cu/Cfix near 1.2 %. Each attempt has its own record, named in the
``trim_step`` row, with the bank's figures at every corner and the commands
that made them.

Crossings
---------

The sign-off corners pair slow transistors with a low supply, cold and high
passives, and fast ones with the opposite. ``make crossings`` runs each
block's shortest bench once at four crossings of those ranges, with no
mismatch, to show that no block depends on the pairing. It is not part of CI.
Its configuration, ``benches/crossings.toml``, includes the sign-off
configuration and adds the four corners below. The loop rows and the trim rows
of sign-off carry mismatch samples, which ``--samples 0`` leaves out, so the
configuration gives the three loops, the held f0 and Q nominal rows of their
own with the specification's limits. Every printed figure goes to
``build/crossings/figures.txt``, and each run's deck and log to
``build/crossings/runs/``. The command fails while any row misses at a
crossing, as it does now.

.. list-table::
   :header-rows: 1

   * - Crossing
     - Transistors
     - Resistors and capacitors
     - vdd
     - Temperature
   * - slow_1v4
     - ss
     - high
     - 1.4 V
     - 0 C
   * - fast_1v2
     - ff
     - low
     - 1.2 V
     - 70 C
   * - ss_passives_low
     - ss
     - low
     - 1.2 V
     - 0 C
   * - ff_passives_high
     - ff
     - high
     - 1.4 V
     - 70 C

The figures below are from one run of ``make crossings`` on the commit that
holds these notes (extracted conveyor core, schematic bias cells and banks,
nominal sample), copied from ``figures.txt``. The first run, on the first
circuit's schematic, gave the same picture and the same single miss. The X
loop gives the worst of Y at vcm and vcm +/- 0.25 V, and the vcm buffer the
worst of its four pin loads. The trim bench trims at 27 C and 1.3 V with 1 pF
on lp, then holds the code at the crossing's supply and temperature. The
unloaded rows come from the own row ``f0_trimmed_unloaded``, which trims and
measures at 27 C with no load at 1.2 and 1.4 V.

.. list-table::
   :header-rows: 1

   * - Figure
     - Limit
     - slow_1v4
     - fast_1v2
     - ss_passives_low
     - ff_passives_high
   * - X loop phase margin (degrees)
     - 50 at least
     - 73.52
     - 67.34
     - 74.44
     - 68.56
   * - X loop unity-gain frequency (kHz)
     -
     - 129.0
     - 142.9
     - 112.2
     - 99.8
   * - X loop gain at 1 kHz (dB)
     -
     - 52.78
     - 56.35
     - 56.04
     - 49.95
   * - X loop gain at 4 kHz (dB)
     -
     - 29.59
     - 34.57
     - 33.33
     - 27.04
   * - vcm buffer phase margin (degrees)
     - 50 at least
     - 72.18
     - 69.12
     - 67.98
     - 73.67
   * - vcm output impedance at 8 kHz (kohm)
     -
     - 4.33
     - 2.35
     - 2.20
     - 4.79
   * - vinv follower phase margin (degrees)
     - 50 at least
     - 80.45
     - 81.72
     - 180 (no crossover)
     - 77.07
   * - Start-up, 1 us ramp (us)
     - 200 at most
     - 17.79
     - 13.28
     - 3.80
     - 32.05
   * - Start-up, 1 ms ramp (us)
     - 200 at most
     - 4.91
     - 0
     - 14.15
     - 0
   * - Bias unit current after start-up (uA)
     - 0.15 to 0.40
     - 0.2034
     - 0.3264
     - 0.2669
     - 0.2458
   * - vcm after start-up (V)
     - 0.40 to 0.65
     - 0.5408
     - 0.4824
     - 0.5243
     - 0.4675
   * - f0 at code 27, 27 C and 1.3 V (Hz)
     -
     - 6220.3
     - 10491
     - 10678
     - 6115.4
   * - Trimmed code
     -
     - 2
     - 61
     - 63
     - 1
   * - f0 at the trimmed code, 27 C and 1.3 V (Hz)
     -
     - 8033.6
     - 8026.8
     - 8075.5
     - 8007.7
   * - f0 held at the crossing (Hz)
     - 7360 to 8640
     - 8149.8
     - 7812.8
     - 8087.5
     - 7819.5
   * - Q at the crossing
     - 0.639 to 0.781
     - 0.7438
     - 0.7250
     - 0.7406
     - 0.7481
   * - Gain at 1 kHz at the crossing (dB)
     - -0.3 to 0.3
     - 0.0184
     - 0.0119
     - 0.0075
     - 0.0162
   * - Trimmed code with no load
     -
     - 5
     - 63
     - 63
     - 3
   * - f0 with no load, 27 C, 1.2 and 1.4 V (Hz)
     - 7840 to 8160
     - 7949.0, 7971.9
     - 8071.8, 8084.2
     - 8212.2, 8247.8 (missed)
     - 8024.3, 8035.4

The bias current and vcm are the same after either ramp. Every bench ran and
printed its figures at every crossing. The vinv follower has no crossover at ss
with 0 C and 1.2 V (its loop gain is -35 to -42 dB), as at slow, because vinv
is in dropout there and follows vdd. The bench then reads 180 degrees.

Every row holds except the unloaded trim at ss with res and cap low, where the
bank runs out. That crossing has the highest f0 of all at a given code
(10678 Hz at code 27, against 10491 Hz at fast). The ss corner draws the poly
wider, which lowers R by about 0.8 % on top of res low and accounts for most
of the difference. With 1 pF on lp the trim ends at code 63 with 8075.5 Hz.
With no load it ends there at 8241 Hz, so f0 reads 8212.2 and 8247.8 Hz at 1.2
and 1.4 V against 8160 Hz. ff with res and cap high is the other end of the
spread (code 1 with the load, code 3 without). Over the crossings the R C
spread is 1.75 at code 27, against a fitted bank span of 1.748 to 1.756
(``bank``, sign-off run), so the bank has no room left for the 0 to 1 pF load
range at that end. The case is listed as open: a wider bank needs a larger
unit against the fixed part, which makes the largest step, already out of
reach at 1.2 %, larger still.

With bp and ena in place, ``make crossings`` ran again on commit f514a46 with
``wake`` added, nominal sample, extracted core. Every bench ran at every
crossing. Power-up with ena low and then ena high starts the macro at all four:
``wake`` gives 51.1, 19.6, 33.6 and 30.6 us at ss at 1.4 V, ff at 1.2 V, ss
with low passives and ff with high passives, and the bias current was under
0.01 nA with ena low at each. startup (25.3 us at worst), the three loops
(67.2, 73.9 and 75.8 degrees at worst), f0 held over temperature and Q all
hold. bp's load lowered the unloaded trim at ss with low passives to 8142.9
and 8176.9 Hz at 1.2 and 1.4 V, still over 8160 Hz at 1.4 V. The own row
``bp_gain_f0`` leaves +/- 1 dB at two crossings, 1.310 dB at ff with high
passives (code 0) and 1.005 dB at ss at 1.4 V, because the current gain's
error rides on bp's gain. Both cases are listed as open.

With the drawn banks and resistors, ``make crossings`` ran again on the
circuits and benches of commit 4240b59 (extracted core, banks and resistors,
schematic bias cells, nominal sample, 73 s on eight cores). Every bench ran at
every crossing, and the trim lands on these codes with 1 pF on lp and with
none:

.. list-table::
   :header-rows: 1

   * - Figure
     - slow_1v4
     - fast_1v2
     - ss_passives_low
     - ff_passives_high
   * - f0 at code 27, 27 C and 1.3 V (Hz)
     - 6195.2
     - 10229
     - 10420
     - 6085.7
   * - Trimmed code, loaded and with no load
     - 3 and 6
     - 56 and 59
     - 59 and 62
     - 2 and 4
   * - f0 held at the crossing (Hz)
     - 8158.9
     - 7809.4
     - 8019.9
     - 7828.8
   * - Q at the crossing
     - 0.7412
     - 0.7235
     - 0.7370
     - 0.7453
   * - f0 with no load, 1.2 and 1.4 V (Hz)
     - 7939.9, 7959.6
     - 7993.6, 8005.2
     - 7965.2, 8001.4
     - 8023.9, 8033.2
   * - bp's gain at f0 (dB)
     - 0.944
     - 0.769
     - 0.535
     - 1.238 (missed)
   * - X loop, vcm buffer and vinv follower margins (degrees)
     - 73.3, 84.5, 78.4
     - 67.0, 75.1, 80.3
     - 74.5, 80.3, 180 (no crossover)
     - 67.6, 73.9, 75.8
   * - Start-up, 1 us and 1 ms ramps, and wake (us)
     - 27.1, 4.9, 52.5
     - 8.4, 0, 19.6
     - 21.1, 18.8, 35.2
     - 19.3, 0, 30.6

The fixed part, centred on the extracted banks, now leaves the unloaded trim
at ss with low passives one code in hand (code 62, 8001.4 Hz at 1.4 V), so
that crossing, open since the first circuit, is met. bp's gain at ff with high
passives is the one miss left, 1.238 dB at code 2, listed as before; at ss at
1.4 V it is now 0.944 dB.

Once the units were drawn so that the extraction carries each plate
capacitance once and re-centred at 9.7 um, ``make crossings`` ran again on the
circuits and benches of commit 54aad3f (same conditions, 57 s on eight
cores). Every bench ran at every crossing:

.. list-table::
   :header-rows: 1

   * - Figure
     - slow_1v4
     - fast_1v2
     - ss_passives_low
     - ff_passives_high
   * - f0 at code 27, 27 C and 1.3 V (Hz)
     - 6067.1
     - 10118
     - 10307
     - 5960.1
   * - Trimmed code, loaded and with no load
     - 2 and 4
     - 55 and 57
     - 58 and 60
     - 1 and 3
   * - f0 held at the crossing (Hz)
     - 8090.0
     - 7780.7
     - 7987.6
     - 7766.6
   * - Q at the crossing
     - 0.7408
     - 0.7234
     - 0.7368
     - 0.7450
   * - f0 with no load, 1.2 and 1.4 V (Hz)
     - 7968.6, 7987.8
     - 8021.4, 8032.9
     - 7988.1, 8024.3
     - 7953.5, 7962.5
   * - bp's gain at f0 (dB)
     - 0.920
     - 0.764
     - 0.529
     - 1.214 (missed)
   * - X loop, vcm buffer and vinv follower margins (degrees)
     - 73.3, 84.5, 78.4
     - 67.0, 75.1, 80.3
     - 74.5, 80.3, 180 (no crossover)
     - 67.6, 73.9, 75.8
   * - Start-up, 1 us and 1 ms ramps, and wake (us)
     - 27.1, 4.9, 52.5
     - 8.4, 0, 19.6
     - 21.1, 18.8, 35.2
     - 19.3, 0, 30.6

The unloaded trim at ss with low passives ends three codes from the top of
the range (code 60), and the loaded trim at ff with high passives one code
from the bottom (code 1). bp's gain at ff with high passives, 1.214
dB at code 1, stays the one miss, listed as before.

Band-pass output, enable and dynamic range
------------------------------------------

The second release brings Z out as the pin bp, adds the enable pin ena and
cuts the noise of the vcm reference. Figures below name the bench, corner and
sample that made them; every one is on the extracted core with the bias cells,
banks and resistors as schematics.

Current gain
~~~~~~~~~~~~

bp's gain at f0 is beta (1 - 2e) / (1 + e) with a current gain alpha (1 + gx
Rx1) = 1 - e, so the own row ``current_gain`` holds -Iz/Ix at 1 kHz, read by
``benches/current_gain.sp`` (block C of the ``core`` bench alone, which runs
in seconds where the whole core bench takes about 17 minutes). The present
core reads 1.0416, 1.0249 and 1.0527 at tt, slow and fast against 0.99 to
1.01. Of the 4 % at tt, 2.8 % is the X pair's own output conductance gx (40
nS at tt, two thirds of it from the low-Vt NMOS), which the Z copies do not
see, and 1.1 % is the Z mirror's ratio, because the NMOS copy MNCZ has its
drain on the PMOS mirror's diode and so follows vdd (0.53 to 0.95 V against x
near 0.5 V). Three attempts are recorded, each in its own file named in the
row:

.. list-table::
   :header-rows: 1

   * - Attempt
     - Change
     - -Iz/Ix, tt / slow / fast
     - Why it was not kept
   * - 1 (``doc/attempts/current_gain_1.txt``)
     - long standard-Vt NMOS units (2.5/20) on the X pair and Z mirror,
       PMOS units 5/10, X pair at 0.12 uA, drawn
     - 1.0115 / 1.0047 / 1.0164 (extracted)
     - Q 0.7951 at slow with no mismatch, and the slow trim runs out at code 0
   * - 2 (``doc/attempts/current_gain_2.txt``)
     - the NMOS units of attempt 1 at the present current, drawn
     - 1.0144 / 1.0071 / 1.0189 (extracted)
     - bp_noise 126.5 uV at fast
   * - 3 (``doc/attempts/current_gain_3.txt``)
     - Z mirror PMOS on vinv, so that MNCZ's drain sits within 30 mV of x,
       with the NMOS units of attempt 1, schematic copies only
     - 1.0066 / 1.0039 / 1.0066 (schematic)
     - about 1.011 once extraction adds its 0.45 %, and the NMOS units cost
       bp_noise as in attempt 2

The core stays as it was, and ``current_gain`` stays listed. bp's gain at f0
is within its own +/- 1 dB rows, 0.82 to 0.98 dB on the nominal sample and 0.26
to 0.94 dB over eight samples a corner (sign-off run on commit 3878cb0). While
the bias cells were still changing, the same eight samples read -0.67 to +1.26
dB (``trim``, 8 samples, every corner): the vcm filter added devices, so every
seed draws other thresholds, and the margin to +1 dB is small on either draw.
The third release's vcm filter changed the draws again, and the row is now
missed and listed as out of reach (bp's gain under mismatch, in vcm filter
across dips, supply and temperature, below).

THD at bp
   bp's THD at f0 for 400 mVpp is about -31 dB at tt (``thd_bp``, nominal),
   against the stretch limit of -54 dB. vin is clean (-105 dB) and the
   second harmonic comes from X, where x - vin carries 4.5 mV of it at 200
   mV peak and grows with the square of the amplitude. lp reads the same at 8
   kHz (-31.5 dB, ``thd8k``). It is the X follower's even-order error where
   the X loop has little gain left, as in ``thd_4k``, and it is not fixed.

Enable
~~~~~~

ena is active high. A small inverter inside bias_gen and inv_bias derives
the complementary level. Low, nbias is held at vss and the beta multiplier's
PMOS gate at vdd. The pass device's gate and the vcm buffer's drive are held
at vdd, and vinv and vcm at vss. The start-up capacitor is emptied by
``M_rearm`` while ena is low, and ``M_kick_gate`` in series with the kick
device blocks it until ena rises, so that a rising ena starts the bias as
power-up does. The trim pins keep their code throughout.

The ``wake`` bench powers up with ena low, then raises, lowers and raises ena
again, and prints the worse of the two rises. It prints nothing unless the bias
current and vcm were under 1 % of their running values while ena was low,
because a bias that never stopped also settles at once. The planted fault
``kick_switch_on_disable`` takes the kick switch's gate from the complementary
level instead of ena: the kick then leaks into nbias while the macro is off,
the bias keeps 381 nA at tt, and ``wake`` prints nothing at any corner (patched
copy, ``wake`` at tt, slow and fast).

Pass device leakage
   The lvt pass device (W = 10, L = 0.5 um) leaked 60 nA at fast with its gate
   at vdd. It is W = 40, L = 2 um.

Enable and bit inverters at minimum length
   The enable inverters and the bank's bit inverters at L = 0.15 um leak about
   7 nA each at fast, so ``idd_off`` read 110 nA at fast with every trim bit
   high. Both are L = 0.5 um, which gave 24.2 nA at fast at code 63
   (``idd_off``). The bench runs at code 63, where the bank's inverters leak
   most.

Ringing current read as a late wake
   Trapezoidal integration made the sensed bias current ring by 5 % from step
   to step, which read as a wake of 299 us. The deck uses gear integration.

vcm reference filter
~~~~~~~~~~~~~~~~~~~~

Before the filter, vcm carried 28.8 uV of lp's noise at tt (``vcmnoise``):
15.4 uV from the replica reference, 11.0 uV from bias_gen through the feed
mirror and 21.6 uV from the buffer. A filter ahead of the buffer removes the
first two. It is a 20 pF MIM capacitor behind a W = 0.42, L = 20 um PMOS in
weak inversion (5 Gohm or more). A switch shorts it from power-up or ena until
a timer releases it 1 to 2 ms after the bias starts, so the filter outlasts a
1 ms supply ramp. The release moves vcm by 0.2 to 0.35 mV, and the ``wake``
bench sees it inside its window. With the filter in place the buffer's own
noise was what remained, so the buffer was made quieter in the second and
third attempts.

.. list-table::
   :header-rows: 1

   * - Attempt
     - Change
     - vcm white / at 100 Hz / integrated, tt
     - lp noise, tt
     - startup / wake, tt
     - vcm_pm, tt
     - Supply, tt
   * - 1
     - filter only
     - 207 nV / 706 nV / 21.6 uV
     - 39.91 uV
     - 8.1 / 48.9 us
     - 66.9 degrees
     - 31.31 uA
   * - 2
     - filter, and a buffer with a 4 IB tail, a 32/2 pair, 16/4 loads and
       17 pF of Miller capacitance behind 100 kohm
     - 71.3 nV / 173 nV / 6.81 uV
     - 34.22 uV
     - 15.8 / 31.0 us
     - 55.9 degrees (53.9 at slow)
     - 32.04 uA
   * - 3, kept
     - as 2, with the zero resistor near 190 kohm, which puts its zero on
       the output pole with 100 pF and 1 uA on the pin
     - 71.2 nV / 173 nV / 6.80 uV
     - 34.22 uV
     - 15.2 / 32.7 us
     - 77.8 degrees
     - 32.04 uA

Each row is from ``vcmnoise``, ``noise``, ``startup``, ``wake``, ``vcmloop``
and ``supply`` at tt on the nominal sample. At slow and fast the kept circuit
gives 7.01 and 6.99 uV of vcm noise. vcm sits within 0.25 mV of its level
before the change (0.5134 V against 0.5127 V at tt). The stretch row
``dynamic_range`` is taken on the model, and the sign-off run gives its
figure at each corner.

Failures met on the way:

Reference pulled off by gmin
   ngspice's gmin across the junctions on the 5 Gohm filter node pulled the
   reference to 0.29 V in the operating point. The pseudo-resistor and its
   bypass became PMOS with their body on that node; in the third release
   their bodies sit on trip (below).

Buffer offset from unequal drain voltages
   Load devices at W/L of 0.2 gave vcm an offset of 3.2 mV. Their current
   density now matches the output device's (0.125 uA per square).

vcm margin at slow with current pushed in
   With 1 uA pushed into vcm at slow the margin fell to 53.9 degrees. The
   zero resistor went from 100 to about 190 kohm.

Not simulated: the n-well's leakage on the filter node, which the models leave
out. By estimate it could move the reference by about 1 mV at tt. The third
release bounds the filter and takes the wells off the node (vcm filter across
dips, supply and temperature, below). vcm no longer followed vdd above about 1
Hz, so the supply rejection at lp and vcm rose (``psrr`` at tt, 217 Hz: vcm
52.8 dB and lp 49.7 dB, against 28.2 dB each before).

Records and benches
~~~~~~~~~~~~~~~~~~~

THD record lost samples to a changing tree
   The first ``make thd-records`` run lost 16 samples at slow with "Too many
   parameters for subcircuit bias_gen", because spice/biquad_lp.spice gained
   the ena pin on the bias cells while it ran. Command benches read that file
   and the fixture from the tree, but the cells copied at the start. The
   summary script refused the short run, and the record was taken again on a
   tree that did not change.

Noise shares on the transistors
   With ``option noisedetail`` ngspice itemises the integrated noise of every
   resistor but none of the BSIM4 transistors. The ``noise`` bench therefore
   prints the resistors' shares by block and gives the rest by difference
   (32.7 of 34.2 uV at tt). The model bench splits the rest between the
   error amplifier, the Z current and vcm.

vcm filter across dips, supply and temperature
----------------------------------------------

The second release's filter put a diode-connected PMOS between trip and the
filter node. It empties the node quickly when trip falls and refills it only
through its zero-bias current, so the node held whatever it last sampled. The
``dip`` deck, run on that circuit (commit 0defd61, schematic bias cells),
printed no figure at any corner: the release never fell in the sags, or rose
with vdd's edge, and vcm sat up to 8.2 mV low at tt, 0.29 mV at slow and 83.8
mV at fast 3 ms after vdd was back. ``make dips`` on the same circuit missed 4,
1 and 7 of 22 cases at tt, slow and fast, the worst 37.7 mV at tt (the train of
sags) and 83.1 mV at fast (10 ms at 0.7 V).

Bounded pseudo-resistor
~~~~~~~~~~~~~~~~~~~~~~~

The filter is now two PMOS units (W = 0.42, L = 20 um) in series from trip to
the filter node, gates on ``filter_gate`` and wells on trip. A replica of
sixteen units (W = 0.42, L = 2 um), diode-connected from trip, carries a long
copy of an nbias unit (about 8 nA at tt) and so sets ``filter_gate`` one
replica Vsg under trip. With Vds near zero each filter unit conducts like a
resistor of Ut over its weak-inversion current at that Vsg, which is a fixed
fraction of the replica's, so the corner follows the sink current. The corner
from trip to vcm is 3.27, 5.00 and 9.18 Hz at slow, tt and fast (``vcmfilter``,
sign-off run), inside 1.5 to 15 Hz at every corner.

Replica of another width
   The first replica was one W = 10, L = 1 um device against a W = 0.42, L =
   20 um filter unit. Its corner was 6.7 Hz at tt but 2.3 Hz at slow and 21 Hz
   at fast (prototype deck, not kept). The sink current moves 2.7 times over
   the corners, and the rest came from the ratio of the two geometries, which
   the kit's width bins set differently at ss and ff. With W = 0.42 units on
   both sides the ratio held within 1.25 times over the corners (replica of
   eight W = 0.42, L = 1 units: 5.6, 7.8 and 16 Hz), and the corner spread
   followed the sink current alone. The kept replica uses L = 2 units, which
   give less mismatch and leave the sink 0.13 V of headroom at slow, and two
   filter units in series place the corners near the middle of the window
   (prototype sweep, not kept: 3.3, 5.0 and 9.3 Hz).

Parting detector
~~~~~~~~~~~~~~~~

Two comparators watch trip and the filter node. Each has a pair of one input
unit against two (W = 4, L = 2 um) on an 8 nA tail, so it flips at n Ut ln 2,
about 19 mV at every corner: ``rise`` when trip is above the node, ``fall``
when it is below. Their outputs rest at the tail voltage (about 0.2 V), which a
standard-Vt NOR reads as low. While either fires, ``parted`` empties the timer,
the release falls and the bypass closes. The bypass then pulls the node onto
trip, the comparators agree, and the timer runs its full 1 to 2 ms before it
releases the filter again. A deep dip stops the bias, and as it restarts trip
climbs from below while the node still holds, so ``fall`` fires then.

Over twelve mismatch samples at tt the thresholds lay between 14 and 25 mV
(the comparators alone on a swept input, prototype deck, not kept), so the
resting difference of trip and the node, well under 1 mV, never trips them.
A parting under the threshold is not caught. It decays with the filter's own
time constant (17 to 50 ms), which is what ``make dips`` shows at 1.1 V for 10
ms at tt and fast, below.

Release seen too early
   The first version of the ``dip`` deck accepted any rise of the release
   after vdd was back. On the second release's circuit a 0.3 V dip passed
   that check at tt and fast, because the timer had been emptied only in part
   and rose 42 and 208 us after vdd was back. The deck now requires the rise
   at least 0.5 ms after vdd is back, since the timer takes 1 to 2 ms from
   empty, and ``make dips`` counts the release as seen by the same rule.

Figure printed by a failed check
   ``vcmfilter`` first measured into a variable named like its figure, and
   ngspice's meas prints its result on its own, so the corner reached the
   sign-off command even when the deck's checks had refused it. The meas now
   writes to ``corner`` and the deck echoes ``corner_hz`` only once every
   check holds.

Results
~~~~~~~

``dip_recovery`` is 0.033, 0.015 and 0.088 mV at tt, slow and fast (``dip``,
sign-off run), with the release rising 1.48 to 1.49 ms, 1.82 to 1.84 ms and
0.94 to 0.95 ms after vdd is back. ``make dips`` on commit dd737ce (22 cases a
corner, nominal sample, with only the tree's plots redrawn beside it) found one
miss at tt, 4.97 mV, none at slow (worst 0.01 mV) and one at fast, 3.74 mV,
both misses a dip to 1.1 V for 10 ms. Every other case stays at or under 0.60
mV, the train of sags at 0.03, 0.01 and 0.07 mV, and ena rising inside a sag at
0.04, 0.01 and 0.09 mV. At 1.1 V the parting stays under the detector's
threshold at tt and fast, so the filter is not bypassed, and the node recovers
only with its own time constant. Those cases are recorded as misses and not
fixed: a lower threshold would sit within the comparators' mismatch.

``wake``, ``startup``, ``idd_off``, ``vcmloop``, ``vinvloop`` and the noise
rows were run again on the repaired cells and stay met (sign-off run). vcm's
own noise at the pin, which no row reads, rose from 6.80, 7.01 and 6.99 uV to
7.11, 7.17 and 7.47 uV at tt, slow and fast (``vcmnoise`` through signoff sim,
one corner a run, on commit dd737ce), because the filter's corner moved from
well under 1 Hz to 3 to 9 Hz. vcm's share of lp's noise is 6.96, 7.12 and 7.15
uV at tt, slow and fast (model bench, sign-off run), under the 8 uV that the
dynamic range allows it. At tt the shares before (sign-off run on commit
f514a46) and after are: Z current 28.6 and 28.6, core 14.0 and 14.1, Rx1 9.0
and 9.0, vcm 6.8 and 7.0, Rz 4.4 and 4.4, source 1.1 and 1.1 uV, in all 34.0
and 34.1 uV on the model and 34.2 and 34.3 uV on the transistors.

bp's gain under mismatch
~~~~~~~~~~~~~~~~~~~~~~~~

Draws moved by the filter's devices
   The first ``.ci/run`` on the repaired cells (clean clone of commit 3f7025a)
   failed on ``bp_gain_f0_mismatch``: -0.09 to +1.80 dB over eight samples a
   corner, 10 of 24 over +1 dB, worst at slow sample 6, where the second
   release's run had read 0.26 to 0.94 dB. The circuit of the core did not
   change. The kit draws each device's mismatch in netlist order, and inv_bias
   comes before the core in biquad_lp, so the filter's and the detector's new
   devices gave every sample of the core other draws. The nominal sample sits
   at +0.82 to +0.98 dB on the current gain's error (``current_gain``, out of
   reach), and the samples spread about it by -0.91 to +0.98 dB at slow:
   about +/-0.4 dB is beta, which moves the gain at 1 kHz the same way in the
   same samples, and the rest is the copy of the X pair's current into Z. A
   spread that wide leaves the +/-1 dB window no margin on any draw; the pass
   on the second release's draw was one draw's luck.

Three attempts are recorded, each in its own file named in the row, all from
the trim bench at one corner over eight samples:

.. list-table::
   :header-rows: 1

   * - Attempt
     - Change
     - bp's gain at f0, 8 samples
     - Why it was not kept
   * - 1 (``doc/attempts/bp_gain_f0_mismatch_1.txt``)
     - Rz of fifteen segments, which moves bp by -0.56 dB and Q by -3 %
     - slow -0.62 to +1.25 dB (extracted)
     - still missed; the spread, 1.87 dB, nearly fills the window
   * - 2 (``doc/attempts/bp_gain_f0_mismatch_2.txt``)
     - twice the gate area in the X pair, its copies, the gp and gn diodes
       and the Z mirror, at the same currents
     - slow 0.68 to 1.48 dB, sigma 0.29 against 0.47 dB (schematic)
     - still missed, q missed at slow (0.7865), and the X loop's margin at
       fast fell from 63.5 to 53.2 degrees on the schematic
   * - 3 (``doc/attempts/bp_gain_f0_mismatch_3.txt``)
     - both
     - slow 0.15 to 0.94 dB, fast 0.36 to 1.29 dB (schematic)
     - missed at fast; the higher f0 runs the fast trim to code 63 and
       f0_trimmed_unloaded to 8266 Hz; the margin of attempt 2

The row keeps its limit and is listed in ``signoff/pending`` with its figure
from the sign-off run. Holding it would take a conveyor whose copies into Z
match better without slowing the X loop, with the compensation sized again
and the core drawn again; that was not tried.

Current under signal
~~~~~~~~~~~~~~~~~~~~

The error amplifier is class AB, so the supply current grows with the tone.
``idd_signal`` averages the supply current over 1 ms with 400 mVpp at lp at 1
kHz, after the tone has settled, and reads the vinv rail beside it. It gives
41.65, 30.95 and 52.35 uA at tt, slow and fast against the 40 uA stretch limit,
and the vinv rail carries 100 to 101 % of the excess over idle. A split of that
rail at every corner (a run with the schematic core, not kept) showed the X
stage's driver and the rail replica flat under the tone, so the excess is the
error amplifier's. The row stays unmet at tt and fast and gates nothing.

Passive leaves drawn
--------------------

The bank and the resistor strings are now drawn, each by its own Magic script
in the style of the core's (``layout/trim_bank.tcl`` and
``layout/filter_res.tcl``), and every bench of ``signoff/biquad.toml`` runs
on the extracted core, banks and resistors. The three typed schematics
(ccii_ea, trim_bank and filter_res) share one writer, ``xschem/sheet.py``.
Regenerating ccii_ea from it changed only how nrd and nrs are written; LVS of
the core still matches.

One switch set a unit
   The bank's units are spread over the array, so one switch a bit can't sit
   beside its units. Every switched unit now has its own two pass gates and two
   holds at the old unit sizes, entered in the schematic as unit instances
   before the drawing, since the kit bins its models by width and LVS would
   merge a row of units into one device. On the schematic this raised part
   5's peak series resistance from 2.67 to 3.12 kohm and its phase error from
   45 to 52 mdeg, and each plate's shunt at code 63 from 176 to 221 fF
   (``bankcap``, tt). The rows were closed again on that schematic before
   the drawing: span 1.744 to 1.751, largest step 1.182 to 1.192 %, unloaded
   f0 7954 to 8038 Hz and bp's gain at f0 0.82 to 0.97 dB (``trim`` and
   ``bank`` at tt, slow and fast, nominal sample, extracted core).

Extracted banks moved the window and bp's gain
   The first drawn bank (77 fixed units, both banks facing their metal3
   plates to lp) extracted at 14.74 pF at code 0 against 14.05 pF on the
   schematic, with 845 fF of shunt on top and 322 fF on bot against 44 fF of
   junctions. On the macro f0 at code 27 fell from 7848 to 7172 Hz at tt,
   code 0 gave only 7547 Hz at slow, and bp's gain at f0 rose to 1.18 dB at
   fast (``trim`` and ``bank`` at the three corners, nominal sample). Four
   changes, in this order, brought it back:

   * C1 faces its metal3 plates to vss. Its top shunt then sits on vss
     where it does nothing, and lp sees C1's bottom shunt instead. bp's gain
     at fast fell to 1.05 dB. C1z keeps its plates on lp, so no metal3
     plate sits on Z.
   * The bank's wiring was cut. Its vcm and bit lines moved away from top,
     switched units are grouped in runs so the bit lines pass under few fixed
     plates, and lines end at their last tap. At tt the top shunt at code 0
     fell from 845 to 570 fF and bot's from 322 to 302 fF (``bankcap`` on
     ``signoff/trim_bank.toml``). About 240 fF of top's is the fixed plates'
     own substrate capacitance, and bot climbs to metal5 in every row pair.
   * The fixed part was re-centred on the extraction, from 77 to 69 units.
     The trim then lands on code 3 at slow and 56 at fast with 1 pF on lp,
     and 6 and 59 with none (``trim``, nominal sample, sign-off run of
     commit 4240b59). Each unit is now 1.45 % of the fixed part, so the largest step
     grew to 1.29 % (``trim_step``, already out of reach).
   * bp's gain at fast was still 1.012 dB. The banks' shunts put 0.87 pF on
     lp against 0.30 pF on Z, and lp's capacitance lifts bp's gain while Z's
     lowers it. A fixed 0.1 pF MIM unit from Z to vss (``z_balance`` in
     biquad_lp, its metal3 plate on vss) brings it to 0.981 dB. 50 fF gave
     0.995 dB (``trim`` at fast, nominal sample, a scratch copy of the tree).

   Every figure of this note is of units drawn with the generator's full
   metal4 patch, which the extraction counted twice (Plate capacitance
   counted twice, below), so the 69 units were centred a few codes low.

Bank layout on the way
   Each of these was met while drawing the bank and mended before the cell
   passed (``signoff run signoff/trim_bank.toml`` after each fix):

   * The first plan put all six switches under the plate, with 4.7 um
     risers to the channel, and bot's shunt read 378 fF at code 0. Both switch
     groups moved to the channel edge, so bot and u_bot rise straight into
     it (322 fF, before the wiring cuts above).
   * Magic's DRC gave 80 diff/tap.10 errors where the n-well band ended
     exactly at the n-tap strip. The band now runs 0.3 um past the strip.
   * LVS found 126 pass-gate sources off top, because the top-side group's
     metal2 lines ended on the top line without a via1. Every line that ends
     on another now gets a via1.
   * top and vcm ran side by side 0.2 um apart through every row, 226 fF of
     coupling; 0.4 um apart it was 174 fF, and with vcm moved below the bit
     lines 16 fF.
   * The first small capm contact, tried on the one-cell script of Plate
     capacitance counted twice (below), had its metal4 flush with the
     contact, and Magic's DRC gave four met4.3 errors at its corners. The
     metal4 now overlaps the contact by 0.005 um on every side.
   * Tries that did not help were dropped: the top line below the bit lines
     (top's shunt up 11 fF at code 0), bit lines 0.8 um lower (up 26 fF at
     code 63), metal3 fill between fixed plates (up 4.6 fF) and top fed from
     both sides (4 fF for about 750 um2).

Plate capacitance counted twice
   The kit's generator covers a MIM unit's capm with one contact and a metal4
   patch. Magic counts that patch's overlap on the metal3 plate as wiring
   between the plates, 8.44 fF beside a lone 9.4 um unit (the kit's magicrc,
   ``extract all`` and ``ext2spice cthresh 0``; a one-cell script run here,
   not kept), although capm screens the plate from the patch on silicon and
   the MIM model already holds that capacitance. The bank above was centred
   on that extraction, 8.72 fF beside every switched unit and 630 fF between
   top and bot across the fixed units (``signoff extract`` of
   ``signoff/trim_bank.toml`` on commit b29705b), so on silicon each unit
   would have been 4.3 % smaller and the fixed part about three units smaller
   than the sign-off simulated, and the trim window would have sat about
   four codes higher. The trim at fast with no load, which used code 59,
   would have run off the end of the range. We mended it in three steps:

   * The units are drawn with one 0.6 by 1.0 um capm contact at the edge
     that faces the channel, under the metal4 riser that the unit's kind
     needs (bot's via4 for a fixed unit, the u_bot stack for a switched one),
     in place of the patch. The extraction then reads 0.54 fF beside each
     switched unit and 63 fF between top and bot across the fixed units
     (``signoff extract`` of ``signoff/trim_bank.toml``). About 0.26 fF of
     the 0.54 is the contact's own metal4 over the plate, still counted
     twice (the one-cell script with that contact on a 9.7 um unit), 0.13 %
     of a unit. On that bank the new own row
     ``f0_trimmed_unloaded_mismatch`` (no load on lp, fast, eight samples, 27
     C, 1.2 and 1.4 V) failed as the fault predicts: every sample trimmed to
     code 63 and read 8121.6 to 8194.5 Hz, 7 of 16 over 8160 Hz, worst
     sample 5 at 1.4 V (``signoff sim`` of ``trim`` at fast, eight samples,
     on commit c46e2d1). With 1 pF on lp the nominal part trimmed to code 63
     at fast (7990.5 Hz) and 6 at slow, and with none to 63 (8151.9 Hz) and
     9 (``trim`` at 27 C and 1.3 V, nominal sample, same tree). The span was
     1.807 to 1.810 and the largest step 1.282 to 1.286 % (``bank``).
   * The array plan fixes the counts at 69 and 63 units in 12 by 11, so the
     unit's side re-centres the window. Two sides were tried in the working
     tree, with the 0.1 pF balance on Z, each with ``trim`` at 27 C and 1.3 V
     on the nominal sample at slow and fast and at the two passive crossings
     of ``benches/crossings.toml``, with 1 pF on lp and with none:

     .. list-table::
        :header-rows: 1

        * - Unit side
          - slow, 1 pF / none
          - fast, 1 pF / none
          - ff, high R and C, 1 pF / none
          - ss, low R and C, 1 pF / none
        * - 9.6 um
          - 3 / 6
          - 58 / 60
          - 2 / 4
          - 60 / 63 (8014.1 Hz)
        * - 9.7 um, kept
          - 2 / 4
          - 55 / 58
          - 1 / 3
          - 58 / 61

     9.6 um left ss with low passives and no load at the last code, where
     9.7 um leaves about three codes at either end of the kit's R C spread.
     9.7 um is also about the largest side that keeps capm 1.34 um from the
     channel's pads. The column and pair pitches now follow the unit, with
     1.2 um between plates, and the substrate rail sits halfway between
     pairs. The extraction of the kept bank reads 0.56 fF beside each
     switched unit and 67 fF across the fixed units (``signoff extract``).
   * Without the patch C1z's bottom shunt on Z fell from 302 to 262 fF at
     code 0, while the larger plates raised top's from 570 to 598 fF
     (``bankcap`` at tt), so bp's gain at f0 at fast rose from 0.981 to 0.998
     dB against its 1 dB (``trim`` at fast, nominal sample). Z's balance unit
     grew from 7 to 9 um (0.10 to 0.17 pF), which gives 0.977 dB and moves
     the codes above by up to one (58 to 57 at fast and 61 to 60 at ss with
     low passives, with no load).

   In the sign-off run of commit 54aad3f the trim picks codes 2 and 55 at
   slow and fast with 1 pF on lp and 4 and 57 with none on the nominal
   sample, and 1 to 2, 54 to 55 and, at fast with no load, 57 to 58 over the
   eight samples. ``f0_trimmed_unloaded_mismatch`` reads 7975.2 to 8025.6 Hz.
   The span is 1.809 to 1.812 as before (sign-off run of commit 4240b59),
   and the largest step, out of reach, 1.285 to 1.288 % against 1.282 to
   1.285 %. Every locked row holds at every corner where it held.

Resistor row
   Rx1's 8 and Rz's 16 units sit in one row of 26 res_high_po units at a
   1.89 um pitch, Z X Z eight times with a dummy at each end, so both strings
   share a centroid. The series joins alternate between the top and bottom
   heads, on tracks above and below the row. Rz over Rx1 is 1.9982 to
   2.0008 over the three corners and eight samples (``res_ratio`` on the
   extracted leaf, ``signoff/filter_res.toml``, sign-off run of commit
   4240b59), and the extraction reads the
   same 702.4 and 1404.7 kohm as the schematic at tt. The skipped-segment
   fault now lives in the layout script (R37 of the design review).

Sign-off time on the drawn banks
   The first full ``signoff run signoff/biquad.toml`` on the drawn leaves took
   66 minutes on eight cores (47 for the rows, 20 for the faults), where the
   whole of ``.ci/run`` had taken 15 minutes on commit 85ae0bd. Each bank's extraction holds 522 devices and about 1,600
   wiring capacitors, and the macro's operating point, which every AC sweep
   of the trim starts with, fell from Newton to gmin stepping at a cold
   start: 7 s a point against 1.5 s with the old bank. ``benches/fixture.spice``
   now gives ngspice start guesses for the macro's main nodes (the running
   state at 1.3 V). Newton then converges at once in 9 of 10 runs tried, the
   point takes 0.3 to 0.6 s, and vcm, lp and bp move by under 30 uV. A nominal
   trim run now takes 8 to 43 s against about 90 s (``trim`` at tt, slow and
   fast, the longest at slow, where the guesses help least), and trimmed f0
   moves by under 0.3 Hz.
   ``.ci/run`` on a clean clone of commit 4240b59, empty HOME, eight cores,
   then took 1885 s (31 min 25 s): 1252 s for the macro's rows and 246 s for
   its faults. That is just over the 30 minutes aimed at; most of what is
   left is the trim's AC sweeps and the THD transients on the larger
   netlist, and the guesses do less at slow than at tt and fast.
   With the units drawn with small contacts the bank's extraction holds
   3,266 fF of wiring against 4,344 fF, and ``.ci/run`` on a clean clone of
   commit 54aad3f took 1636 s (27 min 16 s): 1106 s for the macro's rows and
   264 s for its faults.

Noise shares of the strings
   Extraction numbers the leaf's inner nets and devices, so ``noise`` can no
   longer tell Rx1 from Rz by instance name. It reads the simulated netlist
   and gives each resistor of the leaf to the string whose ports its chain of
   resistors reaches (x and lp for Rx1, bp and vcm for Rz).

Known limitations
-----------------

Passband gain and THD under mismatch
   The error amplifier has no tail, so the loop forces Inv1 and Inv2 to the
   same output and beta follows the ratio of their transconductances. The kept
   EA spreads the gain at 1 kHz by -0.335 to +0.489 dB over eight samples and
   gives THD of -54.25 to -44.07 dB over four (``trim`` and ``thd``, every
   corner, extracted core, banks and resistors, sign-off run of commit
   54aad3f), against 0.3 dB and -54 dB. Attempt 3's schematic gave -0.390 to
   +0.560 dB and -53.5 to -37.7 dB; each netlist draws other thresholds for
   the same seeds. The own rows ``gain_1k_mismatch`` and
   ``thd_mismatch`` stay open. Error amplifier under mismatch (above) records
   the three attempts.

Q close to its upper limit at slow
   With alpha above 1 (equal Z units, see Alpha 3 to 7 % high) Q reaches
   0.7739 at slow under mismatch against 0.781 (``trim``, slow sample 7,
   extracted core, banks and resistors, sign-off run of commit 54aad3f; it was
   0.7794 on the extracted core alone). With no mismatch Q is 0.732, 0.750 and
   0.728 at tt, slow and fast in the same run.

Saturation over the swing
   Every device of the conveyor core has Vds above Vdsat with Y at vcm and
   vcm +/- 0.25 V at every corner (operating points of the ``xloop`` deck,
   schematic, nominal sample, read by a script that was not kept). The
   smallest margins are 27 mV on stage A's tail at slow with Y at vcm - 0.25
   V and 22 mV on the EA's input PMOS at fast with Y at vcm - 0.25 V.

Supply current at fast
   The macro draws 31.5 uA at tt (``supply``, sign-off run) but 43.1 uA at
   fast (``supply`` at fast, schematic), because the EA's current follows the
   replica and the inverters' current density rises at ff and 70 C. The
   specification states the supply current at tt only.
