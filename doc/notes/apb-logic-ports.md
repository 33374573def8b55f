# New loiva_logic outputs and the other instances

What failed: with the count, the least search error and the fail cause added as outputs of loiva_logic, tests/rtl/tb_loiva_logic.sv stopped compiling in Icarus ("Wildcard named port connection (.*) did not find a matching identifier"), and Verilator with -Wall stopped on PINMISSING in rtl/loiva_cosim.sv and rtl/loiva_cosim_sequence.sv, which the Makefile, the logic bench and the lint test build.

Cause: `.*` must find a signal for every port, and -Wall makes a port missing from a named instance an error.

Fix: each of these instances names the three outputs (empty in the testbench, and folded into the unused signal in the wrappers). The outputs are wires of existing registers except the fail cause, so yosys counts 433 flip-flops in loiva_logic, three more than before.
