# Sign-off tables (make signoff KIT=both, profile short)

Run on 2026-12-17 with issue 38 (row S2 judged at tt/27 °C, ss/−40 °C at the low supply end and ff/125 °C at the
high end on 8 patterns of the flipping order per clock and offset, tt at the low end as information; the adders
drawn at the sizes that pass it, SG13G2 wn/wp 4.0/0.5 µm, sky130 3.36/0.42 µm): `make signoff KIT=both`, 8 workers
on 8 cores, at commit 6a71be2 with the documentation changes of the same issue not yet committed (the figure files
record that as `6a71be2+changes`), 1742 s wall. The tables below are that run's figures and stamps, judged again with
spec/unmet.json as updated from it (the S3 and S4 values moved with the adder's new sizes) by the flow's own
`verdict_table`. **Sign-off PASS with 6 unmet rows per kit**: S3 and S4 miss at every judged point and are listed in
spec/unmet.json with their values and analysis (docs/unmet.md, "S3 as written", "S4 as written"); every S2 point
passes.

Against the previous sign-off (this file at 674eb15, the adders at SG13G2 1.0/0.2 µm and sky130 0.84/0.84 µm): S2
was judged at tt only on 1 pattern; at ss/−40 °C/low supply both old tiles fail it (docs/adder4.md, "S2 at the slow
cold corner"). S5 on the closed loop: sky130 0.6098 (was 0.5163), SG13G2 0.5913 (was 0.5350); S1 and S2 pass at every
point; energy per cycle at tt, high end (S1 run, 16 patterns): sky130 1360 fJ (was 965.6), SG13G2 579.3 fJ (was
410).

How to read a row: measured value, the specification's limit, margin, verdict. PASS / FAIL / MISSING / BAD as
odp.spec gives them; UNMET is a miss listed in spec/unmet.json with its value; STALE a listed figure that passes.
INFO rows are measured at an extreme corner (or on the RC-model load) where the table judges the row at tt
only; they are not held against the limit (issue 22 turns them into judged rows; spec/unmet.json lists that as
the deliverable row 'corners'). After the tables the flow prints the unmet list. The same figures are committed
as docs/figures/signoff-<kit>.json and are what docs/datasheet-<kit>.md is generated from;
tests/test_datasheet_current.py holds both against a fresh sign-off.

Decks and switches (odp/signoff/sky130.py, odp/signoff/sg13g2.py; `k.signoff.drc(density=True)` on both blocks,
odp.signoff.flow.tile_drc). The DRC row counts antenna and density errors apart; a deck that did not reach its end
(no report, no end marker in its log) is an error, never a clean result:
- sky130: Magic `drc(full)` style with `drc check; drc catchup` counted from `drc listall why`, the report's first
  line the style Magic says it ran (`drc list style`): any other style is refused, never read as clean (the fast style
  leaves out the rules of `variants (full)`: LU.2/LU.3, nwell.4 and more); KLayout
  `sky130A_mr.drc` with `feol=1 beol=1 offgrid=1 floating_met=1`, each group proven by the deck's log ("FEOL section",
  "BEOL section", "OFFGRID-ANGLES section") or by its rule among the report's categories (m1.x for floating metal),
  a run short of one refused (`sky130.klayout_shortfalls`; SEAL stays off: no block draws a seal ring); Magic's antenna check on a flattened copy
  (`flatten`, `extract all`, `antennacheck debug; antennacheck`: each "Antenna violation detected at plane ..." is
  one error; the tech file's `antenna` rules, `model partial`); the density deck `met_min_ca_density.lydrc`
  (li1..met5 uncovered share against the prBoundary; it refuses a layout without one). LVS: Magic extraction +
  Netgen with the kit's `sky130A_setup.tcl` (MOS W/L tolerance 1 %, spec/spec.json "gates"; diodes area/perimeter
  2 %), and the block's `.subckt` port order held against its own pin table (both tools match pins by name). PEX: Magic `extresist` (diode area/perim turned back into the model's units).
- SG13G2: the kit's `run_drc.py --run_mode=flat --mp=1 --antenna --density_thr=1` (main deck with recommended
  rules, the 'maximal' extra rules, antenna.drc and density.drc; nothing switched off). Its log is held to the
  complete deck (`sg13g2.deck_shortfalls`): the main table alone ("tables selected: main"), each rule group the deck
  reports (FEOL, BEOL, OFFGRID, ANGLE, PIN, FORBIDDEN, RECOMMENDED, CONNECTIVITY_RULES) "enabled: true", "PreCheck
  DRC enabled: false", any switch the list does not know refused, the rule values from the kit's own JSON (no
  user-provided file), and each extra deck's closing line; a run short of any of these is refused, never read as
  clean. In CI a planted layout breaks one rule of each group (Act.b, Gat.a, M1.b, M1.d, TM2.bR, an off-grid and a
  30° edge, Pin.e) and the DRC must report all of them; a copy of the product with `--no_feol` added to the command
  must be refused (tests/test_sg13g2_signoff_faults.py; `make test-grid` runs the same for every runner switch that
  drops part of the deck). The FORBIDDEN group has no planted layer (the kit object draws none of its layers); only
  the log guard holds it. LVS `run_lvs.py
  --run_mode=deep` (MOS sizes exact: KLayout's 1e-6; dantenna A/P 1 %; a resized device is named with both
  sizes; the port order as on sky130), PEX klayout-pex 0.6.12 2.5D RC.

Gates at their edge (a case just past each limit fails, one just inside passes, both kits):
tests/test_gates_boundary.py (antenna: item 7). Planted antenna and density faults: tests/test_pcgen_layout.py,
tests/test_planted_faults.py (h).

```
=== sign-off sky130 ===
row         condition                                                                                                     measured                                       limit                                  margin   verdict
DRC adder4  magic drc(full) + klayout sky130A_mr.drc + magic antennacheck (flattened) + klayout met_min_ca_density.lydrc  0 errors (0 antenna, 0 density)                0 errors (full deck)                   -        PASS
LVS adder4  magic+netgen                                                                                                  match, pins ok, ports in order, 0 size errors  match with pins, port order and sizes  -        PASS
PEX adder4  magic extresist                                                                                               46705 R, 29535 C                               R+C netlist                            -        PASS
DRC pcgen   magic drc(full) + klayout sky130A_mr.drc + magic antennacheck (flattened) + klayout met_min_ca_density.lydrc  0 errors (0 antenna, 0 density)                0 errors (full deck)                   -        PASS
LVS pcgen   magic+netgen                                                                                                  match, pins ok, ports in order, 0 size errors  match with pins, port order and sizes  -        PASS
PEX pcgen   magic extresist                                                                                               15257 R, 9552 C                                R+C netlist                            -        PASS
S1          corner=tt,temp_c=27,supply_v=1.4                                                                              0                                              <=0 count                              0        PASS
S1          corner=tt,temp_c=27,supply_v=1.8                                                                              0                                              <=0 count                              0        PASS
S1          corner=ss,temp_c=-40,supply_v=1.4                                                                             0                                              <=0 count                              0        PASS
S1          corner=ff,temp_c=125,supply_v=1.8                                                                             0                                              <=0 count                              0        PASS
S2          clock=pc1,phase_offset_deg=-30,corner=tt,temp_c=27,supply_v=1.8                                               0                                              <=0 count                              0        PASS
S2          clock=pc1,phase_offset_deg=30,corner=tt,temp_c=27,supply_v=1.8                                                0                                              <=0 count                              0        PASS
S2          clock=pc2,phase_offset_deg=-30,corner=tt,temp_c=27,supply_v=1.8                                               0                                              <=0 count                              0        PASS
S2          clock=pc2,phase_offset_deg=30,corner=tt,temp_c=27,supply_v=1.8                                                0                                              <=0 count                              0        PASS
S2          clock=pc3,phase_offset_deg=-30,corner=tt,temp_c=27,supply_v=1.8                                               0                                              <=0 count                              0        PASS
S2          clock=pc3,phase_offset_deg=30,corner=tt,temp_c=27,supply_v=1.8                                                0                                              <=0 count                              0        PASS
S2          clock=pc4,phase_offset_deg=-30,corner=tt,temp_c=27,supply_v=1.8                                               0                                              <=0 count                              0        PASS
S2          clock=pc4,phase_offset_deg=30,corner=tt,temp_c=27,supply_v=1.8                                                0                                              <=0 count                              0        PASS
S2          clock=pc1,phase_offset_deg=-30,corner=ss,temp_c=-40,supply_v=1.4                                              0                                              <=0 count                              0        PASS
S2          clock=pc1,phase_offset_deg=30,corner=ss,temp_c=-40,supply_v=1.4                                               0                                              <=0 count                              0        PASS
S2          clock=pc2,phase_offset_deg=-30,corner=ss,temp_c=-40,supply_v=1.4                                              0                                              <=0 count                              0        PASS
S2          clock=pc2,phase_offset_deg=30,corner=ss,temp_c=-40,supply_v=1.4                                               0                                              <=0 count                              0        PASS
S2          clock=pc3,phase_offset_deg=-30,corner=ss,temp_c=-40,supply_v=1.4                                              0                                              <=0 count                              0        PASS
S2          clock=pc3,phase_offset_deg=30,corner=ss,temp_c=-40,supply_v=1.4                                               0                                              <=0 count                              0        PASS
S2          clock=pc4,phase_offset_deg=-30,corner=ss,temp_c=-40,supply_v=1.4                                              0                                              <=0 count                              0        PASS
S2          clock=pc4,phase_offset_deg=30,corner=ss,temp_c=-40,supply_v=1.4                                               0                                              <=0 count                              0        PASS
S2          clock=pc1,phase_offset_deg=-30,corner=ff,temp_c=125,supply_v=1.8                                              0                                              <=0 count                              0        PASS
S2          clock=pc1,phase_offset_deg=30,corner=ff,temp_c=125,supply_v=1.8                                               0                                              <=0 count                              0        PASS
S2          clock=pc2,phase_offset_deg=-30,corner=ff,temp_c=125,supply_v=1.8                                              0                                              <=0 count                              0        PASS
S2          clock=pc2,phase_offset_deg=30,corner=ff,temp_c=125,supply_v=1.8                                               0                                              <=0 count                              0        PASS
S2          clock=pc3,phase_offset_deg=-30,corner=ff,temp_c=125,supply_v=1.8                                              0                                              <=0 count                              0        PASS
S2          clock=pc3,phase_offset_deg=30,corner=ff,temp_c=125,supply_v=1.8                                               0                                              <=0 count                              0        PASS
S2          clock=pc4,phase_offset_deg=-30,corner=ff,temp_c=125,supply_v=1.8                                              0                                              <=0 count                              0        PASS
S2          clock=pc4,phase_offset_deg=30,corner=ff,temp_c=125,supply_v=1.8                                               0                                              <=0 count                              0        PASS
S2          clock=pc1,phase_offset_deg=-30,corner=tt,temp_c=27,supply_v=1.4                                               0                                              (info; tt limit <=0 count)             -        INFO
S2          clock=pc1,phase_offset_deg=30,corner=tt,temp_c=27,supply_v=1.4                                                0                                              (info; tt limit <=0 count)             -        INFO
S2          clock=pc2,phase_offset_deg=-30,corner=tt,temp_c=27,supply_v=1.4                                               0                                              (info; tt limit <=0 count)             -        INFO
S2          clock=pc2,phase_offset_deg=30,corner=tt,temp_c=27,supply_v=1.4                                                0                                              (info; tt limit <=0 count)             -        INFO
S2          clock=pc3,phase_offset_deg=-30,corner=tt,temp_c=27,supply_v=1.4                                               0                                              (info; tt limit <=0 count)             -        INFO
S2          clock=pc3,phase_offset_deg=30,corner=tt,temp_c=27,supply_v=1.4                                                0                                              (info; tt limit <=0 count)             -        INFO
S2          clock=pc4,phase_offset_deg=-30,corner=tt,temp_c=27,supply_v=1.4                                               0                                              (info; tt limit <=0 count)             -        INFO
S2          clock=pc4,phase_offset_deg=30,corner=tt,temp_c=27,supply_v=1.4                                                0                                              (info; tt limit <=0 count)             -        INFO
S3          f_hz=13560000.0,waveform=sine,corner=tt,temp_c=27,supply_v=1.8                                                -0.4465                                        |x|<=0.3 ratio                         -0.1465  UNMET (listed: none filed yet)
S3          f_hz=13560000.0,waveform=sine,corner=ss,temp_c=-40,supply_v=1.4                                               -0.5993                                        |x|<=0.3 ratio                         -0.2993  UNMET (listed: none filed yet)
S3          f_hz=13560000.0,waveform=sine,corner=ff,temp_c=125,supply_v=1.8                                               -0.4118                                        |x|<=0.3 ratio                         -0.1118  UNMET (listed: none filed yet)
S3P         f_hz=30000000.0,waveform=sine,corner=tt,temp_c=27,supply_v=1.8                                                -0.005401                                      |x|<=0.3 ratio                         0.2946   PASS
S3P         f_hz=30000000.0,waveform=sine,corner=ss,temp_c=-40,supply_v=1.4                                               -0.03372                                       (info; tt limit |x|<=0.3 ratio)        -        INFO
S3P         f_hz=30000000.0,waveform=sine,corner=ff,temp_c=125,supply_v=1.8                                               -0.006591                                      (info; tt limit |x|<=0.3 ratio)        -        INFO
S4          corner=tt,temp_c=27,supply_v=1.8                                                                              -0.3131                                        |x|<=0.05 ratio                        -0.2631  UNMET (listed: issue 20)
S4          corner=ss,temp_c=-40,supply_v=1.8                                                                             -0.2506                                        |x|<=0.05 ratio                        -0.2006  UNMET (listed: issue 20)
S4          corner=ff,temp_c=125,supply_v=1.8                                                                             -0.2491                                        |x|<=0.05 ratio                        -0.1991  UNMET (listed: issue 20)
S4          corner=ss,temp_c=-40,supply_v=1.6                                                                             -0.2501                                        (info; tt limit |x|<=0.05 ratio)       -        INFO
S4          corner=ff,temp_c=125,supply_v=1.95                                                                            -0.249                                         (info; tt limit |x|<=0.05 ratio)       -        INFO
S5          f_hz=13560000.0,q=100,corner=tt,temp_c=27,supply_v=1.8,load=adder4                                            0.6098                                         >=0.5 ratio                            0.1098   PASS
S5          f_hz=13560000.0,q=100,corner=tt,temp_c=27,supply_v=1.8,load=rc_model                                          0.5824                                         (info; tt limit >=0.5 ratio)           -        INFO
S5          f_hz=13560000.0,q=100,corner=ss,temp_c=-40,supply_v=1.6,load=rc_model                                         0.5815                                         (info; tt limit >=0.5 ratio)           -        INFO
S5          f_hz=13560000.0,q=100,corner=ff,temp_c=125,supply_v=1.95,load=rc_model                                        0.5449                                         (info; tt limit >=0.5 ratio)           -        INFO
S6          corner=tt,temp_c=27,supply_v=1.8                                                                              1.489                                          |x|<=5 deg                             3.511    PASS
S6          corner=ss,temp_c=-40,supply_v=1.6                                                                             1.536                                          (info; tt limit |x|<=5 deg)            -        INFO
S6          corner=ff,temp_c=125,supply_v=1.95                                                                            1.503                                          (info; tt limit |x|<=5 deg)            -        INFO
sky130: 60 of 60 rows pass, inform or are listed unmet (6 unmet); 0 FAIL/MISSING/BAD/STALE. INFO rows: measured at an extreme corner where the spec holds the row at tt only; not judged.
```

```
=== sign-off ihp-sg13g2 ===
row         condition                                                               measured                                       limit                                  margin    verdict
DRC adder4  klayout run_drc.py (full deck + antenna + density)                      0 errors (0 antenna, 0 density)                0 errors (full deck)                   -         PASS
LVS adder4  klayout run_lvs.py (deep)                                               match, pins ok, ports in order, 0 size errors  match with pins, port order and sizes  -         PASS
PEX adder4  klayout-pex 2.5D RC                                                     8292 R, 64825 C                                R+C netlist                            -         PASS
DRC pcgen   klayout run_drc.py (full deck + antenna + density)                      0 errors (0 antenna, 0 density)                0 errors (full deck)                   -         PASS
LVS pcgen   klayout run_lvs.py (deep)                                               match, pins ok, ports in order, 0 size errors  match with pins, port order and sizes  -         PASS
PEX pcgen   klayout-pex 2.5D RC                                                     4224 R, 39451 C                                R+C netlist                            -         PASS
S1          corner=tt,temp_c=27,supply_v=0.9                                        0                                              <=0 count                              0         PASS
S1          corner=tt,temp_c=27,supply_v=1.2                                        0                                              <=0 count                              0         PASS
S1          corner=ss,temp_c=-40,supply_v=0.9                                       0                                              <=0 count                              0         PASS
S1          corner=ff,temp_c=125,supply_v=1.2                                       0                                              <=0 count                              0         PASS
S2          clock=pc1,phase_offset_deg=-30,corner=tt,temp_c=27,supply_v=1.2         0                                              <=0 count                              0         PASS
S2          clock=pc1,phase_offset_deg=30,corner=tt,temp_c=27,supply_v=1.2          0                                              <=0 count                              0         PASS
S2          clock=pc2,phase_offset_deg=-30,corner=tt,temp_c=27,supply_v=1.2         0                                              <=0 count                              0         PASS
S2          clock=pc2,phase_offset_deg=30,corner=tt,temp_c=27,supply_v=1.2          0                                              <=0 count                              0         PASS
S2          clock=pc3,phase_offset_deg=-30,corner=tt,temp_c=27,supply_v=1.2         0                                              <=0 count                              0         PASS
S2          clock=pc3,phase_offset_deg=30,corner=tt,temp_c=27,supply_v=1.2          0                                              <=0 count                              0         PASS
S2          clock=pc4,phase_offset_deg=-30,corner=tt,temp_c=27,supply_v=1.2         0                                              <=0 count                              0         PASS
S2          clock=pc4,phase_offset_deg=30,corner=tt,temp_c=27,supply_v=1.2          0                                              <=0 count                              0         PASS
S2          clock=pc1,phase_offset_deg=-30,corner=ss,temp_c=-40,supply_v=0.9        0                                              <=0 count                              0         PASS
S2          clock=pc1,phase_offset_deg=30,corner=ss,temp_c=-40,supply_v=0.9         0                                              <=0 count                              0         PASS
S2          clock=pc2,phase_offset_deg=-30,corner=ss,temp_c=-40,supply_v=0.9        0                                              <=0 count                              0         PASS
S2          clock=pc2,phase_offset_deg=30,corner=ss,temp_c=-40,supply_v=0.9         0                                              <=0 count                              0         PASS
S2          clock=pc3,phase_offset_deg=-30,corner=ss,temp_c=-40,supply_v=0.9        0                                              <=0 count                              0         PASS
S2          clock=pc3,phase_offset_deg=30,corner=ss,temp_c=-40,supply_v=0.9         0                                              <=0 count                              0         PASS
S2          clock=pc4,phase_offset_deg=-30,corner=ss,temp_c=-40,supply_v=0.9        0                                              <=0 count                              0         PASS
S2          clock=pc4,phase_offset_deg=30,corner=ss,temp_c=-40,supply_v=0.9         0                                              <=0 count                              0         PASS
S2          clock=pc1,phase_offset_deg=-30,corner=ff,temp_c=125,supply_v=1.2        0                                              <=0 count                              0         PASS
S2          clock=pc1,phase_offset_deg=30,corner=ff,temp_c=125,supply_v=1.2         0                                              <=0 count                              0         PASS
S2          clock=pc2,phase_offset_deg=-30,corner=ff,temp_c=125,supply_v=1.2        0                                              <=0 count                              0         PASS
S2          clock=pc2,phase_offset_deg=30,corner=ff,temp_c=125,supply_v=1.2         0                                              <=0 count                              0         PASS
S2          clock=pc3,phase_offset_deg=-30,corner=ff,temp_c=125,supply_v=1.2        0                                              <=0 count                              0         PASS
S2          clock=pc3,phase_offset_deg=30,corner=ff,temp_c=125,supply_v=1.2         0                                              <=0 count                              0         PASS
S2          clock=pc4,phase_offset_deg=-30,corner=ff,temp_c=125,supply_v=1.2        0                                              <=0 count                              0         PASS
S2          clock=pc4,phase_offset_deg=30,corner=ff,temp_c=125,supply_v=1.2         0                                              <=0 count                              0         PASS
S2          clock=pc1,phase_offset_deg=-30,corner=tt,temp_c=27,supply_v=0.9         0                                              (info; tt limit <=0 count)             -         INFO
S2          clock=pc1,phase_offset_deg=30,corner=tt,temp_c=27,supply_v=0.9          0                                              (info; tt limit <=0 count)             -         INFO
S2          clock=pc2,phase_offset_deg=-30,corner=tt,temp_c=27,supply_v=0.9         0                                              (info; tt limit <=0 count)             -         INFO
S2          clock=pc2,phase_offset_deg=30,corner=tt,temp_c=27,supply_v=0.9          0                                              (info; tt limit <=0 count)             -         INFO
S2          clock=pc3,phase_offset_deg=-30,corner=tt,temp_c=27,supply_v=0.9         0                                              (info; tt limit <=0 count)             -         INFO
S2          clock=pc3,phase_offset_deg=30,corner=tt,temp_c=27,supply_v=0.9          0                                              (info; tt limit <=0 count)             -         INFO
S2          clock=pc4,phase_offset_deg=-30,corner=tt,temp_c=27,supply_v=0.9         0                                              (info; tt limit <=0 count)             -         INFO
S2          clock=pc4,phase_offset_deg=30,corner=tt,temp_c=27,supply_v=0.9          0                                              (info; tt limit <=0 count)             -         INFO
S3          f_hz=13560000.0,waveform=sine,corner=tt,temp_c=27,supply_v=1.2          -0.421                                         |x|<=0.3 ratio                         -0.121    UNMET (listed: none filed yet)
S3          f_hz=13560000.0,waveform=sine,corner=ss,temp_c=-40,supply_v=0.9         -0.5388                                        |x|<=0.3 ratio                         -0.2388   UNMET (listed: none filed yet)
S3          f_hz=13560000.0,waveform=sine,corner=ff,temp_c=125,supply_v=1.2         -0.3975                                        |x|<=0.3 ratio                         -0.09749  UNMET (listed: none filed yet)
S3P         f_hz=30000000.0,waveform=sine,corner=tt,temp_c=27,supply_v=1.2          -0.008952                                      |x|<=0.3 ratio                         0.291     PASS
S3P         f_hz=30000000.0,waveform=sine,corner=ss,temp_c=-40,supply_v=0.9         -0.03848                                       (info; tt limit |x|<=0.3 ratio)        -         INFO
S3P         f_hz=30000000.0,waveform=sine,corner=ff,temp_c=125,supply_v=1.2         -0.001705                                      (info; tt limit |x|<=0.3 ratio)        -         INFO
S4          corner=tt,temp_c=27,supply_v=1.2                                        -0.335                                         |x|<=0.05 ratio                        -0.285    UNMET (listed: issue 20)
S4          corner=ss,temp_c=-40,supply_v=1.2                                       -0.2581                                        |x|<=0.05 ratio                        -0.2081   UNMET (listed: issue 20)
S4          corner=ff,temp_c=125,supply_v=1.2                                       -0.2726                                        |x|<=0.05 ratio                        -0.2226   UNMET (listed: issue 20)
S4          corner=ss,temp_c=-40,supply_v=1.08                                      -0.2576                                        (info; tt limit |x|<=0.05 ratio)       -         INFO
S4          corner=ff,temp_c=125,supply_v=1.32                                      -0.2723                                        (info; tt limit |x|<=0.05 ratio)       -         INFO
S5          f_hz=13560000.0,q=100,corner=tt,temp_c=27,supply_v=1.2,load=adder4      0.5913                                         >=0.5 ratio                            0.09127   PASS
S5          f_hz=13560000.0,q=100,corner=tt,temp_c=27,supply_v=1.2,load=rc_model    0.6306                                         (info; tt limit >=0.5 ratio)           -         INFO
S5          f_hz=13560000.0,q=100,corner=ss,temp_c=-40,supply_v=1.08,load=rc_model  0.6082                                         (info; tt limit >=0.5 ratio)           -         INFO
S5          f_hz=13560000.0,q=100,corner=ff,temp_c=125,supply_v=1.32,load=rc_model  0.6195                                         (info; tt limit >=0.5 ratio)           -         INFO
S6          corner=tt,temp_c=27,supply_v=1.2                                        2.008                                          |x|<=5 deg                             2.992     PASS
S6          corner=ss,temp_c=-40,supply_v=1.08                                      2.128                                          (info; tt limit |x|<=5 deg)            -         INFO
S6          corner=ff,temp_c=125,supply_v=1.32                                      1.981                                          (info; tt limit |x|<=5 deg)            -         INFO
ihp-sg13g2: 60 of 60 rows pass, inform or are listed unmet (6 unmet); 0 FAIL/MISSING/BAD/STALE. INFO rows: measured at an extreme corner where the spec holds the row at tt only; not judged.
```
