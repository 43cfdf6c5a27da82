PYTHON ?= python3

.PHONY: all test signoff records frame clean
all: seq

include rtl/seq.mk

test: seq
	$(PYTHON) -m pytest -q tests
	signoff run signoff/tac.toml

signoff: seq
	signoff run signoff/tac.toml

# device sweeps and crossings, recorded outside ci
records:
	@for bench in sweep_log survey cascode follower; do \
	  for corner in tt ss_cold ff_hot ff_cold; do \
	    signoff sim records/sweeps.toml $$bench --corner $$corner || exit 1; \
	  done; \
	done

clean:
	rm -rf build
