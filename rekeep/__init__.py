"""Power-gating standard cells for SKY130."""
LIBRARY = "sky130_rk_sc_hd"
