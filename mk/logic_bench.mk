# Logic bench: norsha_logic closed around behavioural analog blocks in Icarus, and the module
# benches of the search, gain calibration, lock detection, monitor and reset test
.PHONY: logic-bench logic-bench-full logic-bench-lms test-modules

# the cases and the reset test (the sign-off command bench `logic`)
logic-bench:
	$(PYTHON) benches/logic.py

# the search cases on the design review's whole grid: FCW 12.0 to 16.0 in 0.05, eight DCO
# phases each, tt, ss and ff (several minutes)
logic-bench-full:
	$(PYTHON) benches/logic.py --full-search --only search_tt search_ss search_ff

# the LMS cases at full length: near-integer words with residue periods of 2^8 to 2^12 cycles
# and 14 + 1/1050, each at tt, ss and ff, LMS at its reset step for 5 ms (250000 cycles; about
# 20 minutes); the bench itself runs each word at one corner for 4500 cycles
logic-bench-lms:
	$(PYTHON) benches/logic.py --full-lms --only 'lms_*'

test-modules:
	$(PYTHON) tests/rtl/run_modules.py
