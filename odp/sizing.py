"""Power-clock sizing: the per-phase RC model of adiabatic logic, the tank inductor and its loss.

Model (Mahmoodi-Meimand and Afzali-Kusha, *Efficient Power Clock Generation for Adiabatic Logic*, §3.1,
eqs. 1-2): each phase of the logic is a series R-C; drive it
with an ideal sinusoidal power clock of peak V (swinging 0..V, i.e. V/2 + V/2·sin), measure the
mean power P_L and the rms current I_L, then

    R = P_L / I_L²                       (eq. 1)
    C = √2·I_L / (π·V·f_c)               (eq. 2, the paper's form)

Check of eq. 2 (docs/hand-analysis.md §A): the AC part of the clock has amplitude V/2, so
I_L(rms) = (V/2)/(√2·|Z|) and |Z| = 1/(ωC) when ωRC << 1, giving C = 2√2·I_L/(ω·V) = √2·I_L/(π·V·f_c).
The paper's form is therefore right for I_L = rms of the AC current and V = the clock's PEAK with
the clock swinging from 0. It drops R: it returns 1/(ω|Z|) = C/√(1+(ωRC)²). We use the exact
C = 1/(ω·√(|Z|² − R²)) and print the paper's form beside it (`RC.c_paper`).
"""
from __future__ import annotations

import sys

import math
from dataclasses import dataclass

from odp.errors import ArgumentParser, OdpInputError, Range, require

# Practical off-chip inductor range. Below ~10 nH a bond wire (~1 nH/mm) and the package and board
# traces are of the same size as the part, so the part no longer sets f; above ~100 µH SMD inductors
# self-resonate near or below 10 MHz and their Q at 13.56 MHz collapses.
L_MIN_H, L_MAX_H = 10e-9, 100e-6


@dataclass(frozen=True)
class RC:
    r_ohm: float
    c_f: float
    c_paper_f: float   # √2·I_L/(π·V·f_c) as printed in the paper, for comparison
    p_l_w: float
    i_l_a: float       # rms of the AC current (mean removed)
    v_peak: float
    f_hz: float

    def energy_per_cycle(self, f_hz: float | None = None, v_peak: float | None = None) -> float:
        """Energy per clock cycle this R-C predicts under a 0..V sine at f (J)."""
        return rc_energy_sine(self.r_ohm, self.c_f, v_peak or self.v_peak, f_hz or self.f_hz)


def rc_from_measure(p_l_w: float, i_l_a: float, v_peak: float, f_hz: float) -> RC:
    """R and C of one phase from mean power and rms AC current under a 0..v_peak sine at f_hz."""
    require(f_hz > 0, "f_hz", f_hz, "> 0 Hz")
    require(v_peak > 0, "v_peak", v_peak, "> 0 V")
    require(i_l_a > 0, "i_l_a", i_l_a, "> 0 A (rms AC current)")
    require(p_l_w >= 0, "p_l_w", p_l_w, ">= 0 W")
    w = 2 * math.pi * f_hz
    r = p_l_w / i_l_a ** 2
    z = (v_peak / 2) / (math.sqrt(2) * i_l_a)          # |Z| from the AC amplitude V/2
    x2 = z * z - r * r
    require(x2 > 0, "p_l_w/i_l_a", (p_l_w, i_l_a), "a load with a capacitive part (|Z| > R)")
    c = 1.0 / (w * math.sqrt(x2))
    c_paper = math.sqrt(2) * i_l_a / (math.pi * v_peak * f_hz)
    return RC(r, c, c_paper, p_l_w, i_l_a, v_peak, f_hz)


def rc_energy_sine(r: float, c: float, v_peak: float, f_hz: float) -> float:
    """E per cycle = I²R/f for a series R-C under a 0..V sine: (π²/2)·f·R·C²·V² (ωRC << 1 not assumed)."""
    w = 2 * math.pi * f_hz
    i_rms = (v_peak / 2) / math.sqrt(2) / math.hypot(r, 1 / (w * c))
    return i_rms ** 2 * r / f_hz


def adiabatic_energy(r: float, c: float, v: float, t_s: float) -> float:
    """E = 2·(RC/T)·C·V², T = ramp time: Panda, *Investigating the Tolerance of Wirelessly Powered
    Charge-Recycling Logic to Power-Clock Phase Difference Deviations* ("the thesis"), §2.1.2, eq. (2.9)."""
    require(t_s > 0, "t_s", t_s, "> 0 s")
    return 2 * r * c / t_s * c * v * v


# For a 0..V sine the ramp lasts half a period, T = 1/(2f); then I²R/f = (π²/8)·2(RC/T)CV².
SINE_FACTOR = math.pi ** 2 / 8
# Row S3 as the specification writes it takes T as the ramp of a four-interval power clock (the thesis,
# chapter 1: evaluate, hold, recover, wait), T = 1/(4f); then I²R/f = (π²/16)·2(RC/T)CV² for a sine, whatever the
# circuit (docs/hand-analysis.md S3): the row's E_meas/E_model - 1 is π²/16 - 1 = -0.383 when ωRC << 1.
CLOCK_INTERVALS = 4


def ramp_time(f_hz: float, intervals: int = CLOCK_INTERVALS) -> float:
    """The ramp T of a power clock of frequency f whose period is `intervals` equal intervals: 1/(intervals·f)."""
    require(f_hz > 0, "f_hz", f_hz, "> 0 Hz")
    require(intervals in (2, 4), "intervals", intervals, "2 (a sine's half period) or 4 (four-interval clock)")
    return 1.0 / (intervals * f_hz)


def rc_model_energy(rcs: dict, f_hz: float, intervals: int = CLOCK_INTERVALS) -> float:
    """Row S3's model: E = Σ over the phases of 2·(R·C/T)·C·V² (the thesis, §2.1.2, eq. 2.9), R and C of each
    phase from `extract_rc` (`rcs`: phase -> RC), V its clock's peak, T = ramp_time(f_hz, intervals)."""
    require(len(rcs) >= 1, "rcs", rcs, "one RC per phase")
    t = ramp_time(f_hz, intervals)
    return sum(adiabatic_energy(rc.r_ohm, rc.c_f, rc.v_peak, t) for rc in rcs.values())


def choose_inductor(c_f: float, f_hz: float) -> float:
    """L (H) that resonates with c_f at f_hz: f = 1/(2π√(LC)) (the paper, §3.3, eq. 3, 2N generator)."""
    require(f_hz > 0, "F", f_hz, "> 0 Hz")
    require(c_f > 0, "C", c_f, "> 0 F")
    l = 1.0 / ((2 * math.pi * f_hz) ** 2 * c_f)
    if not (L_MIN_H <= l <= L_MAX_H):
        raise OdpInputError("L", f"{l:.3g} H (from C={c_f:.3g} F, F={f_hz:.4g} Hz)",
                            f"{L_MIN_H:g}..{L_MAX_H:g} H (practical off-chip inductor)")
    return l


def series_loss(l_h: float, f_hz: float, q: float) -> float:
    """Series resistance (Ω) of an inductor of quality factor q at f: R_s = 2πfL/Q."""
    require(f_hz > 0, "F", f_hz, "> 0 Hz")
    require(q > 0, "Q", q, "> 0")
    require(L_MIN_H <= l_h <= L_MAX_H, "L", l_h, f"{L_MIN_H:g}..{L_MAX_H:g} H (practical off-chip inductor)")
    return 2 * math.pi * f_hz * l_h / q


def tank_loss_per_cycle(c_f: float, v_peak: float, q: float) -> float:
    """Energy lost in the tank per cycle, 2π·E_stored/Q, with E_stored = ½·C·(V/2)² (AC swing V/2)."""
    require(q > 0, "Q", q, "> 0")
    return 2 * math.pi * 0.5 * c_f * (v_peak / 2) ** 2 / q


def clock_sources(phases: list[str], v_peak: float, f_hz: float) -> list[str]:
    """Ideal 0..V sinusoidal power clocks, phase k lagging by k·360°/n (n = len(phases))."""
    n = len(phases)
    out = []
    for i, node in enumerate(phases):
        # SIN(VO VA FREQ TD THETA PHASE): V/2 − V/2·cos(ωt − φ_i) = V/2 + V/2·sin(ωt − φ_i − 90°)
        ph = -90.0 - 360.0 * i / n
        out.append(f"V{node} {node} 0 SIN({v_peak/2:g} {v_peak/2:g} {f_hz:g} 0 0 {ph:g})")
    return out


def extract_rc(k, body: str, phases: list[str], v_peak: float, f_hz: float, *, corner: str = "tt",
               temp_c: float | None = None, settle_cycles: int = 3, cycles: int = 4,
               name: str = "extract_rc", control: tuple[str, ...] = (),
               values: dict | None = None, uic: bool = False) -> dict[str, RC]:
    """Run `body` (a SPICE netlist without models or clock sources) under ideal sinusoidal clocks
    on the nodes `phases` and return each phase's R and C (eq. 1, 2). Activity is whatever `body`
    does: drive it at worst-case activity. Measures over `cycles` whole periods after `settle_cycles`.
    `control`: extra ngspice control lines run after the transient (e.g. `meas` of data levels);
    every value the run printed is copied into `values` if a dict is given. uic: start the transient from 0 V
    (no DC operating point: on an extracted adder at ss/-40 C it fails gmin and source stepping; the
    settle cycles are outside the window anyway).
    """
    from odp.bench import ngspice as ng
    require(f_hz > 0, "f_hz", f_hz, "> 0 Hz")
    require(v_peak > 0, "v_peak", v_peak, "> 0 V")
    require(len(phases) >= 1, "phases", phases, "one or more node names")
    tper = 1.0 / f_hz
    t1, t2 = settle_cycles * tper, (settle_cycles + cycles) * tper
    step = tper / 400   # 400 points per period keeps the mean and rms within 0.1 %
    temp = k.temp_c[1] if temp_c is None else temp_c
    lines = [f"* {name}: sinusoidal-clock RC extraction", *ng.model_lines(k, corner), body,
             *clock_sources(phases, v_peak, f_hz), f".temp {temp:g}",
             f".tran {step:g} {t2:g} 0 {step:g}{' uic' if uic else ''}", ".control", "run"]
    for i, node in enumerate(phases):
        lines += [f"let p{i} = -v({node})*i(V{node})",
                  f"meas tran pl{i} avg p{i} from={t1:g} to={t2:g}",
                  f"meas tran ia{i} avg i(V{node}) from={t1:g} to={t2:g}",
                  f"meas tran ir{i} rms i(V{node}) from={t1:g} to={t2:g}"]
    lines += [*control, ".endc", ".end"]
    req = tuple(f"{q}{i}" for i in range(len(phases)) for q in ("pl", "ia", "ir"))
    sim = ng.run(k, name, "\n".join(lines), require=req)
    if values is not None:
        values.update(sim.values)
    out = {}
    for i, node in enumerate(phases):
        iac = math.sqrt(max(sim[f"ir{i}"] ** 2 - sim[f"ia{i}"] ** 2, 0.0))
        out[node] = rc_from_measure(sim[f"pl{i}"], iac, v_peak, f_hz)
    return out


@dataclass(frozen=True)
class TwoTerm:
    """E(f, V) = E_na + (π²/2)·f·R_a·C²·V²: a frequency-independent non-adiabatic part plus the
    adiabatic I²R/f term of a 0..V sine (docs/hand-analysis.md §S3). Fitted at one V, two frequencies."""
    e_na_j: float
    r_a_ohm: float
    c_f: float
    v_peak: float

    def energy(self, f_hz: float) -> float:
        require(f_hz > 0, "f_hz", f_hz, "> 0 Hz")
        return self.e_na_j + (math.pi ** 2 / 2) * f_hz * self.r_a_ohm * self.c_f ** 2 * self.v_peak ** 2


def fit_two_term(a: RC, b: RC) -> TwoTerm:
    """Fit TwoTerm to two extractions at the same V and different f (R_a clamped at >= 0)."""
    require(a.v_peak == b.v_peak, "v_peak", (a.v_peak, b.v_peak), "the same supply for both extractions")
    require(a.f_hz != b.f_hz, "f_hz", (a.f_hz, b.f_hz), "two different frequencies")
    ea, eb = a.p_l_w / a.f_hz, b.p_l_w / b.f_hz
    c = 0.5 * (a.c_f + b.c_f)
    k = (math.pi ** 2 / 2) * c * c * a.v_peak ** 2
    r_a = max((eb - ea) / (k * (b.f_hz - a.f_hz)), 0.0)
    e_na = 0.5 * (ea + eb - k * r_a * (a.f_hz + b.f_hz))
    return TwoTerm(e_na, r_a, c, a.v_peak)


# ------------------------------------------------------------------------------------------------
# Hand loss budget of the synchronous 2N generator (docs/hand-analysis.md S5): what the efficiency can be
# for a given logic dissipation, before any generator simulation.
@dataclass(frozen=True)
class GeneratorBudget:
    p_core_w: float       # the logic's dissipation under the generator (the load: given)
    p_rs_w: float         # the inductors' series R (from Q)
    p_cond_w: float       # switch conduction while the inductor current ramps through it
    p_gate_w: float       # charging the switch gates and their inverter chains
    w_sw_um: float        # switch width the budget is taken at
    ia_a: float           # inductor current at the switching instants
    i_rms_a: float        # rms inductor current per phase

    @property
    def eta(self) -> float:
        return self.p_core_w / (self.p_core_w + self.p_rs_w + self.p_cond_w + self.p_gate_w)

    @property
    def eta_ideal_switch(self) -> float:
        return self.p_core_w / (self.p_core_w + self.p_rs_w)


def generator_budget(p_core_w: float, f_hz: float, q: float, v_peak: float, vdd: float, l_h: float,
                     ron_ohm_um: float, c_chain_f_per_um: float, w_sw_um: float | None = None,
                     phases: int = 4) -> GeneratorBudget:
    """Loss budget of `phases` ZVS 2N nodes (pcgen module doc) at clock f, tank at f0 = kappa*f with L.
    Switch on for T/2: the inductor current ramps -Ia..+Ia through it (Ia = Vdc*T/(4L), mean square Ia^2/3).
    Off for T/2: the node rings v = Vdc + B*cos(w0*(t - T/4)), B = Vpk - Vdc, current amplitude w0*C*B over
    the angle +-theta (mean of sin^2 = 1/2 - sin(2 theta)/(4 theta)). R_s = w0*L/Q.
    Switch: R_on = ron_ohm_um / W carries the ramp half the time (per node 1/2 * Ia^2/3 * R_on); gate drive =
    phases * c_chain * W * vdd^2 * f. W = None: the width where the two are equal (their sum's minimum)."""
    from odp.blocks import pcgen as pg
    th = pg.zvs_theta(0.5)
    w0 = 2 * math.pi * pg.zvs_ratio(0.5) * f_hz
    c = 1 / (w0 ** 2 * l_h)
    vdc = v_peak / pg.peak_ratio(0.5)
    ia = vdc / (4 * f_hz * l_h)
    i_ring = w0 * c * (v_peak - vdc)
    ms = 0.5 * ia ** 2 / 3 + 0.5 * i_ring ** 2 * (0.5 - math.sin(2 * th) / (4 * th))
    p_rs = phases * ms * w0 * l_h / q
    cond_1um = phases * 0.5 * ia ** 2 / 3 * ron_ohm_um          # W * p_cond
    gate_1um = phases * c_chain_f_per_um * vdd ** 2 * f_hz       # p_gate / W
    w = w_sw_um if w_sw_um else math.sqrt(cond_1um / gate_1um)
    return GeneratorBudget(p_core_w, p_rs, cond_1um / w, gate_1um * w, w, ia, math.sqrt(ms))


def chain_cap_per_um(cgg_n: float, cgg_p: float, cdd_n: float, cdd_p: float, taper: float = 3.0,
                     pn: float = 2.0, stages: int = 3) -> float:
    """Switched C per um of switch width of the switch gate and its tapered inverter chain (fF/um in, same
    out): gate of the switch, then at each stage output the next stage's gates and this stage's drains."""
    total, w = cgg_n, 1.0            # node g: the switch gate (per um)
    for i in range(stages):
        w /= taper                   # NMOS width of the stage driving this node (PMOS pn x)
        total += w * (cdd_n + pn * cdd_p)
        if i < stages - 1:
            total += w * (cgg_n + pn * cgg_p)   # ... which is the load of the stage before it
    return total


def kit_budget(kit_name: str, p_core_w: float, l_h: float = 0.9 * L_MAX_H, f_hz: float = 13.56e6,
               q: float = 100.0, facts: dict | None = None) -> GeneratorBudget:
    """generator_budget with the kit's own device numbers (odp.bench.kitfacts, tt 27 C; build/<kit>/kitfacts.json)."""
    import json
    from pathlib import Path

    import odp
    k = odp.kit(kit_name)
    if facts is None:
        p = Path(__file__).resolve().parents[1] / "build" / k.name / "kitfacts.json"
        require(p.exists(), "kitfacts", str(p), f"run `python -m odp.bench.kitfacts --kit {k.name} --corners tt` first")
        facts = json.loads(p.read_text())
    t = facts["corners"]["tt"]
    g = {n: t[n]["27"] for n in ("ronn", "cggn_on", "cggn_off", "cggp_on", "cggp_off", "cddn", "cddp")}
    chain = chain_cap_per_um((g["cggn_on"] + g["cggn_off"]) / 2, (g["cggp_on"] + g["cggp_off"]) / 2,
                             g["cddn"], g["cddp"]) * 1e-15     # the gate swings off -> on: mean Cgg
    v = k.supply_v[1]
    return generator_budget(p_core_w, f_hz, q, v, v, l_h, g["ronn"], chain)


def main(argv=None) -> int:
    """python -m odp.sizing --kit K --p-core W [--l H]: the S5 hand budget (docs/hand-analysis.md)."""
    ap = ArgumentParser(description="S5 hand loss budget of the 2N generator")
    ap.add_argument("--kit", required=True)
    ap.add_argument("--p-core", type=float, allowed=Range(0, lo_open=True, unit="W"), required=True, help="logic dissipation under the generator (W)")
    ap.add_argument("--l", type=float, allowed=Range(0, lo_open=True, unit="H"), default=0.9 * L_MAX_H, help="inductor (H)")
    ap.add_argument("--q", type=float, allowed=Range(0, lo_open=True), default=100.0)
    ap.add_argument("--f", type=float, allowed=Range(0, lo_open=True, unit="Hz"), default=13.56e6)
    a = ap.parse_args(argv)
    b = kit_budget(a.kit, a.p_core, a.l, a.f, a.q)
    print(f"{a.kit}: F {a.f:g} Hz, Q {a.q:g}, L {a.l*1e6:.3g} uH, core {b.p_core_w*1e6:.3f} uW | inductor R "
          f"{b.p_rs_w*1e6:.3f} uW (Ia {b.ia_a*1e6:.1f} uA, rms {b.i_rms_a*1e6:.1f} uA), switch conduction "
          f"{b.p_cond_w*1e6:.3f} uW + gate drive {b.p_gate_w*1e6:.3f} uW at W {b.w_sw_um:.2f} um | "
          f"efficiency {b.eta:.3f} (lossless switch {b.eta_ideal_switch:.3f})")
    return 0


if __name__ == "__main__":
    from odp.errors import run_main
    sys.exit(run_main(main, "odp.sizing"))
