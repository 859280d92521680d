# ============================================================================
# __main__.py  Command dispatch of bidpoly
# ============================================================================

import sys

COMMANDS = ("size", "tune", "bench", "layout", "signoff")
USAGE = "bidpoly {size,tune,bench,layout,signoff} ... (bidpoly COMMAND --help for each)"


def main(argv=None):
    argv = sys.argv[1:] if argv is None else list(argv)
    if argv and argv[0] in ("-h", "--help"):
        print(f"usage: {USAGE}")
        return 0
    if not argv or argv[0] not in COMMANDS:
        given = f"unknown command '{argv[0]}'" if argv else "no command"
        print(f"bidpoly: {given}, usage: {USAGE}", file=sys.stderr)
        return 2

    command, rest = argv[0], argv[1:]
    if command == "tune":
        from . import tune
        return tune.tune_main(rest)
    if command == "bench":
        from . import bench
        return bench.bench_main(rest)
    if command in ("layout", "signoff"):
        from . import flow
        return flow.layout_main(rest) if command == "layout" else flow.signoff_main(rest)
    from . import size
    return size.size_main(rest)


if __name__ == "__main__":
    sys.exit(main())
