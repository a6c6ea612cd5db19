# Study: the OTA input pair's offset under a process gradient

The OTA of the OSA-CLS DCV ("Voltage Control Ratiometric Readout Technique with Improved Dynamic
Range and Power-efficiency for Open-loop MEMS Capacitive Accelerometer", Section III-C) turns any
offset of its input pair into an output error that the DCV's own offset storage has to absorb. A
threshold voltage that drifts linearly across the die is the gradient a layout can cancel by
placement; random mismatch it cannot.

Runs: `dunrake study matching --cfg cfg/wrist.toml` and `--cfg cfg/tilt.toml` on commit e086e0e,
after `dunrake size ota` and `dunrake layout ota` for each chip; the tables below are that
command's output (also written to `build/NAME/study_matching.txt`). Tilt's OTA has the same sizes
as wrist's, and its tables read the same.

## What is computed

A linear gradient of the threshold voltage, 1 mV per 10 um, first along x and then along y, is
applied to each gate finger of the input pair by the position of its centre in the layout plan (the
plain data between placement and writing; no layout is written and nothing is simulated). Equal
fingers in parallel carry equal current to first order, so a device's threshold is the mean over
its fingers, and the pair's systematic offset is mean(A) - mean(B), A the device on inp (M1) and B
the one on inn (M2). Two placements of the same sizes:

- common centroid, as drawn now: each side split into two units of 7 fingers, placed A B B A in one
  row between a tied-off dummy finger at each end, inside one shared guard ring;
- side by side, the earlier layout: each side one device of 14 fingers with its own ring, placed by
  the router's ordering in the same row.

## Result (wrist)

| placement | fingers A / B | centroid A (x, y) um | centroid B (x, y) um | offset, gradient in x, mV | offset, gradient in y, mV |
|---|---|---|---|---|---|
| common centroid, A B B A between dummies (drawn) | 14 / 14 | (14.533, 30.610) | (14.532, 30.610) | 0.0000 | 0.0000 |
| side by side, one device a half (the earlier layout) | 14 / 14 | (4.680, 26.110) | (14.375, 26.110) | -0.9695 | 0.0000 |

The common-centroid pair reads zero to the table's 0.1 uV in both directions (its centroids differ
by 1 nm, the rounding of the 5 nm grid). The side-by-side pair reads -0.97 mV with the gradient
along x, and zero along y, since both halves sit in one row.

Hand calculation of the side-by-side figure: the halves' centroids are 14.375 - 4.680 = 9.695 um
apart along x, so 0.1 mV/um x 9.695 um = 0.9695 mV, A's threshold the lower (A lies to the left):
-0.9695 mV, as the table reads. `tests/test_study_matching.py` makes the same check on the first-cut
OTA from each device's bounding box in the plan, within 1 %.

## inp and inn as routed

The drawn plan routes inp and inn as ordinary nets, and a matched pair would hold each layer's
lengths within 10 % of each other. It does not yet:

| net | m2 um | m3 um |
|---|---|---|
| inp | 18.115 | 7.770 |
| inn | 6.285 | 8.770 |

The A units sit at the row's ends and the B units in its middle, so inp's track spans the whole row
and inn's only the middle. This is listed in signoff/pending under layout:ota-matching, with the
other parts of the matched layout not built yet (the mirror, the folding sources and the references
interdigitated with what they mirror, symmetric cascodes, one ring a row).

## What was not done

No gradient is simulated: the offset rows of the specification (offset bench, 30 mismatch samples)
hold random mismatch alone. The gradient of 1 mV per 10 um is the study's assumption, not a figure
of the kit.
