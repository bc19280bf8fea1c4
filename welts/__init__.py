"""WELTS: a 1.2 V row-cell library on a 5.04 um template for IHP SG13G2."""
