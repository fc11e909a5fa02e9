import sys

from tool import coverage, gmid, montecarlo, netlist, passives, predict, sizer

COMMANDS = {
    "tables": gmid.main_tables,
    "lookup": gmid.main_lookup,
    "plot-gmid": gmid.main_plot,
    "netlist": netlist.main,
    "passives": passives.main,
    "predict": predict.main,
    "size": sizer.main,
    "mc-check": montecarlo.main,
    "coverage-check": coverage.main,
}


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if not argv or argv[0] not in COMMANDS:
        print(f"usage: python -m tool {{{','.join(COMMANDS)}}} [options]", file=sys.stderr)
        return 2
    return COMMANDS[argv[0]](argv[1:])


if __name__ == "__main__":
    sys.exit(main())
