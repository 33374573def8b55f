# Operating point rejected after gmin stepping

What failed: with a smaller bank tried at ff, the osc bench stopped at its TSPC operating point (tspc_op0) with "ngspice failed: Warning: Dynamic gmin stepping failed, Warning: True gmin stepping failed", although the same log printed every node voltage of a converged operating point.

Cause: ngspice goes on to source stepping when gmin stepping fails, and there the point converged. The log check in loiva/tank.py treated any line with "failed" as a failed run.

Fix: the two gmin-stepping warnings alone no longer mark a failure (loiva/tank.py failures, with tests). A failure of source stepping, an aborted analysis and every other error line still do.
