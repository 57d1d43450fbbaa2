"""python3 -m obelta.layout CELL: the same as `obelta layout CELL`."""

import sys

from obelta.cli import main

if __name__ == "__main__":
    main(["layout", *sys.argv[1:]], prog_name="python3 -m obelta.layout")
