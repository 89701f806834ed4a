"""sky130_rk_sc_hd layout generator."""
