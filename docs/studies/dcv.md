# Study: behavioural DCVs against Table I

Reference: "Voltage Control Ratiometric Readout Technique with Improved Dynamic Range and
Power-efficiency for Open-loop MEMS Capacitive Accelerometer" (the VCR paper), Section III-C,
Figs. 6 to 8, Table I and Appendix.

Command: `dunrake study dcv --cfg cfg/wrist.toml` and `--cfg cfg/tilt.toml`, run on a clean clone of
commit 5382404 (ngspice-45); every figure below is from those two runs. Each run also writes its
tables to `build/NAME/study_dcv.txt` and its decks and logs to `build/runs/study_dcv/NAME/SCHEME/`.

## What is compared

- sympy (`dunrake/theory/dcv.py`): each scheme's transfer function solved from the Appendix's charge
  equations (traditional: eq. 6 without OSA; OSA: eqs. 1 to 6; CLS: eqs. 8 and 9; OSA-CLS: eqs. 11
  to 13), found equal to the printed Table I form for all four; e = 1 - T of the printed form is the
  study's reference. beta = C_D/(C_P + C_S + C_CM) = 0.00377 (wrist), 0.00870 (tilt); the least whole
  A0 whose OSA-CLS error meets 0.5 % is 103 (wrist) and 74 (tilt).
- ngspice: one deck a scheme (`dunrake/templates/study/dcv_*.sp.j2`). The project's copy of the
  paper holds the figures' captions, not their drawings, so the decks follow the text of Section
  III-C and the Appendix's account of Fig. 13 (which capacitor samples or holds what in which
  phase); each deck's comment block gives its phases and charge equations. Each has the chip's
  capacitors, a VCVS of gain A0 and the project's switch model (ron 1 kohm,
  roff 1e18 ohm, `templates/switch.spice.j2`). The sensing pair C_S1 + C_S2 = C_S is stepped in
  opposite senses by V_R so that V_O(ideal) = 0.5 V; C_CM and C_P load the sensing node. One ngspice
  process a scheme runs A0 = 1e9 (self-test) and then 100, 300, 1000, 3000, 10000: 3 conversions a
  point for the traditional and CLS decks (every capacitor is reset each conversion), 80 for OSA
  and OSA-CLS (C_OSA carries the error from one conversion to the next). The gain error is read
  at the end of the last conversion's output phase and of the one before; a point whose two
  differ by more than a hundredth of its tolerance fails as not settled.
- Agreement: |e_ngspice - e_sympy| <= max(2 % of e, 1e-7), and 1e-7 at the self-test.

## Self-test (A0 = 1e9)

| scheme | e sympy | e ngspice wrist | e ngspice tilt |
|---|---|---|---|
| traditional | 2.650e-7 / 1.150e-7 | 2.709e-7 | 1.209e-7 |
| OSA | 2.7e-16 / 1.2e-16 | -4.8e-11 | -5.2e-11 |
| CLS | 7.0e-14 / 1.3e-14 | 4.90e-9 | 4.90e-9 |
| OSA-CLS | 7.0e-23 / 1.3e-23 | -5.0e-11 | -5.1e-11 |

Largest difference 5.9e-9 (traditional), against the 1e-7 the self-test allows. The 4.9e-9 of
the traditional and CLS decks is what their reset switch's roff leaks across C_D in a phase
(0.5 V / 1e18 ohm x 100 us = 5e-23 C, 5e-9 of C_D's 1e-14 C).

## Sweep, wrist

| scheme | A0 | e sympy | e ngspice | difference | verdict |
|---|---|---|---|---|---|
| traditional | 100 | 7.26027e-01 | 7.26776e-01 | +7.486e-04 | agrees |
| traditional | 300 | 4.69027e-01 | 4.69965e-01 | +9.381e-04 | agrees |
| traditional | 1000 | 2.09486e-01 | 2.10111e-01 | +6.244e-04 | agrees |
| traditional | 3000 | 8.11639e-02 | 8.14452e-02 | +2.813e-04 | agrees |
| traditional | 10000 | 2.58159e-02 | 2.59108e-02 | +9.490e-05 | agrees |
| OSA | 100 | 2.55668e-02 | 2.56608e-02 | +9.400e-05 | agrees |
| OSA | 300 | 2.92608e-03 | 2.93708e-03 | +1.101e-05 | agrees |
| OSA | 1000 | 2.64665e-04 | 2.65664e-04 | +9.984e-07 | agrees |
| OSA | 3000 | 2.94338e-05 | 2.95448e-05 | +1.110e-07 | agrees |
| OSA | 10000 | 2.64973e-06 | 2.65968e-06 | +9.950e-09 | agrees |
| CLS | 100 | 5.27116e-01 | 5.29631e-01 | +2.515e-03 | agrees |
| CLS | 300 | 2.19986e-01 | 2.22028e-01 | +2.042e-03 | agrees |
| CLS | 1000 | 4.38845e-02 | 4.44931e-02 | +6.087e-04 | agrees |
| CLS | 3000 | 6.58757e-03 | 6.69398e-03 | +1.064e-04 | agrees |
| CLS | 10000 | 6.66460e-04 | 6.77886e-04 | +1.143e-05 | agrees (1.71 %) |
| OSA-CLS | 100 | 5.21897e-03 | 1.10255e-02 | +5.807e-03 | miss (+111 %) |
| OSA-CLS | 300 | 7.30850e-04 | 9.47250e-04 | +2.164e-04 | miss (+29.6 %) |
| OSA-CLS | 1000 | 4.38406e-05 | 4.65162e-05 | +2.676e-06 | miss (+6.1 %) |
| OSA-CLS | 3000 | 2.19513e-06 | 2.24556e-06 | +5.043e-08 | agrees (floor 1e-7) |
| OSA-CLS | 10000 | 6.66393e-08 | 6.77777e-08 | +1.138e-09 | agrees (floor 1e-7) |

## Sweep, tilt

Agrees except: CLS at 1000 (+2.47 %), 3000 (+2.65 %), 10000 (+2.73 %), and OSA-CLS at 100 (+42.0 %),
300 (+10.6 %), 1000 (+3.6 %). The closest agreeing point is CLS at 300, +1.98 % (1.520e-3 against a
tolerance of 1.536e-3). The largest difference of an agreeing point is the traditional scheme's
+2.153e-3 at A0 = 100 (0.40 % of e = 0.535).

## Why the decks miss Table I: the analysis

Every ngspice point, both chips, lies within 5e-9 of the settled error solved from its own deck's
charge equations (`theory.dcv.as_drawn_error`; tests/test_study_dcv.py), so the simulator does what
the decks are drawn to do. The decks follow the paper's text, not its drawings (which the project's
copy lacks), so a difference of drawing is not ruled out; the analysis below finds approximations in
the Appendix that account for each miss.

1. The Appendix writes the charge on C_D as C_D V_O; it is C_D (V_O - V_G). That puts
   k = 1 + 1/beta where Table I has 1/beta: e is (1 + beta) times the printed form at large A0,
   +0.38 % (wrist) and +0.87 % (tilt) for the traditional and OSA schemes, inside the tolerance.
2. CLS: in phase 3 the output is a floating node of C_LS and C_D, and the charge of C_D shares with
   C_LS, where eq. 9 takes the level shift as exactly the estimate. The deck's error tends to
   (1 + beta)(1 + beta + C_D/C_LS) times the printed one: 1.018 (wrist, inside 2 %) and 1.028 (tilt,
   outside 2 % from A0 = 1000 on).
3. OSA-CLS: eq. 11 takes the amplifier's phase-3 swing from the CLS-only result,
   beta A0/(1 + beta A0)^2 per volt of output (0.199 at A0 = 100, wrist). In the OSA-CLS circuit
   the output ends near V_O(ideal), so the swing is the whole estimate error, 1 - V_O(phase 2)/V_O(ideal)
   (0.419 there); eq. 12 makes the error proportional to that swing, hence 2.1 times the printed
   error at A0 = 100. The two swings meet as beta A0 grows (1.06 at 1000, 1.014 at 10000, wrist),
   leaving the factor of item 2.

The misses are listed in signoff/pending as `misses:study-dcv:SCHEME:A0` and printed by the study
as listed misses; the tolerance is unchanged. A consequence for the OTA: as drawn, the OSA-CLS
DCV needs A0 = 145 (wrist) and 91 (tilt) for 0.5 %, not 103 and 74; at A0 = 103 (wrist) its error
is 1.04 %. The specification's 60 dB (A0 = 1000) row binds above both.

## The planted fault

tests/faults/transfer_drops_one_plus_a0.patch drops (1 + A0) from the OSA-CLS form. On a patched copy
the study exits 1 with TRANSFER FUNCTION MISMATCH: the Table I check reports that the OSA-CLS form
no longer equals its Appendix derivation, and every OSA-CLS point of the sweep mismatches, including
3000 and 10000, which are not listed misses. tests/test_study_dcv.py applies the patch to a copy and
runs the study for wrist; `signoff run signoff/ota.toml -D cfg=wrist` (and `cfg=tilt`) shows it
caught.

## Simulator settings found necessary

- ngspice's default solver (Sparse) failed the OSA-CLS deck with roff 1e18 ohm (node voltages of
  1e26 V, or "Timestep too small"); the switch template sets `.options klu`.
- With trapezoidal integration at reltol 1e-3 the traditional deck's self-test error came out
  1.8e-5 off its charge balance; gear at reltol 1e-6 gives the figures above.
- `meas` keeps 7 digits, so the decks read the output from the vector by index.
- A 50 us largest step let ngspice step over switch edges (errors of 60 printed, which the judging
  fails); the decks use 10 us.

Run time: about 14 s wall and 17 CPU-s a chip (four ngspice processes), sympy included.
