# Study: the OTA input pair's offset under a process gradient

The OTA of the OSA-CLS DCV ("Voltage Control Ratiometric Readout Technique with Improved Dynamic
Range and Power-efficiency for Open-loop MEMS Capacitive Accelerometer", Section III-C) turns any
offset of its input pair into an output error that the DCV's own offset storage has to absorb. A
threshold voltage that drifts linearly across the die is the gradient a layout can cancel by
placement; random mismatch it cannot.

Runs: `dunrake study matching --cfg cfg/wrist.toml` and `--cfg cfg/tilt.toml` on commit f1d2acc,
after `dunrake size ota` and `dunrake layout ota` for each chip; the tables below are that
command's output (also written to `build/NAME/study_matching.txt`). Tilt's OTA has the same sizes
as wrist's, and its tables read the same. The first version of this study (commit e086e0e) had only
the input pair drawn in common centroid; its pair figures were the same.

## What is computed

A linear gradient of the threshold voltage, 1 mV per 10 um, first along x and then along y, is
applied to each gate finger of the input pair by the position of its centre in the layout plan (the
plain data between placement and writing; no layout is written and nothing is simulated). Equal
fingers in parallel carry equal current to first order, so a device's threshold is the mean over
its fingers, and the pair's systematic offset is mean(A) - mean(B), A the device on inp (M1) and B
the one on inn (M2). Two placements of the same sizes:

- as drawn now: each side split into two units of 7 fingers, placed A B B A in one row between a
  tied-off dummy finger at each end; every other matched group drawn the same way (the folding
  sources 7 and 6 fingers a side round MB3 and MB6, the mirror and both cascode pairs A B B A, the
  tail source in two rows of crossed quarters round its references), every row inside one shared
  guard ring;
- side by side, the earlier layout: each device whole, with its own ring, placed by the router's
  ordering.

The same computation, A's mean threshold minus B's, is taken for the other groups: the folding
sources, the mirror, the two cascode pairs, a folding source against its reference MB3, and the tail
against its reference MB1.

## Result (wrist)

| placement | fingers A / B | centroid A (x, y) um | centroid B (x, y) um | offset, gradient in x, mV | offset, gradient in y, mV |
|---|---|---|---|---|---|
| common centroid, A B B A between dummies (drawn) | 14 / 14 | (54.483, 14.610) | (54.482, 14.610) | 0.0000 | 0.0000 |
| side by side, one device a half (the earlier layout) | 14 / 14 | (4.680, 26.110) | (14.375, 26.110) | -0.9695 | 0.0000 |

The other groups:

| group | A / B | drawn, x mV | drawn, y mV | side by side, x mV | side by side, y mV |
|---|---|---|---|---|---|
| folding sources | M3 / M4 | -0.5607 | 0.0000 | 7.0755 | 0.0000 |
| mirror | M9 / M10 | 0.0000 | 0.0000 | -0.4715 | 0.0000 |
| p cascodes | M5 / M6 | 0.0000 | 0.0000 | -1.0720 | 0.0000 |
| n cascodes | M7 / M8 | 0.0000 | 0.0000 | -1.4125 | 0.0000 |
| folding source against MB3 | M3 / MB3 | 0.0327 | 0.0000 | 3.2165 | 0.0000 |
| tail against its reference | M0 / MB1 | -0.1109 | -0.0000 | 8.7755 | 2.1500 |

The common-centroid pair reads zero to the table's 0.1 uV in both directions (its centroids differ
by 1 nm, the rounding of the 5 nm grid). The side-by-side pair reads -0.97 mV with the gradient
along x, and zero along y, since both halves sit in one row.

Hand calculation of the side-by-side figure: the halves' centroids are 14.375 - 4.680 = 9.695 um
apart along x, so 0.1 mV/um x 9.695 um = 0.9695 mV, A's threshold the lower (A lies to the left):
-0.9695 mV, as the table reads. `tests/test_study_matching.py` makes the same check on the first-cut
OTA from each device's bounding box in the plan, within 1 %.

The folding sources keep -0.56 mV: 13 fingers a side is odd, so they split as 7 outside and 6
inside and their centroids fall about a finger (5.6 um) apart; 14 a side leaves no sizing inside the
supply budget (design review R28). Side by side they read 7.08 mV. The tail against its reference
reads -0.11 mV, against 8.78 mV side by side; a copy's threshold difference against its reference
turns into a current ratio error of gm/ID times it.

## inp and inn as routed

A matched pair holds each layer's lengths within 10 % of each other. Both tracks span the two's
extent, so their m2 is of one length; their stubs differ by the distance between their tracks, one
track pitch (0.5 um) a stub when the tracks lie next to each other, as here:

| net | m2 um | m3 um |
|---|---|---|
| inp | 18.115 | 11.770 |
| inn | 18.115 | 12.770 |

m2 is equal; m3 differs by 1.0 um, 8 % of inn's 12.77 um, within the 10 %.

## What was not done

No gradient is simulated: the offset rows of the specification (offset bench, 30 mismatch samples)
hold random mismatch alone. The gradient of 1 mV per 10 um is the study's assumption, not a figure
of the kit. The other groups' threshold differences are not carried into the pair's offset (a
folding source's or the mirror's current error reaches the input through the ratio of its gm to
the input pair's); only the pair's figure is the study's.

## Layout constants and the runs behind them

Figures and histories that stood in comments and docstrings of the layout code and the wells check
until issue 23 moved them here, an entry per constant: its value, what it holds, the old text
quoted as it stood, and the run it names. Where that text named no run, the entry says so; the
commit given is the one whose sources first held the text (`git log -S`), not a run.

- `pitch = 17.8` in `mim_shape` (`dunrake/layout/pump.py`), um: the pitch of one unit in the MIM
  array that `magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1` draws, by which the four arrays
  are shaped about as wide as the widest transistor row. The comment read: "one unit of 15 um with
  the generator's spacing, measured". Run not named in the source comment; the comment came in with
  commit 4a32ce0.
- `GDS_LAYERS`, `MET2_LABEL`, `MAGIC_PAINT` and `CUT_GRID_NM` (`dunrake/layout/tech.py`): the GDS
  layer and datatype Magic's cifoutput style gdsii writes for each sky130A layer, the layer of a
  metal2 label's text, and what Magic's GDS output makes of each Magic layer and contact area (the
  layers over the area, and the cuts' border, size and space on the 5 nm grid), which the klayout.db
  writer (`dunrake/layout/klayout_writer.py`) follows. The comment in tech.py read: "measured with
  Magic 8.3.629 and sky130A; see dunrake/layout/klayout_writer.py"; the writer's module text read:
  "The table was measured, not read off the rules: Magic 8.3.629 with $PDK_ROOT/sky130A painted each
  layer and contact area in a scratch cell and wrote it with `gds write`;
  tests/test_layout_writers.py repeats that (test_contact_rule_matches_magic) and compares the two
  GDS files." Run not named in the source comment beyond the Magic version and the kit; both texts
  came in with commit e086e0e.
- One p-well a stage, the rule of the wells check (`dunrake/check/wells.py`, `p_well_limit`): each
  stage's 5 V NMOS in an isolated p-well of their own, and no p-well holding more NMOS devices than
  the largest stage has. The module text read: "R18: with grounded p-wells ff_1v98_m40 puts 5.81 V
  from the boost node to the bulk of a stage-2 NMOS". The figure is that of design review R18
  (`doc/design_review.rst`); run not named in the source comment; the text came in with commit
  4a32ce0.
