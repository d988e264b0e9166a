"""Latvolt command line."""

import sys

COMMANDS = {"size": "latvolt.sizing", "report": "latvolt.report"}


def main(arguments=None):
    arguments = sys.argv[1:] if arguments is None else arguments
    if not arguments or arguments[0] not in COMMANDS:
        print(f"usage: latvolt {{{','.join(COMMANDS)}}} ...", file=sys.stderr)
        return 2
    import importlib
    return importlib.import_module(COMMANDS[arguments[0]]).main(arguments[1:])


if __name__ == "__main__":
    sys.exit(main())
