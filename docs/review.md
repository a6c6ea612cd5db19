# Design review: what covers each finding

The findings are those of the first-release design review (the project's "Design review of the
first-release plan"). Each line names the test or run that covers the finding now, or says "not built
yet" and which part will build it. A run is named by its command; figures from it are in the closing
note of the issue that made it and in the README's budget table.

| id | finding | covered by | state |
|---|---|---|---|
| R1 | a PMOS input pair has no headroom | `dunrake/size/ota.py` sizes an NMOS input pair with PMOS folding sources and cascodes and an NMOS cascoded mirror, solves each candidate's operating point at every corner from the gm/ID tables and refuses one whose tail, or any other device, keeps less than 50 mV of VDS over its Vdsat (`tests/test_size_ota.py`: every target and saturation margin at every corner, and the margin just inside and just past in both orders); the prediction table prints each role's margin at each corner; `signoff run signoff/ota.toml -D cfg=wrist` (and `cfg=tilt`) judges the AC rows after extraction at the three corners | built |
| R2 | the planted W/4 fault escapes a design with margin | the sizing walks candidates in order of supply current and keeps the first that meets every AC row at every corner with a 5 % UGB margin (`tests/test_size_ota.py::test_power_optimal_one_unit_less_misses`); the prediction table prints the predicted UGB at ss with the input pair at W/4 (`test_quarter_width_pair_is_predicted_below_the_ugb_row`); `dunrake size ota --extracted` takes the wiring of the last extracted netlist (`tests/test_parasitics.py`); `signoff run` shows input_pair_quarter_width caught (spec:ugb) on wrist and tilt | built |
| R3 | fault builds would not rebuild | nothing is skipped as up to date by `dunrake size` or `dunrake layout`: each rebuilds its outputs, and the generated header of each holds the hash of its input file and of the dunrake sources (`tests/test_sources.py`); `dunrake lut` keeps a table only while its key (library, grid, limits, ngspice version and the dunrake sources) is unchanged; the input_pair_quarter_width patch acts on the Design after the sizing's target check; `tests/test_faults.py` applies it and the cascode_gate_short patch to a copy, runs each build line and requires exit 0 with a changed netlist and layout (the cascode short: the layout alone), the layout compared as Magic's top cell without its timestamps since a GDS carries its write date | built for the OTA's faults; the pump's come with the pump |
| R4 | ngspice's default switch leaks | one switch model for every deck and study, `dunrake/templates/switch.spice.j2` (ron 1 kohm, roff 1e18 ohm); `tests/test_study_dcv.py::test_the_switch_model_holds_20ff_for_100us` holds 20 fF through the open switch for 100 us and requires a loss under 1e-7; `dunrake study dcv` runs its self-test at A0 = 1e9 (every scheme within 1e-7 of its sympy form, worst 5.9e-9) before it judges, with the tolerance max(2 % of e, 1e-7) | built for the study; the DCV bench with the transistor OTA is not built yet |
| R5 | the DCV bench could not measure its rows | not built yet: the DCV bench | open |
| R6 | `[[rebuilt]]` could not catch a stale commit | generators write only under `build/NAME/` and `dunrake designs` (`make designs`) copies to `designs/NAME/` (`tests/test_size_ota.py::test_generators_write_only_under_build`); `signoff/ota.toml` holds the committed netlist, AC bench and prediction table of each chip to their built twins in `[[rebuilt]]`, judged by `signoff run` | built for the OTA's netlist and bench; symbol, LEF and Verilog-A come with the views |
| R7 | tables at one width misstate others | `dunrake lut` tabulates each device at finger widths 1, 2 and 5 um, each simulated as itself, and `dunrake/lut/table.py` refuses a width it does not hold (`tests/test_lut.py`); the sizing picks W = nf x a tabulated finger width (`tests/test_size_ota.py::test_sizes_are_whole_fingers_of_tabulated_widths`); `dunrake bench ota` simulates the sized schematic and `tests/test_size_ota.py::test_size_then_bench_prediction_against_simulation` requires the input pair's VGS within 10 mV and its gm within 5 % of the prediction at ss_1v62_85 | built |
| R8 | the pump's rating was judged on the wrong node, and corners differed | `dunrake/spec.py` `model_lines` swaps the res and cap files for a corner as signoff does (`tests/test_spec.py`); the pump's load bench and mos_stress are not built yet | corners built; pump not built yet |
| R9 | a pending row shared by two chips goes stale | `signoff/pending` rows are narrowed to one chip where wrist and tilt differ; both chips are signed off in `make test` | followed |
| R10 | the CI budget did not add up | `make test` runs pytest and one `signoff run` for each chip, nothing wider; `.ci/run` wall time on all cores and under `taskset -c 0,1` is in the README with its commit | measured for this first cut |
