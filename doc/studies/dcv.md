# Study: behavioural DCVs against Table I

Reference: "Voltage Control Ratiometric Readout Technique with Improved Dynamic Range and
Power-efficiency for Open-loop MEMS Capacitive Accelerometer" (the VCR paper), Section III-C,
Figs. 6 to 8, Table I and Appendix.

Runs: `dunrake study dcv --cfg cfg/wrist.toml` and `--cfg cfg/tilt.toml`, ngspice-45, on the sources
of commit e2b7ac5 (the study's code and signoff/pending as committed there). Every figure below
is from those two runs. Each run also writes its tables to `build/NAME/study_dcv.txt`, and its
decks and logs to `build/runs/study_dcv/NAME/SCHEME/`.

## What is compared

The sympy side is `dunrake/theory/dcv.py`. It solves each scheme's transfer function from the
Appendix's charge equations: eq. 6 without OSA for the traditional scheme, eqs. 1 to 6 for OSA,
eqs. 8 and 9 for CLS, and eqs. 11 to 13 for OSA-CLS. All four equal the printed Table I forms, and
e = 1 - T of the printed form is the study's reference. beta = C_D/(C_P + C_S + C_CM) is 0.00377
for wrist and 0.00870 for tilt. The least whole A0 whose OSA-CLS error meets 0.5 % is 103 (wrist)
and 74 (tilt).

The ngspice side is one deck a scheme, rendered from `dunrake/templates/study/`. The project's copy
of the paper holds the figures' captions but not their drawings, so the decks follow the text of
Section III-C and the Appendix's account of which capacitor samples or holds what in each phase.
Each deck's comment block gives its phases and its charge equations. Each deck holds the chip's
capacitors, a VCVS of gain A0 and the project's one switch model (ron 1 kohm, roff 1e18 ohm). The
sensing pair C_S1 + C_S2 = C_S is stepped in opposite senses by V_R, so that V_O(ideal) = 0.5 V,
and C_CM and C_P load the sensing node.

One ngspice process a scheme runs the self-test at A0 = 1e9 and then A0 = 100, 300, 1000, 3000 and
10000. The traditional and CLS decks run 3 conversions a point, because every capacitor is reset
each conversion. The OSA and OSA-CLS decks run 80, because C_OSA carries the error from one
conversion to the next. The gain error is read at the end of the last conversion's output phase,
and at the same instant of the conversion before, interpolated between the two time points around
it. A point whose two readings differ by more than a hundredth of its tolerance fails as not
settled.

Agreement means |e_ngspice - e_sympy| <= max(2 % of e, 1e-8), and 1e-8 at the self-test. The floor
was 1e-7 until commit e2b7ac5. It fell to 1e-8 once the previous conversion was read at the same
instant as the last one: before, the nearest time point read a slightly earlier moment of a plateau
that drifts by what the open switches leak, and the self-test's last two conversions differed by
3.4e-10. A point whose tolerance exceeds 10 % of its e is undecided: agreement there could not tell
a factor of 2, so it never counts as a pass and must be listed.

## Self-test (A0 = 1e9)

| scheme | e sympy wrist | e ngspice wrist | e sympy tilt | e ngspice tilt |
|---|---|---|---|---|
| traditional | 2.65000e-07 | 2.70900e-07 | 1.15000e-07 | 1.20901e-07 |
| OSA | 2.65000e-16 | -4.84217e-11 | 1.15000e-16 | -5.15379e-11 |
| CLS | 7.02250e-14 | 4.89933e-09 | 1.32250e-14 | 4.89917e-09 |
| OSA-CLS | 7.02250e-23 | -4.98483e-11 | 1.32250e-23 | -5.05620e-11 |

The largest difference is 5.9e-9 (traditional, both chips), against the 1e-8 allowed. 4.9e-9 of it
is what the reset switch's roff leaks across C_D in a phase (0.5 V / 1e18 ohm x 100 us = 5e-23 C,
5e-9 of C_D's 1e-14 C); the other 1e-9 is the difference between Table I's 1/beta and the deck's
1 + 1/beta at this A0.

## Sweep, wrist

| scheme | A0 | e sympy | e ngspice | difference | tolerance | of e | verdict |
|---|---|---|---|---|---|---|---|
| traditional | 100 | 7.26027e-01 | 7.26776e-01 | +7.486e-04 | 1.45e-02 | 2 % | agrees |
| traditional | 300 | 4.69027e-01 | 4.69965e-01 | +9.381e-04 | 9.38e-03 | 2 % | agrees |
| traditional | 1000 | 2.09486e-01 | 2.10111e-01 | +6.244e-04 | 4.19e-03 | 2 % | agrees |
| traditional | 3000 | 8.11639e-02 | 8.14452e-02 | +2.813e-04 | 1.62e-03 | 2 % | agrees |
| traditional | 10000 | 2.58159e-02 | 2.59108e-02 | +9.490e-05 | 5.16e-04 | 2 % | agrees |
| OSA | 100 | 2.55668e-02 | 2.56608e-02 | +9.400e-05 | 5.11e-04 | 2 % | agrees |
| OSA | 300 | 2.92608e-03 | 2.93708e-03 | +1.101e-05 | 5.85e-05 | 2 % | agrees |
| OSA | 1000 | 2.64665e-04 | 2.65664e-04 | +9.984e-07 | 5.29e-06 | 2 % | agrees |
| OSA | 3000 | 2.94338e-05 | 2.95448e-05 | +1.110e-07 | 5.89e-07 | 2 % | agrees |
| OSA | 10000 | 2.64973e-06 | 2.65968e-06 | +9.950e-09 | 5.30e-08 | 2 % | agrees |
| CLS | 100 | 5.27116e-01 | 5.29631e-01 | +2.515e-03 | 1.05e-02 | 2 % | agrees |
| CLS | 300 | 2.19986e-01 | 2.22028e-01 | +2.042e-03 | 4.40e-03 | 2 % | agrees |
| CLS | 1000 | 4.38845e-02 | 4.44931e-02 | +6.087e-04 | 8.78e-04 | 2 % | agrees |
| CLS | 3000 | 6.58757e-03 | 6.69398e-03 | +1.064e-04 | 1.32e-04 | 2 % | agrees |
| CLS | 10000 | 6.66460e-04 | 6.77886e-04 | +1.143e-05 | 1.33e-05 | 2 % | agrees |
| OSA-CLS | 100 | 5.21897e-03 | 1.10255e-02 | +5.807e-03 | 1.04e-04 | 2 % | listed miss |
| OSA-CLS | 300 | 7.30850e-04 | 9.47250e-04 | +2.164e-04 | 1.46e-05 | 2 % | listed miss |
| OSA-CLS | 1000 | 4.38406e-05 | 4.65162e-05 | +2.676e-06 | 8.77e-07 | 2 % | listed miss |
| OSA-CLS | 3000 | 2.19513e-06 | 2.24556e-06 | +5.043e-08 | 4.39e-08 | 2 % | listed miss |
| OSA-CLS | 10000 | 6.66393e-08 | 6.77777e-08 | +1.138e-09 | 1.00e-08 | 15 % | undecided (listed) |

## Sweep, tilt

| scheme | A0 | e sympy | e ngspice | difference | tolerance | of e | verdict |
|---|---|---|---|---|---|---|---|
| traditional | 100 | 5.34884e-01 | 5.37037e-01 | +2.153e-03 | 1.07e-02 | 2 % | agrees |
| traditional | 300 | 2.77108e-01 | 2.78846e-01 | +1.738e-03 | 5.54e-03 | 2 % | agrees |
| traditional | 1000 | 1.03139e-01 | 1.03943e-01 | +8.036e-04 | 2.06e-03 | 2 % | agrees |
| traditional | 3000 | 3.69181e-02 | 3.72272e-02 | +3.091e-04 | 7.38e-04 | 2 % | agrees |
| traditional | 10000 | 1.13693e-02 | 1.14670e-02 | +9.773e-05 | 2.27e-04 | 2 % | agrees |
| OSA | 100 | 1.12580e-02 | 1.13547e-02 | +9.678e-05 | 2.25e-04 | 2 % | agrees |
| OSA | 300 | 1.27191e-03 | 1.28296e-03 | +1.105e-05 | 2.54e-05 | 2 % | agrees |
| OSA | 1000 | 1.14872e-04 | 1.15871e-04 | +9.987e-07 | 2.30e-06 | 2 % | agrees |
| OSA | 3000 | 1.27734e-05 | 1.28844e-05 | +1.110e-07 | 2.55e-07 | 2 % | agrees |
| OSA | 10000 | 1.14988e-06 | 1.15983e-06 | +9.948e-09 | 2.30e-08 | 2 % | agrees |
| CLS | 100 | 2.86101e-01 | 2.89725e-01 | +3.625e-03 | 5.72e-03 | 2 % | agrees |
| CLS | 300 | 7.67891e-02 | 7.83095e-02 | +1.520e-03 | 1.54e-03 | 2 % | agrees |
| CLS | 1000 | 1.06377e-02 | 1.09000e-02 | +2.623e-04 | 2.13e-04 | 2 % | listed miss |
| CLS | 3000 | 1.36295e-03 | 1.39909e-03 | +3.614e-05 | 2.73e-05 | 2 % | listed miss |
| CLS | 10000 | 1.29260e-04 | 1.32785e-04 | +3.525e-06 | 2.59e-06 | 2 % | listed miss |
| OSA-CLS | 100 | 2.83268e-03 | 4.02243e-03 | +1.190e-03 | 5.67e-05 | 2 % | listed miss |
| OSA-CLS | 300 | 2.55113e-04 | 2.82189e-04 | +2.708e-05 | 5.10e-06 | 2 % | listed miss |
| OSA-CLS | 1000 | 1.06270e-05 | 1.10089e-05 | +3.819e-07 | 2.13e-07 | 2 % | listed miss |
| OSA-CLS | 3000 | 4.54165e-07 | 4.66812e-07 | +1.265e-08 | 1.00e-08 | 2.2 % | listed miss |
| OSA-CLS | 10000 | 1.29247e-08 | 1.32281e-08 | +3.034e-10 | 1.00e-08 | 77.4 % | undecided (listed) |

## How a miss is listed

Each point that misses Table I, and each undecided point, is a row of signoff/pending keyed by its
chip, `misses:study-dcv:CHIP:SCHEME:A0`. The row holds the e that ngspice gave and Table I's e when
it was listed (`e = 1.10255e-02, Table I 5.21897e-03: ...`). The study passes a listed point only
while both stay within the tolerance of the held values, and fails it as LISTED MISS MOVED when
either moves. A row of one chip does not excuse the other chip's point. Wrist lists the five
OSA-CLS points; tilt lists the five OSA-CLS points and CLS at 1000, 3000 and 10000. OSA-CLS at
A0 = 3000 joined the list on both chips when the floor fell to 1e-8 (+2.3 % wrist, +2.8 % tilt), and
OSA-CLS at 10000 is undecided on both (the floor is 15 % and 77 % of its e).

## Why the decks miss Table I: the analysis

Every ngspice point of both chips lies within 1e-8 of the settled error solved from its own deck's
charge equations (`theory.dcv.as_drawn_error`, held by
tests/test_study_dcv.py::test_study_points_match_the_decks_charge_equations), so the simulator does
what the decks are drawn to do. The decks follow the paper's text, not its drawings, so a
difference of drawing is not ruled out. The analysis below finds approximations in the Appendix
that account for each miss.

1. The Appendix writes the charge on C_D as C_D V_O, where it is C_D (V_O - V_G). That puts
   k = 1 + 1/beta where Table I has 1/beta, so e is (1 + beta) times the printed form at large A0:
   +0.38 % (wrist) and +0.87 % (tilt) for the traditional and OSA schemes, inside the tolerance.
2. In the CLS scheme's phase 3, the output is a floating node of C_LS and C_D, and C_D's charge
   shares with C_LS, where eq. 9 takes the level shift as exactly the estimate. The deck's error
   tends to (1 + beta)(1 + beta + C_D/C_LS) times the printed one: 1.018 for wrist, inside 2 %, and
   1.028 for tilt, outside 2 % from A0 = 1000 on.
3. Eq. 11 takes the OSA-CLS amplifier's phase-3 swing from the CLS-only result, beta A0/(1 + beta
   A0)^2 per volt of output (0.199 at A0 = 100, wrist). In the OSA-CLS circuit the output ends near
   V_O(ideal), so the swing is the whole estimate error, 1 - V_O(phase 2)/V_O(ideal) (0.419 there).
   Eq. 12 makes the error proportional to that swing, hence 2.1 times the printed error at A0 = 100.
   The two swings meet as beta A0 grows (1.06 at 1000 and 1.014 at 10000, wrist), which leaves the
   factor of item 2.

A consequence for the OTA: as drawn, the OSA-CLS DCV needs A0 = 145 (wrist) and 91 (tilt) for 0.5 %,
not 103 and 74; at A0 = 103 its error is 1.04 % (wrist). The specification's 60 dB row (A0 = 1000)
binds above both.

## The planted fault

tests/faults/transfer_drops_one_plus_a0.patch drops (1 + A0) from the OSA-CLS form. On a patched copy
of commit e2b7ac5 the study exits 1 with TRANSFER FUNCTION MISMATCH (wrist, run while writing this
report): the Table I check reports that the OSA-CLS form no longer equals its Appendix derivation,
and each listed OSA-CLS point fails as LISTED MISS MOVED, because Table I's e moved from the value
its row holds (at A0 = 100, from 5.219e-3 to 0.527). signoff judges the fault on both chips in each
`signoff run signoff/ota.toml`; its verdict on commit e2b7ac5 is in that commit's CI run (the
faults check: 3 of 3 caught on wrist and tilt).

## Simulator settings found necessary

- ngspice's default solver (Sparse) failed the OSA-CLS deck with roff 1e18 ohm (node voltages of
  1e26 V, or "Timestep too small"); the switch template sets `.options klu`.
- With trapezoidal integration at reltol 1e-3, the traditional deck's self-test error came out
  1.8e-5 off its charge balance; gear at reltol 1e-6 gives the figures above.
- `meas` keeps 7 digits, so the decks read the output from the vector by index.
- A 50 us largest step let ngspice step over switch edges (errors of 60 printed, which the judging
  fails); the decks use 10 us.

Run time: 8.7 s wall and 11.3 CPU-s (wrist), 10.1 s and 12.4 CPU-s (tilt), four ngspice processes
each, on 2 workers while other jobs ran.

## Bench and run constants and the runs behind them

Figures and histories that stood in comments and docstrings of the benches, the studies and the
core modules until issue 23 moved them here, an entry per constant: its value, what it holds, the
old text quoted as it stood, and the run it names. Where that text named no run, the entry says so;
the commit given is the one whose sources first held the text (`git log -S`), not a run.

- `EXPECTED_S` (`dunrake/bench/judge.py`) = 10 s for the ac, op and offset decks, 180 s for dcv,
  15 s for load: a run's expected wall time; ngspice is killed at ten times it (`HANG_FACTOR` of
  `dunrake/spice.py`). The comment read: "The dcv deck is nine transients of eight conversions:
  about 20 s on wrist's schematic, 3 min on its extracted netlist at tt. The pump's load deck is one
  transient of 30 clock periods: 5 to 9 s on wrist's schematic." Run not named in the source
  comment; the dcv sentence came in with commit aa09f74, the load sentence with commit 22727f7.
- `EXTRACT_HANG_S` (`dunrake/bench/judge.py`) = 600 s: a `signoff extract` still running after it
  fails as hung. The comment read: "`signoff extract` takes seconds". Run not named in the source
  comment; the comment came in with commit fa7df0c.
- `EXPECTED_S` (`dunrake/bench/characterise.py`) = 5 s for the noise deck, 30 s for step, 5 s for
  rejection: as above, for `dunrake bench ota --characterise`. The comment read: "The step deck on
  wrist's extracted netlist at ss_1v62_85 took 18 s; the others 1 to 2 s". Run not named in the
  source comment; the comment came in with commit b0fce49.
- `DCV_CONVERSIONS` (`dunrake/bench/dcv.py`) = 8: conversions a level of the OTA's DCV deck, from
  rest; the last is read. The comment read: "from rest the OTA powers up in the first conversion;
  the hold capacitor's error then shrinks about 15 times a conversion, so the eighth is within 1e-6 V
  of the next (wrist, tt)". Run not named in the source comment; the comment came in with commit
  bca26eb.
- `PUMP_CYCLES` (`dunrake/bench/pump_deck.py`) = 30: clock periods of the pump's load deck from the
  supply ramp. The comment read: "V_EXE moves under 1e-5 a period by the twentieth (wrist, tt)". Run
  not named in the source comment; the comment came in with commit 3de2bf3.
- `SELF_TEST_TOLERANCE` (`dunrake/study/dcv.py`) = 1e-8: the study's floor at the self-test. The
  comment read: "the self-test's worst difference is 5.9e-9 (the traditional deck's reset switch
  leaks 4.9e-9 of C_D's charge through roff in a phase), so 1e-8 holds it". Run not named in the
  source comment; the same figures stand in "Self-test (A0 = 1e9)" above, from the runs on commit
  e2b7ac5, the commit the comment came in with.
- `CYCLES` (`dunrake/study/dcv.py`) = 3 for the traditional and CLS decks, 80 for OSA and OSA-CLS:
  conversions a point, the last two judged. The comment read: "the traditional and CLS decks reset
  every capacitor each conversion, so the second equals the first; OSA's error at A0 = 100 (wrist)
  shrinks by k/(k + A0) = 0.73 a conversion (k = 1 + 1/beta), so 80 conversions leave 1e-11 of it."
  Run not named in the source comment (0.73 follows from wrist's beta = 0.00377 in "What is
  compared" above); the comment came in with commit 5382404.
- `MAX_STEP_US` (`dunrake/study/dcv.py`) = 10: the study decks' largest time step, us. The comment
  read: "at 50 us ngspice stepped over switch edges and the OSA-CLS deck printed errors of 60, which
  the judging fails". Run not named in the source comment (the same finding stands in "Simulator
  settings found necessary" above); the comment came in with commit 5382404.
- `control_lines` (`dunrake/study/dcv.py`): the previous conversion's gain error is read at the same
  instant as the last one's, interpolated, not at the nearest time point. Its docstring read: "(3e-10
  of difference at the self-test)". Run not named in the source text ("What is compared" above gives
  3.4e-10 for the self-test's last two conversions before commit e2b7ac5); the text came in with
  commit e2b7ac5.
- `SPICEINIT` (`dunrake/spice.py`): every run's start-up file, which reads the kit's models in
  ngspice's HSPICE compatibility mode (`set ngbehavior=hsa`), as signoff does. The comment read:
  "without it, the OTA's DC gain at ss_1v62_85 came out 0.5 dB higher". Run not named in the source
  comment; the comment came in with commit ea992ae.
- `model_lines` (`dunrake/spec.py`): the model cards of a corner's `.lib` section written out with
  whole paths. Its docstring read: "Written out, they also load in 0.2 s where the .lib line takes
  about 9 s (one nfet_01v8 deck at ss, same drain current from both)." Run not named in the source
  text; the text came in with commit e4dd778.
