# DTC sign-off bench through signoff, and the reference buffer's own bench
DTC_CORNERS := tt ff ss

.PHONY: bench-dtc bench-dtc-corners bench-refbuf test-dtc

# one corner: make bench-dtc CORNER=ff
bench-dtc:
	signoff sim signoff/norsha.toml dtc --corner $(CORNER)

bench-dtc-corners:
	for corner in $(DTC_CORNERS); do signoff sim signoff/norsha.toml dtc --corner $$corner || exit 1; done

# not in sign-off: tt, ss and ff in one call, from its own header
bench-refbuf:
	$(PYTHON) benches/refbuf.py

test-dtc:
	$(PYTHON) -m pytest -q tests/test_dtc.py tests/test_refbuf.py
