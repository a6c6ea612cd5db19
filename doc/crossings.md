# Crossing corners

The specification judges three corners, each holding process, supply, temperature and passives
together (tt; ss at 1.62 V, 85 C with high resistance and low capacitance; ff at 1.98 V, -40 C with
low resistance and high capacitance). A block's corners count as closed once its shortest benches
have also run at corners that cross those pairings: slow devices in the cold, fast devices hot at
the low supply, and the passives' corner against the devices'. They are listed in
`signoff/crossings.toml`; signoff never judges them and CI never runs them. A row that misses at a
crossing corner is mended or listed in signoff/pending as `crossing:BLOCK:CORNER:ROW`.

| corner | process | vdd V | temp C | res, cap |
|---|---|---|---|---|
| ss_1v62_m40 | ss | 1.62 | -40 | high, low |
| ff_1v62_85 | ff | 1.62 | 85 | low, high |
| ss_1v62_85_rlch | ss | 1.62 | 85 | low, high |
| ff_1v98_m40_rhcl | ff | 1.98 | -40 | high, low |

## OTA, wrist, extracted netlist

Runs, each on a clean clone with the OTA sized and drawn (`dunrake size ota` and `dunrake layout ota`
for wrist) and the netlist extracted by `signoff extract`:

- AC rows: `dunrake bench ota --cfg cfg/wrist.toml --netlist extracted --corners
  ss_1v62_m40,ff_1v62_85,ss_1v62_85_rlch,ff_1v98_m40_rhcl`, commit 71bb794, exit 0.
- DCV rows: `dunrake bench dcv --cfg cfg/wrist.toml --netlist extracted --corners
  ss_1v62_m40,ff_1v62_85,ss_1v62_85_rlch,ff_1v98_m40_rhcl`, commit 536d344, exit 0.

The OTA's sizes and layout are the same on both commits (the commit between them changed the
pump's sources and the bench's handling of predictions only). Tilt's OTA is the same design and was
not run separately.

| corner | dc_gain dB | ugb MHz | phase_margin deg | supply_current uA | dcv_gain_error % | dcv_nonlinearity % | dcv_swing V | dcv_sample_rate kHz |
|---|---|---|---|---|---|---|---|---|
| limit | >= 60 | >= 20 | >= 60 | <= 25 | <= 0.5 | <= 0.2 (stretch) | >= 1.0 | >= 5 |
| ss_1v62_m40 | 67.36 | 27.91 | 69.74 | 22.71 | 0.00098 | 0.00041 | 1.05 | 5 |
| ff_1v62_85 | 63.79 | 21.07 | 72.33 | 22.91 | 0.0074 | 0.0081 | 1.05 | 5 |
| ss_1v62_85_rlch | 66.22 | 20.85 | 71.42 | 22.77 | 0.0030 | 0.0024 | 1.05 | 5 |
| ff_1v98_m40_rhcl | 65.90 | 29.45 | 71.55 | 23.65 | 0.0012 | 0.00032 | 1.05 | 5 |

Every row is met; no `crossing:ota:*` row is listed. The closest to its limit is the UGB at
ff_1v62_85 (21.07 MHz, fast devices at the low supply and 85 C), 5 % over the row, like the slow
corner's 20.85 MHz. The two passives' corners read the same figures as ss_1v62_85 and ff_1v98_m40:
the OTA has no resistor or MIM capacitor, and its extracted wiring capacitance is a fixed number,
so the res and cap corners do not reach it.

## Pump

Not run yet on an extracted netlist: the pump has no layout (issue 14, part 5). On its schematic,
`dunrake bench pump --cfg cfg/wrist.toml --corners tt,ss_1v62_m40` read V_EXE = 3.669 V at
ss_1v62_m40 (slow devices, 1.62 V, -40 C), under the 3.9 V that vexe_slow holds at ss_1v62_85 (4.020 V there).
The cause is not analysed yet. The row names the slow corner alone, but the excitation
is the DCV's reference in the cold too, so the finding is listed as
`crossing:pump:ss_1v62_m40:vexe_slow` until the extracted pump is held at the crossings.
