"""python3 -m obelta.layout CELL: the same as `obelta layout CELL`."""

import sys

from obelta.layout import build

if __name__ == "__main__":
    print(build(sys.argv[1] if len(sys.argv) > 1 else "gmcore"))
