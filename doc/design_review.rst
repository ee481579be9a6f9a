Design review of sh_tia
=======================

This table traces the design-review findings on the plan of the
sample-and-hold into the circuit that ``blocks/sh_tia/size.py`` sizes. It
also covers the cases found while the block was sized, and the findings of
the review of the changed plan. Each row gives the failing case, its
severity, the fix or the reason for none, and what covers it. A check that
does not exist yet says so and names the step that builds it. The
specification's benches exist and run on the schematic. The acceptance faults
come with the layout, because their patches act on the generators of both
views.
Figures name their run: *size.py* is ``python3 blocks/sh_tia/size.py`` at the
commit that adds this version of the file, *op* is ``make op`` on the same
sizes, *transient* is a schematic ngspice run from before the committed benches,
and *bench* is a figure of ``signoff run signoff/sh_tia.toml`` on the
schematic in the CI run of commit cf267f9.

Findings of the plan's reviews
------------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 8 30 30 28

   * - No.
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - 1
     - serious
     - Two acceptance faults could pass the table, because the output pole
       sat far above fu.
     - size.py predicts the row and corner of every fault. With M2 at the
       budget's 60 uA the output pole is near 3 fu, and Rc shorted leaves
       67.9 deg at ff_m40c_1v98 against the 55 deg of pm_dm, so rc_shorted is
       predicted to pass. Lowering gm1 until it fails halves the isolation
       margin, which the rules forbid. mirror_halved is predicted at 73.3 deg
       and 0.014 mV of drift, also a pass. Both stay listed misses.
     - size.py fault table (exists). signoff faults on sh_tia: not built,
       they come with the layout.
   * - 2
     - serious
     - The first stage was not named, and a common gate with X at 0.55 V has
       no headroom at ss, 125 C, 1.62 V.
     - Regulated common gate with X at 0.15 vdd from a divider. G is lowest at
       fast NMOS, slow PMOS, -40 C, 1.62 V (0.400 V), where M12 keeps 106 mV
       over VDSAT with low passives.
     - size.py headroom tables over 135 grid points (exist). op: every
       device meant to be saturated is, at the three corners and nine
       crossings (exists).
   * - 3
     - serious
     - The drift bench held the input still, and a stuck S1 passed every
       row.
     - The hold reserve and the fast local amplifier keep X regulated while
       the input ramps. s1_stuck_closed is predicted to move the held output
       by 206 mV.
     - size.py drift and fault tables (exist). Transient: 0.027 mV, 0.054 mV and
       0.010 mV, worst of the six drift cases at the three corners. Bench (drift,
       nine cases): 0.031, 0.056 and 0.015 mV. The fault: not built.
   * - 4
     - serious
     - 60 dB of loop gain at fin cannot be met, and H left out M1's loads.
     - H includes R1 and the sense divider: H/R1 = 81.4 dB at tt. Loop gain at
       fin 33.6 dB to 39.1 dB; predicted hold THD -88 dB at tt, with 6 dB
       kept for the resistors' voltage coefficient, which the kit does not
       model.
     - size.py (exists). Transient: -93.3 dB from 64 held samples at tt. Bench
       (thd, FFT and sine fit): -93.5, -90.6 and -89.9 dB.
   * - 5
     - serious
     - The phase-margin rule left out CG and the spread of the passives.
     - Loop model with every pole, S1 and the Rc zero at each corner and
       crossing with the passives at their extremes: least 79.0 deg at the
       corners and 71.4 deg at the crossings.
     - size.py loop table (exists). Tian in ngspice: 79.7, 80.3 and 77.8 deg
       at the corners against 81.4, 82.8 and 79.0 predicted. Bench
       (loop_dm): 79.7, 80.3 and 77.8 deg.
   * - 6
     - serious
     - The switch check sat on the wrong corner; ``fs`` is the slow-NMOS
       section.
     - Sections are chosen by their threshold shifts. S1 is sized at fs,
       125 C, 1.98 V, where it costs 3.6 deg; S2 drops 155 mV there at the
       full-scale hold current.
     - size.py switch table over the grid and a test of the shifts (exist).
       op measures both switches (exists).
   * - 7
     - serious
     - The offset budget left out the resistors and X.
     - Five-term budget from the kit's constants: 5.62 mV at 3 sigma.
     - size.py (exists). Transient: 40 seeded samples of the track operating
       point gave sigma 2.07 mV, mean plus 3 sigma 6.27 mV. Bench
       (pedestal, 40 samples at tt): mean -0.05 mV, sigma 2.08 mV, mean
       +/- 3 sigma from -6.30 to 6.19 mV.
   * - 8
     - serious
     - An NMOS CMFB pair cannot sense 0.81 V at -40 C, 1.62 V.
     - PMOS pair at vs of about 0.2 V, from a divider on the outputs.
     - size.py CMFB table: least tail margin 192 mV at fast NMOS, slow PMOS,
       -40 C, 1.62 V; op at the crossings (exist). Bench (loop_cm): 86.0, 86.1 and 85.9
       deg.
   * - 9
     - serious
     - The CI budget did not close.
     - reltol = 1e-4 in every run. One 66-period thd transient of the
       schematic at tt took 96 s to 178 s on one core, the longer with the
       second core busy; the budget allows 3 minutes.
     - Bench: one 66-period run took 3.0 minutes on an idle core at tt,
       and 3.2 to 4.2 minutes in CI with two runs on two cores; the six thd
       runs took 22 core-minutes against the budget's 18, and CI 22 minutes
       in all. Nothing gates the time.
   * - 10
     - moderate
     - A gap at the rising edge leaves D unclamped.
     - S2 follows S1 by one delay on both edges: break before make at the
       falling edge and make before break at the rising one.
     - op measures both gaps at every corner and crossing: at least 0.18 ns
       and 0.32 ns (exists).
   * - 11
     - serious
     - The sink's 10 uA margin was set at high passives, where M12 cuts off
       during a full-scale hold change at ff, -40 C, 1.98 V.
     - The margin is taken at low passives paired with each temperature and
       supply, with ibias 20 % low and the mirrors 10 % short: M12 and the
       reserve M12x carry 70 uA against 65.7 uA needed, and at least 15.7 uA
       is left over the margin across the grid.
     - size.py margin table (exists). Transient of the project row
       hold_isolation: 0.033 mV, 0.058 mV and 0.021 mV at the three corners.
       Bench (isolation): 0.033, 0.057 and 0.021 mV.
   * - 12
     - serious
     - A larger sink raises the offset, and the load term was left out.
     - The hold reserve adds no current to the sink or M4 in track, so both
       stay at 20 uA plus the static current. M4's term is in the budget.
     - size.py offset table (exists).
   * - 13
     - moderate
     - Raising R1 and lowering Cc raises pedestal, droop and offset.
     - Not used: R1 stays at 19.4 kohm with Cc 1.03 pF.
     - size.py prints both (exists).
   * - 14
     - moderate
     - S2 was not sized for the hold current.
     - S2 is 2 x 6/0.15, sized at fs, 125 C, 1.98 V for 0.2 V at 37.7 uA.
     - size.py switch table (exists); op prints S2 in hold (exists).

Cases found while sizing
------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 8 30 30 28

   * - No.
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - 15
     - serious
     - A second sink switched on with S2 steps M12's current at the hold edge.
       B has to move, X moves in common mode, and the unequal halves at full
       scale turn it into 1.9 mV of drift at tt.
     - The reserve M12x runs all the time into its own node near X's level
       and is joined to X by a switch.
     - Transient: 0.018 mV with the input still at full scale at tt. Bench: the drift
       bench's full-scale cases with the input still move 0.021 mV at tt
       and 0.038 mV at ss_125c_1v62.
   * - 16
     - serious
     - A fast local amplifier with the matched pair at X crosses inside the
       main loop's unity-gain region; uncompensated, its loop margin was
       -97 deg and the block oscillated in track.
     - The local amplifier is split into a small fast pair and a slow servo
       with the matched pair (finding 20).
     - op measures the fast loop at every corner and crossing (exists).
   * - 17
     - moderate
     - A CMFB that sensed a tap of R1 wound up in hold, because X moves while
       the outputs do not, and the output common mode ran to a rail at the
       next track phase.
     - The CMFB senses the outputs through a divider.
     - Bench: the thd bench runs 66 clock periods at full scale and the
       settle bench tracks for 2 us after a full-scale hold; both meet their
       rows at the three corners.
   * - 18
     - moderate
     - A constant 60 uA through M12 would need the sink and M4 to match to
       0.05 %; with the area the sizing loops allow, the offset came to
       12 mV at 3 sigma.
     - Not used; the hold reserve carries the extra current outside the
       track path.
     - size.py with a constant M12 current (a run, not kept).
   * - 19
     - minor
     - The servo's output load keeps 46 mV over VDSAT at ss, 125 C, 1.62 V,
       the least of any branch; at 1/20 it left saturation there.
     - Widened to 2/20.
     - op at the corners and crossings (exists).

Review of the changed plan
--------------------------

The changed plan (the circuit above with the slow local amplifier) was given,
with only the specification, to one reviewer who had no part in it. The
reviewer built test benches of its own and ran them in ngspice. Its findings:

.. list-table::
   :header-rows: 1
   :widths: 4 8 30 30 28

   * - No.
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - 20
     - serious
     - Settling failed at every corner: 426 ns to 805 ns against 450 ns,
       depending on when the input steps. The tail followed the error at X,
       which decayed only with the slow local loop.
     - The two-path local amplifier: a fast pair keeps X at low impedance, and
       the slow servo keeps the offset. The plan had no settling figure;
       size.py now estimates it.
     - Transient of the settle case before the second review: 178 ns, 205 ns and 263 ns at the
       corners, 217 ns at fs, 125 C, 1.98 V (final sizes: 159 ns, 190 ns,
       137 ns and 217 ns). size.py settling table (exists).
       Bench (settle): 160, 190 and 138 ns.
   * - 21
     - serious
     - By the plan's own predictions rc_shorted and mirror_halved pass the
       table.
     - Not fixed, for the reason in finding 1; both stay listed misses until a
       row catches them after the layout.
     - signoff/pending names both with the predicted figures.
   * - 22
     - moderate
     - The hold margin was taken at the mirrors' nominal ratios, but M12 and
       M12x carried 6 % less at tt, which left about 5 uA with ibias 20 % low.
     - The reserve is sized with the mirrors 10 % short, which raised it from
       40 uA to 50 uA.
     - size.py margin table (exists).
   * - 23
     - minor
     - xs sits 7 mV to 10 mV above X in track, so joining them steps X by a
       few millivolts in common mode.
     - None: with the fast local amplifier the step settles within the drift
       window's first 10 ns, and drift stays under 0.06 mV.
     - Transient drift cases (above).
   * - 24
     - minor
     - Start-up from a supply ramp with trk clocking takes about 4 us, because
       the CMFB's tail slews the sinks' gates.
     - None yet: no row covers start-up, and every bench starts from an
       operating point. The larger sink now loads vcntl more.
     - Not covered; listed here.
   * - 25
     - minor
     - The CMFB model reads its crossover about half as high as ngspice.
     - Not mended; both margins exceed 84 deg.
     - Bench (loop_cm): crossover 0.33, 0.23 and 0.45 MHz, 86.0, 86.1 and
       85.9 deg, against size.py's 0.21 MHz at tt.

Second review of the changed plan
---------------------------------

The plan with the two-path local amplifier went to a second reviewer with no
part in it, with only the specification. It ran its own transients of the
netlists at the corners. Its findings:

.. list-table::
   :header-rows: 1
   :widths: 4 8 30 30 28

   * - No.
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - 26
     - serious
     - rc_shorted and mirror_halved fail no row: pm_dm and drift by the
       predictions, and settling with them in the reviewer's runs (216 ns with
       Rc shorted, 292 ns with M2 halved, at ff_m40c_1v98).
     - Not fixed, for the reason in finding 1.
     - signoff/pending names both.
   * - 27
     - moderate
     - The servo ran about five times faster than planned: its 1 um tail
       carried 0.64 uA, not 0.31 uA, and its NMOS capacitor at vr = 0.27 V was
       depleted, 4.55 pF instead of 12 pF.
     - The capacitor is a PMOS in inversion, gate on vr and channel on vdd.
       The other tails take the rail's 4 um finger, and size.py assumes the
       narrow tail's measured current.
     - Transient settling after the fix: 137 ns to 217 ns over four corners
       and 153 ns at fast NMOS, slow PMOS, -40 C, 1.62 V with low passives.
       op prints every tail's current (exists).
   * - 28
     - moderate
     - Started from the hold operating point, the block recovers over several
       microseconds, because the CMFB's tail slews the sinks' gates; at tt
       the output was 0.12 V short after 5.5 us.
     - None in the circuit: every bench starts from the track operating
       point, and doc/sh_tia.md says so.
     - Every bench starts in track from the track operating point
       (exists).
   * - 29
     - minor
     - The plan said X sits at vxref within a fraction of a millivolt, but X
       differs between the halves by about 0.74 mV to 0.98 mV at one sigma,
       the largest term of the offset.
     - The plan now states the figure. The offset still meets its target.
     - size.py offset table (exists).
   * - 30
     - minor
     - The mirrors fall short of their ratios: the reserve carries 46.6 uA of
       its 50 uA at tt.
     - The reserve is sized with the mirrors 10 % short (finding 22).
     - op prints the currents (exists).
   * - 31
     - minor
     - The drift window of 510 ns does not fit a 500 ns hold at 50 % duty.
     - The drift runs hold for 1 us, as the plan's bench list says, and
       doc/sh_tia.md states it.
     - The drift bench holds for 1 us (exists).

Third round of the plan's review
--------------------------------

The plan's third round (findings 15 to 20 of the design review of the coif
plan) came from the extracted sub-cells of commit 647b6dd wired together,
a layout review, a study of the second-stage current and the cost of the
benches on the extraction, and one reviewer given only the requirements
and the changed plan. The numbers below are the plan's. Each row says what
covers it today, or names the issue that builds it. *assembled* is
``make assembled`` (``blocks/sh_tia/assembled.py``), *trace* the drift runs
of ``doc/layout.md`` (Drift on the assembly).

.. list-table::
   :header-rows: 1
   :widths: 4 8 30 30 28

   * - No.
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - P15
     - serious
     - hold_drift failed on the extraction: the assembled sub-cells of
       commit 647b6dd drifted about 1 mV at ff_m40c_1v98 (0.995 mV in the
       trace's own run), against 0.015 mV on the schematic.
     - Traced with runs to one capacitor: ck2 coupled 5.5 fF into vbn, the
       gate line of the NMOS mirror. Taking that capacitor alone out of the
       647b6dd assembly took the drift to 0.059 mV; taking D, G, X, xs, the
       Cc plates or any other clock out left it near 1 mV. The kick on vbn
       at S2's closing edge steps the second-stage currents, the output
       common mode dips and recovers over about 40 ns, and at full scale
       part of it turns differential. The trunk placement of commit 39c2e3d
       took the coupling to 0.03 fF; the layout now keeps every clock trunk
       3 um from vbn, D, X and xs as well as from G and the Cc plates, and
       the clocks' coupling into vbn has a budget of 1 fF in all (2 fF from
       one clock drifted 0.34 to 0.39 mV in the trace).
     - trace; assembled drift at three corners (at most 0.5 mV asked);
       ``make check-coupling`` in CI (``blocks/sh_tia/coupling.py``, with
       tests); ``tests/test_sh_tia_layout.py`` keeps clock trunks 3 um from
       the quiet nets. The top cell's extraction in CI: issue 20.
   * - P16
     - serious
     - The whole table on the top cell extracted with wire resistance does
       not fit CI (about 800 core-minutes against 90).
     - The top cell is signed off in CI with capacitance alone, the
       sub-cells keep wire resistance for the loop rows, and the whole table
       with wire resistance runs outside CI.
     - assembled runs both extractions side by side (capacitance alone at
       three corners, wire resistance at tt). The top cell in CI with the
       core-minute table: issue 20; ``make full`` with wire resistance:
       issue 21.
   * - P17
     - serious
     - A change sized M2 for least supply, which halves the hold
       attenuation and the drift, settling and THD margins, and would have
       caught two acceptance faults by weakening the design.
     - Withdrawn. rc_shorted and mirror_halved stay listed misses in
       ``signoff/pending`` with their figures; M2 is to be derived from the
       attenuation and settling the extraction needs.
     - ``signoff/pending`` (exists). size.py's M2 table: issue 18.
   * - P18
     - serious
     - The settling target had no allowance for extraction.
     - size.py adds the measured extraction penalty to settling.
     - assembled gives settling on the extraction beside the schematic
       (doc/layout.md). size.py's penalty: issue 18.
   * - P19
     - moderate
     - A one-row common-centroid group cannot be mirrored about the axis,
       and S2 with three fingers a side cannot share a centroid.
     - Cross-quads where the finger count allows, otherwise equal lengths
       and equal neighbours; S2 takes an even finger count a side; the
       clock coupling into the halves agrees within 0.05 fF.
     - ``blocks/sh_tia/coupling.py`` prints each clock's coupling into both
       halves and their difference (not met: up to 1.10 fF, doc/layout.md);
       ``make check-centroid`` fails on S2. Both are issue 17.
   * - P20
     - moderate
     - The area table packed at 80 % fill where the floorplan asks 75 %,
       and its last step put the offset budget over its target.
     - The table uses 75 % fill; the matching devices keep their area until
       the extracted mismatch runs show the margin.
     - size.py's area table and the packing: issues 18 and 19;
       pedestal_offset on the extraction: assembled (40 samples,
       capacitance alone).

Review of the sizing from the extraction
----------------------------------------

The sizing step that derives M2 (issue 18) changed the second-stage
current and the finger counts, so the changed plan went, before it was
built, to one reviewer with no part in it, given only the specification
(its limits and text) and the plan with size.py's search table. The
reviewer did arithmetic on those figures and ran no simulation. Its seven
findings, what was done with each and what covers it (S1 to S7):

.. list-table::
   :header-rows: 1
   :widths: 4 8 30 30 28

   * - No.
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - S1
     - serious
     - No requirement asks for the least M2; the cut from 60 to 40 uA a
       side saves about 40 uA of supply and lowers the extracted pm_dm,
       settling and hold attenuation margins.
     - Not changed. The architecture (Compensation and faults) sets the
       rule, the least current that gives the attenuation the extracted
       drift needs and meets settling with the extraction penalty, within
       the supply cap; the margins are kept in the design targets instead
       (settling 360 ns against 450, pm_dm 62 deg against 55, THD -66 dB
       against -60, drift and isolation 0.5 mV against 1). No fault entered
       the choice: the search reads no fault.
     - ``make assembled`` at 40 uA beside the 60 uA figures in
       ``doc/sh_tia.md`` (Second-stage current); the search table that
       size.py prints.
   * - S2
     - serious
     - The extraction shifts that the search applies were measured on the
       60 uA layout with the old fingers and Rc of two units; the plan
       changes all three at once.
     - The shifts are re-measured on ``make assembled`` of the new sizes
       and set beside the ones used; where they move the derived M2 the
       page says so.
     - ``doc/sh_tia.md`` (Second-stage current): predicted against
       measured at each corner.
   * - S3
     - serious
     - The fault predictions gave single figures: mirror_halved's settling
       (381 ns) has a model error between 0.96 and 1.20 behind it, and
       rc_shorted's 58.3 deg lies near its 55 deg limit. (The 381 ns
       already held the 1.20; the plan did not say so.)
     - size.py prints each fault's figure as a band over the settling
       model's error and calls a band that crosses the limit undetermined;
       a listed miss stays in ``signoff/pending``. mirror_halved now names
       settling, the row nearest to catching it.
     - ``tests/test_sh_tia_size.py`` (first_failure cases, both orders,
       just past each limit); the fault runs of ``signoff run``.
   * - S4
     - moderate
     - Rows that a lower M2 worsens were not in the search: hold_isolation,
       pm_cm, the offset, the 1.5 V stretch THD.
     - pm_cm, isolation (with their measured extraction shifts) and the
       offset budget are in the search. The 1.5 V THD is not predicted:
       size.py's device table covers 1.62 V to 1.98 V; the benches measure
       it.
     - ``tests/test_sh_tia_size.py`` (assess just inside and past each
       target); thd_hold_1v5 on the schematic and the assembly.
   * - S5
     - moderate
     - Fewer, wider fingers break the geometric match of a device and its
       replica: M12x beside M12, the vclamp replica beside M1.
     - A device and its replicas share one finger width (fewest_shared):
       M12 and M12x keep 5 um fingers (8 and 20), M1 and its replica take
       5 um (12 and 4). The X sinks are set by the CMFB loop, not by a
       ratio to a bias row, so their width stands.
     - ``tests/test_sh_tia_size.py`` (fewest_shared cases); ``make op``.
   * - S6
     - minor
     - Wider fingers raise gate resistance, most in the servo capacitors
       (48 to 12 fingers).
     - Not changed: the servo capacitors sit on vr, which the servo drives
       through an impedance far above the tens of ohms of a 20 um gate
       (estimated, not simulated).
     - The extracted loops in CI (wire resistance).
   * - S7
     - minor
     - The search might use the Rc target (3.12 units) rather than the
       three units that are built.
     - The loop model reads the built units; the search table now prints
       them beside the target.
     - size.py's search table.

Review of the packed floorplan
------------------------------

The packing of the sub-cells (issue 19) follows the architecture's Floorplan
section, which already asked for rows side by side, but it split rows,
moved Rc's ends and the Cc tabs, and changed the routing, so its plan went
to one reviewer with no part in it, given only the specification's limits,
the architecture's Floorplan and Area and power budgets sections, and a
page describing the change with its figures. The review was made after the
drawing was built, while ``make assembled`` ran on it; the plan it read
listed the servo loads at the bottom of the amplifier, where the drawing
has them at the top. Its nine findings, what was done with each and what
covers it (P1 to P9):

.. list-table::
   :header-rows: 1
   :widths: 4 8 30 30 28

   * - No.
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - P1
     - serious
     - Hold drift is not measured on the packed drawing, and D now carries
       more wiring, unequal between the halves.
     - Measured: ``make assembled`` on the packed sub-cells (commit
       1c4037a) gives hold_drift 0.055 / 0.102 / 0.078 mV with capacitance
       alone at tt / ss_125c_1v62 / ff_m40c_1v98 (0.031 / 0.069 / 0.044 mV
       on the column drawing) and 0.061 mV with wire resistance at tt;
       pedestal_corners -0.038 / -0.036 / -0.040 mV, and -0.396 mV with
       wire resistance (-0.949 mV before). D differs by 0.7 fF between
       the halves in the drawing as built (the page's 1.3 fF was of an
       earlier routing).
     - ``make assembled`` (hold_drift, pedestal_corners at three corners);
       the wiring lines of ``make check-coupling``.
   * - P2
     - serious
     - The bias rows lie between M12x and the sinks, so X is not short.
     - Not changed. X measures 193.1 / 195.8 fF against 194.6 / 192.6 fF
       in the column drawing. Below the sink degeneration, which spans the
       cell's width, the bias rows would send about twenty nets, among
       them xs and vbn, round the two ends of that array.
     - The wiring lines of ``make check-coupling``; pm_dm on the extracted
       sub-cells in CI.
   * - P3
     - moderate
     - Groups matched between the halves left the axis as mirrored side
       items.
     - Only the X filter resistor was such a group (a b b a on the axis);
       it feeds the servo pair's gate and carries no DC current, so its
       mismatch moves no operating point. The local and servo loads and
       the servo pairs are groups within one half, and the servo
       capacitors are not matched. Not changed.
     - ``make check-centroid`` (24 groups); pedestal_offset with mismatch
       samples on the assembly.
   * - P4
     - moderate
     - The resistor network's sense string left the axis; vop and von reach
       it on unequal wires.
     - Not changed: the two strings interleave in one array on one
       centroid, and the wires differ by some tens of micrometres of met3,
       ohms against strings of megaohms (seven units of 50 um x 0.35 um
       a half).
     - LVS; pedestal_corners on the wire-resistance assembly.
   * - P5
     - moderate
     - The halves' check bounds the difference of the clock couplings,
       not their size, which drives the common-mode drift.
     - Reported: ck2 now runs past M4 and M12 to the hold-reserve switches
       and couples 0.75 fF into each D (0.36 fF before) and 0.28 / 0.32 fF
       into X (0.17 / 0.20 fF). Not changed in this drawing; the drift on
       the assembly measures the effect.
     - The table of ``make check-coupling``; hold_drift on the assembly.
   * - P6
     - moderate
     - Rows of one ring share their taps, so the clock generator's delay
       row shares a vss side with S2.
     - Not changed. The extraction that signoff runs models no substrate
       noise, so no run here measures it; in the column drawing the same
       rows sat 2 um apart on one substrate.
     - Not covered: no check of the project models substrate coupling.
   * - P7
     - moderate
     - Quiet trunks may run 1 um from a net with no mirror image (3 um
       before).
     - Kept: the corridors beside the clock zone have no room for 3 um,
       and the clocks keep 3 um. The differential effect of every
       neighbour together is what pedestal_corners measures.
     - pedestal_corners on the assembly; the clock table of ``make
       check-coupling``.
   * - P8
     - moderate
     - Supply trunks fall back to 0.34 um where 1.5 um has no room; the
       halves' vss drops may differ.
     - Not changed. The whole block draws 0.34 mA; the kit's
       electromigration rule was not applied here. The vss drop of each
       half shows as offset on the wire-resistance assembly: -0.396 mV at
       tt, against -0.949 mV with the two long vss trunks of the column
       drawing.
     - pedestal_corners and the pedestal of ``make assembled`` at tt with
       wire resistance.
   * - P9
     - minor
     - Row cells of the three sub-cells could share a name in the top
       cell's GDS.
     - The rows are named after their sub-cell (amp\_, rnet\_, cmfb\_), and
       a cell refuses two different cells of one name in its hierarchy.
     - ``tests/test_cell.py``; LVS of the top cell (issue 20).
