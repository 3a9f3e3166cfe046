Design review
=============

The block design was read against the specification before any transistor
was sized, looking for failing cases in normal operation, at the limits of
range and supply, and in the budgets. Every fault below was worked through
with the kit's model parameters. The fixes are part of the design, and no
limit was eased to make a case pass. A second read added case 11. Cases 12
to 17 come from runs of the first cut at crossings that CI did not run, and
cases 18 to 22 from a read of the design of the drawn core and the model.
Cases 23 to 30 come from a read of the macro with its core drawn, and cases
31, 32 and 37 from a read of the design for the fully drawn macro. Cases 33
and 34 come from a read of the gain-20 mode before it was built, and cases
43 to 54 from a read and runs of the drawn macro.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - At ff_hot with the input at 0.40 V, the lvt pair's source sits near
       0.70 V while a standard-Vt mirror needs about 0.95 V, so M1 leaves
       saturation and the loop rails. M6 at 1 mA needs more than the tail
       node can give.
     - blocker
     - Pair n-well on vdd. Mirror and M6 in nfet_01v8_lvt at equal current
       density. Both load nodes kept 0.15 V under the pair's source at
       ff_hot and at ff, 85 C, 1.62 V; M5 keeps 0.25 V at ss_cold with the
       input at 0.50 V.
     - transient bench prints Vsd of M1, M2 and M5 at both input extremes;
       rows function and dc_gain at every corner, including the ff, 85 C,
       1.62 V crossing (ff_hot_lv), which is now a corner of the
       configuration.
   * - 2
     - At ss_cold with the output at 1.40 V, a PTAT/R bias leaves M7 with
       0.49 mA against the divider's 0.45 mA, so M6 starves and the gain
       over the swing falls to 9.3 to 9.75.
     - major
     - M7 takes a current that is nearly flat in temperature and follows
       1/R like the divider, and its length holds its current down to
       0.22 V across it.
     - row function at ss_cold and ff_cold; the transient bench prints the
       output levels and M6's current (from a replica, case 15) at both
       ends of the swing.
   * - 3
     - Every ohm between Rg and the 0.40 V source costs 0.45 % of gain, and
       an ideal bench source hides it. The ref pin sinks up to 0.61 mA.
     - major
     - Port limit of 1 ohm for the reference, the macro's strap under
       0.2 ohm (case 32), every bench feeding ref through 1 ohm and the
       macro's own strap.
     - row function at every corner; ``make ref-sweep`` at tt gives a gain
       of 9.957, 9.913, 9.869 and 9.740 at 0, 1, 2 and 5 ohm (-0.44 % per
       ohm, every block extracted).
   * - 4
     - An nfet_01v8 mirror puts 8.5 to 9.6 nV/rtHz of flicker on the input
       at 100 kHz, which takes the total to 20 nV/rtHz at ss_hot.
     - major
     - Mirror in nfet_01v8_lvt, flicker computed from the kit's noia and ef.
     - rows noise_100k and noise_1k at every corner, at trim codes 0, 16
       and 31.
   * - 5
     - A pair of about 1,100 um2 a device loads inp (behind 1 kohm) and inn
       (behind 180 ohm) with about 3 pF each, which costs 5 to 6 degrees;
       at ff_cold with the output at 1.40 V the margin falls to about 54.
     - major
     - Pair area set by the offset and flicker budgets (about 900 um2),
       6 degrees carried for these nodes, 60 degrees kept everywhere.
     - row phase_margin at every corner, at rest. With the input at
       0.50 V it was run on the first cut's own amplifier bench only
       (73.8 degrees at ff_cold).
   * - 6
     - Referring offset to the 0.40 V end reads gain error as offset: a
       perfect part at A0 = 2000 reads +251 uV and gets mistrimmed.
     - major
     - Offset referred to the rest point, Vos = (Vout(0.45 V) - 0.90 V)/G.
     - trim unit test (a part resting at 0.900 V reads 0 within 10 uV);
       trim bench over 20 seeds.
   * - 7
     - With the reference dead the divider holds the output at 0.40 V, the
       run's own final level, so a settling row passes at once.
     - major
     - Settling measured against the expected 0.90 V; the run is void
       unless the output ends within 20 mV of 0.90 V and the core resistor
       shows a running reference.
     - row startup at every corner and both ramps; the planted start-up
       fault.
   * - 8
     - A fit of offset against code cannot see a swapped polarity: the
       negated record crosses zero at the same code, and a tester that
       applies 31 - c leaves 2 mV.
     - major
     - The procedure checks the fitted slope's sign and size, the step
       across the major carry, and refuses missing, repeated or garbled
       records, then measures at the applied code.
     - trim unit tests on cases in tests/cases/trim; trim bench.
   * - 9
     - With M6 at a lower current density than the mirror, the two stages'
       Vgs differ by 0.11 to 0.22 V, which is 0.5 to 1.1 mV of systematic
       offset drifting 6 to 7 uV/C.
     - major
     - M6 at the mirror's current density and length.
     - trim bench (raw_offset_uv); ``make offset-temperature`` at tt
       without mismatch reads -36.4, -84.3 and -136.1 uV at -40, 27 and
       85 C (every block extracted), under 0.9 uV/C. See the departure for M6
       below and case 16.
   * - 10
     - With the DAC unit and the tail from one PTAT source, the trim
       correction drifts about 30 % over temperature, so large trims miss
       3 uV/C.
     - minor
     - DAC units on the flat current while gm1 follows the core current.
     - stretch row drift_trimmed over 20 seeds.
   * - 11
     - Rows with a maximum alone pass a signed figure however negative: a
       model that drops the mirror's noise reads -19 % against 15 %, and a
       drift of -10 uV/C would meet 3 uV/C.
     - major
     - Both figures are magnitudes. The trim bench prints the larger
       magnitude of the offset's slope over the two halves of the range.
     - trim unit tests with known drift of either sign. The model and its
       error figure are not built yet; its rule is listed with its pending
       row.
   * - 12
     - At ff, 85 C, 1.62 V with R and C low, the whole macro's open-loop
       gain is 58.98 dB against 60. M2 keeps 0.33 V at the low end of the
       input, and the first stage gives about 40 dB.
     - blocker
     - Mirror cascoded (M3C/M4C with their own bias), so gds4 leaves the
       first stage's gain. Tail raised to 70 uA and M6 widened to 260/1 um
       for gm6 and a lower ``load_out``. The crossing is a corner of
       ``signoff/preamp.toml`` (ff_hot_lv).
     - rows dc_gain and function at ff_hot_lv, extracted, in
       ``signoff run signoff/preamp.toml`` (CI).
   * - 13
     - At the kit's fs section, 85 C, 1.62 V, the gain is 56.5 dB and the
       gain over the swing 9.781. The fs section lowers the PMOS threshold
       and raises the NMOS one, so the pair sits low and the lvt mirror
       high, and M2 keeps 0.23 V at the low end of the input.
     - blocker
     - As case 12. Both fs crossings at 85 C (R and C nominal and high)
       are corners of the configuration (fs_hot, fs_hot_rhigh), and every
       crossing is listed in ``doc/crossings.md``.
     - rows dc_gain and function at fs_hot and fs_hot_rhigh in
       ``signoff run signoff/preamp.toml`` (CI).
   * - 14
     - Noise at 100 kHz had 5 % to spare at ss_hot and 0.25 % at fs,
       85 C, 1.62 V with R high (19.95 nV/rtHz). The tail follows the
       core current, so heat and high R lower gm1, and the mirror adds as
       much as the pair.
     - major
     - Tail at 70 uA for gm1 near 0.45 mS, Cc enlarged to keep the
       crossover. The design keeps 18 nV/rtHz at every corner and
       crossing.
     - rows noise_100k and noise_1k at every corner of the configuration,
       with each device's share, in ``signoff run signoff/preamp.toml``
       (CI).
   * - 15
     - The transient bench reads M6's current from its schematic device
       name, which the extracted core renames, so the function rows would
       fail at every corner.
     - major
     - M6's current comes from a replica of M6 driven by the node
       voltages of ``load_out`` and ``out``.
     - rows function and function_tt, extracted, in
       ``signoff run signoff/preamp.toml`` (CI).
   * - 16
     - M6 and the mirror at different lengths and densities give about
       -2.4 uV/C of systematic drift, and the trimmed drift over 20 seeds
       reached 2.98 uV/C against the stretch row's 3.
     - minor (stretch row)
     - Mirror widened to 56/4 um, close to M6's gm/ID, with the cascode
       in place. Four other attempts are in the drift note.
     - ``make offset-temperature`` (0.73 and 0.89 uV/C, schematic) and
       the stretch row drift_trimmed over 20 seeds. Both runs exist.
   * - 17
     - The supply current follows 1/R by design, so a part with R low
       draws well above the typical figure (0.96 mA for tt transistors
       with R low) and a user has no spread to budget with.
     - minor
     - The datasheet gives min, typ and max over the corners and
       crossings. No limit changes.
     - the crossing runs in ``doc/crossings.md`` give the spread, and
       the datasheet's electrical table carries it (0.81 mA typical, 0.97
       to 1.00 mA with R low, 0.68 mA at ff_hot_rc_high).
   * - 18
     - A model that takes the amplifier's noise whole from the
       amplifier's own .noise is compared with itself. The pair and
       mirror carry about 91 % of the noise power at tt, so leaving out or
       doubling every other term still lands within the row's 15 %.
     - major
     - The model builds the amplifier's term from gm1 and gm3 (node-level
       small-signal runs of the amplifier biased by the bias block) and
       from each unit's thermal factor and flicker coefficient and slope
       (.noise of one pair unit and one mirror unit at their own bias).
     - ``tests/test_model.py``: with the gm3/gm1 term left out the tt
       record reads 8.4 against 13.9 nV/rtHz, 40 % low. Row model_noise
       at every corner in CI (0.2 to 0.8 %).
   * - 19
     - The model fault first chosen cannot be caught. A wrong diode count in
       the DAC keeps the step inside the procedure's 127 to 285 uV window
       from 25 to 54 units, and a grosser count makes the trim bench exit
       non-zero, which counts as an error and not as a catch. A change to
       the drawn core's netlist is not simulated once its extraction
       stands in.
     - major
     - The planted slip is in a block simulated from its netlist: Rg
       drawn as two units in parallel (300 ohm), so the gain fell to
       1 + 1800/301 = 6.98. With the two-tap divider the same slip is one
       of Rg's six units left as a dummy (120 ohm), which gives
       1 + 1800/(100 + 120 + 1) = 9.14; the function rows miss by value
       and the model's gain moves with the divider.
     - fault ``tests/faults/divider_rg_unit_dropped.patch`` of
       ``signoff/preamp.toml``, caught by spec:function in CI; the model
       run on the patched copy in ``doc/records/model-rg-fault.md``.
   * - 20
     - A single A0 cannot give the gain over the swing. M6's current
       falls several times from the bottom of the swing to the top, so A
       falls near 1.40 V (68.4 dB at rest, 63.5 dB at the top at tt), and
       an A0 taken without the divider's load overstates it.
     - major
     - The model reads A(Vout) at 11 levels from a DC sweep of the
       amplifier loaded by the divider block and integrates the input
       over the swing for its end-point gain.
     - project row model_gain (at most 0.2 % from the whole macro's
       end-point gain) at every corner in CI, and the fine sweep in
       ``doc/records/model-gain.md``. The design's A is high enough that
       a single A0 would read only about 0.04 % differently at tt.
   * - 21
     - A layout fault aimed at a row of the whole macro's configuration
       ends in errors, because a layout that does not match keeps only the
       net names labelled in its top cell, and the benches probe inner
       nets such as the pair's tail.
     - major
     - The layout fault is a fault of ``signoff/preamp_ota.toml`` that
       must fail lvs. Every inner net a bench probes (``tail``) is
       labelled in the top cell.
     - ``signoff run signoff/preamp_ota.toml`` (CI), fault caught by
       lvs.
   * - 22
     - The Miller capacitor's plates disagree between the first design
       and the netlist.
       Written ``XCc out load_out``, the top plate is on ``out``, so a
       layout with met3 on ``out`` fails LVS, and one drawn to the netlist
       puts the bottom plate's parasitic on the high-impedance
       ``load_out``.
     - minor
     - The netlist writes ``XCc load_out out`` and the layout puts the
       met3 bottom plate on ``out``.
     - lvs of ``signoff/preamp_ota.toml``, which passes in CI.
   * - 23
     - The deck that gave the model its A(Vout), gm1, gm3 and rest offset
       wired the bias, amplifier, DAC and divider as the top level does,
       with the loop closed. Its A/(1 + A beta) was the macro's own gain,
       so model_gain compared the macro with itself (0.0007 to 0.0086 %)
       and could not fail.
     - major
     - The model takes its parameters from each block alone: the bias
       block's currents from its own deck, the amplifier alone on ideal
       currents at those values with the divider block as its load and
       the loop closed for DC only, and the DAC alone. The rest offset is
       the amplifier's own offset plus the DAC's imbalance at code 16 over
       gm1.
     - row model_gain at every corner in ``signoff run
       signoff/preamp.toml`` (CI); ``tests/test_model.py`` halves the
       amplifier's A(Vout) in a typical record and the row moves from
       0.011 % to 0.40 %.
   * - 24
     - The three centre tap columns of ``preamp_ota`` had contacts and li
       but no metal, so they were tied to nothing. Magic's latch-up rule
       counts any contacted tap and lvs merges a tap into its well, so
       both passed.
     - major
     - Every tap that a script draws carries mcon and met1 to its supply:
       the pair's columns join a met2 vdd bus, the mirror's column its vss
       bus.
     - ``tests/test_taps.py`` on every built GDS, and its floating-tap
       case in ``tests/cases/taps``, which must fail.
   * - 25
     - ``make sim`` failed on a fresh clone because nothing built the
       layout that the sign-off configuration names, and so did every
       other target that simulates. ``make layout-png`` called a Python
       that the Makefile did not define.
     - major
     - Every target that simulates builds the layouts first, and
       ``.ci/run`` runs ``make sim`` and then ``make check``.
     - ``.ci/run`` on a clean clone with an empty HOME.
   * - 26
     - Sizes and wire loads were typed twice: the top level's wire loads
       in both loop decks, M6's replica in the transient bench and the
       model's pair and mirror units, with nothing comparing the copies
       with the netlist.
     - minor
     - The wiring between the blocks comes from one generated include,
       ``benches/wiring.spice``, that every deck of the macro and both
       loop decks use. Tests compare M6's replica and the model's units
       with the amplifier's netlist.
     - ``tests/test_netlists.py`` (replica and unit sizes against the
       netlist, and no ideal element in any drawn cell);
       ``tests/test_wiring.py``.
   * - 27
     - The mirror's single ABBA row is split by a tap column. M3's end
       fingers faced dummy poly while M4's faced the bare tap, so the two
       halves saw different surroundings.
     - minor
     - A dummy gate on each side of the mirror's centre tap.
     - rows offset_trimmed and drift_trimmed over 20 seeds on the
       extracted blocks in ``signoff run signoff/preamp.toml`` (CI).
   * - 28
     - The supply rings were 1.2 um of met1, and M7's 0.70 mA ran along
       them at about 0.6 mA/um. M6's return shared the mirror's source
       bus. A capacitance-only extraction shows neither.
     - minor
     - met3 straps over the cell's right side carry vdd and vss at under
       0.5 mA/um for 1 mA, M6's return leaves on its own strap, and the
       mirror's vss bus is tied to the left bar only.
     - ``make ota-rc``, recorded in ``doc/records/preamp-ota-rc.md``: the
       rc extraction moves the amplifier's offset by about +9 uV and its
       gain by under 0.1 dB.
   * - 29
     - The datasheet's offset was the zero-signal error at the rest
       point, (Vout(0.45 V) - 0.90 V)/G, which carries the gain error.
       The input offset from a two-point fit differs by about 0.43 mV at
       tt, and neither was defined.
     - minor
     - The datasheet gives both rows, each defined: the rest-point error
       that the trim nulls and the input offset from the two-point fit.
     - the datasheet's offset rows, each naming its run.
   * - 30
     - Project documents referred to a plan and a stage outside the
       repository, notes said "now" of states that had been superseded,
       several review rows said a run existed without naming it, and the
       project had no licence file.
     - minor
     - The documents state what a reader needs, superseded notes are
       marked, every run is named, and ``LICENSE`` holds the Apache-2.0
       licence, as the kit's.
     - reading.
   * - 31
     - The top level's netlist cannot both pass lvs and carry estimated
       wire loads, and without them the benches would simulate no wiring
       between the blocks. The flat extraction renames inner nets
       (``xota/tail`` becomes ``xota_tail``).
     - major
     - The wire loads leave ``ip/preamp.spice``. ``signoff/preamp.toml``
       lists the four blocks, each with its layout, and the benches add
       the wiring's capacitance from the top's extraction
       (``benches/wiring.spice``, ``make wiring``). The flat extraction is
       judged in ``signoff/preamp_macro.toml``, whose bench reads the
       pair's tail as ``xota_tail``. A measure that finds no vector is an
       ngspice error, and signoff voids the run.
     - every locked row in ``signoff run signoff/preamp.toml`` (CI);
       ``signoff run signoff/preamp_macro.toml`` (CI), row
       macro_function on the flat extraction.
   * - 32
     - The divider's strap and links left the simulation with its wire
       loads, and a capacitance-only extraction has no resistance, so
       every simulated gain would read slightly high.
     - minor
     - ``signoff/preamp_divider.toml`` extracts the divider with
       resistance and holds each tap's excess wiring to the pin under
       0.2 ohm (rows tap10_excess_ohm and tap20_excess_ohm, case 47). The
       benches' reference resistor is 1 ohm plus ``strap_ohm`` or
       ``strap_ohm_g20`` from ``benches/wiring.spice``, the sum of the
       tap's signed figure and the top level's strap by squares, not
       credited below zero.
     - rows tap10_excess_ohm and tap20_excess_ohm in
       ``signoff run signoff/preamp_divider.toml`` (CI); rows function,
       function_tt and function_g20.
   * - 37
     - Once the bias and the divider are simulated from their
       extractions, the two circuit faults patched netlists that nothing
       simulates, so neither would be caught.
     - major
     - Each circuit fault patches the netlist and the layout script alike,
       a slip drawn as designed so that lvs still matches, and the fault
       runs ``make gds`` before it simulates.
     - the faults item of ``signoff run signoff/preamp.toml`` (CI):
       the start-up fault caught by rows startup and startup_zero, the Rg
       fault (one of Rg's six units left as a dummy, gain 9.14) and the
       swapped tap switches by row function.
   * - 33
     - At gain 20 the output rests at 0.90 V only with ref at 0.4263 V;
       the chip's 0.40 V would rest it at 1.40 V. Any reference error
       reaches the input as 0.95 of itself, and ref sources up to 16 uA
       at the bottom of the swing, while the ports table said it only
       sinks.
     - major
     - A ports row for ref at gain 20 (0.4263 V within 1 mV, sinking up
       to 0.59 mA, sourcing up to 16 uA, at most 1 ohm). The trim bench
       finds the gain-20 code at both ends of that tolerance, and the
       datasheet says when the gain-10 code may be reused.
     - rows offset_trimmed_g20_ref_low and offset_trimmed_g20_ref_high
       over 20 seeds (CI); the datasheet's reference rows
   * - 34
     - A gain-20 window of 19.6 to 20.4 cannot be met: with 1.13 ohm of
       reference path the ideal gain is 19.79, and the amplifier's error
       over the swing doubles at gain 20.
     - major
     - The gain-20 window is the project's own, 19.2 to 20.4, set from a
       budget before any run; the datasheet gives the budget's parts.
     - row function_g20 at every corner (CI)
   * - 43
     - The tap test passed a contacted tap whose met1 reached nothing, an
       n-well with no tap, and a bar with no contacts touching a wired
       ring, because it merged the taps and only asked for metal over
       their contacts.
     - major
     - ``layout/taps.py`` joins li and the five metals through their
       cuts, and judges each tap shape as drawn: its contacts must reach
       the net of the vdd or vss label that its implant calls for, and
       every n-well must hold an n-tap on vdd.
     - ``tests/test_taps.py`` on every built GDS, and its case with an
       island of met1, a tap without metal, a bare bar and an untapped
       well, each of which must be found
   * - 44
     - The bias block's long-L mirrors were not in common centroid (MF's
       centroid 28.2 um from MO's, MT 5.8 um from MTD) and no long-L row
       had end dummies; a gradient of 1 mV per 100 um moves iout by
       about 0.6 %.
     - major
     - MF at the centre of the out rows with MO about it, one MTD unit in
       each tail row, a dummy at every long-L row end; the script prints
       each group's centroid.
     - the script's centroid print (MO from MF 0.00 along, 1.59 um
       across; MT on MTD), lvs and the itail row of
       ``signoff/preamp_bias.toml``
   * - 45
     - The bias block's PMOS outputs sat on one side of the diode each,
       row B was 21.2 um off row A's axis, and the block was half empty.
     - minor
     - One unit of MP3 and one of MP4 either side of MP2's centre unit,
       row B centred under row A, the block compacted from 153.8 x 105.0
       to 159.0 x 76.6 um.
     - the script's centroid print; the macro's area in the README
   * - 46
     - The LEF gave the supplies no USE and no pin a DIRECTION, and left
       more than 90 % of met3 to met5 open to the chip's router, over the
       pair and the Miller plate.
     - major
     - ``layout/lef.tcl`` classes every pin and writes the abstract with
       ``-hide``, which blocks each routing layer over the macro with the
       pins cut out.
     - the lef item of ``signoff/preamp_macro.toml``;
       ``tests/test_lef.py`` on the built LEF and on cases with a missing
       USE, a wrong USE, a missing DIRECTION and an open layer
   * - 47
     - The divider's strap row passed by being negative (-0.022 ohm), and
       its name read as the strap's own resistance.
     - minor
     - Rows tap10_excess_ohm and tap20_excess_ohm print the magnitude of
       each tap's excess wiring; the signed values feed the benches'
       reference resistor.
     - ``signoff/preamp_divider.toml`` on the rc extraction
   * - 48
     - The start-up fault was caught by the ramp bench at some corners
       only, while the table claimed every corner, and nothing showed a
       start from the zero-current state.
     - minor
     - A bench that holds the reference at zero current through the
       operating point and lets it go with the supply up; the fault's
       text says where each bench catches it.
     - row startup_zero at every corner (CI); the startup_gate_zero and
       startup_gate_ramp faults
   * - 49
     - Nothing checked that the committed wiring file still matched the
       drawn top level.
     - minor
     - ``.ci/run`` runs ``make wiring`` and fails on any difference.
     - ``.ci/run``
   * - 50
     - Swapped divider figures in the README, a model fixture labelled as
       a schematic run, no recorded model run under the Rg fault, and a
       settling measure that printed a negative time when the output
       never left its band.
     - minor
     - Figures and label corrected, one model run on the patched copy
       recorded, and the step bench prints no settling time for a step
       that never left its band; the gathering script refuses a missing
       or negative one.
     - ``doc/records/model-rg-fault.md``; ``tests/test_curves.py``
   * - 51
     - At fs, 85 C, 1.62 V the whole macro read 61.27 dB of A0, and gain 20
       doubles the loop's share of the gain error.
     - major (for gain 20)
     - M6 from ten to fourteen 26/1 um fingers, which lowers load_out and
       gives M2 back its Vsd at the hot, low-supply corners and adds
       gm6 into the divider.
     - row dc_gain at every corner (CI); ``make crossings``
       (``doc/crossings.md``)
   * - 52
     - The trim range at tt was -2.93 to +3.12 mV, short of the planned
       +/-3 mV on one side.
     - minor
     - The datasheet states the range; the DAC is unchanged.
     - the datasheet's trim rows
   * - 53
     - Open-loop gain, crossover, bandwidth and small-step settling were
       given without an output level; they hold at rest only. Near 1.40 V
       M6 carries less current.
     - minor
     - The tables and the ADC note name the rest point.
     - the datasheet's conditions
   * - 54
     - Every gate contact sat 0.095 um inside its npc on one side, against
       the kit's 0.1 um (licon.15 in the kit's general KLayout deck with
       its front-end rules on), because the primitives could round a cut
       one grid step out of its box.
     - major (a rule of the kit)
     - Each cut array starts on the grid inside its box. The resistor
       heads keep their mcon rows where they were, since one grid step
       there moves the divider's rc-extracted tap10 excess by 0.27 ohm.
     - ``tests/test_primitives.py``; the kit's general deck on the five
       cells, run outside CI; row tap10_excess_ohm
       (``doc/notes/layout-npc-enclosure.md``)

Departures from the first design
--------------------------------

The design departs from its first cut in the places below. Each is written
up in ``doc/notes`` with its cause.

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - First design
     - Design
     - Cost
   * - NMOS mirror M3/M4 without cascodes, tail of four 10 uA units
     - low-voltage cascodes M3C/M4C on the mirror, biased by M10/M11 from
       one more tail unit (M12); tail of seven 10 uA units (70 uA), so
       the open-loop gain holds at the hot crossings
     - supply current at tt 0.813 mA against 0.78 in the budget, and
       0.96 to 1.0 mA with R low
   * - M6 at the mirror's current density and length
     - M6 364/1 um (fourteen fingers) at gm/ID near 15, mirror 56/4 um at
       gm/ID near 12.5, so that the two Vgs drift together and M6 keeps
       its gain into the divider; the fourteen fingers (260/1 um before)
       lower load_out and give M2 its Vsd back at the hot, low-supply
       corners. M6 at L = 4 um would put about 10 pF on the first stage's
       output
     - systematic drift without mismatch 0.93 and 1.19 uV/C over the two
       halves of the range, against a 1 uV/C design margin
   * - preamp_bias in nfet_01v8, pfet_01v8 and res_high_po
     - core mirror and the Vgs/R branch's diode in pfet_01v8_lvt, because
       pfet_01v8 there leaves the core short of headroom below 1.6 V at
       ss_cold
     - none seen at the corners and crossings
   * - pair of about 900 um2, gm1 0.35 mS, Cc about 1.1 pF
     - 300/4 um pair (1200 um2), gm1 about 0.45 mS at tt, Cc two 22 x 11 um
       halves (about 1 pF in all) for a crossover near 5 MHz, one half
       switched out at gain 20
     - the pair's 3.7 pF of gate loads the inputs, and phase margin
       stays above 68 degrees
   * - trim step 0.19 mV a code, 30 diode units
     - 24 diode units, because gm1 is higher, for a step of 0.19 mV
     - the DAC draws 1.29 uA in place of 1.03
   * - bias outputs in fractional widths (MO 3.7 times MF, idac from
       W 1.45 and W 1.81 copies)
     - MF and MO as 3 and 11 units of 4/16 um, MTD and MT as 2 and 10
       units, idac from 2 and 5 units of lvt 1.2/6.3 um, so every mirror
       is an array of equal fingers
     - iout 1.6 % and itail 1.2 % lower at tt, supply current 0.799 mA
       against 0.813
