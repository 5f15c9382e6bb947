# DCO, bias and output buffer: bench runs, one ngspice at a time, results under build/dco/runs

DCO_RUNS := build/dco/runs
DCO_SIM := signoff sim signoff/norsha.toml dco -j 1

.PHONY: bench-dco mismatch-dco stress-dco plot-dco

bench-dco:
	for corner in tt ss ff; do \
	  $(DCO_SIM) --corner $$corner --samples 0 --out $(DCO_RUNS)/$$corner || exit 1; \
	done

mismatch-dco:
	$(DCO_SIM) --corner tt --out $(DCO_RUNS)/mismatch

# slow corner with every estimated wire load cw_* 1.25x larger: the top band must still pass 800 MHz
stress-dco:
	DCO_WIRE_SCALE=1.25 $(DCO_SIM) --corner ss --samples 0 --out $(DCO_RUNS)/stress_ss

# the title names the runs: the DCO bench at tt, ss and ff from the commit checked out
plot-dco:
	python3 scripts/plot_dco.py $(DCO_RUNS) docs/plots/dco_tuning.png \
	  "DCO bench (make bench-dco) at $$(git rev-parse --short HEAD)"
