# Logic power ten times its budget

What failed: the architecture's power budget gives the logic 0.5 mW (from the flow's power report). The routed loiva_control reads 4.96 mW at typical (6_power_typ.rpt of flow/run_flow.sh on loiva_control, the run of doc/flow.md), and loiva_logic alone 3.73 mW.

Cause: the clock, not the logic's activity. Of the 4.96 mW, the registers take 2.22 mW (618 sg13g2_dfrbpq_1, about 57 fJ each at every clk edge, nearly all internal power of their clock pins) and the clock tree 2.50 mW (its buffers, the balancing loads it adds and the wire, every cycle); the combinational logic takes 0.24 mW at OpenSTA's default activity. Every register is clocked at every clk62 edge, though most (state lengths, counters of stages not running, the register block) change rarely, and the kit's clock gate sg13g2_lgcp_1 is on the platform's list of cells not to use, so synthesis makes none.

Fix: not made. The total stays inside the 30 mW limit (the first loop measured 10.1 mW for the rest), so the budget line is wrong rather than the limit at risk. Either the budget takes about 5 mW for the logic, or the RTL gates the clocks of the idle groups (a latch-based gate from kit cells, or the kit's sg13g2_lgcp_1 once allowed in the flow), which also needs the flow's clock-gating checks.
