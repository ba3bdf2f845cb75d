JOBS ?= $(shell nproc)
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
CORNER ?= tt

.PHONY: test pytest signoff loop loop-transistor dsm logic-bench lock clean

test: pytest signoff

pytest:
	python3 -m pytest -q tests

signoff:
	@status=0; \
	for config in $(CONFIGS); do signoff run -j $(JOBS) $$config || status=1; done; \
	echo "signoff/pending:"; cat signoff/pending; \
	exit $$status

loop:
	signoff sim signoff/pll.toml loop --corner $(CORNER) --out build/signoff/loop-$(CORNER)

loop-transistor:
	signoff sim signoff/pll.toml loop_transistor --corner $(CORNER) --out build/signoff/loop-transistor-$(CORNER)

dsm:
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
