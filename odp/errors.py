"""One error type for bad user input: the message is one line naming the parameter and the allowed range; the
argument parser every odp command uses, whose refusals are that error."""
from __future__ import annotations

import argparse
import re
import dataclasses
from dataclasses import dataclass


class OdpInputError(ValueError):
    """Bad parameter. str(e) is a single line: '<param>: <what was given>; allowed: <range>'."""

    def __init__(self, param: str, given, allowed: str):
        self.param = param
        super().__init__(f"{param}: got {given!r}; allowed: {allowed}")


def require(cond: bool, param: str, given, allowed: str) -> None:
    if not cond:
        raise OdpInputError(param, given, allowed)


def run_main(main, prog: str, argv=None) -> int:
    """Run a command's main(argv); bad input anywhere in it (an OdpInputError) is one line on stderr, '<prog>:
    <param>: got ...; allowed: ...', and exit code 2, never a traceback. Every `python -m odp...` entry uses it."""
    import sys
    try:
        return main(argv) if argv is not None else main()
    except OdpInputError as e:
        print(f"{prog}: {e}", file=sys.stderr)
        return 2


class _Nothing:
    def __repr__(self):
        return "nothing"


NOTHING = _Nothing()          # the value of an option given without one, or of a required option left out


@dataclass(frozen=True)
class Range:
    """A numeric parameter's allowed range: lo/hi inclusive unless lo_open/hi_open; str() is what a refusal prints."""
    lo: float | None = None
    hi: float | None = None
    lo_open: bool = False
    hi_open: bool = False
    unit: str = ""
    whole: bool = False           # a whole number (an option of type int)

    def __contains__(self, v) -> bool:
        if isinstance(v, (list, tuple)):
            return len(v) > 0 and all(x in self for x in v)
        if v != v:                                                      # nan
            return False
        lo_ok = self.lo is None or (v > self.lo if self.lo_open else v >= self.lo)
        hi_ok = self.hi is None or (v < self.hi if self.hi_open else v <= self.hi)
        return lo_ok and hi_ok

    def __str__(self) -> str:
        u = f" {self.unit}" if self.unit else ""
        kind = "a whole number" if self.whole else "a number"
        if self.lo is not None and self.hi is not None and not (self.lo_open or self.hi_open):
            return f"{kind} {self.lo:g}..{self.hi:g}{u}"
        parts = []
        if self.lo is not None:
            parts.append(f"{'>' if self.lo_open else '>='} {self.lo:g}{u}")
        if self.hi is not None:
            parts.append(f"{'<' if self.hi_open else '<='} {self.hi:g}{u}")
        return f"{kind} " + " and ".join(parts) if parts else kind


class OneOf:
    """A text parameter's allowed values; with sep, a list of them joined by sep (e.g. 'pcgen,adder')."""

    def __init__(self, values, sep: str | None = None):
        self.values, self.sep = tuple(values), sep

    def __contains__(self, v) -> bool:
        if self.sep is None:
            return v in self.values
        items = [x.strip() for x in str(v).split(self.sep)]
        return bool(items) and all(x in self.values for x in items)

    def __str__(self) -> str:
        s = ", ".join(self.values)
        return f"one or more of {s}, joined by '{self.sep}'" if self.sep else s


_ARG = re.compile(r"argument ([^:]+): (.*)$", re.S)
_GOT = re.compile(r"(?:invalid \S+ value|invalid choice): ('(?:[^'\\]|\\.)*'|\S+)")


class ArgumentParser(argparse.ArgumentParser):
    """argparse for every odp command: a refusal is an OdpInputError, printed by run_main as the one line
    '<prog>: <option> <VALUE>: got <value>; allowed: <range>', exit 2: a value of the wrong type, a value out of range, an
    unknown option, a missing value. Each option that takes a typed or restricted value states its range (allowed=
    a Range, a OneOf or, with a check=, a text); such an option without one is a programming error, raised when the
    parser is built. Negative numbers in any notation (-13.56e6) are values, not options."""

    def __init__(self, *a, **kw):
        super().__init__(*a, **kw)
        self._negative_number_matcher = re.compile(r"^-(\d+\.?\d*|\.\d+)([eE][-+]?\d+)?$")

    def add_argument(self, *args, allowed=None, check=None, **kw):
        act = super().add_argument(*args, **kw)
        if isinstance(allowed, Range) and kw.get("type") is int:
            allowed = dataclasses.replace(allowed, whole=True)
        if allowed is None and kw.get("choices") is not None:
            allowed = OneOf(kw["choices"])
        if allowed is None and (kw.get("type") is not None or check is not None):
            raise TypeError(f"option {'/'.join(act.option_strings) or act.dest} takes a {kw.get('type')} value "
                            "but states no range (allowed=)")
        act.odp_allowed = allowed
        act.odp_check = check if check is not None else (
            (lambda v, r=allowed: v in r) if isinstance(allowed, (Range, OneOf)) else None)
        return act

    def _name(self, act) -> str:
        """An option as its usage shows it, e.g. '--f F' (the value's name is the make variable's for most targets);
        a positional argument by its name."""
        if not act.option_strings:
            return act.metavar or act.dest
        meta = act.metavar if isinstance(act.metavar, str) else act.dest.upper()
        return f"{max(act.option_strings, key=len)} {meta}" if act.nargs != 0 else max(act.option_strings, key=len)

    def _find(self, names: str):
        for act in self._actions:
            if names in ("/".join(act.option_strings), act.dest, act.metavar):
                return act
        return None

    def parse_args(self, args=None, namespace=None):
        ns = super().parse_args(args, namespace)
        for act in self._actions:
            chk, v = getattr(act, "odp_check", None), getattr(ns, act.dest, None)
            if chk is None or v is None:
                continue
            for x in (v if isinstance(act, argparse._AppendAction) else [v]):
                if not chk(x):
                    raise OdpInputError(self._name(act), x, str(act.odp_allowed))
        return ns

    def error(self, message: str):
        m = _ARG.match(message)
        if m:
            act = self._find(m.group(1))
            other = re.match(r"not allowed with argument (\S+)", m.group(2))
            if other:
                raise OdpInputError(self._name(act) if act is not None else m.group(1), _Literal(f"both {m.group(1)} and {other.group(1)}"), "one of them")
            g = _GOT.search(m.group(2))
            given = _Literal(g.group(1)) if g else NOTHING
            allowed = getattr(act, "odp_allowed", None) if act is not None else None
            if allowed is None and act is not None and act.choices is not None:
                allowed = OneOf(act.choices)
            raise OdpInputError(self._name(act) if act is not None else m.group(1), given,
                                str(allowed) if allowed is not None else m.group(2).split("\n")[0])
        m = re.match(r"the following arguments are required: ([^, ]+)", message)
        if m:
            act = self._find(m.group(1)) or next((a for a in self._actions if m.group(1) in a.option_strings), None)
            allowed = getattr(act, "odp_allowed", None) if act is not None else None
            raise OdpInputError(self._name(act) if act is not None else m.group(1), NOTHING, str(allowed) if allowed is not None else
                                (act.help if act is not None and act.help else "a value (required)"))
        m = re.match(r"unrecognized arguments: (.*)$", message, re.S)
        if m:
            raise OdpInputError("arguments", _Literal(m.group(1).split("\n")[0]), "the options listed by --help")
        raise OdpInputError("arguments", _Literal(message.split("\n")[0]), "the options listed by --help")


class _Literal(str):
    """A value already quoted by argparse (or a list of words): printed as is."""

    def __repr__(self):
        return str(self)
