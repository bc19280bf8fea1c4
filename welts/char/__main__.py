"""python -m welts.char [OUT]: every built cell at every corner into OUT/welts_CORNER.lib."""
import sys

from welts.char.library import main

if __name__ == "__main__":
    main(*sys.argv[1:])
