"""odp.sizing: RC extraction from a sinusoidal-clock ngspice run, the inductor, its loss, bad input."""
import math
from pathlib import Path

import pytest

import odp
from odp import sizing
from odp.bench import ngspice as ng
from odp.errors import OdpInputError

CASES = Path(__file__).parent / "cases" / "sizing"
KITS = ["sky130", "ihp-sg13g2"]
PHASES = ["pc1", "pc2", "pc3", "pc4"]
VPEAK = {"sky130": 1.8, "ihp-sg13g2": 1.2}


def test_formula_against_series_rc_algebra():
    # A series R-C under a 0..V sine: AC amplitude V/2, I_rms = V/(2√2|Z|), P = I²R.
    r, c, v, f = 2e3, 3e-12, 1.2, 13.56e6
    z = math.hypot(r, 1 / (2 * math.pi * f * c))
    i = v / (2 * math.sqrt(2) * z)
    got = sizing.rc_from_measure(i * i * r, i, v, f)
    assert got.r_ohm == pytest.approx(r, rel=1e-9)
    assert got.c_f == pytest.approx(c, rel=1e-9)
    # the paper's form is 1/(ω|Z|): equal to C only as ωRC -> 0
    assert got.c_paper_f == pytest.approx(c / math.sqrt(1 + (2 * math.pi * f * r * c) ** 2), rel=1e-9)


def test_sine_energy_is_pi2_over_8_of_thesis_formula():
    r, c, v, f = 1e3, 1e-13, 1.8, 13.56e6   # ωRC = 0.0085
    ratio = sizing.rc_energy_sine(r, c, v, f) / sizing.adiabatic_energy(r, c, v, 1 / (2 * f))
    assert ratio == pytest.approx(math.pi ** 2 / 8, rel=1e-3)
    assert sizing.SINE_FACTOR == pytest.approx(1.2337, rel=1e-4)


@pytest.mark.parametrize("kit", KITS)
def test_s3_model_against_a_simulated_series_rc(kit, tmp_path, monkeypatch):
    """Row S3's model as the sign-off computes it (odp.sizing.rc_model_energy, adder_bench.s3_error), on a plain
    series R-C under a 0..V sine in ngspice: R and C from extract_rc within 1 % of the drawn ones, and the energy per
    cycle the simulator integrates (its own `integ`, not extract_rc's numbers) is pi^2/16 of 2(RC/T)CV^2 at
    T = 1/(4f) and pi^2/8 at T = 1/(2f), within 1 %. A factor of 2 in the model or T = 1/(2f) taken for the row's
    T = 1/(4f) moves the ratio 2x. ~2 s per kit."""
    from odp.bench import adder_bench as ab
    monkeypatch.setattr(ng, "build_dir", lambda kit_name: tmp_path)
    k = odp.kit(kit)
    r, c, v, f = 1e3, 100e-15, VPEAK[kit], 13.56e6          # ωRC = 0.0085: the ratio's (1 + (ωRC)²) is 1.00007
    n0, n = 2, 4
    vals: dict = {}
    rcs = sizing.extract_rc(k, f"Rs pc1 x {r:g}\nCs x 0 {c:g}", ["pc1"], v, f, settle_cycles=n0, cycles=n,
                            name="s3_series_rc", values=vals,
                            control=(f"meas tran e_int integ p0 from={n0 / f:g} to={(n0 + n) / f:g}",))
    assert rcs["pc1"].r_ohm == pytest.approx(r, rel=0.01) and rcs["pc1"].c_f == pytest.approx(c, rel=0.01)
    e_meas = vals["e_int"] / n
    assert e_meas == pytest.approx(sizing.rc_energy_sine(r, c, v, f), rel=0.01)
    assert sizing.ramp_time(f) == pytest.approx(1 / (4 * f))
    assert e_meas / sizing.rc_model_energy(rcs, f) == pytest.approx(math.pi ** 2 / 16, rel=0.01)
    assert e_meas / sizing.rc_model_energy(rcs, f, intervals=2) == pytest.approx(math.pi ** 2 / 8, rel=0.01)
    s3 = ab.s3_error(e_meas, rcs, f)                 # what the sign-off's S3 figure is
    assert s3["value"] == pytest.approx(math.pi ** 2 / 16 - 1, abs=0.01) and s3["t_ramp_s"] == pytest.approx(1 / (4 * f))
    with pytest.raises(OdpInputError):               # R and C from another frequency are not the row's
        ab.s3_error(e_meas, rcs, 2 * f)


def test_inductor_and_loss():
    l = sizing.choose_inductor(1.5e-12, 13.56e6)
    assert 1 / (2 * math.pi * math.sqrt(l * 1.5e-12)) == pytest.approx(13.56e6, rel=1e-12)
    rs = sizing.series_loss(l, 13.56e6, 100)
    assert rs == pytest.approx(2 * math.pi * 13.56e6 * l / 100)
    assert sizing.series_loss(l, 13.56e6, 50) == pytest.approx(2 * rs)


@pytest.mark.parametrize("call,param", [
    (lambda: sizing.choose_inductor(1e-12, 0), "F"),
    (lambda: sizing.choose_inductor(1e-12, -13.56e6), "F"),
    (lambda: sizing.choose_inductor(0.2e-12, 13.56e6), "L"),      # 689 µH: above 100 µH
    (lambda: sizing.choose_inductor(1e-6, 13.56e6), "L"),         # 0.14 nH: below 10 nH
    (lambda: sizing.series_loss(1e-6, 13.56e6, 0), "Q"),
    (lambda: sizing.series_loss(1e-6, 13.56e6, -5), "Q"),
    (lambda: sizing.series_loss(1e-3, 13.56e6, 100), "L"),
    (lambda: sizing.series_loss(1e-6, 0, 100), "F"),
    (lambda: sizing.rc_from_measure(1e-6, 0, 1.2, 1e6), "i_l_a"),
])
def test_bad_input_is_one_line_error(call, param):
    with pytest.raises(OdpInputError) as e:
        call()
    assert e.value.param == param and "\n" not in str(e.value) and "allowed" in str(e.value)


@pytest.mark.parametrize("kit", KITS)
def test_known_rc_networks_recovered_in_ngspice(kit, tmp_path):
    k = odp.kit(kit)
    got = sizing.extract_rc(k, (CASES / "rc4.sp").read_text(), PHASES, VPEAK[kit], 13.56e6, name="rc4")
    want = {"pc1": (1e3, 1e-12), "pc2": (200, 5e-12), "pc3": (5e3, 100e-15), "pc4": (50, 20e-12)}
    for node, (r, c) in want.items():
        assert got[node].r_ohm == pytest.approx(r, rel=0.02), node
        assert got[node].c_f == pytest.approx(c, rel=0.02), node


def test_runner_raises_on_simulator_error():
    k = odp.kit("ihp-sg13g2")
    deck = "* bad\nR1 a 0 1k\nV1 a 0 1\nX1 a 0 no_such_subckt\n.op\n.end"
    with pytest.raises(ng.SimError):
        ng.run(k, "bad_deck", deck)
    with pytest.raises(ng.SimError):   # a measure that fails is an error, not a missing number
        ng.run(k, "bad_meas", "* m\nV1 a 0 SIN(0 1 1e6)\nR1 a 0 1k\n.tran 1n 2u\n.control\nrun\n"
               "meas tran x when v(a)=5\n.endc\n.end")


def _ring(k, f, values=None):
    body = (CASES / f"ecrl_ring_{'sky130' if k.name == 'sky130' else 'sg13g2'}.sp").read_text()
    ctl = ["let dd = v(a1)-v(a1b)"] + [f"meas tran d{n} find dd at={(n + 0.5) / f:g}" for n in range(7)]
    return sizing.extract_rc(k, body, PHASES, VPEAK[k.name], f, name=f"ecrl_ring_{f:g}", control=tuple(ctl),
                             values=values)


@pytest.mark.parametrize("kit", KITS)
def test_ecrl_ring_gives_plausible_rc(kit):
    """Four ECRL buffers in a ring toggle every cycle; R, C per phase are plausible and equal."""
    k = odp.kit(kit)
    vals = {}
    rc = _ring(k, 13.56e6, vals)
    v = VPEAK[kit]
    levels = [vals[f"d{n}"] for n in range(7)]
    for a, b in zip(levels, levels[1:]):      # full swing, opposite sign every cycle
        assert abs(a) > 0.9 * v and abs(b) > 0.9 * v and a * b < 0
    cs = [rc[p].c_f for p in PHASES]
    # estimate per phase, computed independently: 2 x 5 fF load + gates and drains of 8 devices of 0.5-0.84 µm ~ 10-15 fF
    assert all(10e-15 < c < 40e-15 for c in cs), cs
    assert max(cs) / min(cs) < 1.02                   # dual rail: the same C on every phase
    for p in PHASES:
        e = rc[p].p_l_w / 13.56e6
        assert 1e-15 < e < 50e-15, e                  # a few fJ per gate and cycle
        assert rc[p].r_ohm > 1e3                      # non-adiabatic loss shows as a large R


@pytest.mark.parametrize("kit", KITS)
def test_s3_pure_rc_misses_two_term_model_holds(kit):
    """The point of S3: extract at 13.56 MHz, predict at 50 MHz. A pure RC model misses by more than
    the 30 % limit (ECRL energy is nearly flat in f); the two-term model stays inside it."""
    k = odp.kit(kit)
    a, b, c = (_ring(k, f)["pc2"] for f in (13.56e6, 27.12e6, 50e6))
    e50 = c.p_l_w / c.f_hz
    pure = a.energy_per_cycle(f_hz=50e6)
    two = sizing.fit_two_term(a, b).energy(50e6)
    assert abs(pure / e50 - 1) > 0.30
    assert abs(two / e50 - 1) < 0.30


def _zvs_ring(c: float, n: int = 2000) -> tuple[float, float, float, float]:
    """The switch-off interval of one ideal lossless 2N node, integrated in time (RK4) with no closed form:
    L = 1, Vdc = 1, switch on for 1 and off for 1 (duty 0.5). While on, L di/dt = Vdc ramps the inductor
    current -Ia..+Ia, Ia = Vdc*T_on/(2L) = 0.5; while off, C dv/dt = i, L di/dt = Vdc - v from v = 0, i = Ia.
    Returns v and i at the end of the off interval, the peak of v and the integral of i^2 over it."""
    h, v, i, vmax, isq = 1.0 / n, 0.0, 0.5, 0.0, 0.0
    def f(v, i):
        return i / c, 1.0 - v
    for _ in range(n):
        k1 = f(v, i)
        k2 = f(v + h / 2 * k1[0], i + h / 2 * k1[1])
        k3 = f(v + h / 2 * k2[0], i + h / 2 * k2[1])
        k4 = f(v + h * k3[0], i + h * k3[1])
        v2 = v + h / 6 * (k1[0] + 2 * k2[0] + 2 * k3[0] + k4[0])
        i2 = i + h / 6 * (k1[1] + 2 * k2[1] + 2 * k3[1] + k4[1])
        isq += h / 2 * (i * i + i2 * i2)
        v, i, vmax = v2, i2, max(vmax, v2)
    return v, i, vmax, isq


def test_generator_budget_against_an_independent_zvs_waveform():
    """The S5 hand budget (docs/hand-analysis.md) against the ZVS waveform computed independently: the node's
    ring integrated in time, C found by bisection so the node is back at 0 V when the switch closes (zero-voltage
    switching), and the switch width found by minimising conduction + gate drive over W numerically. The 2.68 um
    below is that minimum (13.56 MHz, L = 90 uH, 1.2 V, R_on 733 ohm um, 4.93 fF/um), not an echo of the code."""
    import math
    lo, hi = 0.05, 0.1                          # C between a full and a half ring in the off time
    for _ in range(45):
        mid = 0.5 * (lo + hi)
        lo, hi = (mid, hi) if _zvs_ring(mid)[0] < 0 else (lo, mid)
    c = 0.5 * (lo + hi)
    v_end, i_end, vmax, isq = _zvs_ring(c)
    assert abs(v_end) < 1e-9 and i_end == pytest.approx(-0.5, rel=1e-6)   # periodic: the ramp starts at -Ia
    kappa = (1 / math.sqrt(c)) / math.pi       # f0/F: w0 = 1/sqrt(LC), period T = 2
    peak_ratio = vmax                           # Vpk/Vdc
    ms = (0.5 ** 2 / 3 + isq) / 2               # mean of i^2 over the period 2 (ramp Ia^2/3 while on, ring while off)

    f, q, lh, v, vdd, ron, cch, ph = 13.56e6, 100, 90e-6, 1.2, 1.2, 733.0, 4.93e-15, 4
    b = sizing.generator_budget(1.8e-6, f, q, v, vdd, lh, ron, cch)
    vdc = v / peak_ratio
    ia = vdc / (4 * f * lh)                     # Ia = Vdc*T_on/(2L), T_on = T/2
    assert b.ia_a == pytest.approx(ia, rel=1e-6)
    assert b.i_rms_a == pytest.approx(math.sqrt(ms) * ia / 0.5, rel=1e-6)      # scaled from Ia = 0.5
    w0 = 2 * math.pi * kappa * f
    assert b.p_rs_w == pytest.approx(ph * b.i_rms_a ** 2 * w0 * lh / q, rel=1e-6)   # R_s = w0 L / Q

    def loss(w):                                # switch: ramp current half the time through R_on/W; gate drive
        return ph * 0.5 * ia ** 2 / 3 * ron / w + ph * cch * w * vdd ** 2 * f
    a, z = 0.1, 100.0                           # golden-section search for the least loss
    g = (math.sqrt(5) - 1) / 2
    for _ in range(120):
        x1, x2 = z - g * (z - a), a + g * (z - a)
        a, z = (a, x2) if loss(x1) < loss(x2) else (x1, z)
    w_opt = 0.5 * (a + z)
    assert w_opt == pytest.approx(2.68, abs=0.01)
    assert b.w_sw_um == pytest.approx(w_opt, rel=1e-4)
    assert b.p_cond_w == pytest.approx(b.p_gate_w) and b.p_cond_w + b.p_gate_w == pytest.approx(loss(w_opt), rel=1e-6)
    other = sizing.generator_budget(1.8e-6, 13.56e6, 100, 1.2, 1.2, 90e-6, 733.0, 4.93e-15, w_sw_um=4.0)
    assert other.eta < b.eta < b.eta_ideal_switch < 1          # the optimum width beats another one
    # Q doubles: the inductor loss halves; more L (less C for the same f0): less loss
    assert sizing.generator_budget(1.8e-6, 13.56e6, 200, 1.2, 1.2, 90e-6, 733.0, 4.93e-15).p_rs_w == \
        pytest.approx(b.p_rs_w / 2)
    assert sizing.generator_budget(1.8e-6, 13.56e6, 100, 1.2, 1.2, 100e-6, 733.0, 4.93e-15).eta > b.eta
    # switched C per um: the switch gate plus the chain's gates and drains, taper 3
    assert sizing.chain_cap_per_um(1.0, 0.0, 0.0, 0.0) == pytest.approx(1.0 + 1 / 3 + 1 / 9)
    assert sizing.chain_cap_per_um(0.0, 0.0, 1.0, 0.0) == pytest.approx(1 / 3 + 1 / 9 + 1 / 27)
