# Loiva build and checks

RTL       := rtl/loiva_logic.sv rtl/loiva_track.sv rtl/loiva_sigma_delta.sv
COSIM_DIR := build/cosim
COSIM_LIB := $(COSIM_DIR)/loiva_cosim.so

.PHONY: cosim test-rtl clean

cosim: $(COSIM_LIB)

# vlnggen names its library after a .v source, so with .sv sources it writes
# ".so", which is renamed here. It refuses to run beside a stale inputs.h.
$(COSIM_LIB): rtl/loiva_cosim.sv $(RTL)
	rm -rf $(COSIM_DIR)
	mkdir -p $(COSIM_DIR)
	cd $(COSIM_DIR) && ngspice vlnggen -- -Wall --top-module loiva_cosim \
		$(addprefix $(CURDIR)/,$^) > vlnggen.log 2>&1 \
		|| { tail -n 30 vlnggen.log; exit 1; }
	test -f $(COSIM_DIR)/.so || { tail -n 30 $(COSIM_DIR)/vlnggen.log; exit 1; }
	mv $(COSIM_DIR)/.so $@

test-rtl:
	python3 -m pytest -v tests/test_rtl.py

clean:
	rm -rf build
