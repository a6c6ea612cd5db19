# Budgets and measured run times

## Budgets

dunrake's budgets, as set in "dunrake: architecture of the first release", Section 7 "Budgets" (the
CMCV's row from Section 10.5 "Tests and CI").

| what | budget |
|---|---|
| `make test` | at most 200 CPU-minutes, summed over the ngspice pool's job times; CI ends within 60 minutes (the specification), so `.ci/run` stays at 30 min or less on this 8-core machine and is timed under two cores too |
| loading the combined library | about 6 s a process: runs of one deck at one corner share a process (`alter`/`reset` in one `.control`) |
| `dunrake lut`, 4 devices x 3 corners | about 1 CPU-minute for the grid of the architecture's Section 5.4; 5 min or less on 8 cores |
| one `signoff run` of a block, faults included | 10 min or less on 8 cores |
| one `signoff run` of the CMCV, faults included (next release) | at most 40 CPU-minutes and 10 min on 8 cores |
| DCV bench, one corner | 9 levels x a bounded count of cycles in one process; 2 CPU-minutes or less |
| pump load bench, one corner | start-up to steady state at a step fine enough for 0.1 % a cycle; 2 CPU-minutes or less |
| memory | 8 GB peak; decks save only what they measure |
| build/ | 2 GB |
| committed generated files | no GDS, waveform or extraction output; views under 1 MB each |
| OTA supply current | 25 uA, the split printed by the sizing |
| MIM area of the pump | 4 x C_CP at 2 fF/um2: about 11,000 um2 at 5.5 pF each |

A figure in a document names the run that made it (command and commit).

### Over budget

The pump's MIM area: four capacitors of 17 units of 15 um, 15,300 um2 in all, against about 11,000
um2. C_CP is 7.80 pF at tt (7.8038 pF, `dunrake views pump --cfg cfg/wrist.toml` on 151af86, in the
pump's datasheet), held at 13 C_L or more so that V_EXE holds slow and cold (the design review, R23).
The redrawn pump's layout is 78.67 x 376.68 um, signoff's area figure 29,632 um2 (`signoff run
signoff/pump.toml -D cfg=wrist` in `.ci/run` on 80499c3; tilt the same). The sizing notes say what
RATIO_MIN would save with the redrawn switches; it was not lowered.

## Measured run times

Newest first. The CPU column is the process tree's user + sys time unless the line says otherwise.

### `.ci/run`

Wall time of `.ci/run` on a clean clone, run as `bash .ci/run` with `CI=true` and the machine's tool
variables (PATH, PDK_ROOT), in a clone with no `../shared` beside it, so signoff's lock check was N/A,
unless the line says otherwise. Each line adds to the work of the line below it. The two-core lines
ran under `taskset -c 0,1` while other jobs ran on the remaining cores; the newest two-core line is
of 67074e8.

| run | commit | cores | wall time | CPU (user + sys) |
|---|---|---|---|---|
| `.ci/run`: the OTA with its start-up path and the start-up deck in `dunrake bench ota` and `signoff run`; `make test: cpu = 32.8 CPU-minutes summed over 8 jobs (lut 3.4, pytest 6.4, study-tilt 0.5, study-wrist 0.5, ota-tilt 8.7, pump-tilt 2.4, ota-wrist 8.6, pump-wrist 2.3), wall = 4 min 44 s`; half the CPU-minutes of 80499c3's run, the cause not looked into (this machine's processor is an AMD EPYC; the earlier run's was not recorded) | 2acc3a6 | 8 (the machine otherwise idle) | 5 min 16 s | 1858 s + 144 s |
| the same but for the start-up test without MS1; `make test: cpu = 38.4 CPU-minutes summed over 8 jobs`, wall = 5 min 36 s; only wall time taken | 13caf2c | 8 | 6 min 6 s | not taken |
| `.ci/run`: each block of each chip and each chip's studies a job of its own; pytest on four xdist workers under nice; the pump redrawn (issue 24); `make test: cpu = 66.5 CPU-minutes summed over 8 jobs (lut 6.8, pytest 10.9, study-tilt 1.4, study-wrist 1.5, ota-tilt 17.4, pump-tilt 5.7, ota-wrist 17.1, pump-wrist 5.7), wall = 9 min 57 s` | 80499c3 | 8 (the machine otherwise idle) | 11 min 2 s | 3867 s + 196 s |
| the same | 80499c3 | 8 (another `.ci/run` of a branch beside it, load up to 33) | 20 min 13 s | 4619 s + 217 s |
| `.ci/run`: the OTA sized for its spread at every corner (a search of about 30 to 50 s a sizing), the 60 samples of the `*_mismatch_corners` rows in each OTA `signoff run`, the 1.8 V tables at 25 mV of VDS; pytest alone took 17 min 12 s of it | 8dbc0da | 8 | 18 min 49 s | 4050 s + 204 s |
| `.ci/run`: `dunrake views` (symbol, model and its runs against the extracted transistors) before each `signoff run` | 133d30c | 8 | 10 min 52 s | 2655 s + 173 s |
| `.ci/run`: every OTA group interdigitated, one ring a row | d031290 | 8 (other ngspice and openvaf runs beside it, about 2 cores) | 8 min 53 s | 2001 s + 143 s |
| `.ci/run`: the OTA's input pair in common centroid, the klayout.db writer's tests and the matching study's | e086e0e | 8 (about a minute of other layout and study runs beside it) | 19 min 7 s | 4070 s + 205 s |
| `.ci/run`: the pump's layout, its wells check and its two layout faults in `signoff run`; `make test` runs the unit tests and the two chips' steps side by side | 4a32ce0 | 8 (a 28 s bench ran beside it) | 16 min 28 s | 3767 s + 197 s |
| `.ci/run`: the limits reader's min-above-max check | d5b65b3 | 8 (`../shared` beside the clone, so the lock check ran) | 23 min 27 s | 2606 s + 131 s |
| `.ci/run`: the mismatch and offset benches, the DCV bench, the pump's size and bench, the pump study and `signoff run` of the pump | 67074e8 | 2 (`taskset -c 0,1`; `../shared` beside the clone, so the lock check ran) | 30 min 22 s | 2470 s + 120 s |
| `.ci/run`: the tables, pytest, then for tilt and wrist the study, the bench against the prediction, size, layout and `signoff run` of the OTA with its three planted faults | c5da19f | 2 (`taskset -c 0,1`) | 10 min 59 s | 822 s + 86 s |
| the same | dd4efc4 | 8 | 9 min 6 s | 906 s + 103 s |
| `.ci/run`: pytest, size, layout and `signoff run` of the OTA for tilt and wrist | 3b32982 | 2 (`taskset -c 0,1`) | 2 min 48 s | 158 s + 28 s |
| the same | 3b32982 | 8 | 2 min 53 s | 169 s + 44 s |

`.ci/run` on a clean clone of 7af0ea3 (8 cores, empty HOME) ended with exit 0 in 20 min; only its
wall time was taken, so it has no line above.

### gm/ID tables

`dunrake lut --devices nfet_01v8,pfet_01v8,nfet_g5v0d10v5,pfet_g5v0d10v5 --corners tt,ss,ff`: 36
ngspice jobs (four devices, three corners, three finger widths). Budget: 5 min on 8 cores, 2 GB for
build/.

| run | commit | workers | wall time | CPU | tables on disk |
|---|---|---|---|---|---|
| `make lut` in `.ci/run`'s clean clone, VDS of the 1.8 V tables in 25 mV steps | 8dbc0da | 8 | 50.1 s | 330.5 s, summed over the jobs | 578 MB (28.2 MB a 1.8 V table, 68.2 MB a 5 V table) |
| `dunrake lut ... --force` under `/usr/bin/time`, `taskset -c 0,1` | 2f228cd | 2 | 146 s | 264 s + 21 s | 473 MB |
| `dunrake lut ... --force` under `/usr/bin/time`, all cores | 2f228cd | 8 | 46 s | 289 s + 23 s | 473 MB (14.3 MB a 1.8 V table, 68.2 MB a 5 V table) |
