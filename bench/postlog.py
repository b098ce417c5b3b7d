import os
import sys


def run(name, report, error, argv):
    """Print report(text) for the deck's log, argv[0] or run.log in SIGNOFF_DIR; exit 1 on error."""
    path = argv[0] if argv else os.path.join(os.environ.get("SIGNOFF_DIR", "."), "run.log")
    try:
        with open(path) as f:
            lines = report(f.read())
    except (OSError, error) as err:
        print(f"{name}: {err}", file=sys.stderr)
        return 1
    print("\n".join(lines))
    return 0
