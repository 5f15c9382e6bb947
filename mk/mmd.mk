# MMD block bench (not a sign-off bench): counts, clk-to-DIV delay, sync latency, power
MMD_CORNERS := tt ss ff
# twice each corner's top DCO frequency: the counting margin
MMD_MARGIN_HZ_tt := 2.5e9
MMD_MARGIN_HZ_ss := 2.0e9
MMD_MARGIN_HZ_ff := 3.2e9

.PHONY: bench-mmd bench-mmd-corners bench-mmd-margin bench-mmd-slow test-mmd

bench-mmd:
	$(PYTHON) benches/mmd.py --corner $(CORNER) --check

bench-mmd-corners:
	for corner in $(MMD_CORNERS); do $(PYTHON) benches/mmd.py --corner $$corner --check || exit 1; done

bench-mmd-margin:
	$(foreach c,$(MMD_CORNERS),$(PYTHON) benches/mmd.py --corner $(c) --check --top-hz $(MMD_MARGIN_HZ_$(c)) &&) true

test-mmd:
	$(PYTHON) -m pytest -q tests/test_mmd.py

# the DCO's lowest band at ss (400 MHz at tt, x0.78): dynamic nodes hold longest
bench-mmd-slow:
	$(PYTHON) benches/mmd.py --corner ss --check --top-hz 3.0e8

# the plot in the design note
docs/blocks/img/mmd_800mhz_tt.png: circuits/mmd.spice benches/mmd.py norsha/mmd.py
	$(PYTHON) benches/mmd.py --corner tt --check --plot $@
