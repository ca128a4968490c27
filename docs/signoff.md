# Sign-off tables (make signoff KIT=both, profile short)

Run on 2026-12-17 with issue 16 (antenna and density in every DRC, the generator with antenna diodes on its trim
gates and density fill): `taskset -c 0-7 make signoff KIT=both`, 8 workers on an 8-core machine shared with two
helper runs, **sign-off PASS** in 1050 s wall. Against the previous sign-off (this file at 82e2b27), the judged
figures that moved are the generator's, whose layout changed: sky130 S5 0.5160 -> 0.5163, S6 1.491 -> 1.489 deg;
SG13G2 S5 0.5392 -> 0.5350, S6 1.943 -> 2.008 deg, S4 +0.0160 -> +0.0158 (the fill adds 6.8..11.1 fF per phase
node, docs/pcgen.md "Density fill"; the closed loop retunes L, Vdc and the trim code on the new netlist). The
adder's figures (S1, S2, S3) are those of 82e2b27: its layout is the same (largest difference 1.2e-4 relative, the
energy detail of sky130 S1 at ff/125 °C).

How to read a row: measured value, the limit in force and "(revised)" where it is not the brief's figure (the
reason is in spec/spec.json), the brief's figure, margin, verdict. PASS / FAIL / MISSING / BAD as odp.spec gives
them; UNMET is a miss listed in spec/unmet.json with its value (none here); STALE a listed figure that passes. INFO
rows are measured at an extreme corner (or on the RC-model load) where the specification judges the row at tt only;
they are not held against the limit (issue 22 turns them into judged rows). After the tables the flow prints the one list of
unmet figures. The same figures are committed as docs/figures/signoff-<kit>.json and are what
docs/datasheet-<kit>.md is generated from; tests/test_datasheet_current.py holds both against a fresh sign-off.

Decks and switches (odp/signoff/sky130.py, odp/signoff/sg13g2.py; `k.signoff.drc(density=True)` on both blocks,
odp.signoff.flow.tile_drc). The DRC row counts antenna and density errors apart; a deck that did not reach its end
(no report, no end marker in its log) is an error, never a clean result:
- sky130: Magic `drc(full)` style with `drc check; drc catchup` counted from `drc listall why`; KLayout
  `sky130A_mr.drc` with `feol=1 beol=1 offgrid=1 floating_met=1`; Magic's antenna check on a flattened copy
  (`flatten`, `extract all`, `antennacheck debug; antennacheck`: each "Antenna violation detected at plane ..." is
  one error; the tech file's `antenna` rules, `model partial`); the density deck `met_min_ca_density.lydrc`
  (li1..met5 uncovered share against the prBoundary; it refuses a layout without one). LVS: Magic extraction +
  Netgen with the kit's `sky130A_setup.tcl` (MOS W/L tolerance 1 %, spec/spec.json "gates"; diodes area/perimeter
  2 %). PEX: Magic `extresist` (diode area/perim turned back into the model's units).
- SG13G2: the kit's `run_drc.py --run_mode=flat --mp=1 --antenna --density_thr=1` (main deck with recommended
  rules, the 'maximal' extra rules, antenna.drc and density.drc; nothing switched off), LVS `run_lvs.py
  --run_mode=deep` (MOS sizes exact: KLayout's 1e-6; dantenna A/P 1 %), PEX klayout-pex 0.6.12 2.5D RC.

Gates at their edge (a case just past each limit fails, one just inside passes, both kits):
tests/test_gates_boundary.py (antenna: item 7). Planted antenna and density faults: tests/test_pcgen_layout.py,
tests/test_planted_faults.py (h).

```
=== sign-off sky130 ===
row         condition                                                                                                     measured                         limit in force                             brief's figure                                    margin   verdict
DRC adder4  magic drc(full) + klayout sky130A_mr.drc + magic antennacheck (flattened) + klayout met_min_ca_density.lydrc  0 errors (0 antenna, 0 density)  0 errors                                   full deck clean                                   -        PASS
LVS adder4  magic+netgen                                                                                                  match, pins ok, 0 size errors    match                                      match with pins and sizes                         -        PASS
PEX adder4  magic extresist                                                                                               43065 R, 27383 C                 R+C netlist                                R+C extraction                                    -        PASS
DRC pcgen   magic drc(full) + klayout sky130A_mr.drc + magic antennacheck (flattened) + klayout met_min_ca_density.lydrc  0 errors (0 antenna, 0 density)  0 errors                                   full deck clean                                   -        PASS
LVS pcgen   magic+netgen                                                                                                  match, pins ok, 0 size errors    match                                      match with pins and sizes                         -        PASS
PEX pcgen   magic extresist                                                                                               15257 R, 9552 C                  R+C netlist                                R+C extraction                                    -        PASS
S1          corner=tt,temp_c=27,supply_v=1.4                                                                              0                                <=0 count                                  correct at 1.4-1.8 V peak                         0        PASS
S1          corner=tt,temp_c=27,supply_v=1.8                                                                              0                                <=0 count                                  correct at 1.4-1.8 V peak                         0        PASS
S1          corner=ss,temp_c=-40,supply_v=1.4                                                                             0                                <=0 count                                  correct at 1.4-1.8 V peak                         0        PASS
S1          corner=ff,temp_c=125,supply_v=1.8                                                                             0                                <=0 count                                  correct at 1.4-1.8 V peak                         0        PASS
S2          clock=pc1,phase_offset_deg=-30,corner=tt,temp_c=27,supply_v=1.8                                               0                                <=0 count                                  correct with any one phase off by up to +-30 deg  0        PASS
S2          clock=pc1,phase_offset_deg=30,corner=tt,temp_c=27,supply_v=1.8                                                0                                <=0 count                                  correct with any one phase off by up to +-30 deg  0        PASS
S2          clock=pc2,phase_offset_deg=-30,corner=tt,temp_c=27,supply_v=1.8                                               0                                <=0 count                                  correct with any one phase off by up to +-30 deg  0        PASS
S2          clock=pc2,phase_offset_deg=30,corner=tt,temp_c=27,supply_v=1.8                                                0                                <=0 count                                  correct with any one phase off by up to +-30 deg  0        PASS
S2          clock=pc3,phase_offset_deg=-30,corner=tt,temp_c=27,supply_v=1.8                                               0                                <=0 count                                  correct with any one phase off by up to +-30 deg  0        PASS
S2          clock=pc3,phase_offset_deg=30,corner=tt,temp_c=27,supply_v=1.8                                                0                                <=0 count                                  correct with any one phase off by up to +-30 deg  0        PASS
S2          clock=pc4,phase_offset_deg=-30,corner=tt,temp_c=27,supply_v=1.8                                               0                                <=0 count                                  correct with any one phase off by up to +-30 deg  0        PASS
S2          clock=pc4,phase_offset_deg=30,corner=tt,temp_c=27,supply_v=1.8                                                0                                <=0 count                                  correct with any one phase off by up to +-30 deg  0        PASS
S3          f_hz=30000000.0,waveform=sine,corner=tt,temp_c=27,supply_v=1.8                                                -0.004872                        |x|<=0.3 ratio (revised)                   within 30 % of E = 2(RC/T)CV^2                    0.2951   PASS
S3          f_hz=30000000.0,waveform=sine,corner=ss,temp_c=-40,supply_v=1.4                                               -0.08857                         (info; tt limit |x|<=0.3 ratio (revised))  within 30 % of E = 2(RC/T)CV^2                    -        INFO
S3          f_hz=30000000.0,waveform=sine,corner=ff,temp_c=125,supply_v=1.8                                               -0.005643                        (info; tt limit |x|<=0.3 ratio (revised))  within 30 % of E = 2(RC/T)CV^2                    -        INFO
S4          corner=tt,temp_c=27,supply_v=1.8                                                                              0.01635                          |x|<=0.05 ratio                            within 5 %                                        0.03365  PASS
S4          corner=ss,temp_c=-40,supply_v=1.8                                                                             0.01639                          |x|<=0.05 ratio                            within 5 %                                        0.03361  PASS
S4          corner=ff,temp_c=125,supply_v=1.8                                                                             0.01638                          |x|<=0.05 ratio                            within 5 %                                        0.03362  PASS
S4          corner=ss,temp_c=-40,supply_v=1.6                                                                             0.01636                          (info; tt limit |x|<=0.05 ratio)           within 5 %                                        -        INFO
S4          corner=ff,temp_c=125,supply_v=1.95                                                                            0.01634                          (info; tt limit |x|<=0.05 ratio)           within 5 %                                        -        INFO
S5          f_hz=13560000.0,q=100,corner=tt,temp_c=27,supply_v=1.8,load=adder4                                            0.5163                           >=0.5 ratio                                >= 50 % at 13.56 MHz, Q = 100                     0.01625  PASS
S5          f_hz=13560000.0,q=100,corner=tt,temp_c=27,supply_v=1.8,load=rc_model                                          0.5824                           (info; tt limit >=0.5 ratio)               >= 50 % at 13.56 MHz, Q = 100                     -        INFO
S5          f_hz=13560000.0,q=100,corner=ss,temp_c=-40,supply_v=1.6,load=rc_model                                         0.5815                           (info; tt limit >=0.5 ratio)               >= 50 % at 13.56 MHz, Q = 100                     -        INFO
S5          f_hz=13560000.0,q=100,corner=ff,temp_c=125,supply_v=1.95,load=rc_model                                        0.5449                           (info; tt limit >=0.5 ratio)               >= 50 % at 13.56 MHz, Q = 100                     -        INFO
S6          corner=tt,temp_c=27,supply_v=1.8                                                                              1.489                            |x|<=5 deg                                 <= 5 deg over 30 fixed-seed mismatch runs         3.511    PASS
S6          corner=ss,temp_c=-40,supply_v=1.6                                                                             1.536                            (info; tt limit |x|<=5 deg)                <= 5 deg over 30 fixed-seed mismatch runs         -        INFO
S6          corner=ff,temp_c=125,supply_v=1.95                                                                            1.503                            (info; tt limit |x|<=5 deg)                <= 5 deg over 30 fixed-seed mismatch runs         -        INFO
sky130: 33 of 33 rows pass, inform or are listed unmet (0 unmet); 0 FAIL/MISSING/BAD/STALE. INFO rows: measured at an extreme corner where the spec holds the row at tt only; not judged. (revised): the limit in force is not the brief's figure.
```

```
=== sign-off ihp-sg13g2 ===
row         condition                                                               measured                         limit in force                             brief's figure                                    margin   verdict
DRC adder4  klayout run_drc.py (full deck + antenna + density)                      0 errors (0 antenna, 0 density)  0 errors                                   full deck clean                                   -        PASS
LVS adder4  klayout run_lvs.py (deep)                                               match, pins ok, 0 size errors    match                                      match with pins and sizes                         -        PASS
PEX adder4  klayout-pex 2.5D RC                                                     4917 R, 51467 C                  R+C netlist                                R+C extraction                                    -        PASS
DRC pcgen   klayout run_drc.py (full deck + antenna + density)                      0 errors (0 antenna, 0 density)  0 errors                                   full deck clean                                   -        PASS
LVS pcgen   klayout run_lvs.py (deep)                                               match, pins ok, 0 size errors    match                                      match with pins and sizes                         -        PASS
PEX pcgen   klayout-pex 2.5D RC                                                     4224 R, 39451 C                  R+C netlist                                R+C extraction                                    -        PASS
S1          corner=tt,temp_c=27,supply_v=0.9                                        0                                <=0 count                                  correct at 0.9-1.2 V peak                         0        PASS
S1          corner=tt,temp_c=27,supply_v=1.2                                        0                                <=0 count                                  correct at 0.9-1.2 V peak                         0        PASS
S1          corner=ss,temp_c=-40,supply_v=0.9                                       0                                <=0 count                                  correct at 0.9-1.2 V peak                         0        PASS
S1          corner=ff,temp_c=125,supply_v=1.2                                       0                                <=0 count                                  correct at 0.9-1.2 V peak                         0        PASS
S2          clock=pc1,phase_offset_deg=-30,corner=tt,temp_c=27,supply_v=1.2         0                                <=0 count                                  correct with any one phase off by up to +-30 deg  0        PASS
S2          clock=pc1,phase_offset_deg=30,corner=tt,temp_c=27,supply_v=1.2          0                                <=0 count                                  correct with any one phase off by up to +-30 deg  0        PASS
S2          clock=pc2,phase_offset_deg=-30,corner=tt,temp_c=27,supply_v=1.2         0                                <=0 count                                  correct with any one phase off by up to +-30 deg  0        PASS
S2          clock=pc2,phase_offset_deg=30,corner=tt,temp_c=27,supply_v=1.2          0                                <=0 count                                  correct with any one phase off by up to +-30 deg  0        PASS
S2          clock=pc3,phase_offset_deg=-30,corner=tt,temp_c=27,supply_v=1.2         0                                <=0 count                                  correct with any one phase off by up to +-30 deg  0        PASS
S2          clock=pc3,phase_offset_deg=30,corner=tt,temp_c=27,supply_v=1.2          0                                <=0 count                                  correct with any one phase off by up to +-30 deg  0        PASS
S2          clock=pc4,phase_offset_deg=-30,corner=tt,temp_c=27,supply_v=1.2         0                                <=0 count                                  correct with any one phase off by up to +-30 deg  0        PASS
S2          clock=pc4,phase_offset_deg=30,corner=tt,temp_c=27,supply_v=1.2          0                                <=0 count                                  correct with any one phase off by up to +-30 deg  0        PASS
S3          f_hz=30000000.0,waveform=sine,corner=tt,temp_c=27,supply_v=1.2          -0.007608                        |x|<=0.3 ratio (revised)                   within 30 % of E = 2(RC/T)CV^2                    0.2924   PASS
S3          f_hz=30000000.0,waveform=sine,corner=ss,temp_c=-40,supply_v=0.9         -0.1299                          (info; tt limit |x|<=0.3 ratio (revised))  within 30 % of E = 2(RC/T)CV^2                    -        INFO
S3          f_hz=30000000.0,waveform=sine,corner=ff,temp_c=125,supply_v=1.2         -0.007991                        (info; tt limit |x|<=0.3 ratio (revised))  within 30 % of E = 2(RC/T)CV^2                    -        INFO
S4          corner=tt,temp_c=27,supply_v=1.2                                        0.01579                          |x|<=0.05 ratio                            within 5 %                                        0.03421  PASS
S4          corner=ss,temp_c=-40,supply_v=1.2                                       0.01542                          |x|<=0.05 ratio                            within 5 %                                        0.03458  PASS
S4          corner=ff,temp_c=125,supply_v=1.2                                       0.01555                          |x|<=0.05 ratio                            within 5 %                                        0.03445  PASS
S4          corner=ss,temp_c=-40,supply_v=1.08                                      0.01534                          (info; tt limit |x|<=0.05 ratio)           within 5 %                                        -        INFO
S4          corner=ff,temp_c=125,supply_v=1.32                                      0.01544                          (info; tt limit |x|<=0.05 ratio)           within 5 %                                        -        INFO
S5          f_hz=13560000.0,q=100,corner=tt,temp_c=27,supply_v=1.2,load=adder4      0.535                            >=0.5 ratio                                >= 50 % at 13.56 MHz, Q = 100                     0.035    PASS
S5          f_hz=13560000.0,q=100,corner=tt,temp_c=27,supply_v=1.2,load=rc_model    0.6306                           (info; tt limit >=0.5 ratio)               >= 50 % at 13.56 MHz, Q = 100                     -        INFO
S5          f_hz=13560000.0,q=100,corner=ss,temp_c=-40,supply_v=1.08,load=rc_model  0.6082                           (info; tt limit >=0.5 ratio)               >= 50 % at 13.56 MHz, Q = 100                     -        INFO
S5          f_hz=13560000.0,q=100,corner=ff,temp_c=125,supply_v=1.32,load=rc_model  0.6195                           (info; tt limit >=0.5 ratio)               >= 50 % at 13.56 MHz, Q = 100                     -        INFO
S6          corner=tt,temp_c=27,supply_v=1.2                                        2.008                            |x|<=5 deg                                 <= 5 deg over 30 fixed-seed mismatch runs         2.992    PASS
S6          corner=ss,temp_c=-40,supply_v=1.08                                      2.128                            (info; tt limit |x|<=5 deg)                <= 5 deg over 30 fixed-seed mismatch runs         -        INFO
S6          corner=ff,temp_c=125,supply_v=1.32                                      1.981                            (info; tt limit |x|<=5 deg)                <= 5 deg over 30 fixed-seed mismatch runs         -        INFO
ihp-sg13g2: 33 of 33 rows pass, inform or are listed unmet (0 unmet); 0 FAIL/MISSING/BAD/STALE. INFO rows: measured at an extreme corner where the spec holds the row at tt only; not judged. (revised): the limit in force is not the brief's figure.
```
