"""rekeep: power-gating standard cells for SKY130 (sky130_rk_sc_hd)."""
LIBRARY = "sky130_rk_sc_hd"
