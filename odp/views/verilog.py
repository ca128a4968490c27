"""Verilog behavioural model of the 4-bit ECRL adder, and its Icarus Verilog testbench.

    python -m odp.views.verilog [--out views/adder4.v] [--check]

The model is generated from the same data as the transistor-level block, so its pipeline cannot drift
from the layout: one gate instance per gate of `odp.blocks.adder4.logic()` (39 gates, five stages,
stage s on PC((s mod 4)+1)), and each gate's two pull-down networks written from its
`odp.cells.ecrl` Topology (series = &, parallel = |, over the dual-rail input rails).

Clocks. pc1..pc4 are 1-bit: 1 while the sinusoidal power clock is above half its peak (the half
period around its peak), pc(k+1) a quarter period after pc(k). In the SPICE bench PC1 peaks at T/2,
PC2 at 3T/4, PC3 at T, PC4 at T/4 (mod T), so pc4 is high on [0, T/2], pc1 on [T/4, 3T/4], pc2 on
[T/2, T], pc3 on [3T/4, 5T/4] of each cycle. The model has no delays: only the clock edges count.

Gate (ECRL: Panda, *Investigating the Tolerance of Wirelessly Powered Charge-Recycling Logic to
Power-Clock Phase Difference Deviations*, §2.2.1, Fig. 2.3): on the rising edge of its clock (evaluate) it reads its dual-rail
inputs; if exactly one pull-down network conducts, the output pair becomes (F, !F) and is held while
the clock is high (hold); when the clock falls (recover, wait) both rails return to 0. So a pair is
00 -- "not evaluated" -- whenever its clock is low.

Timing as in the block and its bench (odp.bench.adder_bench): pattern n enters as a PC4 stage
(inputs valid while pc4 is high in cycle n, 00 otherwise), stage 0 evaluates on pc1 at n·T + T/4 and
stage 4 (S[3:0], COUT) on pc1 one cycle later: result n is valid while pc1 is high in cycle n+1,
around PC1's peak at (n + 1.5)·T. Latency: five quarter-phases, 5/4·T from input peak to output peak.

Invalid inputs and a missing phase (a power clock stuck at 0: a generator phase or a bond wire lost).
The gates on the missing clock never evaluate: their outputs stay 00. A gate whose inputs are not a
valid pair (00 or 11) at its evaluate edge drives xx (parameter X_ON_INVALID = 1, the default) or 00
(X_ON_INVALID = 0: "invalid = not evaluated"). Hence, from the first pattern that needed the missing
clock on, and for as long as it is missing:
  * pc1 missing: S, S_b, COUT, COUT_b are 00 at every PC1 peak (the output stage is unpowered);
  * pc2, pc3 or pc4 missing: every output rail is x at every PC1 peak (00 with X_ON_INVALID = 0);
    never a valid-looking sum.
Why x and not 00 by default: the schematic adder in ngspice (`--spice KIT`, every clock missing in
turn, 8 patterns, both kits) gives 00 only with PC1 missing; with PC2, PC3 or PC4 missing its outputs
are input-independent: on sky130 with PC2 missing one constant, valid-looking code (S=0001, COUT=1),
otherwise rails at invalid levels or both rails of a pair high --
an ECRL gate whose inputs are both 0 has neither pull-down on, and its rails rise with its clock to
whatever the mismatch between them decides. x says "do not use" in simulation; 00 (X_ON_INVALID = 0)
is what a dual-rail reader that waits for a valid code sees if it treats those codes as no data.
The model also drives x from the still-empty pipeline (first PC1 peak) and after the last pattern,
where the transistor-level block shows arbitrary codes.
"""
from __future__ import annotations

import sys

import re
import shutil
import subprocess
from dataclasses import dataclass
from pathlib import Path

from odp.errors import ArgumentParser, Range, require

T_PS = 73744                    # testbench period, ps: 1/13.56 MHz (73.746 ns) rounded to a multiple of 4
PHASES = 4
BITS = 4
STAGES = 5                      # odp.blocks.adder4.STAGES (checked by the model generator)


def network_expr(net) -> str:
    """A pull-down network of odp.cells.ecrl as a Verilog expression over the input rails."""
    if isinstance(net, str):
        return net
    op, *kids = net
    return "(" + (" & " if op == "s" else " | ").join(network_expr(c) for c in kids) + ")"


def gate_module(kind: str) -> str:
    """Verilog of one ECRL gate kind."""
    from odp.cells import ecrl
    t = ecrl.topology(kind)
    ins = ", ".join(f"{x}, {x}b" for x in t.inputs)
    f_true, f_false = network_expr(t.pd_outb), network_expr(t.pd_out)
    return f"""// {t.name}: {t.note}
module ecrl_{kind} #(parameter X_ON_INVALID = 1) (input pc, input {ins}, output reg out, output reg outb);
  wire pd_outb = {f_true};   // conducts when F is true: outb held low, out follows pc
  wire pd_out  = {f_false};   // conducts when F is false
  initial {{out, outb}} = 2'b00;
  // evaluate: exactly one network on -> (F, !F); inputs not a valid pair -> unknown (or 00)
  always @(posedge pc) {{out, outb}} <= (pd_outb ^ pd_out) ? {{pd_outb, pd_out}} : (X_ON_INVALID ? 2'bxx : 2'b00);
  always @(negedge pc) {{out, outb}} <= 2'b00;    // recover and wait: both rails follow pc to 0
endmodule
"""


def _port(sig: str) -> str:
    """Block-level signal name -> Verilog expression of the model's ports (A0 -> A[0], CIN_b -> CIN_b)."""
    m = re.fullmatch(r"([ABS])(\d)(_b)?", sig)
    if m:
        return f"{m.group(1)}{m.group(3) or ''}[{m.group(2)}]"
    return sig


def adder_verilog() -> str:
    """The model: gate modules + module adder4."""
    from odp.blocks import adder4 as A
    net = A.logic()
    out_of = {v: k for k, v in A.OUTPUTS.items()}            # stage-4 signal -> block output
    kinds = sorted({g.kind for g in net.gates})
    head = f"""// 4-bit ECRL ripple-carry adder: behavioural model, generated by odp.views.verilog (do not edit).
// Same gate netlist as the layout (odp.blocks.adder4.logic): {len(net.gates)} ECRL gates in {A.STAGES} stages,
// stage s on pc((s mod 4)+1); inputs taken while pc4 is high, S/COUT valid while pc1 is high one cycle later.
// Dual rail: x and x_b; 00 = not evaluated (its clock low or missing); xx = evaluated from invalid inputs
// (X_ON_INVALID = 1, default: the transistor-level adder gives input-independent codes there, ngspice),
// 00 with X_ON_INVALID = 0.
// Missing clock (stuck at 0), from the first pattern that needs it: pc1 -> S, S_b, COUT, COUT_b all 00;
// pc2, pc3 or pc4 -> all rails x (00 with X_ON_INVALID = 0). Never a valid-looking sum.
// pcN = 1 while power clock N is above half its peak. See odp/views/verilog.py for the full timing.
`timescale 1ps/1ps
"""
    mods = [gate_module(k) for k in kinds]
    L = ["module adder4 #(parameter X_ON_INVALID = 1) (",
         "  input  [3:0] A, A_b, B, B_b,", "  input        CIN, CIN_b,",
         "  input        pc1, pc2, pc3, pc4,",
         "  output [3:0] S, S_b,", "  output       COUT, COUT_b", ");"]
    wires = sorted({g.output for g in net.gates})
    L += [f"  wire {w}, {w}_b;" for w in wires]
    for g in sorted(net.gates, key=lambda g: (g.stage, g.name)):
        mod = f"ecrl_{g.kind}"
        conns = [f".pc(pc{g.stage % PHASES + 1})"]
        for p, sig in g.inputs.items():
            conns += [f".{p}({_port(sig)})", f".{p}b({_port(sig + '_b')})"]
        conns += [f".out({g.output})", f".outb({g.output}_b)"]
        L.append(f"  {mod} #(X_ON_INVALID) {g.name} ({', '.join(conns)});   // stage {g.stage}")
    for sig, o in sorted(out_of.items()):
        L += [f"  assign {_port(o)} = {sig};", f"  assign {_port(o + '_b')} = {sig}_b;"]
    L.append("endmodule")
    return head + "\n" + "\n".join(mods) + "\n" + "\n".join(L) + "\n"


# ------------------------------------------------------------------------------------ testbench
def write_vectors(path: Path, npat: int | None = None) -> list[tuple[int, int, int]]:
    """The SPICE bench's patterns (odp.bench.adder_bench.patterns, same order), one per line as three
    hex digits {cin, b, a} for $readmemh."""
    from odp.bench.adder_bench import patterns
    seq = patterns(npat)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("".join(f"{(c << 8) | (b << 4) | a:03x}\n" for a, b, c in seq))
    return seq


def testbench(vectors: Path, npat: int, missing: int = 0, stop_cycle: int = 0, x_on_invalid: bool = True) -> str:
    """A self-checking testbench. Pattern n drives A, B, CIN (dual rail) while pc4 is high in cycle n
    (00 after the last pattern). At every PC1 peak (m + 0.5)·T, m = 0..npat+1, it prints the outputs
    and checks them against:
      all clocks present for pattern m-1: S, COUT = the arithmetic sum of pattern m-1, S_b, COUT_b its
      complement (cycle for cycle: result n at (n + 1.5)·T, no earlier, no later);
      pc1 not running at the peak's evaluate edge: all rails 00 (the output stage never evaluates);
      otherwise (m = 0: pipeline empty, m = npat + 1: drained, or pattern m-1 needed a missing
      clock): all rails x (x_on_invalid) or all 00.
    missing = 1..4: pc<missing> stays 0 from stop_cycle·T on. Prints 'ODP errors <n>'."""
    require(0 <= missing <= PHASES, "missing", missing, "0 (none) or 1..4")
    q = T_PS // 4
    return f"""`timescale 1ps/1ps
module tb;
  localparam T = {T_PS}, Q = {q}, N = {npat}, MISSING = {missing}, STOP = {stop_cycle}, XMODE = {int(x_on_invalid)};
  reg [11:0] vec [0:N-1];
  reg pc1 = 0, pc2 = 0, pc3 = 0, pc4 = 0;
  reg [3:0] A = 0, A_b = 0, B = 0, B_b = 0;
  reg CIN = 0, CIN_b = 0;
  wire [3:0] S, S_b;
  wire COUT, COUT_b;
  integer n, m, errors, checked, s, k, e;
  reg [4:0] want;
  adder4 #(XMODE) dut (.A(A), .A_b(A_b), .B(B), .B_b(B_b), .CIN(CIN), .CIN_b(CIN_b),
              .pc1(pc1), .pc2(pc2), .pc3(pc3), .pc4(pc4), .S(S), .S_b(S_b), .COUT(COUT), .COUT_b(COUT_b));
  function alive(input integer clk, input integer t);   // is clock clk (1..4) running at time t?
    alive = (MISSING != clk) || (t < STOP * T);
  endfunction
  // pc(k) high for half a period, a quarter period after pc(k-1): pc4 [0, T/2], pc1 [T/4, 3T/4], ...
  // a missing clock stays 0 from STOP*T on
""" + "".join(f"""  initial begin : clock{k}
    integer c;
    for (c = 0; c < N + 3; c = c + 1) begin
      #(c*T + {(k % 4)}*Q - $time);
      if (alive({k}, $time)) pc{k} = 1;
      #(2*Q) pc{k} = 0;
    end
  end
""" for k in (1, 2, 3, 4)) + f"""  // inputs: pattern n while pc4 is high in cycle n (a PC4 stage drives them), 00 otherwise
  initial begin
    $readmemh("{vectors}", vec);
    for (n = 0; n < N; n = n + 1) begin
      #(n*T - $time);
      A = vec[n][3:0]; A_b = ~vec[n][3:0]; B = vec[n][7:4]; B_b = ~vec[n][7:4]; CIN = vec[n][8]; CIN_b = ~vec[n][8];
      #(2*Q);
      A = 0; A_b = 0; B = 0; B_b = 0; CIN = 0; CIN_b = 0;
    end
  end
  // needed(n): every stage clock edge of pattern n (stage s at n*T + (s+1)*Q on pc(s mod 4 + 1)) ran
  function needed(input integer p);
    integer st;
    begin
      needed = 1;
      for (st = 0; st < {STAGES}; st = st + 1)
        if (!alive(st % 4 + 1, p*T + (st+1)*Q)) needed = 0;
    end
  endfunction
  // the value expected at PC1 peak m: stage 4 evaluates at m*T + Q on pc1, from pattern m-1
  task expect_at(input integer m, output [9:0] w);     // {{S, S_b, COUT, COUT_b}}
    begin
      if (!alive(1, m*T + Q))
        w = 10'b0;                                     // output stage unpowered: not evaluated
      else if (m >= 1 && m <= N && needed(m-1)) begin
        s = vec[m-1][3:0] + vec[m-1][7:4] + vec[m-1][8];
        want = s[4:0];
        w = {{want[3:0], ~want[3:0], want[4], ~want[4]}};
      end else
        w = XMODE ? 10'bx : 10'b0;                     // no valid pattern reached it (empty, drained, missing)
    end
  endtask
  reg [9:0] w;
  initial begin
    errors = 0; checked = 0;
    for (m = 0; m <= N + 1; m = m + 1) begin
      #(m*T + 2*Q - $time);              // PC1 peak
      expect_at(m, w);
      e = ({{S, S_b, COUT, COUT_b}} !== w);
      $display("ODPOUT %0d %b %b %b %b %0d", m, S, S_b, COUT, COUT_b, e);
      errors = errors + e; checked = checked + 1;
      #(2*Q);                             // pc1 low: recover/wait, every rail at 0
      e = ({{S, S_b, COUT, COUT_b}} !== 10'b0);
      if (e) $display("ODPLOW %0d %b %b %b %b", m, S, S_b, COUT, COUT_b);
      errors = errors + e;
    end
    $display("ODP checked %0d", checked);
    $display("ODP errors %0d", errors);
    $finish;
  end
endmodule
"""


@dataclass
class TbResult:
    errors: int
    checked: int
    outputs: list            # per PC1 peak m: (S, S_b, COUT, COUT_b) as bit strings
    log: str


def run_testbench(model_v: Path, workdir: Path, npat: int | None = None, missing: int = 0,
                  stop_cycle: int = 0, x_on_invalid: bool = True) -> TbResult:
    """Compile model + testbench with iverilog, run vvp, read the ODP lines (never the exit code)."""
    require(shutil.which("iverilog") is not None, "iverilog", None, "Icarus Verilog on PATH")
    workdir = Path(workdir).resolve()
    workdir.mkdir(parents=True, exist_ok=True)
    vec = workdir / "adder4_vectors.hex"
    seq = write_vectors(vec, npat)
    tb = workdir / f"tb_adder4_m{missing}.v"
    tb.write_text(testbench(vec, len(seq), missing, stop_cycle, x_on_invalid))
    exe = workdir / f"tb_m{missing}.vvp"
    p = subprocess.run(["iverilog", "-g2012", "-o", str(exe), str(Path(model_v).resolve()), str(tb)],
                       capture_output=True, text=True, timeout=120)
    if p.returncode or not exe.exists():
        raise RuntimeError(f"iverilog failed: {p.stdout}{p.stderr}")
    r = subprocess.run(["vvp", "-n", str(exe)], capture_output=True, text=True, timeout=300, cwd=workdir)
    log = r.stdout + r.stderr
    (workdir / f"tb_m{missing}.log").write_text(log)
    m_err = re.search(r"^ODP errors (\d+)", log, re.M)
    m_chk = re.search(r"^ODP checked (\d+)", log, re.M)
    if not (m_err and m_chk):
        raise RuntimeError(f"testbench did not finish; see {workdir / f'tb_m{missing}.log'}")
    outs = [tuple(l.split()[2:6]) for l in log.splitlines() if l.startswith("ODPOUT ")]
    return TbResult(int(m_err.group(1)), int(m_chk.group(1)), outs, log)


# ------------------------------------------------------------------------------ against SPICE
def rail_code(v: "np.ndarray", v_peak: float) -> str:
    """One rail over a read window: '1' (>= 0.8 V_peak throughout), '0' (<= 0.2 V_peak throughout), else
    'x' -- the valid levels of odp.bench.adder_bench.judge."""
    from odp.bench.adder_bench import HI, LO
    return "1" if v.min() >= HI * v_peak else "0" if v.max() <= LO * v_peak else "x"


def spice_outputs(k, npat: int, missing: int = 0, kit_dir: Path | None = None) -> list[tuple]:
    """The schematic adder in the SPICE bench (odp.bench.adder_bench.deck, same patterns and clocks), its
    outputs read at every PC1 peak (m + 0.5)·T, m = 0..npat+1 (window ±T/16), in the testbench's
    format (S, S_b, COUT, COUT_b as rail strings, S MSB first). missing=k: PCk held at 0 V throughout."""
    import numpy as np

    from odp.bench import adder_bench as AB
    from odp.bench import ngspice as ng
    v = AB.S1[k.name][1]
    text, pins = AB.dut_text(k, kit_dir or ng.build_dir(k.name) / "adder4", False)
    deck, seq = AB.deck(k, text, pins, v, npat=npat)
    if missing:
        deck, n = re.subn(rf"^Vpc{missing} pc{missing} 0 SIN\(.*$", f"Vpc{missing} pc{missing} 0 0", deck, flags=re.M)
        require(n == 1, "missing", missing, "a clock the bench deck drives (1..4)")
    sim = ng.run(k, f"views_adder4_spice_{npat}_m{missing}", deck)
    data = np.loadtxt(Path(sim.deck).parent / "outs.txt")
    t, cols = data[:, 0], data[:, 1::2]           # wrdata: time, value pairs; S0, S0_b, ..., COUT, COUT_b
    T = 1.0 / AB.F_HZ
    out = []
    for m in range(npat + 2):
        w = (t >= (m + 0.5) * T - T / 16) & (t <= (m + 0.5) * T + T / 16)
        r = [rail_code(cols[w, j], v) for j in range(2 * BITS + 2)]
        out.append(("".join(r[2 * i] for i in reversed(range(BITS))), "".join(r[2 * i + 1] for i in reversed(range(BITS))),
                    r[2 * BITS], r[2 * BITS + 1]))
    return out


def is_valid_code(out: tuple) -> bool:
    """S, S_b, COUT, COUT_b form a valid dual-rail code: no unknown rail, every rail pair complementary."""
    s, sb, c, cb = out
    flip = {"0": "1", "1": "0"}
    return "x" not in s + sb + c + cb and sb == "".join(flip[b] for b in s) and cb == flip[c]


def model_covers(model: tuple, spice: tuple) -> bool:
    """Does the model's output at a peak cover what SPICE shows? A model 'x' rail stands for any level;
    every other rail must be equal."""
    m, sp = "".join(model), "".join(spice)
    return len(m) == len(sp) and all(a == "x" or a == b for a, b in zip(m, sp))


def main(argv=None) -> int:
    ap = ArgumentParser(prog="odp.views.verilog", description="Verilog model of the ECRL adder")
    ap.add_argument("--out", default="views/adder4.v")
    ap.add_argument("--check", action="store_true", help="run the 512-vector testbench and the missing-phase cases")
    ap.add_argument("--build", default="build/views/verilog")
    ap.add_argument("--spice", metavar="KIT", help="also run the schematic adder in ngspice (--spice-patterns "
                    "patterns, and each clock missing) and compare the outputs at every PC1 peak")
    ap.add_argument("--spice-patterns", type=int, allowed=Range(1, 512), default=8)
    a = ap.parse_args(argv)
    out = Path(a.out)
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(adder_verilog())
    print(f"[views] {out}: adder4 model written")
    bad = 0
    if a.check:
        r = run_testbench(out, Path(a.build) / "all")
        print(f"[views] 512 vectors: {r.errors} errors in {r.checked} PC1 peaks checked (limit 0)")
        bad += r.errors != 0
        for k in range(1, PHASES + 1):
            for xm in (True, False):
                r = run_testbench(out, Path(a.build) / f"missing{k}_x{int(xm)}", npat=32, missing=k, stop_cycle=8,
                                  x_on_invalid=xm)
                print(f"[views] pc{k} missing from cycle 8, X_ON_INVALID={int(xm)}: {r.errors} errors in {r.checked} "
                      f"peaks (from the first pattern that needed pc{k}: "
                      f"{'00' if k == 1 or not xm else 'xx'} on every rail, limit 0)")
                bad += r.errors != 0
    if a.spice:
        import odp
        k = odp.kit(a.spice)
        n = a.spice_patterns
        for miss in range(PHASES + 1):
            vl = run_testbench(out, Path(a.build) / f"spice_m{miss}", npat=n, missing=miss).outputs
            sp = spice_outputs(k, n, missing=miss)
            same = [m for m in range(n + 2) if model_covers(vl[m], sp[m])]
            exact = [m for m in range(1, n + 1) if is_valid_code(sp[m]) and tuple(vl[m]) == tuple(sp[m])]
            what = f"pc{miss} missing" if miss else "all clocks"
            print(f"[views] {k.name} schematic (ngspice) vs model, {what}, {n} patterns: model agrees at "
                  f"{len(same)}/{n + 2} PC1 peaks, equal valid sums at {len(exact)} (peaks {exact})")
            for m in range(n + 2):
                if m not in same or miss or m in (0, n + 1):
                    print(f"    peak {m}: spice S={sp[m][0]} S_b={sp[m][1]} COUT={sp[m][2]}/{sp[m][3]}   "
                          f"model S={vl[m][0]} S_b={vl[m][1]} COUT={vl[m][2]}/{vl[m][3]}")
            bad += len(same) != n + 2
    return 1 if bad else 0


if __name__ == "__main__":
    from odp.errors import run_main
    sys.exit(run_main(main, "odp.views.verilog"))
