# Design review: what covers each finding

The findings are those of the first-release design review (the project's "Design review of the
first-release plan"). Each line names the test or run that covers the finding now, or says "not built
yet" and which part will build it. A run is named by its command; figures from it are in the closing
note of the issue that made it and in the README's budget table.

| id | finding | covered by | state |
|---|---|---|---|
| R1 | a PMOS input pair has no headroom | `dunrake/size/ota.py` sizes an NMOS input pair with PMOS folding sources and cascodes and an NMOS cascoded mirror; `signoff run signoff/ota.toml -D cfg=wrist` (and `cfg=tilt`) judges the AC rows after extraction at the three corners | topology built; the sizing's check of the tail VDS against its Vdsat and of every device's saturation at every corner is not built yet: the sizing from the gm/ID tables builds it |
| R2 | the planted W/4 fault escapes a design with margin | not built yet: the sizing from the gm/ID tables (power-optimal, about 5 % margin, predicted UGB at W/4, `--extracted` second pass) | open |
| R3 | fault builds would not rebuild | nothing is skipped as up to date: every `dunrake size` and `dunrake layout` rebuilds its outputs, and the generated header of each holds the hash of its input file and of the dunrake sources (`tests/test_sources.py`: a changed source or template changes the hash); the test that runs each fault's build on a copy comes with the planted patches | hashes built; fault-build test not built yet (the planted patches) |
| R4 | ngspice's default switch leaks | not built yet: the switch model template of the transfer-function study | open |
| R5 | the DCV bench could not measure its rows | not built yet: the DCV bench | open |
| R6 | `[[rebuilt]]` could not catch a stale commit | generators write only under `build/NAME/` and `dunrake designs` (`make designs`) copies to `designs/NAME/` (`tests/test_size_ota.py::test_generators_write_only_under_build`); `signoff/ota.toml` holds the committed netlist, AC bench and prediction table of each chip to their built twins in `[[rebuilt]]`, judged by `signoff run` | built for the OTA's netlist and bench; symbol, LEF and Verilog-A come with the views |
| R7 | tables at one width misstate others | `dunrake lut` tabulates each device at finger widths 1, 2 and 5 um, each simulated as itself, and `dunrake/lut/table.py` refuses a width it does not hold (`tests/test_lut.py`); the sizing that picks W = nf x a tabulated width and the simulated check of the sized pair at ss come with the sizing from the tables | tables built; sizing not built yet |
| R8 | the pump's rating was judged on the wrong node, and corners differed | `dunrake/spec.py` `model_lines` swaps the res and cap files for a corner as signoff does (`tests/test_spec.py`); the pump's load bench and mos_stress are not built yet | corners built; pump not built yet |
| R9 | a pending row shared by two chips goes stale | `signoff/pending` rows are narrowed to one chip where wrist and tilt differ; both chips are signed off in `make test` | followed |
| R10 | the CI budget did not add up | `make test` runs pytest and one `signoff run` for each chip, nothing wider; `.ci/run` wall time on all cores and under `taskset -c 0,1` is in the README with its commit | measured for this first cut |
