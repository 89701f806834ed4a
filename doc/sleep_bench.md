# The sleep bench (not built yet)

The bench of architecture section 4.4 on the extracted block slice. It is not built
yet (order of work, step 4); its rows stand in `signoff/pending`. Besides what the
architecture says, it keeps these rules (issue 4, recorded in `doc/design_review.rst`):

- RESTORE starts from `sleep_ack` falling, and `woken` and `vpwr_at_ack_pct` are
  sampled at that edge; `vpwr_at_ack_pct` is at least 95 % (row `ack_rail_good`).
- KAPWR comes through the block's grid resistance and package inductance multiplied
  by 32/4, since the slice draws 4/32 of the block's current; KAPWR decoupling and
  trickle-switch width per bit equal the block's.
- The clock at every flop's CLK pin is measured while asleep: its swing is at least
  95 % of KAPWR (row `clock_survives`) and no edge driven into the AO tree is missing
  there (row `clock_edges_asleep`), at both corners.
