# TDC: sign-off bench runs (one ngspice at a time), the readout RTL check and the TDC tests
TDC_RUNS := build/tdc/runs
TDC_SIM := signoff sim signoff/norsha.toml tdc -j 1

.PHONY: bench-tdc bench-tdc-corners mismatch-tdc test-tdc-rtl test-tdc tdc-vectors

# one corner: make bench-tdc CORNER=ss
bench-tdc:
	$(TDC_SIM) --corner $(CORNER) --samples 0 --out $(TDC_RUNS)/$(CORNER)

bench-tdc-corners:
	for corner in tt ss ff; do \
	  $(TDC_SIM) --corner $$corner --samples 0 --out $(TDC_RUNS)/$$corner || exit 1; \
	done

# the five fixed-seed mismatch samples of the step row, slow corner
mismatch-tdc:
	$(TDC_SIM) --corner ss --out $(TDC_RUNS)/mismatch

test-tdc-rtl:
	sh tests/rtl/run_tdc_readout.sh

# the vector file is generated: rewrite it after a change to norsha/tdc.py
tdc-vectors:
	$(PYTHON) tests/cases/make_tdc_readout_vectors.py

test-tdc:
	$(PYTHON) -m pytest -q tests/test_tdc.py
