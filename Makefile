# Loiva build and checks

RTL := rtl/loiva_logic.sv rtl/loiva_sequencer.sv rtl/loiva_edge_counter.sv rtl/loiva_trim_search.sv \
       rtl/loiva_lock_detect.sv rtl/loiva_track.sv rtl/loiva_sigma_delta.sv
COSIM := build/cosim/loiva_cosim.so build/cosim/loiva_cosim_sequence.so

.PHONY: deps cosim model loop test test-rtl clean layout layout-plot extract crossings flow

cosim: $(COSIM)

# vlnggen names its library after a .v source, so with .sv sources it writes ".so".
# Each library is built in a folder of its own, since vlnggen refuses to run beside an old inputs.h.
build/cosim/%.so: rtl/%.sv $(RTL)
	rm -rf build/cosim/$*.build
	mkdir -p build/cosim/$*.build
	cd build/cosim/$*.build && ngspice vlnggen -- -Wall --top-module $* \
		$(addprefix $(CURDIR)/,$^) > vlnggen.log 2>&1 \
		|| { tail -n 30 vlnggen.log; exit 1; }
	test -f build/cosim/$*.build/.so || { tail -n 30 build/cosim/$*.build/vlnggen.log; exit 1; }
	mv build/cosim/$*.build/.so $@

# Bring-up library: the routine in firmware/ is the APB master inside loiva_control's d_cosim wrapper
CONTROL_RTL := rtl/loiva_control.sv rtl/loiva_apb.sv $(RTL)
FIRMWARE := firmware/bringup.c firmware/bringup_cosim.c
BRINGUP := build/cosim/loiva_cosim_bringup.so
BRINGUP_BUILD := build/cosim/loiva_cosim_bringup.build

cosim: $(BRINGUP)

# Verilator links the routine's objects into its own executable, but vlnggen's library leaves them
# out and loads with an undefined symbol, so the library is linked again with them.
$(BRINGUP): rtl/loiva_cosim_bringup.sv $(CONTROL_RTL) $(FIRMWARE) firmware/bringup.h
	rm -rf $(BRINGUP_BUILD)
	mkdir -p $(BRINGUP_BUILD)
	for source in $(FIRMWARE); do cc -std=c11 -O2 -Wall -Wextra -Werror -fpic -c $$source \
		-o $(BRINGUP_BUILD)/$$(basename $$source .c).o || exit 1; done
	cd $(BRINGUP_BUILD) && ngspice vlnggen -- -Wall --top-module loiva_cosim_bringup \
		$(addprefix $(CURDIR)/,rtl/loiva_cosim_bringup.sv $(CONTROL_RTL)) \
		$(CURDIR)/$(BRINGUP_BUILD)/bringup.o $(CURDIR)/$(BRINGUP_BUILD)/bringup_cosim.o > vlnggen.log 2>&1 \
		|| { tail -n 30 vlnggen.log; exit 1; }
	test -f $(BRINGUP_BUILD)/.so || { tail -n 30 $(BRINGUP_BUILD)/vlnggen.log; exit 1; }
	cd $(BRINGUP_BUILD) && g++ --shared _obj_dir/verilator_shim.o _obj_dir/verilated.o _obj_dir/verilated_dpi.o \
		_obj_dir/verilated_threads.o bringup.o bringup_cosim.o _obj_dir/Vlng__ALL.a -pthread \
		-Wl,--no-undefined -o $(CURDIR)/$@

OSDI := build/model/loiva_adler.osdi

model: $(OSDI)

$(OSDI): model/loiva_adler.va
	mkdir -p $(@D)
	openvaf $< -o $@

KLAYOUT_TECH := $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout
GDS := build/layout/loiva_core.gds

layout: $(GDS)

$(GDS): layout/loiva_core.py
	mkdir -p $(@D)
	KLAYOUT_PATH=$(KLAYOUT_TECH) klayout -zz -rd output=$@ -r layout/loiva_core.py

# Magic's extraction of the drawn cells, then one device a multi-finger transistor; the configurations simulate
# build/layout/CELL.spice
DRAWN := loiva_osc loiva_bank
EXTRACTED := $(addprefix build/layout/,$(addsuffix .spice,$(DRAWN)))

extract: $(EXTRACTED)

$(EXTRACTED) &: $(GDS) layout/merge_fingers.py circuits/loiva_osc.sp circuits/loiva_bank.sp
	signoff extract signoff/core.toml -D extracted= $(DRAWN)
	for cell in $(DRAWN); do python3 layout/merge_fingers.py build/extracted/$$cell.spice build/layout/$$cell.spice \
		|| exit 1; done

# the committed picture of the drawn core
layout-plot: $(GDS)
	python3 layout/plot.py $(GDS) doc/layout.png

# the logic through the kit's stock OpenROAD flow (flow/run_flow.sh, doc/flow.md); the flow bench reads build/flow
FLOW_DONE := build/flow/flow.done

flow: $(FLOW_DONE)

$(FLOW_DONE): flow/run_flow.sh flow/config.mk flow/constraint.sdc $(wildcard rtl/*.sv)
	flow/run_flow.sh build/flow

# block benches at the crossings of the specification's ranges, outside CI; writes doc/crossings.md
crossings: deps layout extract
	sh crossings/run.sh

CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
# the whole design's configuration runs the flow bench on the routed logic; the others need no flow
FLOW_CONFIGS := signoff/loiva.toml
EARLY_CONFIGS := $(filter-out $(FLOW_CONFIGS),$(CONFIGS))

deps:
	python3 -m pip install --quiet --disable-pip-version-check numpy scipy matplotlib pytest

loop: deps cosim model
	signoff sim signoff/loiva.toml loop --corner tt

# every configuration runs whole; the pending list is printed last. The logic's routed layout builds while
# pytest and the configurations that need no flow run.
test: deps cosim model layout extract
	mkdir -p build
	$(MAKE) --no-print-directory flow > build/flow.log 2>&1 & flow=$$!; \
	status=0; \
	python3 -m pytest -v tests || status=1; \
	for config in $(EARLY_CONFIGS); do [ $$status -ne 0 ] || signoff run $$config || status=1; done; \
	wait $$flow || { tail -n 40 build/flow.log; echo "flow: the routed logic failed (build/flow.log)"; status=1; }; \
	exit $$status
	for config in $(FLOW_CONFIGS); do signoff run $$config || exit 1; done
	@echo "signoff/pending:"
	@cat signoff/pending

test-rtl:
	python3 -m pytest -v tests/test_rtl.py

clean:
	rm -rf build
