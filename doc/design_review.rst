Design review
=============

This table holds every finding of the design review: the first round (R1 to R10) was held by reading
the architecture, the locked specification and the VCR paper, with small ngspice runs to check
numbers; the second round (R11 to R22) was held after the OTA's first sign-off runs, by reading the
built netlists and the pump plan and by small ngspice runs on the schematics; R23 to R26 came up
while the pump was drawn and signed off (its crossing runs, its planted faults and signoff's runs),
R27 to R29 while the OTA was drawn interdigitated (its layout tests and signoff's runs), R30 to R32
while the behavioural models were built and run against the transistors; R33 to R43 are the review's
third to fifth rounds (the front end's plan, the signed-off OTA at the extreme corners with
mismatch, the SAR loop's plan), and R44 to R50 came up while the OTA was sized again for the corner
mismatch rows (simulations of its schematic and extracted netlist against the sizing's model, named
in each row), and R51 to R53 came from an audit of the tests and of bad input (every test read, the
commands tried with bad input on a clean clone of 864132f, and a seeded draw of one-token mutations
over the checking, predicting and sizing code), and R54 came from the pump study's miss at
C_CP = 5 C_L (issue 24: the pump's deck on its schematic and after extraction), and R55 and R56 from
reports on the OTA's start-up with a reference from vdd and on its reference current (issues 35 and
36). Each row names the
test or run that covers the finding now, and says "not built yet", with the issue part that builds
it, for what is still open. The reference paper is "Voltage Control Ratiometric Readout Technique
with Improved Dynamic Range and Power-efficiency for Open-loop MEMS Capacitive Accelerometer", cited
below as the VCR paper with its section.

Severity, one word a row:

- **blocking**: a locked row or a sign-off check cannot pass, or its verdict cannot be trusted;
- **major**: a row passes for the wrong reason, a planted fault escapes, a prediction misleads the
  sizing, or CI overruns its time;
- **minor**: budget, style or clarity; no verdict changes.

The sign-off runs named below are ``signoff run signoff/ota.toml -D cfg=wrist`` and
``-D cfg=tilt`` as ``.ci/run`` calls them through ``make test``. On commit 44a0418 both passed lock,
drc, lvs, pex, lef, rebuilt and faults, with spec open only on the three DCV rows. The rows
``*_mismatch`` joined the locked limits with commit e2b7ac5; in that commit's ``.ci/run`` on a clean
clone both runs ended SIGNOFF OPEN, with lock, drc, lvs, pex, lef, rebuilt and faults passing and
spec open on the three DCV rows and on ugb_mismatch, phase_margin_mismatch and
supply_current_mismatch, each listed in ``signoff/pending`` with its worst sample.

.. list-table::
   :header-rows: 1
   :widths: 5 29 9 29 28

   * - id
     - failing case
     - severity
     - fix, or the reason for none
     - covering test or run
   * - R1
     - A PMOS input pair with its gates at vdd/2 = 0.81 V at ss_1v62_85 leaves its tail 0.13 V at
       best (0.01 uA/um, gm/ID 18). The widths that give 140 uS put about 0.4 pF on each folding
       node, so the folding pole (about 16 MHz) falls below the UGB.
     - blocking
     - ``dunrake/size/ota.py`` sizes an NMOS input pair (nfet_01v8) with PMOS folding sources and
       cascodes and an NMOS cascoded mirror. It refuses a candidate whose tail, or any other device,
       keeps less than 50 mV of VDS over its Vdsat at any corner.
     - ``tests/test_size_ota.py::test_every_target_met_with_margin_at_every_corner``,
       ``::test_saturation_margin_just_inside_and_just_past_in_both_orders`` and
       ``::test_size_then_bench_prediction_against_simulation``; the sign-off runs on 44a0418 pass
       the AC rows after extraction at the three corners (UGB 20.63 MHz at ss_1v62_85).
   * - R2
     - In weak or moderate inversion the planted fault input_pair_quarter_width (the pair at W/4)
       cuts gm by only 6 to 16 % at ss. A design with more UGB margin than that still meets
       spec:ugb with the fault in, and signoff's faults check fails.
     - blocking
     - ``dunrake/size/ota.py`` keeps the least supply current that meets every AC row with a 5 %
       UGB margin at every corner, and prints the predicted UGB at ss with the pair at W/4
       (15.48 MHz for wrist). ``dunrake size ota --extracted`` takes the wiring of the last
       extracted netlist for a second pass.
     - ``tests/test_size_ota.py::test_quarter_width_pair_is_predicted_below_the_ugb_row``,
       ``::test_power_optimal_one_unit_less_misses`` and
       ``::test_size_extracted_takes_the_wiring_of_the_extracted_netlist``; the sign-off runs on
       44a0418 catch input_pair_quarter_width by spec:ugb on wrist and tilt.
   * - R3
     - signoff copies build/ and designs/, so a stage skipped by an input-file hash leaves netlist
       and GDS as they were and no item goes from pass to fail. A sizing patch applied before the
       sizing's own check makes ``size`` exit 1, which signoff counts as no catch.
     - blocking
     - Every generated header holds the hash of the dunrake sources (``dunrake/sources.py``), so a
       planted patch rebuilds. The input_pair_quarter_width patch acts on the Design after the
       sizing's target check.
     - ``tests/test_faults.py::test_input_pair_quarter_width_rebuilds_netlist_and_layout``,
       ``::test_cascode_gate_short_rebuilds_the_layout_alone``,
       ``tests/test_sources.py::test_sources_hash_follows_a_change_of_code`` and
       ``::test_sources_hash_follows_a_template``. The pump's faults: not built yet, issue 14,
       part 3.
   * - R4
     - ngspice's S switch defaults to roff = 1/GMIN = 1e12 ohm, which drains C_D = 20 fF by 0.48 to
       0.50 % in one 100 us half period. That fills the 0.5 % gain-error limit, and the clean
       ``study dcv`` misses its floor, so signoff refuses the transfer-function fault.
     - blocking
     - One switch model for every deck and study, ``dunrake/templates/switch.spice.j2`` (ron
       1 kohm, roff 1e18 ohm). ``dunrake/study/dcv.py`` judges its self-test at A0 = 1e9 within
       1e-8 and every other point within max(2 % of e, 1e-8).
     - ``tests/test_study_dcv.py::test_the_switch_model_holds_20ff_for_100us`` (loss under 1e-7;
       ngspice's default loses 0.5 %) and ``::test_self_test_holds_1e_8_whatever_e_is``; the
       sign-off runs on 44a0418 catch transfer_drops_one_plus_a0 on both chips.
   * - R5
     - Nine levels over vdd/2 +- 0.5 V put one at dC = 0, where the ideal output is 0 and the
       error 0/0. A measured span is (1 - e) x 1.0 V, always under the 1.0 V row of dcv_swing.
     - blocking
     - The dcv bench steps levels k = -4..4 and judges each k != 0 against the rest output V_0
       (printed as rest_v), with the outer ideal levels at 1.05 x swing/2. It measures swing_v and
       takes nonlinearity from the signed errors.
     - ``tests/test_dcv_bench.py::test_the_deck_judges_eight_levels_against_the_rest_level``; with
       an ideal amplifier of gain 1000 the deck reads the study's charge equations within 2 %
       (``::test_an_amplifier_of_gain_1000_reads_the_charge_equations``). On the issue 11 tree
       ``signoff run signoff/ota.toml -D cfg=wrist`` read swing_v 1.05 V and gain errors of
       0.0012 to 0.0030 %, all three rows met.
   * - R6
     - ``[[rebuilt]]`` compares a file with itself when generators write into designs/ on CI's
       clone. Views made after sign-off are missing when it starts, and a datasheet that names its
       commit never equals a rebuild.
     - blocking
     - Generators write only under ``build/NAME/`` and ``make designs`` copies the small views to
       ``designs/NAME/BLOCK/``. The LEF is written by ``dunrake layout`` before ``signoff run``.
     - ``tests/test_size_ota.py::test_generators_write_only_under_build``; the rebuilt check passes
       on 44a0418 for netlist, AC bench, prediction table and LEF of both chips. Symbol, Verilog-A
       and datasheet: not built yet, issue 16, parts 1, 3 and 4.
   * - R7
     - sky130's models are binned in W: at ss, 5 um pfet fingers need 55 to 65 mV more VGS than a
       1 um table says, and current density differs by x0.18 to x2.4.
     - major
     - ``dunrake lut`` tabulates each device at finger widths 1, 2 and 5 um, each its own
       simulation, and ``dunrake/lut/table.py`` refuses any other width. The sizing picks
       W = nf x a tabulated width and never rescales.
     - ``tests/test_lut.py::test_each_width_is_its_own_simulation``,
       ``::test_only_a_tabulated_width``,
       ``tests/test_size_ota.py::test_sizes_are_whole_fingers_of_tabulated_widths`` and
       ``::test_size_then_bench_prediction_against_simulation`` (pair VGS within 10 mV and gm
       within 5 % at ss_1v62_85).
   * - R8
     - With the switched load the pump's output is unloaded half of each period and rises towards
       3 VDD = 5.94 V at ff whatever C_CP is, while a row on C_L's end-of-charge voltage passed.
       dunrake's corners used nominal res and cap where signoff uses high and low (MIM 1.78 or
       2.23 fF/um2).
     - major
     - The locked row mos_stress (<= 5.5 V between any two terminals of any pump MOS device over
       the whole run) replaces vexe_max. ``dunrake/spec.py`` ``model_lines`` swaps the res and cap
       files of each corner as signoff does.
     - ``tests/test_spec.py::test_model_lines_slow_corner_names_high_res_low_cap``,
       ``::test_model_lines_fast_and_typical_and_mismatch``, ``::test_mim_density_in_ngspice`` and
       ``::test_pump_rows``. The load bench prints mos_stress_v over the whole run, start-up
       included: 3.90 to 4.31 V on the pump's schematic at the three corners (issue 12 tree).
       ``dunrake bench`` against ``signoff sim`` on the pump at ss: not built yet, issue 14 (the
       pump's extracted netlist).
   * - R9
     - When tilt (beta 0.0087) meets a row that wrist (beta 0.0038) misses, a pending row
       ``ota:spec:...`` covers nothing on ota-tilt, and signoff fails that run.
     - blocking
     - ``signoff/pending`` narrows such a row to the chip that still fails it
       (``ota-wrist:spec:...``); the study's listed misses are narrowed per chip the same way.
     - signoff checks this itself: a pending row under which nothing fails fails the run. Both
       sign-off runs on e2b7ac5 end open on rows that fail on both chips alike, so no OTA row is
       narrowed yet; the study's rows are covered by
       ``tests/test_study_dcv.py::test_a_miss_listed_for_one_chip_does_not_excuse_the_other``.
   * - R10
     - As first written, ``dunrake run`` in CI ran ``bench --mc 30`` at three corners for four
       decks and two chips: 720 ngspice processes at about 6 s of model loading each, 126 to
       285 CPU-minutes before the four sign-off runs, past CI's 120 min on 2 cores.
     - major
     - ``make test`` runs the tables, pytest, and for each chip ``study dcv``, ``size ota``,
       ``bench ota`` (no mismatch samples) and ``signoff ota``. Mismatch samples run only in
       signoff's 30-sample rows.
     - The README's budget table: ``.ci/run`` 9 min 6 s on 8 cores (commit dd4efc4) and
       10 min 59 s under ``taskset -c 0,1`` (commit c5da19f). The CPU-minute total that
       ``make test`` should print at its end is not built yet.
   * - R11
     - Tail 18 units and folding sources 10 units, each mirrored from one 2 x 1 um reference
       finger: over 30 mismatch samples the cascode current spans 0.30 to 3.08 uA, and the
       0.30 uA sample reads 18.55 MHz and 53.0 deg at tt. signoff judged AC at nominal only.
     - blocking
     - The rows ``*_mismatch`` (every one of 30 samples at tt) are locked. ``dunrake/size/ota.py``
       now predicts each mirrored current's spread (gm/ID times sigma(VT) of each device), gives
       the cascode branches 2 to 3 uA (a fifth or more of the folding current) and requires the
       UGB and phase margin rows with the cascode current 3 sigma low.
     - ``tests/test_size_ota.py::test_mismatch_figures_against_hand_calculations`` holds the
       sigma(VT) formula to the kit's; the predicted spread is held to simulation by the runs: on
       the working tree that became the issue 10 commit, ``signoff run signoff/ota.toml -D
       cfg=wrist`` read ugb_mismatch 23.68 to 25.32 MHz and phase_margin_mismatch 67.91 to 73.57
       deg, both met; 30 samples of the AC bench on that schematic at tt (seeds 1 to 30, a
       probe outside the project's commands) read a cascode current sigma of 0.220 uA against
       0.243 uA predicted.
   * - R12
     - The 20 uA of folding current is mirrored 1:10 from one finger: supply current sigma 1.87 uA
       at tt, 7 of 30 samples over 25 uA (worst 28.19 uA), 4 of 30 at ss.
     - blocking
     - As R11 and R21: the references are 4 fingers of 2 x 4 um (nfet) and a 2 x 4 um pfet, and
       the sizing requires the supply current 3 sigma high within 25 uA.
     - The same run read supply_current_mismatch 22.30 to 24.26 uA (sample 5), met; the
       prediction puts the 3-sigma high at 24.81 uA (``designs/wrist/prediction.md``).
   * - R13
     - The kit scales mismatch by 1/sqrt(W L mult), and ngspice's ``m`` leaves it at one finger's:
       offset sigma 10.6 mV without ``mult`` (mean + 3 sigma 34 mV), 2.8 mV with ``mult = m``
       (8.8 mV), against 2.43 mV predicted.
     - blocking
     - ``dunrake/templates/ota.spice.j2`` writes ``mult`` equal to ``m`` on every line. The
       extracted netlist carries one kit device a finger, each with its own draw, so the two
       agree. ``dunrake bench ota --netlist extracted --mc 30`` holds the 30-sample offset
       sigma within 30 % of the prediction.
     - ``tests/test_size_ota.py::test_mult_moves_no_nominal_figure``; ``tests/test_bench.py``
       for the comparison; ``dunrake bench ota --cfg cfg/wrist.toml --mc 30`` read 3.48 mV on the
       schematic and 3.03 mV extracted against 2.85 mV predicted.
   * - R14
     - The tail sits at VDS 0.16 to 0.27 V against about 0.6 V on its reference: 16.3 to 16.8 uA
       instead of 18, the cascodes at 1.4 to 1.5 uA instead of 1. At ss the tail margin is 66 mV,
       and an input common mode 90 mV low puts it at the triode edge.
     - major
     - The reference MB1 is cascoded by MB1C (gate vbnc), which holds its drain at 0.13 to 0.18 V
       against the tail's 0.19 to 0.30 V; both are 2 x 4 um fingers, and the sizing predicts the
       tail current at the tail's own VDS from the tables.
     - ``tests/test_size_ota.py::test_every_target_met_with_margin_at_every_corner`` holds every
       device of the signal path and of the bias network but the stacked diodes 50 mV over Vdsat;
       the schematic's tail current at tt is 14.77 uA against 14.77 uA predicted (``dunrake bench
       ota`` on the issue 10 tree).
   * - R15
     - The OTA's estimate reaches 1.266 V at ss against the 1.335 V that k = +4 needs. The level
       shift of phase 3 corrects it (under 0.001 % gain error at all corners with ideal switches),
       and a start from zero settles on the third conversion.
     - minor
     - No change to the OTA, since phase 3 corrects the clipped estimate. The dcv bench runs eight
       conversions a level from rest (every switched node and capacitor at vcm: the amplifier's
       input g2 has no DC path), and its title says that ngspice switches hide charge injection and
       the floating output's excursion.
     - The same run: 0.0030 % at ss_1v62_85, where the resized OTA's predicted output range ends at
       1.12 V; the crossing corners of ``doc/crossings.md`` read 0.0010 to 0.0074 %.
   * - R16
     - At ratio 5, tt, the transistor pump reads against eq. 8 (VCR paper, Section III-A):
       +5.44 % with 2/4 um switches, +4.10 % with 8/16 um, +2.15 % with 16/32 um and -3.18 %
       with 32/64 um.
     - major
     - ``dunrake/size/pump.py`` states its switch widths and why. ``dunrake study pump`` uses them
       and sweeps the width at ratio 5 to print the window where eq. 8 holds.
     - The widths are stated with their reason in ``dunrake/size/pump.py`` and printed in the
       table. ``dunrake study pump`` sweeps them at ratio 5 with the wells switched:
       -17.6 % at 2/4 um to -8.1 % at 32/64 um, -13.4 % at the design's 16/32 um, listed as
       ``misses:study-pump:CHIP:5`` (``tests/test_study_pump.py``; the study's report).
   * - R17
     - With the wells on vexe, the discharged C_L pulls vexe to 1.6 to 2.8 V and forward-biases the
       stage-2 PMOS junctions by 0.75 to 1.18 V, carrying 2.03 of 2.66 pC a cycle (2.55 mA peaks).
       An output capacitor cures it but moves eq. 8 by +13.5 % at ratio 5 and hides the factor-2
       fault (-2.7 %).
     - blocking
     - No output capacitor on vexe; the deep n-well and the PMOS n-wells sit on a well node held
       at the highest stage-2 node by bulk-switching PMOS. The locked row junction_forward
       (<= 0.5 V in steady state) judges it.
     - ``tests/test_size_pump.py::test_size_pump_writes_the_schematic_and_its_bench`` (no
       capacitor on vexe, the PMOS n-wells on well). On the schematic the load bench reads
       junction_forward_v 0.28 to 0.31 V in steady state at the three corners; signoff holds the
       schematic to the row until the layout exists (issue 12 tree).
   * - R18
     - With grounded p-wells, ff_1v98_m40 puts 5.81 V from the boost node to the bulk of a stage-2
       NMOS, past the 5.5 V of mos_stress.
     - blocking
     - Each stage's NMOS sit in their own p-well hole of one deep n-well, tied to the stage input,
       each hole with its own closed p+ ring (``dunrake/layout/pump.py``); the wells check
       (``dunrake/check/wells.py``) counts the NMOS not so placed, one p-well a stage.
     - ``tests/test_check_wells.py`` (clean 0, one NMOS out 1, a ring with a gap 1, merged p-wells 2,
       two NMOS outside 2, counted by reading the case's rectangles; a missing or garbled GDS exit 2);
       ``tests/test_layout_pump.py::test_the_wells_check_reads_0_on_the_drawn_pump``; the planted
       fault pump_guard_ring_removed reads 2 (``tests/test_faults.py``) and signoff catches it on
       both chips. After extraction mos_stress_v reads at most 4.11 V (ff_1v98_m40).
   * - R19
     - On the schematic C_CP = 5.3 pF gives 3.904 V at ss against the 3.9 V row (eq. 8 alone asks
       5.48 pF), before MIM bottom-plate and routing losses. Narrow switches read 3 to 5 % high
       through junction conduction, so a margin "for losses" can have the wrong sign.
     - blocking
     - ``dunrake/size/pump.py`` chooses C_CP with the switches fixed, and
       ``dunrake size pump --extracted`` sets it again from the extracted netlist.
     - ``dunrake size pump`` keeps eq. 8 3 % over each row at the corner's MIM density
       (``tests/test_size_pump.py::test_the_least_capacitor_meets_both_rows_and_one_unit_less_misses``);
       ``--extracted`` records V_EXE on the extracted netlist over eq. 8 in
       ``designs/NAME/pump/pump_extracted.toml``, which the plain sizing applies with 2 % over each row
       (``::test_a_hand_calculation_of_the_units_from_a_ratio``,
       ``::test_size_pump_extracted_records_the_ratios_and_the_units``). With 17 units (R23) the
       ratios are 0.9943 (tt) and 0.9959 (ss_1v62_85), 4.119 V at ss after extraction, 5.6 % over
       the row, so C_CP holds.
   * - R20
     - A listed point of ``study dcv`` passed at any error, ``cls:1000`` listed for tilt alone also
       excused wrist, and OSA-CLS at A0 10000 (e = 6.7e-8, under the 1e-7 floor of the time)
       passed a factor of 2.
     - major
     - ``dunrake/study/dcv.py`` reads misses per chip (``misses:study-dcv:CHIP:SCHEME:A0``), each
       holding its measured e and Table I's e, and fails a listed point that moves past the
       tolerance. The floor is now 1e-8; a point whose floor exceeds 10 % of e is undecided and
       fails unless listed.
     - ``tests/test_study_dcv.py::test_a_listed_point_that_drifts_fails``,
       ``::test_a_miss_listed_for_one_chip_does_not_excuse_the_other``,
       ``::test_a_point_whose_floor_exceeds_a_tenth_of_e_is_undecided_not_a_pass`` and
       ``::test_study_points_match_the_decks_charge_equations``.
   * - R21
     - 142 uS at ss (21 MHz into 1.08 pF) with cascodes at a quarter of the folding current and
       2.5 uA of bias totals 23.6 / 22.4 / 21.4 uA at input gm/ID 18 / 19 / 20, leaving 1.4 to
       3.6 uA. One-finger references spread the worst of 30 samples 4.1 to 4.6 uA above nominal.
     - blocking
     - Each reference device has a large gate area (L = 4 um, several fingers), and the search
       keeps the least folding current whose supply current, 3 sigma high, stays within 25 uA.
     - ``tests/test_size_ota.py::test_power_optimal_the_level_below_misses``; supply 23.11 uA
       nominal at tt, 24.81 uA predicted 3 sigma high, 24.26 uA the worst of the 30 extracted
       samples.
   * - R22
     - The plan's self-timed 8 um bulk switches hold 0.40 V (tt), 0.43 V (ss) and 0.53 V at ratio 5
       in steady state, and 0.71 to 0.87 V at start-up at every corner; 32 um gets 0.27 V but eq. 8
       misses by -8.6 % at ratio 5. No scheme tried holds start-up under 0.55 V.
     - blocking
     - junction_forward is judged in steady state at 0.5 V (binding) and the whole run as the
       stretch row junction_forward_startup. ``dunrake/size/pump.py`` sizes C_CP by eq. 8, which
       leaves the well switches out, and the load bench holds the drawn pump, switches in place,
       to both V_EXE rows.
     - ``tests/test_spec.py::test_pump_rows`` reads both rows (the start-up row as stretch). With
       8 um self-timed bulk switches the schematic reads 0.28 to 0.31 V in steady state and 0.62
       to 0.81 V over start-up, the latter listed as a stretch row not met (issue 12 tree).

   * - R23
     - Slow and cold (ss, 1.62 V, -40 C, a crossing corner) the schematic sized at 15 units
       (11.5 C_L) read V_EXE = 3.669 V, 9 % under eq. 8 and under the 3.9 V of the slow row: each
       transfer droops a boost node by about C_L V_EXE / C_CP, which the cross-coupled 5 V switches
       lose from their gate drive.
     - major
     - ``dunrake/size/pump.py`` keeps C_CP at 13 C_L or more (RATIO_MIN), where the cold corner comes
       within 2 % of eq. 8 (4.059 V at 17 units); the pump is drawn with 17 units.
     - ``tests/test_size_pump.py::test_the_capacitor_stays_at_ratio_min_loads_or_more``; the
       crossing runs of the extracted pump in the crossing corners' document: 4.155 V at
       ss_1v62_m40.
   * - R24
     - A wells check that accepts any closed p+ ring round a device passes a pump whose stage
       p-well has no ring of its own, because the device generator draws a ring round every NMOS:
       the planted fault pump_guard_ring_removed would escape.
     - major
     - A p-well's ring counts only when its hole holds every NMOS gate of that p-well.
     - ``tests/test_check_wells.py`` case ``device_rings_only`` reads 4;
       ``tests/test_faults.py::test_pump_guard_ring_removed_leaves_the_stage_2_nmos_unisolated``.
   * - R25
     - Magic's extraction counts the met4 top-plate strips over each MIM array's met3 bottom plate
       as wiring capacitance (0.35 to 0.36 pF a pumping capacitor of 17 units) besides the MIM
       device, which already holds that area: the extracted V_EXE reads about 0.7 % high (4.148 V
       at ss_1v62_85 in signoff's run against 4.119 V without it).
     - minor
     - ``dunrake size pump --extracted`` drops those capacitors before its runs and says so; signoff
       judges its own extraction, whose margin (6.4 % over vexe_slow) covers the difference.
     - ``tests/test_size_pump.py::test_wiring_across_a_pumping_capacitor_is_dropped_in_either_order``.
   * - R26
     - signoff refuses a command bench that never reads ``$SIGNOFF_NETLIST``: its figure might
       not belong to the circuit signed off. The wells check first read only the GDS.
     - blocking
     - ``dunrake check wells`` reads the netlist signoff extracted from the same layout and
       requires its 5 V NMOS fingers and body nets to be the GDS's gates and the design's stages
       (exit 2 otherwise, no count printed).
     - ``tests/test_check_wells.py::test_a_netlist_of_another_circuit_gives_no_count`` and
       ``::test_body_nets_other_than_the_stages_give_no_count``.
   * - R27
     - With every matched group drawn interdigitated (the mirror A B B A in one-finger units), the
       channel under the first-cut OTA's mirror row could not order its tracks: casc_l, mir_l,
       mir_r, out, vbnc and vss stubs met from both sides of the channel, each above the other
       somewhere, in every row order the search found and at every shift of the row below up to
       14 um.
     - blocking
     - ``dunrake/layout/rows.py``: plan_shifted first asks the drain and source stubs to stand clear
       of the stubs across the channel that were too near, then moves the row below; plan_layout
       tries the stackings in order of their crossings (at most STACK_TRIES). The first cut routes
       on its second stacking; wrist and tilt on their first.
     - ``tests/test_layout.py::test_a_crossing_channel_first_moves_stubs_then_the_row_below``,
       ``::test_a_channel_that_never_routes_raises_its_crossing_after_the_tries`` and
       ``::test_first_cut_layout_has_top_cell_and_ports``.
   * - R28
     - The folding sources have 13 fingers a side (the sizing's least supply current; 14 a side
       leaves no sizing inside 25 uA: ``dunrake size ota`` with even counts only, on the
       working tree before the layout commit of issue 15), so they have no exact common centroid.
     - minor
     - Each splits as 7 fingers outside and 6 inside, A B [MB3 MB6] B A: the two centroids fall
       about a finger apart, against 13 fingers side by side. Since the sizing of issue 21 the
       folding sources have 10 fingers a side (their reference, MB3 over MB3B, is a stack of two
       fingers, so each source finger carries about twice its current), which split 5 and 5.
     - ``tests/test_layout.py::test_wrist_folding_sources_split_seven_six_round_their_reference``
       (the layout of the earlier sizing, a case file).
   * - R29
     - The interdigitated layout adds wiring capacitance where the OTA is fast: against the
       earlier layout (commit 134207f) the extracted netlist's out goes from 9.7 to 14.7 fF, the
       greater folding node from 30.9 to 39.7 fF and casc_l from 14.7 to 25.6 fF (commit f1d2acc;
       `ota_wiring` of the sizing's parasitics module on each extraction). The sizing's wiring
       estimate (WIRE_ESTIMATE, 10, 15 and 12 fF, from the first layout) now reads low, so its
       prediction is 3 % high on the UGB at ss_1v62_85 (21.10 against 20.45 MHz), and the 5 %
       margin it sized for is 2.2 % after extraction.
     - major
     - Mended in part: the folding nodes' tracks no longer lie next to each other (SEPARATED_NETS),
       which took their coupling from 11.2 to 6.2 fF and the phase margin at ss_1v62_85 from 66.9 to
       68.1 deg (the same tree without the empty slot against f1d2acc, each by ``dunrake bench ota
       --netlist extracted``). Not mended: `dunrake size ota --extracted --cfg cfg/wrist.toml` with the drawn
       layout's wiring finds no sizing inside the 25 uA budget that holds the 5 % UGB margin at
       ss_1v62_85 (the best 21.00 against 21 MHz), so the sizing keeps the first layout's estimate
       and every row holds after extraction with the smaller margin. Mended with issue 21: the
       estimate is the drawn layout's (WIRE_ESTIMATE: out 14.7, folding node 39.7, casc_l 25.6 and the
       mirror's drains 13.2 fF), the sizing's model mended (R44, R45, R49), and a sizing that holds
       every row with its spread found inside 25 uA (R38).
     - signoff's spec check on both chips; ``dunrake bench ota --netlist extracted`` at the
       crossing corners (the crossing corners' document);
       ``tests/test_layout.py::test_the_folding_nodes_get_an_empty_slot_between_them_in_either_order``.
   * - R30
     - A first-order two-pole fit of the OTA model (p1 = UGB / A0, p2 = UGB / tan(90 deg - PM))
       reads the UGB about 7 % low in the ac deck: the second pole takes gain at the crossover.
     - minor
     - ``dunrake/views/ota_model.py`` (two_poles) solves the two poles exactly for the gain of one
       at the UGB and the asked phase margin there.
     - ``tests/test_views_ota_model.py`` (the fit's hand checks, and the wrist model within every
       tolerance in the ac and dcv decks).
   * - R31
     - The OTA model's output clipping (a tanh between the output range's ends) loses gain near the
       range's top sooner than the transistor OTA: its DCV gain error reads 0.0026 % against the
       transistor's 0.0013 % at tt, all at the +4 level.
     - minor
     - Not mended: inside the 0.05 % the issue asks; the range is where the transistor OTA's
       incremental gain falls to a tenth of its greatest, measured on the extracted netlist.
     - ``dunrake views ota`` (model_check.md), each run of ``make test`` through ``dunrake signoff``.
   * - R32
     - The pump model's supply current reads about 25 % under the transistor pump's at tt (0.042
       against 0.056 uA): the clock drivers' own switching is not modelled.
     - minor
     - Not mended: printed beside V_EXE in the model's check and not judged; the issue holds V_EXE
       alone (within 2 %).
     - ``dunrake views pump`` (model_check.md).

   * - R33
     - At C_CM = 1 pF the CMCV's output step, 0.3 pF x V_EXE / C_CM, is 1.26 to 1.54 V at tt, 1.12 to
       1.37 V at ss_1v62_85 and 1.41 to 1.72 V at ff_1v98_m40 across 0.9 to 1.1 V_EXE, against 1.40,
       1.22 and 1.58 V between 0.2 V and vdd - 0.2 V; the built OTA spans 0.18 to 1.36 V at tt.
     - blocking
     - Planned (architecture, section 10.1): the CMCV has its own C_CM, sized so that its whole
       excursion stays 0.1 V inside its OTA's measured output range, or a level-shift phase; the
       locked row output_headroom judges it against that range, not the rails.
     - Not built yet: ``dunrake size cmcv`` and the front-end bench (issue 28); listed in
       ``signoff/pending`` as ``cmcv:spec:output_headroom``.
   * - R34
     - A trim step of one 20 fF unit cannot meet a 0.5 % gain row: D's error is 2 r / 0.3 pF, so
       0.5 % needs a step of 1.5 fF at most, where 20 fF units leave r up to 10 fF (6.7 % at tt); the
       kit's least MIM is 2.65 fF at tt and 3.46 fF at ff.
     - blocking
     - Planned (section 10.1): the trim judged by its own row, feedthrough_residual at most 1.5 %
       (r about 2.25 fF), with the sensor's C_FT swept to points between codes; finer steps by
       series or bridged units; the absolute ratio gain judged at 2 %.
     - Not built yet: the bank (issue 28) and its drawn units (issue 29); listed as
       ``cmcv:spec:feedthrough_residual`` and ``cmcv:spec:ratio_gain_error``.
   * - R35
     - A trim search that minimises the judged row absorbs any error the bank reaches: an ideal C_D
       in the bench against a MIM C_CM (-16.3 / +18.3 % at ss / ff) is cancelled by r = -24 / +27 fF,
       and a CMCV with a 40 dB OTA reads V_OC 9.2 % low while r = +15 fF hides it.
     - blocking
     - Planned (section 10.1): the code chosen by cancellation alone (sensing capacitors removed,
       V_OC nearest its reset level), no row judged by the search that set it, and the bench's C_D
       drawn from C_CM's MIM unit.
     - Not built yet: the front-end bench (issue 28); listed as ``cli:bench-vcr``.
   * - R36
     - The excitation levels would come from a load the front end does not present: it draws 0.70 pF
       on the rotor and 0.40 pF on the bank each period (1.3 pF at 1.25 C_FT), not 0.6 pF; eq. 8 of the
       VCR paper (Section III-A) with the extraction ratio gives 4.19 V at tt and 3.67 V at ss at
       1.1 pF, under vexe_slow and the bench's levels.
     - blocking
     - Planned (section 10.1): the pump checked and resized at the front end's own load (its rows
       stand: load_capacitance is at least 0.6 pF); the bench's levels from that pump's extracted
       V_EXE, 0.95 to 1.05 times it, never above the 5.5 V rating.
     - Not built yet: issue 28 (part 3); listed as ``study:pump-front-end-load``.
   * - R37
     - The front-end benches overrun CI: 198 corner runs and 540 sample runs a chip at 12.8 CPU-s a
       run, 314 CPU-minutes for both chips with one OTA in the deck and 942 with three, against 200
       for all of ``make test``.
     - major
     - Planned (section 10.5): runs counted before locking; a sample's levels in one process from
       the settled state; the code from two runs and a check; the DCV halves in the samples as the
       OTA's Verilog-A model; at most 40 CPU-minutes a cmcv ``signoff run``.
     - Not built yet: issue 28 (part 2); listed as ``cli:bench-vcr``.
   * - R38
     - The OTA held its mismatch rows at tt only: on the extracted wrist OTA of 864132f (a probe
       outside the project, 60 samples a corner from seed 424242) 10 of 60 samples at ss_1v62_85
       read under 20 MHz (least 19.52, mean 20.36, sigma 0.43 MHz), 4 of the project's 30 (least
       19.79 MHz); each sample's UGB at ss was 0.855 times its UGB at tt; at ff_1v98_m40 the supply
       current reached 24.96 uA (mean + 3 sigma 25.51 uA), and UGB and supply correlate +0.7.
     - blocking
     - The four ``*_mismatch_corners`` rows locked; the sizing holds every AC row at every corner
       with its own predicted 3-sigma spread (``mismatch_spread``: each device's VT shifted by its
       kit sigma, R47), with the bias resized so that the spread fits: MB2 cascoded (R46), the
       folding sources' reference MB3 and MB2 stacked, the vbnc branch at half its current (R49),
       and the drawn layout's wiring in the estimate (R29). After extraction on both chips (commit
       of issue 21's sign-off, the closing note's runs) every one of 30 samples holds at both extreme
       corners.
     - signoff's spec check, rows ``*_mismatch_corners``, on both chips;
       ``tests/test_size_ota.py::test_the_spread_of_every_ac_row_is_held_at_every_corner`` and
       ``::test_each_row_over_mismatch_just_inside_and_just_past``; the predicted sigma against
       30 samples at tt, ss and ff after extraction within 30 % (``dunrake bench ota --mc 30
       --netlist extracted``, ``tests/test_bench.py::test_each_tolerance_just_inside_and_just_past``).
   * - R39
     - The SAR plan's code scale was off by a factor of two: nine bits a side swinging V_REF cover
       +-V_REF in 1024 codes, one LSB V_REF / 512; at V_OD 0.45 V (V_REF 0.9 V) the converter reads
       768 where a row written as 1024 V_OD / V_REF expects 512.
     - major
     - Planned (section 10.6): the ideal code 512 + 512 V_OD / V_REF, a quarter LSB V_REF / 2048.
     - Not built yet: the SAR loop (architecture section 10.6, locked when the CMCV is signed off;
       no issue filed yet); listed as ``sar:*``.
   * - R40
     - The SAR logic cannot be a signed-off macro inside an analog block: kind analog has no macro
       key and no levels check; ``sar``'s DRC adds Magic's full rules, and the digital flow's copy of
       some sky130 cells breaks licon.8a: the logic passes alone and fails inside ``sar``.
     - blocking
     - Planned (section 10.6): the logic judged flat as a cell of ``sar``, its schematic over the
       kit's transistor-level cell models, its GDS streamed with the kit's cells, ``magic = true`` in
       its own block sign-off, a ``[[rebuilt]]`` entry.
     - Not built yet: as R39; listed as ``sar:*``.
   * - R41
     - Code density at transistor level overruns CI: 8192 conversions a chip at about 1.6 CPU-s each,
       over 218 CPU-minutes a chip, against 73 CPU-minutes left of the budget.
     - major
     - Planned (section 10.6): DNL and INL from the extracted bit weights and the comparator's
       threshold at each bit in a post script, checked against transistor-level conversions round
       the major carries, and once against a ramp outside CI.
     - Not built yet: as R39; listed as ``sar:*``.
   * - R42
     - DNL and INL judged at nominal cannot see the comparator: monotonic switching walks its common
       mode from 0.81 V to 0.36 V; an offset that moves 0.88 mV with it is 0.5 LSB of DNL at code 512;
       an NMOS latch has V_GS at most 0.36 V at the last bit.
     - major
     - Planned (section 10.6): DNL, INL and missing codes over 30 mismatch samples and at three
       corners; a PMOS input pair or a switching scheme that holds the common mode.
     - Not built yet: as R39; listed as ``sar:*``.
   * - R43
     - The reference row would be judged on a tt model whose fallback cannot pass: the OTA's
       Verilog-A model is fitted at tt with no slew limit; the first bit's dip needs about six time
       constants to V_REF / 2048, so a bit period that passes on the model leaves the real OTA at ss
       2.4 times over, every draw recovering on the slower rising slew (R50); a sampled reference
       capacitor needs about 75,000 C_u (200 pF) for 0.5 LSB.
     - blocking
     - Planned (section 10.6): the row judged in ``sar``'s sign-off at three corners with the
       extracted CMCV driving the reference; the capacitor option dropped.
     - Not built yet: as R39; listed as ``sar:*``.
   * - R44
     - The sizing took the gm/ID tables' cdb (the drain charge's pull from the body, a
       transcapacitance) as each drain's own capacitance: 54 fF on the folding sources at ss, where a
       simulation of the folding node's impedance on the schematic found 25 fF in all; its folding
       pole read 83 MHz against 310 MHz, and its mirror pole likewise low.
     - major
     - A node's capacitance is now the tables' cgd, cgs or cgg and the diffusions' junctions as the
       layout draws a finger (``junction``: capbd of one 2 um finger with AD 0.29 um2 and PD 2.29 um,
       fitted at four reverse biases); the mirror path is the diode closed through its cascode, a
       second-order gain. Against the schematic with the drawn junctions and wiring as lumped
       capacitors the prediction then read the UGB 1.6 to 2.6 % low and the phase margin 1 to 2.3 deg
       high (wrist, three corners).
     - ``tests/test_size_ota.py::test_junction_capacitance_against_the_kits_capbd`` and the
       prediction against the extracted OTA in ``dunrake bench ota --netlist extracted``
       (UGB within 10 %, phase margin within 5 deg, every corner).
   * - R45
     - The UGB took the input pair's gm whole, but the folding node's own conductance (the pair's and
       the folding source's gds against the cascode's gm) takes part of the signal current: with the
       output held, the simulated transconductance was 135.1 uS against the pair's 143.2 uS at
       ss_1v62_85 (5.6 % short), and the DC gain read 0.5 dB high.
     - major
     - The prediction carries fold_share, the cascode's share of the pair's signal current, in the
       UGB and the DC gain; the DC gain then agrees within 0.1 dB.
     - ``tests/test_size_ota.py::test_ugb_prediction_against_hand_calculation`` (gm times
       fold_share over 1.03 pF).
   * - R46
     - The folding sources' reference MB2 worked at 1.2 to 1.4 V of VDS against MB1's 0.15 V, so the
       folding current grew 4 % from ss_1v62_85 to ff_1v98_m40 (supply 22.78 against 23.69 uA on the
       signed-off OTA of 864132f) and the supply row bound at ff while the UGB row bound at ss.
     - major
     - MB2C, a cascode on MB2 with its gate on vbnc as MB1C's, holds MB2's drain where MB1C holds
       MB1's; the supply current then moves under 2 % between the corners.
     - The prediction table's supply column at the three corners, against the extracted OTA in
       ``dunrake bench ota --netlist extracted`` (within 5 %).
   * - R47
     - The UGB's largest spread over mismatch is the mirror's gain, not the references: half the
       signal passes the mirror, so its gain error moves the UGB by half of it. On the schematic at
       ss one sigma of M9's or M10's VT moved the UGB by 0.27 MHz, MB1's by 0.22 MHz, every other
       device's by 0.06 MHz or less (a probe: each gate shifted by its kit sigma, one at a time).
     - major
     - ``mismatch_spread`` holds the mirror's output against its diode as a source of its own
       (twice one device's variance) beside each device and each matched pair's common shift; the
       mirror's size is a choice of the sizing's search.
     - ``tests/test_size_ota.py::test_a_sources_weight_is_its_variance_against_one_devices`` and
       the predicted sigma against 30 samples after extraction (R38).
   * - R48
     - The gm/ID tables' VDS step of 50 mV reads a stacked current source wrong: its finger at the
       rail works at 20 to 90 mV of VDS, where the current rises steeply, and linear interpolation
       from 0 to 50 mV read it up to 29 % low; the stacked MB2 read 0.821 against 0.869 uA simulated
       at tt, and the supply 5 to 9 % under the extracted OTA.
     - major
     - The 1.8 V tables step VDS by 25 mV (the 5 V tables keep 50 mV); MB2's stack then reads within
       2 % of the simulation at the three corners.
     - ``tests/test_lut.py::test_real_table_header`` (the grid) and the supply current against the
       extracted OTA in ``dunrake bench ota --netlist extracted`` (within 5 %).
   * - R49
     - The prediction's phase margin read about 3 deg above the extracted OTA's on the drawn layout
       (2.85, 3.14 and 2.99 deg at tt, ss_1v62_85 and ff_1v98_m40, wrist), beyond what the lumped
       wiring estimate carries (the folding nodes' coupling to each other and to the output, the
       tail's and the mirror drains' own poles), so a sizing holding 2 deg over the phase margin row
       at 3 sigma held about -1.
     - major
     - PM_LAYOUT_DEG (3 deg), measured on that layout, comes off the predicted phase margin; the
       margins over the rows then keep their meaning.
     - The phase margin against the extracted OTA in ``dunrake bench ota --netlist extracted``
       (within 5 deg at each corner).
   * - R50
     - The OTA slews slower rising than falling (2.59 against 9.90 V/us at tt on the extracted OTA of
       864132f, 20 to 80 % of a 0.5 V step in a follower; 1.96 against 10.14 V/us on the OTA of
       issue 21, whose tail is the larger share of its folding current): on a rising step the tail
       source, in triode at the step's low level and lifted with the output through the right input
       device, sinks more than the folding current, so the right cascode branch gives the output
       about 2 I_fold - I_tail; on a falling step the mirror sinks the whole folding current.
     - minor
     - Not mended: a folding current at least the tail's costs the supply row (about 10 uA more), and
       a smaller tail costs the UGB rows; the figure is printed in the datasheet's characterisation,
       and the SAR's reference row (R43) is to be judged on the extracted CMCV, whose recovery is this
       rising slew.
     - ``dunrake bench ota --characterise`` (the datasheet's characterisation) and
       ``tests/test_bench_characterise.py`` (the falling slew against I_fold over the load).
   * - R51
     - The project's own checks read short or empty input as a result: the matching study measured a
       plan whose primitive was read back with fewer fingers than the design gives as if whole (4 of
       6 fingers of M1 read 4 / 4); the GDS comparison passed two empty cells; a held e of 0 in a
       DCV study row would have let a point within 1e-8 of zero agree; a held V = 0 in a pump study
       row ended in ZeroDivisionError; a binary netlist or design ended in a traceback.
     - major
     - Each is refused naming the file and value: the matching study holds each device's fingers
       to the design's m, the primitives read back hold one strip more than their fingers, the
       comparison refuses a cell with no shape on its layers, the studies' readers refuse a held
       figure of 0 or less, and the netlist and design readers refuse bytes that are not UTF-8.
     - ``tests/test_study_matching.py::test_a_plan_one_finger_short_is_refused_naming_the_device``,
       ``tests/test_layout.py::test_a_primitive_read_back_with_other_than_one_strip_more_than_its_fingers_is_refused``,
       ``tests/test_layout_writers.py::test_an_empty_cell_is_refused_naming_the_file``,
       ``tests/test_study_dcv.py::test_a_held_e_of_zero_or_below_is_refused_at_read_time``,
       ``tests/test_study_pump.py::test_a_held_figure_of_zero_or_below_is_refused_at_read_time``,
       ``tests/test_check_wells.py::test_a_garbled_netlist_line_or_a_binary_netlist_exits_2_naming_file_and_line``,
       ``tests/test_design.py``.
   * - R52
     - Bad command lines and limits ended in a traceback or blamed the wrong file: ``dunrake study
       dcv|pump --workers 0`` (and -3) ended in a traceback, exit 1; a limits file of kit ``nokit``
       was taken by ``dunrake lut --limits`` (no command read the kit); ``lut --corners zz`` blamed
       signoff/ota.limits.toml.
     - minor
     - The study commands refuse a worker count under 1 in one line, exit 2; every limits file is
       refused unless its kit is sky130; an unknown table corner is blamed on ``--corners``.
     - ``tests/test_study_dcv.py``, ``tests/test_study_pump.py`` and ``tests/test_study_matching.py``
       (``test_a_worker_count_under_1_exits_2_naming_it``), ``tests/test_spec.py::test_bad_limits_refused``
       (limits_nokit, limits_no_kit), ``tests/test_lut.py::test_a_limits_file_of_another_kit_exits_2_naming_it``
       and ``test_an_unknown_corner_is_blamed_on_the_command_line``.
   * - R53
     - Tests that could not fail where they should: a test named by a ``misses:`` row was a
       non-strict expected failure, so it could never fail and a pass went unreported; the matching
       study's net-length test repeated the code it checked; limits had no case just past them (the
       wells check's edge band, the pump study's 0.5 % hold and its settled limit, the matching
       study's m3 length limit, RATIO_CEILING, the OTA model's output range on its low side, the DCV
       study's not-settled check); the DCV deck's gain error and nonlinearity were tried with equal
       errors at every level only; the one-token mutant ``least * (1 - margin)`` at the pump
       sizing's reported bound survived the whole run.
     - major
     - A listed test runs as a strict expected failure and one that passes fails CI saying its row
       must go; the net lengths are worked by hand from the case's plan; each limit has a case just
       inside and just past; the deck is run on unequal errors, largest first and largest last; the
       pump sizing's margin is held on the safe side of its row.
     - ``tests/test_pending.py::test_a_listed_miss_is_an_expected_failure_and_a_listed_pass_fails``,
       ``tests/test_study_matching.py::test_net_length_adds_tracks_stubs_and_joins``,
       ``tests/test_check_wells.py::test_the_nwell_edge_band_reads_short_by_0_01_um_and_not_at_or_past_it``,
       ``tests/test_dcv_bench.py::test_unequal_level_errors_take_the_worst_level``,
       ``tests/test_size_pump.py::test_a_figure_over_its_row_but_under_the_margin_is_a_miss``;
       just past the limits: ``tests/test_study_pump.py::test_a_listed_point_holds_while_eq_8_moves_under_half_a_percent``
       and ``test_settled_just_under_the_limit_and_not_at_or_just_past_it``,
       ``tests/test_study_matching.py::test_m3_lengths_within_ten_percent_of_the_longer_in_either_order``,
       ``tests/test_views_pump_model.py::test_ratio_just_past_the_ceiling_or_at_zero_raises``,
       ``tests/test_size_pump.py::test_a_record_ratio_just_past_the_ceiling_or_at_zero_fails_naming_it``,
       ``tests/test_views_ota_model.py::test_output_range_low_side_just_inside_and_just_past``,
       ``tests/test_study_dcv.py::test_a_point_still_moving_at_its_last_conversion_fails``.
   * - R54
     - The pump read 13.4 % under eq. 8 at C_CP = 5 C_L (VCR paper, Section III-A), listed as a miss on
       both chips: its output switch MP2A had its gate on b2, whose low level in the load's half is
       mid, so it ended each transfer in subthreshold (Vsg - |Vth| -0.39 V, a2 a volt over the load;
       19.9 % under eq. 8 by hand from the tt table), and stage 1's PMOS sat on stage 2's well, two
       volts over their sources. Redrawn, stage 1's own n-well let mid rise 0.51 V over it at ff at
       the clock's rising edge, and with the p-wells at the stage inputs the start-up forward bias
       read 0.73 to 0.96 V after extraction.
     - major
     - MP2A gated by b1 (at vdd in the load's half), MP2B gone; stage 1's PMOS in an n-well of their
       own outside the deep n-well with its n+ ring (mvnwell_draw), on the higher of a1 and b1 through
       12 um switches and tied to mid by 2 um; stage-2 bulk switches 32 um; switches 8/16 um; stage
       1's p-well on vss and stage 2's on the lower of a2 and b2 through 4 um NMOS. At tt the study
       reads -2.00 % at ratio 5 and -0.82 % at ratio 20; after extraction junction_forward reads at
       most 0.367 V and the start-up 0.479 V (ff_1v98_m40), SIGNOFF PASS on both chips (a6a54f1); the
       misses, study:pump-prediction and the start-up stretch row left signoff/pending.
     - ``dunrake study pump`` and ``dunrake study pump --budget`` (doc/studies/pump.md),
       ``signoff run signoff/pump.toml -D cfg=wrist`` and ``-D cfg=tilt``,
       ``tests/test_study_pump.py::test_a_point_at_another_corner_just_inside_or_just_past_3_percent_is_printed_never_counted``,
       ``tests/test_study_pump.py::test_eq_8_with_the_switch_drop_against_a_hand_calculation``,
       ``tests/test_study_pump.py::test_the_threshold_bound_and_the_subthreshold_allowance_against_a_hand_calculation``,
       ``tests/test_bench_pump.py::test_the_junctions_read_follow_the_redrawn_wells``,
       ``tests/test_layout_pump.py::test_stage_1_has_its_own_nwell_and_ring_clear_of_the_deep_nwell``,
       ``tests/test_check_wells.py::test_the_redrawn_pump_groups_its_p_well_switches_with_stage_2``,
       ``tests/test_size_pump.py::test_size_pump_writes_the_schematic_and_its_bench``.
   * - R55
     - A reference from vdd left the bias loop off: MB1C and MB2C take vbnc, made only from vbp.
     - blocking
     - MS1, vdd into vbnc gated by ibias; off at rest (VGS -0.13 to -0.18 V).
     - ``tests/test_ota_startup.py``; rows startup_ramp, startup_release.
   * - R56
     - Datasheets gave 1 uA into ibias without saying every figure holds only at exactly 1 uA.
     - minor
     - Operating conditions say so; no tolerance of the reference current is covered.
     - ``tests/test_views_datasheet.py::test_the_ota_conditions_say_the_figures_hold_at_exactly_1_ua_and_no_tolerance``.

Smaller points of the first round, without an id: laygo2 imports PyYAML and matplotlib without
declaring them, so ``pyproject.toml`` declares both; laygo2's Magic export names the top cell
LIB_CELL, so ``dunrake/layout/magic.py`` renames it (``tests/test_layout.py::test_first_cut_layout_has_top_cell_and_ports``).
The two layout writers (Magic through laygo2, and klayout.db with the primitives and ring cells as
Magic wrote them) are compared by XOR on the conductor and well layers and by count, area and XOR
on cut and implant layers (``tests/test_layout_writers.py``: zero on the first-cut OTA and on
wrist's; a met2 track moved 5 nm, a via1 cut dropped and a via1 cut moved 5 nm each fail).
