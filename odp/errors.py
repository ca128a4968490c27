"""One error type for bad user input: the message is one line naming the parameter and the allowed range."""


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
