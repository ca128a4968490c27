"""LC resonant power-clock generator: two synchronous 2N drivers (Mahmoodi-Meimand and
Afzali-Kusha, *Efficient Power Clock Generation for Adiabatic Logic*, §3.2 Fig. 3a, §3.3).

Topology (one driver = one 2N pair; driver A makes PC1/PC3, driver B PC2/PC4, 90 deg later):

    Vdc --L--Rs--+-- PCk --(pad C, logic)        L, Rs: off-chip inductor, Rs = 2*pi*F*L/Q (bench element)
                 |
                 +-- Msw_k (NMOS to vss, gate = gk)       main switch, gk = NOT tbk via an odd inverter chain
                 +-- Mxc_k (NMOS to vss, gate = PC(k+2))   cross-coupled 2N partner (the other node of the pair)
                 +-- C_fix_k (MIM to vss)                  fixed balance cap that brings C_tank to its target
                 +-- trim bank: bit b = MIM 2^b*Cu in series with an NMOS to vss, gate = dk_b (static code),
                     each dk_b with an antenna diode to vss (the net's only driver is a block pin)

Timebase (an input): FOUR square clocks tb1..tb4, 50 % duty, 90 deg apart, 0..VDD; tbk is HIGH while
PCk is to be high. The switch of PCk is on while tbk is low (gk = NOT tbk).

Zero-voltage switching fixes the tank frequency. While the switch is on (T/2) the inductor current ramps
from -Ia to +Ia (Ia = Vdc*T/(4L)); while it is off (T/2) the node rings v = Vdc + B*cos(w0*(t - T/4)) and
must reach 0 again exactly when the switch closes. With theta = w0*T/4 this gives -tan(theta) = theta,
theta = 2.0288 rad, so the tank resonates at f0 = (2*theta/pi)*F = 1.29*F (not at F), and the peak is
Vdc*(1 + 1/|cos(theta)|) = 3.26*Vdc. With f0 = F exactly the switch closes on a charged node (measured,
docs/pcgen.md). L is chosen from f0 = 1/(2*pi*sqrt(L*C_tank)) by odp.sizing.choose_inductor.
"""
from __future__ import annotations

import math
from dataclasses import dataclass, field, replace

from odp.errors import OdpInputError, Range, require

PHASES = ("pc1", "pc2", "pc3", "pc4")
PARTNER = {"pc1": "pc3", "pc3": "pc1", "pc2": "pc4", "pc4": "pc2"}   # the other node of the same 2N pair


def zvs_theta(duty_off: float = 0.5) -> float:
    """Half-angle theta = w0*T_off/2 of the node's free ring for zero-voltage switching, switch on for
    (1 - duty_off)*T: solves -tan(theta) = theta*(1 - duty_off)/duty_off on (pi/2, pi) by bisection."""
    require(0.05 <= duty_off <= 0.95, "duty_off", duty_off, "0.05..0.95")
    r = (1 - duty_off) / duty_off
    lo, hi = math.pi / 2 + 1e-9, math.pi - 1e-9
    for _ in range(80):
        mid = 0.5 * (lo + hi)
        if -math.tan(mid) > r * mid:     # -tan falls from +inf to 0 across (pi/2, pi)
            lo = mid
        else:
            hi = mid
    return 0.5 * (lo + hi)


def zvs_ratio(duty_off: float = 0.5) -> float:
    """f0/F: tank resonance over the clock frequency for zero-voltage switching."""
    return zvs_theta(duty_off) / (math.pi * duty_off)


def peak_ratio(duty_off: float = 0.5) -> float:
    """Vpeak/Vdc of the ideal lossless ZVS waveform."""
    return 1 + 1 / abs(math.cos(zvs_theta(duty_off)))


@dataclass(frozen=True)
class Design:
    """Every number the schematic, the layout and the benches are built from."""
    kit: str
    f_hz: float
    q: float
    v_peak: float           # target power-clock peak (V)
    vdd: float              # gate-driver supply (V)
    vdc: float              # generator DC supply (V), tuned by the bench so the peak is v_peak
    l_h: float              # off-chip inductor per phase
    r_s: float              # its series R from Q
    kappa: float            # f0/F
    r_core: float           # logic RC model per phase (odp.sizing.extract_rc, scaled by gates)
    c_core: float
    c_pad: float            # pad + ESD per phase node (bench element, off the generator cell)
    c_other: float          # switch, cross-couple, trim bank at mid code: measured by AC on the generator
    c_fix: float            # fixed MIM per phase, chosen so C_tank >= the L range's minimum
    c_tank: float           # c_core + c_pad + c_other + c_fix (the C that L is chosen from)
    w_sw_um: float          # main switch total width
    l_um: float             # channel length of all devices (kit minimum)
    nf_sw: int
    w_xc_um: float          # cross-coupled partner switch total width
    drv: tuple              # inverter chain NMOS widths, first to last (PMOS = pn_ratio x)
    pn_ratio: float
    trim_bits: int
    c_unit: float           # trim LSB capacitance
    mim_density: float      # F/um^2, measured
    w_trim_um: float        # trim switch width per LSB unit
    code: tuple = (8, 8, 8, 8)
    notes: dict = field(default_factory=dict)

    @property
    def f0_hz(self) -> float:
        return 1 / (2 * math.pi * math.sqrt(self.l_h * self.c_tank))

    def with_(self, **kw) -> "Design":
        return replace(self, **kw)

    def mim_side(self, c_f: float) -> float:
        """Side (um) of a square MIM of capacitance c_f."""
        return math.sqrt(c_f / self.mim_density)


F_RANGE = Range(0, lo_open=True, unit="Hz")     # the power-clock frequency; the inductor range narrows it further
Q_RANGE = Range(0, lo_open=True)                # the inductor's quality factor


def check_inputs(f_hz, q) -> None:
    require(isinstance(f_hz, (int, float)) and f_hz in F_RANGE, "F", f_hz, str(F_RANGE))
    require(isinstance(q, (int, float)) and q in Q_RANGE, "Q", q, str(Q_RANGE))


def trim_range(d: Design) -> tuple[float, float]:
    """(min, max) C the bank adds to one phase: all off, all on (switch-off residue neglected)."""
    return 0.0, d.c_unit * (2 ** d.trim_bits - 1)


def check_trim_reach(d: Design, delta_c: dict[str, float]) -> None:
    """Raise OdpInputError when a per-phase C offset (F, + = heavier) cannot be balanced by the bank:
    the lightest phase must be raised to the heaviest within the bank's range."""
    lo, hi = trim_range(d)
    spread = max(delta_c.values()) - min(delta_c.values())
    if spread > hi - lo:
        raise OdpInputError("trim", f"phase C spread {spread*1e15:.1f} fF",
                            f"<= {(hi-lo)*1e15:.1f} fF (bank {d.trim_bits} bits x {d.c_unit*1e15:.2f} fF)")


def w_min(k) -> float:
    """Narrowest legal transistor (per finger)."""
    return k.rule("mos.w_min")


def l_min(k) -> float:
    """Shortest gate."""
    return k.rule("mos.l_min")


DRIVER_STAGES = 1


def driver_chain(k, w_sw_um: float, taper: float = 3.0, stages: int = DRIVER_STAGES) -> tuple:
    """NMOS widths of an odd inverter chain tapering by `taper` to drive the switch gate.

    One stage by default: the drawn chain's wiring, not its devices, set its gate drive. Measured on the
    extracted cell (docs/pcgen.md, "Gate drive of the drawn driver"): with three stages (first two at the
    minimum width) the nets between the stages carried 6-7 fF of wire each on SG13G2 against ~1 fF of gate
    they feed, and the extracted driver cost 2.9x (SG13G2) / 3.2x (sky130) its schematic's gate drive. One
    stage of w_sw/taper drives the switch gate straight from the timebase."""
    require(stages % 2 == 1, "stages", stages, "odd (gate = NOT tb)")
    wmin = w_min(k)
    ws, w = [], w_sw_um / taper
    for _ in range(stages):
        ws.append(k.snap(max(w, wmin)))
        w /= taper
    return tuple(reversed(ws))


def pin_table(d: Design) -> list[str]:
    """The generator's ports in the order of its `.subckt pcgen` line: pc1..pc4, tb1..tb4, vdd, vss, then the
    trim code bits dN_b (phase N, bit b). The schematic, the layout's pins and the benches' instances use this
    order; LVS holds the netlist's line against it."""
    bits = [f"d{p[-1]}_{b}" for p in PHASES for b in range(d.trim_bits)]
    return [*PHASES, "tb1", "tb2", "tb3", "tb4", "vdd", "vss", *bits]


def subckt_lines(k, d: Design) -> tuple[list[str], list[str]]:
    """(pins, body) of the generator subcircuit `pcgen` (SPICE, kit device forms, W = total width)."""
    from odp.bench import ngspice as ng
    pins = pin_table(d)
    body, L = [], d.l_um
    for p in PHASES:
        n = p[-1]
        body.append(ng.mos_line(k, f"SW{n}", "nmos", p, f"g{n}", "vss", "vss", d.w_sw_um, L, d.nf_sw))
        if d.w_xc_um > 0:
            body.append(ng.mos_line(k, f"XC{n}", "nmos", p, PARTNER[p], "vss", "vss", d.w_xc_um, L, 1))
        prev = f"tb{n}"
        for i, wn in enumerate(d.drv):       # inverter chain tb -> g (odd: g = NOT tb)
            out = f"g{n}" if i == len(d.drv) - 1 else f"i{n}_{i}"
            body.append(ng.mos_line(k, f"DN{n}_{i}", "nmos", out, prev, "vss", "vss", wn, L, 1))
            body.append(ng.mos_line(k, f"DP{n}_{i}", "pmos", out, prev, "vdd", "vdd",
                                    k.snap(wn * d.pn_ratio), L, 1))
            prev = out
        if d.c_fix > 0:
            s = d.mim_side(d.c_fix)
            body.append(ng.mim_line(k, f"CF{n}", p, "vss", k.snap(s), k.snap(s)))
        for b in range(d.trim_bits):
            s = d.mim_side(d.c_unit * 2 ** b)
            body.append(ng.mim_line(k, f"CT{n}_{b}", p, f"t{n}_{b}", k.snap(s), k.snap(s)))
            body.append(ng.mos_line(k, f"TS{n}_{b}", "nmos", f"t{n}_{b}", f"d{n}_{b}", "vss", "vss",
                                    k.snap(d.w_trim_um * 2 ** b), L, 1))
            # antenna diode on the trim gate: the net is driven only from a block pin, no diffusion on it
            # (docs/pcgen.md, "Antenna protection of the trim gates"); the kit's smallest legal diode
            body.append(ng.diode_line(k, f"DA{n}_{b}", "vss", f"d{n}_{b}", *k.devices.diode_min(k)))
    return pins, body


def schematic(k, d: Design, name: str = "pcgen", lvs: bool = False) -> str:
    """The generator subcircuit as the benches simulate it; `lvs`: every device, as LVS compares it (a kit whose
    diode model does not run in the benches' transients has the antenna diodes as comments otherwise:
    ngspice.unsimulated_diodes)."""
    from odp.bench import ngspice as ng
    from odp.devices.base import subckt
    pins, body = subckt_lines(k, d)
    text = subckt(name, pins, body)
    return text if lvs else ng.unsimulated_diodes(k, text)


def layout(k, d: Design, name: str = "pcgen", log=None):
    """Layout of the generator (odp.blocks.pcgen_layout): returns its Built (cell, legal design, LVS reference)."""
    from odp.blocks import pcgen_layout
    return pcgen_layout.layout(k, d, name, log)
