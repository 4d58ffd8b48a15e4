# habchop build and benches

SIGNOFF ?= signoff
CONFIG  := signoff/habchop.toml
CONFIGS := signoff/habchop.toml signoff/stage1.toml
# every configuration runs, and status records whether any failed
RUN_CONFIGS = status=0; for config in $(CONFIGS); do $(SIGNOFF) run $$config || status=1; done
CORNER  ?= tt
COSIM   := build/cosim/habchop_cosim.so
RTL     := rtl/habchop_cosim.v rtl/habchop_ctrl.sv
BENCHES := channel channel_g40 channel_burst trim trim_dc noise stage1_loops stage2_loops buffer_loop startup model

.PHONY: all cells cosim lint pytest signoff test pending clean $(BENCHES)

all: cosim

# cells written by their generators in cells/gen
GENERATED := trim_dac phasegen sh_demod

cells:
	for cell in $(GENERATED); do python3 cells/gen/$$cell.py || exit 1; done

# Verilator library for d_cosim
cosim: $(COSIM)

$(COSIM): $(RTL)
	rm -rf build/cosim
	mkdir -p build/cosim
	cd build/cosim && ngspice vlnggen -- --top-module habchop_cosim $(addprefix ../../,$(RTL)) > vlnggen.log 2>&1 || { cat vlnggen.log; exit 1; }
	@test -f $(COSIM) || { cat build/cosim/vlnggen.log; echo "vlnggen wrote no $(COSIM)"; exit 1; }

lint:
	verilator --lint-only -Wall --top-module habchop_cosim $(RTL)

# tests of the project's own measurement code
pytest:
	python3 -m pytest -q tests

# one bench at one corner: make channel CORNER=ss_cold
$(BENCHES): cosim
	$(SIGNOFF) sim $(CONFIG) $@ --corner $(CORNER) --samples 0

# whole sign-off of every configuration, then the open items
signoff: cosim layout
	$(RUN_CONFIGS); exit $$status

pending:
	@echo "== signoff/pending"
	@cat signoff/pending

# the README's test command: build, test, sign off, print what is open
test: lint pytest cosim layout
	$(RUN_CONFIGS); \
	echo "== signoff/pending"; cat signoff/pending; exit $$status

clean:
	rm -rf build

# layout and records, each in its own fragment
include layout/layout.mk
include logic/logic.mk
include model/model.mk
include records/records.mk
