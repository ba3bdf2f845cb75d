JOBS ?= $(shell nproc)
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
CORNER ?= tt
VENV := build/venv

# every python3 below, and the one signoff starts for a command bench, is the project's venv
export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)
export PIP_DISABLE_PIP_VERSION_CHECK := 1
export PIP_NO_CACHE_DIR := 1

.PHONY: test pytest signoff loop loop-transistor dsm logic-bench venv lock clean

test: pytest signoff

venv: $(VENV)/installed

# the stamp is made last, so an interrupted install runs again in full
$(VENV)/installed: requirements.txt
	python3 -m venv $(VENV)
	$(VENV)/bin/python3 -m pip install -q -r requirements.txt
	touch $@

pytest: venv
	python3 -m pytest -q tests

signoff: venv
	@status=0; \
	for config in $(CONFIGS); do signoff run -j $(JOBS) $$config || status=1; done; \
	echo "signoff/pending:"; cat signoff/pending; \
	exit $$status

loop: venv
	signoff sim signoff/pll.toml loop --corner $(CORNER) --out build/signoff/loop-$(CORNER)

loop-transistor: venv
	signoff sim signoff/pll.toml loop_transistor --corner $(CORNER) --out build/signoff/loop-transistor-$(CORNER)

dsm: venv
	python3 model/dsm.py

# the benches exit non-zero on a failed check, so the figure lines decide; a missing line fails
logic-bench:
	@mkdir -p build/logic
	@iverilog -g2012 -s tb_pll_logic -o build/logic/tb_pll_logic.vvp rtl/*.sv tb/tb_pll_logic.sv
	@iverilog -g2012 -s tb_reset -o build/logic/tb_reset.vvp rtl/*.sv tb/tb_reset.sv
	@vvp -N build/logic/tb_pll_logic.vvp > build/logic/tb_pll_logic.log || true
	@vvp -N build/logic/tb_reset.vvp > build/logic/tb_reset.log || true
	@grep -E '^failures = [0-9]+$$' build/logic/tb_pll_logic.log
	@grep -E '^reset_unknowns = [0-9]+$$' build/logic/tb_reset.log

lock:
	signoff lock

clean:
	rm -rf build
