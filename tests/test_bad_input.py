"""Bad input to every command is one line naming the parameter and its range, exit 2, no traceback, nothing
written (issue 43): $PDK_ROOT unset or wrong, a kit that is not on this machine, F and Q of the generator far
outside what the off-chip inductor can serve; and every `python -m odp...` entry goes through odp.errors.run_main."""
from __future__ import annotations

import os
import re
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]


def _run(args, env=None, cwd=ROOT):
    e = dict(os.environ, OMP_NUM_THREADS="1")
    for k, v in (env or {}).items():
        if v is None:
            e.pop(k, None)
        else:
            e[k] = v
    return subprocess.run([sys.executable, *args], capture_output=True, text=True, cwd=cwd, env=e, timeout=600)


def _one_line(p, param):
    err = p.stderr.strip()
    assert p.returncode == 2, (p.returncode, p.stdout[-500:], err[-2000:])
    assert "Traceback" not in p.stderr and len(err.splitlines()) == 1, err
    assert re.search(rf"(^|: ){param}: got .*; allowed: ", err), err
    return err


@pytest.mark.parametrize("root,param_text", [(None, "unset"), ("/nonexistent", "no sky130A in it")])
def test_pdk_root_unset_or_wrong(tmp_path, root, param_text):
    out = tmp_path / "out"
    p = _run(["-m", "odp.cli", "pair", "--kit", "sky130", "--w", "1", "--l", "0.15", "--nf", "2", "--out", str(out)],
             env={"PDK_ROOT": root})
    assert param_text in _one_line(p, "PDK_ROOT")
    assert not out.exists()


def test_pdk_root_without_one_kit(tmp_path):
    """A folder holding sky130A but not ihp-sg13g2: the SG13G2 kit names what is missing."""
    (tmp_path / "sky130A").symlink_to(Path(os.environ["PDK_ROOT"]) / "sky130A")
    p = _run(["-m", "odp.cli", "pair", "--kit", "ihp-sg13g2", "--w", "1", "--l", "0.15", "--nf", "2", "--out",
              str(tmp_path / "out")], env={"PDK_ROOT": str(tmp_path)})
    assert "no ihp-sg13g2 in it" in _one_line(p, "PDK_ROOT")


@pytest.mark.parametrize("args,param", [
    (["--kit", "sky130", "--f", "-1"], "--f F"),
    (["--kit", "sky130", "--f", "-13.56e6"], "--f F"),     # a negative number in any notation is a value (issue 46)
    (["--kit", "sky130", "--f", "fast"], "--f F"),
    (["--kit", "sky130", "--mc", "many"], "--mc MC"),
    (["--kit", "sky130", "--q", "0"], "--q Q"),
    (["--kit", "nokit"], "kit"),
    (["--kit", "sky130", "--f", "1e3"], "L"),            # 1 kHz: the inductor it would need, and the range that holds
    (["--kit", "ihp-sg13g2", "--f", "1e10"], "L"),       # 10 GHz: below the smallest inductor even with the pad's C
])
def test_pcgen_bad_input(args, param):
    err = _one_line(_run(["-m", "odp.bench.pcgen_bench", *args]), param)
    if param == "L":
        assert "1e-08..9e-05 H" in err and ("or more" in err) == ("1e3" in args)


def test_every_module_entry_goes_through_run_main():
    """A module run as `python -m` reports bad input through odp.errors.run_main (one line, exit 2)."""
    for p in sorted((ROOT / "odp").rglob("*.py")):
        s = p.read_text()
        if '__name__ == "__main__"' in s:
            tail = s[s.index('__name__ == "__main__"'):]
            assert "run_main(" in tail or (p.name == "cli.py" and "sys.exit(main())" in tail), p
    from odp import cli
    assert "run_main(_main" in Path(cli.__file__).read_text()


# ---- issue 46: the parser of every command, and the make targets that pass a variable to one ----

ENTRIES = sorted(".".join(p.relative_to(ROOT).with_suffix("").parts) for p in (ROOT / "odp").rglob("*.py")
                 if '__name__ == "__main__"' in p.read_text())


class _Caught(Exception):
    pass


def _parser_of(module: str, monkeypatch):
    """The odp.errors.ArgumentParser a command's main() builds (caught at its parse_args, nothing run)."""
    import importlib
    from odp import errors
    got = {}

    def grab(self, args=None, namespace=None):
        got["p"] = self
        raise _Caught
    monkeypatch.setattr(errors.ArgumentParser, "parse_args", grab)
    mod = importlib.import_module(module)
    main = getattr(mod, "_main", None) or mod.main
    with pytest.raises(_Caught):
        main([])
    monkeypatch.undo()
    return got["p"]


def _valued(parser):
    """(parser, action, the other arguments needed to reach it) for each option that takes a value with a range,
    subcommands included."""
    import argparse
    out = []
    for act in parser._actions:
        if isinstance(act, argparse._SubParsersAction):
            for name, sub in act.choices.items():
                out += [(s, a, [name, *rest]) for s, a, rest in _valued(sub)]
        elif getattr(act, "odp_allowed", None) is not None and act.option_strings:
            out.append((parser, act, []))
    return out


def _good(act) -> str:
    """A value the option accepts (the required options around the one under test)."""
    from odp.errors import Range
    r = getattr(act, "odp_allowed", None)
    if isinstance(r, Range):
        lo, hi = r.lo, r.hi
        v = (lo + hi) / 2 if lo is not None and hi is not None else lo + 1 if lo is not None else \
            hi - 1 if hi is not None else 1
        return str(int(v) if r.whole else v)
    if act.choices is not None:
        return str(list(act.choices)[0])
    return "1" if act.type in (int, float) else "x"


def _required_filler(parser, skip) -> list[str]:
    return [x for a in parser._actions if a.required and a.option_strings and a is not skip
            for x in (a.option_strings[0], _good(a))]


def test_every_command_parses_with_the_one_line_parser():
    """No command builds a bare argparse parser: each is odp.errors.ArgumentParser (refusals are one line)."""
    for p in sorted((ROOT / "odp").rglob("*.py")):
        if p.name != "errors.py":
            assert "argparse.ArgumentParser(" not in p.read_text(), p
    assert len(ENTRIES) >= 15, ENTRIES


@pytest.mark.parametrize("module", ENTRIES)
def test_every_ranged_option_refuses_a_bad_value_in_one_line(module, monkeypatch):
    """Each option of each command that takes a value: a word where a number is wanted, and (for a numeric range) a
    value just past each end, is refused with OdpInputError naming the option and its range, before anything runs."""
    from odp.errors import OdpInputError, OneOf, Range
    if module == "odp.errors":
        return
    parser = _parser_of(module, monkeypatch)
    cases = 0
    for p, act, pre in _valued(parser):
        opt = max(act.option_strings, key=len)
        top = parser if not pre else p
        bad = ["garbage-value"]
        r = act.odp_allowed
        if isinstance(r, Range):
            step = 1 if r.whole else 1e-9 * max(1.0, abs(r.lo or 0), abs(r.hi or 0))
            if r.lo is not None:
                bad.append(r.lo if r.lo_open else r.lo - step)
            if r.hi is not None:
                bad.append(r.hi if r.hi_open else r.hi + step)
        elif isinstance(r, OneOf) and r.sep:
            bad.append(f"{r.values[0]}{r.sep}garbage-value")
        for v in bad:
            argv = pre + _required_filler(p, act) + [f"{opt}={v!r}" if isinstance(v, float) else f"{opt}={v}"]
            if not isinstance(r, (Range, OneOf)) and v != "garbage-value":
                continue
            if isinstance(v, str) and act.type is None and not isinstance(r, OneOf) and act.choices is None:
                continue                     # free text: its range is checked where it is used
            with pytest.raises(OdpInputError) as e:
                parser.parse_args(argv)
            msg = str(e.value)
            assert "\n" not in msg and msg.startswith(f"{p._name(act)}: got ") and f"; allowed: {r}" in msg, (argv, msg)
            cases += 1
        if isinstance(r, Range):             # the ends themselves are accepted
            for v in (r.lo, r.hi):
                if v is not None and not (v == r.lo and r.lo_open) and not (v == r.hi and r.hi_open):
                    parser.parse_args(pre + _required_filler(p, act) + [f"{opt}={int(v) if r.whole else v!r}"])
    typed = [a for _, a, _ in _valued(parser) if a.type is not None or isinstance(a.odp_allowed, OneOf)]
    assert cases >= len(typed)


def test_an_option_with_a_type_and_no_range_is_refused_when_built():
    from odp.errors import ArgumentParser
    with pytest.raises(TypeError, match="states no range"):
        ArgumentParser().add_argument("--n", type=int)


@pytest.mark.parametrize("r,inside,outside,text", [
    (dict(lo=1, whole=True), [1, 5], [0, -1], "a whole number >= 1"),
    (dict(lo=0, lo_open=True, unit="Hz"), [1e-9, 13.56e6], [0, -13.56e6, float("nan")], "a number > 0 Hz"),
    (dict(lo=1, hi=512, whole=True), [1, 512], [0, 513], "a whole number 1..512"),
    (dict(lo=0, hi=1, hi_open=True), [0, 0.999], [1, -0.001], "a number >= 0 and < 1"),
])
def test_range_ends_and_text(r, inside, outside, text):
    """Each end of a range on its own side (lo and hi not exchanged), open ends excluded, the text as printed."""
    from odp.errors import Range
    rr = Range(**r)
    assert str(rr) == text
    assert all(v in rr for v in inside) and not any(v in rr for v in outside)


def test_negative_numbers_are_values_not_options():
    from odp.errors import ArgumentParser, Range
    ap = ArgumentParser()
    ap.add_argument("--f", type=float, allowed=Range())
    for text in ("-13.56e6", "-1", "-.5", "-2.5E-3"):
        assert ap.parse_args(["--f", text]).f == float(text)


def _make(args, env=None):
    e = dict(os.environ, OMP_NUM_THREADS="1")
    e.update(env or {})
    return subprocess.run(["make", "--no-print-directory", *args], capture_output=True, text=True, cwd=ROOT, env=e,
                          timeout=600)


def _make_one_line(p, param):
    body = [ln for ln in (p.stdout + p.stderr).splitlines()
            if ln.strip() and not re.match(r"make(\[\d+\])?: ", ln) and not ln.startswith(".venv/bin/python ")]
    assert p.returncode == 2 and "Traceback" not in p.stdout + p.stderr and len(body) == 1, (p.returncode, body)
    assert re.search(rf": {re.escape(param)}: got .*; allowed: \S", body[0]), body
    return body[0]


@pytest.mark.parametrize("args,param", [
    (["signoff", "KIT=sky130", "PROFILE=quick"], "--profile PROFILE"),
    (["signoff", "KIT=both", "PROFILE="], "--profile PROFILE"),
    (["signoff", "KIT=nokit"], "kit"),
    (["mc", "KIT=sky130", "N=abc"], "--n N"),
    (["mc", "KIT=both", "N=0"], "--n N"),
    (["mc", "KIT=sky130", "PAT=513"], "--patterns PATTERNS"),
    (["mc", "KIT=sky130", "VAR=all"], "--variation VARIATION"),
    (["pcgen", "KIT=sky130", "F=-13.56e6"], "--f F"),
    (["pcgen", "KIT=sky130", "F=fast"], "--f F"),
    (["pcgen", "KIT=sky130", "Q=-1"], "--q Q"),
    (["pcgen", "KIT=sky130", "MC=many"], "--mc MC"),
    (["pcgen-loop", "KIT=sky130", "WIDTHS=1,-2"], "--widths WIDTHS"),
    (["adder4-bench", "KIT=sky130", "PATTERNS=0"], "--patterns PATTERNS"),
    (["adder4-bench-one", "KIT=sky130", "BENCH=speed"], "--bench BENCH"),
    (["ecrl-grid", "KIT=sky130", "JOBS=0"], "--jobs JOBS"),
])
def test_make_target_stops_at_the_one_line(tmp_path, args, param):
    """A make target given a bad variable prints the command's one line and stops: nothing built under the build
    folder, no datasheet or figure published, exit 2."""
    docs = {p: p.read_bytes() for p in (ROOT / "docs").rglob("*") if p.is_file()}
    build = tmp_path / "build"
    build.mkdir()
    _make_one_line(_make(args, {"ODP_BUILD": str(build)}), param)
    assert not any(build.iterdir())
    assert {p: p.read_bytes() for p in (ROOT / "docs").rglob("*") if p.is_file()} == docs


def test_signoff_with_a_bad_profile_publishes_nothing_after_a_signoff(tmp_path):
    """With sign-off figures present (as after a run), a refused PROFILE still leaves the committed figures and the
    datasheet untouched."""
    figs = ROOT / "build" / "sky130" / "signoff" / "figures" / "signoff.json"
    made = not figs.exists()
    if made:
        figs.parent.mkdir(parents=True, exist_ok=True)
        figs.write_text((ROOT / "docs" / "figures" / "signoff-sky130.json").read_text())
    try:
        test_make_target_stops_at_the_one_line(tmp_path, ["signoff", "KIT=sky130", "PROFILE=quick"], "--profile PROFILE")
    finally:
        if made:
            figs.unlink()
