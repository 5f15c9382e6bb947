# Closed loop: the signoff loop bench at one corner, the swap runs, and the test suite
.PHONY: loop-tt loop-corner loop-swap check
# the main job: fits, settling run and ten transistor cycles at tt, with the lock transient PNG
loop-tt:
	signoff sim signoff/norsha.toml loop --corner tt
	cp build/signoff/norsha.sim.loop/spec/loop/tt/lock.png $(BUILD)/loop_lock_tt.png

loop-corner:
	signoff sim signoff/norsha.toml loop --corner $(CORNER)

# One swap run: the settling run with SWAP's blocks as transistors (refbuf always), the rest
# behavioural. SWAP=refbuf, refbuf,dtc, refbuf,dtc,tdc or refbuf,dtc,tdc,mmd; recorded in
# docs/blocks/loop.md.
SWAP ?= refbuf,dtc,tdc
loop-swap:
	LOOP_SWAP=$(SWAP) signoff sim signoff/norsha.toml loop --corner $(CORNER)

# the README's test command
check: model-osdi
	$(PYTHON) -m pytest -q tests
	$(PYTHON) tests/rtl/run.py
	$(PYTHON) model/dco_div_check.py rtl/tdc_readout.sv model/tdc_behav.v
