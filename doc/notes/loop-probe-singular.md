# Whole-deck operating point at ss after the divider fix

What was seen: in the clean-clone run of commit f91a27b (div2 with 6 µm hold pairs), the loop bench at ss stopped before its transistor run: "the start cannot be placed (ngspice failed in probe_op: Warning: singular matrix: check nodes n.xtop.xdiv4.xa2n.nsg13_lv_nmos#GP and vdd#branch)". Every loop row at ss then had no value, among them lock_corners, subharmonic and decision_sign, which are met.

Cause: probe_op is the whole loiva_top's operating point at the start code. ngspice met a singular matrix in the first step of its dynamic gmin stepping, at the gate of a divide-by-4 device whose storage node hangs on leakage with the TSPC stages disabled, and then printed "Dynamic gmin stepping completed" and the operating point. The same deck with the former div2 went through gmin stepping without the warning. loiva/top.py took any "singular matrix" line for a failed run.

Fix: loiva/top.py's failures() passes a singular matrix inside a gmin or source stepping that completes, since ngspice went on from it to a converged operating point, and still fails one anywhere else or in a stepping that never completes. The loop bench at ss then placed its start and ran its transistor deck (signoff sim loop at ss on commit f91a27b with the fix).
