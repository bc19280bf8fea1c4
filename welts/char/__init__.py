"""welts.char: the WELTS characteriser, ngspice 45 on the extracted netlists into Liberty."""
