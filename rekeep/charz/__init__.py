"""The characteriser (architecture 2.2): ngspice decks on signoff's extracted netlists,
one process a table, and the Liberty and Verilog views made from what they measure."""
