# NORSHA build, tests and benches. Block targets live in mk/*.mk.
PYTHON ?= python3
CORNER ?= tt
BUILD := build

.PHONY: all test signoff loop-tt clean
all:

include $(wildcard mk/*.mk)

test:
	$(PYTHON) -m pytest -q tests

signoff: all
	signoff run signoff/norsha.toml

clean:
	rm -rf $(BUILD) spec
