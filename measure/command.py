"""Command line of the bench posts."""

import os
import sys

from measure.errors import MeasureError


def run_post(benches, argv, module):
    """Run the post of the bench named in argv on the deck's files in $SIGNOFF_DIR."""
    if len(argv) != 2 or argv[1] not in benches:
        print(f"usage: python3 -m {module} {{{'|'.join(benches)}}}", file=sys.stderr)
        return 2
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        print("SIGNOFF_DIR is not set", file=sys.stderr)
        return 2
    try:
        benches[argv[1]](folder)
    except MeasureError as error:
        print(f"{argv[1]}: {error}", file=sys.stderr)
        return 1
    return 0
