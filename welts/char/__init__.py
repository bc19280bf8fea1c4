"""welts.char: the WELTS characteriser (architecture section 5).

It drives ngspice 45 in batch mode on build/extracted/CELL.spice, the netlist that
signoff re-simulates, and writes Liberty. Modules:

    grid      every number of the characterisation: indices, thresholds, time step
    logic     Liberty functions, arcs, side states and timing senses
    models    corners (from the locked limits file) and the model lines of a deck
    spice     decks, the ngspice runs and their wrdata output
    measure   delay, slew, energy and charge from one run's waveforms
    liberty   the Liberty writer, a reader on liberty-parser, table interpolation
    run       the plan of runs, the pool of workers, the tables of a cell

    python -m welts.char [OUT]      every built cell at every corner into OUT (build/lib)
"""
