# Loiva build and checks

RTL       := rtl/loiva_logic.sv rtl/loiva_track.sv rtl/loiva_sigma_delta.sv
COSIM_DIR := build/cosim
COSIM_LIB := $(COSIM_DIR)/loiva_cosim.so

.PHONY: deps cosim loop test test-rtl clean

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

CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

deps:
	python3 -m pip install --quiet --disable-pip-version-check numpy scipy matplotlib pytest

loop: deps cosim
	signoff sim signoff/loiva.toml loop --corner tt

# every configuration runs whole; the pending list is printed last
test: deps cosim
	python3 -m pytest -v tests
	for config in $(CONFIGS); do signoff run $$config || exit 1; done
	@echo "signoff/pending:"
	@cat signoff/pending

test-rtl:
	python3 -m pytest -v tests/test_rtl.py

clean:
	rm -rf build
