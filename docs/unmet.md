# What the specification asks and the tree does not yet give

`spec/unmet.json` is the one list of it; `python -m odp.unmet` (`make unmet`) prints it and CI prints it at the
end of every run. It has two kinds of row:

- **figure**: a figure that misses its limit, with the measured value, the command that measured it and the date;
  the spec checker (`odp.spec`) accepts the miss only while the row holds that value (within 1 %).
- **deliverable**: an item the specification names that is not built, or not measured as the specification writes
  it. The items are the table's rows and the list `items` of `spec/spec.json`: the eight benches, the planted
  faults, the hand-over views, the corner set, the blocks of Release 1 and Phase 2, each either `built` (with what
  builds and checks it) or `unmet` (with its row here). `tests/test_spec_written.py` holds that list against the
  specification as first written (`tests/fixtures/specification-as-first-written.md`).

The list is worked out by reading the specification table, its eight benches, its planted faults, its hand-over
views and Phase 2 against the tree; a row is removed only when what it names is built and judged as written.

## How a row leaves the list

Either what it names is built and met (the row is removed in the same change; a figure row that now passes is
STALE and fails the checker until then), or it is shown out of reach: the row names a section of a document in
this tree (`analysis`) that works out why, three recorded attempts (`attempts`: command, date, figure each) and its
best figure. `make release` (`python -m odp.unmet --release`) refuses while any row lacks one of those; no row
has them today, so no release can be tagged from this tree.

## S3 as written

The row: energy per cycle within 30 % of E = 2(RC/T)CV² (Panda, *Investigating the Tolerance of Wirelessly Powered
Charge-Recycling Logic to Power-Clock Phase Difference Deviations*, §2.1.2, eq. 2.9), with R and C from the
sinusoidal extraction (Mahmoodi-Meimand and Afzali-Kusha, *Efficient Power Clock Generation for Adiabatic Logic*,
§3.1: R = P_L/I_L², C from the AC current) at the operating frequency f = 13.56 MHz. T is the ramp time of
eq. 2.6-2.8, the time over which the power clock rises from 0 to V_dd; the thesis's power clock has four intervals
of equal length (evaluate, hold, recover, wait: chapter 1), so T = 1/(4f).

For a 0..V sine into a series R-C, the AC current has amplitude ωCV/2/√(1 + (ωRC)²), so the energy per cycle is
I_rms²·R/f = (π²/2)·R·C²·V²·f/(1 + (ωRC)²). The model gives 2·R·C²·V²/T = 8·R·C²·V²·f at T = 1/(4f). Their
ratio is (π²/16)/(1 + (ωRC)²): −38.3 % as ωRC → 0, and further below on the extracted adder, whose effective
ωRC is 0.2–0.4 (−44 % at tt, −56 % / −61 % at ss/−40 °C at the low supply end, where R rises), whatever the
circuit: R and C are defined from a sinusoidal run, so the energy of that run is I_rms²R/f by construction
(checked on a simulated series R-C: `tests/test_sizing.py::test_s3_model_against_a_simulated_series_rc`). The
sign-off measures E_meas on that same run (the energy the four clocks delivered over the extraction's window,
`odp.bench.adder_bench.extraction_energy`): a second transient of the same adder under the same clocks would only
repeat it. At T = 1/(2f) (the ramp of a
0..V sine is half a period) the ratio is π²/8, +23.4 %. The row is judged as written (T = 1/(4f)) and misses by the
form factor of a sine against the linear ramp that eq. 2.9 assumes; the design is not bent to a formula. The
two-term model that predicts the energy at other frequencies stands beside it as row S3P (judged at 30 MHz).

## S4 as written

The row: generator frequency within 5 % of 1/(2π√(LC)). The generator is synchronous: the quadrature timebase sets
its running frequency (13.56 MHz), while the tank is tuned to about 1.29·F so that a 50 % timebase switches at zero
voltage (`docs/pcgen.md`, "Why the tank resonates at 1.29·F"). On the closed loop of the extracted generator and
the extracted adder the running frequency is therefore about 29 % below the LC formula with the C_tank that AC
measures at each phase node on the same netlists. The tank's small-signal resonance, which the sign-off used to
compare with the same formula, agrees with it within 2 % and is a design note (`docs/pcgen.md`), not the row.
