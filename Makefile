PYTHON ?= python3

.PHONY: all test signoff records frame clean
all: seq

include rtl/seq.mk
include rtl/hist.mk
include layout/layout.mk

# The pair's sign-off runs beside the single converter's, whose frame bench
# leaves most cores idle for its last forty minutes. Run one after the other
# on the 2.0 GHz cores seen on 2026-12-24 they took over two hours. The pair's
# output is shown once it ends.
test: seq layout
	$(PYTHON) -m pytest -q tests
	mkdir -p build; signoff run signoff/tac_pair.toml > build/tac_pair.signoff.log 2>&1 & pair=$$!; \
	signoff run signoff/tac.toml; status=$$?; \
	signoff sim signoff/tac.toml edges --corner tt,ss_cold,ff_hot --samples 0 || status=1; \
	signoff run signoff/tac_core.toml || status=1; \
	signoff run signoff/tac_ramp.toml || status=1; \
	signoff run signoff/tac_spad_fe.toml || status=1; \
	wait $$pair || status=1; cat build/tac_pair.signoff.log; \
	$(PYTHON) -m tac.bounds build/signoff/tac build/signoff/tac.sim.edges build/signoff/tac_pair || status=1; \
	$(PYTHON) scripts/bench_times.py build/signoff/tac build/signoff/tac.sim.edges build/signoff/tac_core \
		build/signoff/tac_ramp build/signoff/tac_spad_fe build/signoff/tac_pair; exit $$status

# one miss frame and two detection frames of the whole converter at tt
frame: seq layout
	signoff sim signoff/tac.toml frame --corner tt

signoff: seq layout
	signoff run signoff/tac.toml
	signoff run signoff/tac_core.toml
	signoff run signoff/tac_ramp.toml
	signoff run signoff/tac_spad_fe.toml
	signoff run signoff/tac_pair.toml

# device sweeps, corner crossings and the sequencer alone, recorded outside ci
# every result is kept in records/results, failures too
RECORD = mkdir -p records/results; signoff sim records/sweeps.toml $(1) --corner $(2) \
	> records/results/$(1).txt 2>&1; status=$$?; cat records/results/$(1).txt; exit $$status

records: seq layout
	$(call RECORD,sweep_log,tt$(COMMA)ss_cold$(COMMA)ff_hot$(COMMA)ff_cold)
	$(call RECORD,follower,tt$(COMMA)ss_cold$(COMMA)ff_hot$(COMMA)ff_cold$(COMMA)ss_cold_caplow)
	$(call RECORD,seq_check,tt)
	$(call RECORD,seq_window,ss_cold$(COMMA)ff_cold$(COMMA)ff_hot_lowvdd$(COMMA)ss_hot_lowvdd)
	$(call RECORD,frame_reset,tt$(COMMA)ss_cold$(COMMA)ff_hot)
	# the whole converter's frames at two crossings, the front end from its schematic; signoff
	# prints the first figures only, so the checks and errors of each run follow
	mkdir -p records/results; signoff sim records/sweeps.toml frame --corner ss_hot_lowvdd,ff_hot_lowvdd \
		> records/results/frame.txt 2>&1; status=$$?; \
	grep -H -E 'check failed|^errors =|^cal_lag_ns|^power_' build/signoff/sweeps.sim.frame/spec/frame/*/run.log \
		>> records/results/frame.txt; cat records/results/frame.txt; exit $$status
	$(call RECORD,linear,$(CROSSINGS))
	$(call RECORD,logcurve,ff_cold$(COMMA)$(CROSSINGS))
	$(call RECORD,edges,ff_cold$(COMMA)$(CROSSINGS))
	$(call RECORD,noise,ff_cold$(COMMA)$(CROSSINGS))
	$(call RECORD,spadfe_check,ss_cold$(COMMA)ff_cold$(COMMA)$(CROSSINGS))
	$(call RECORD,model,ff_cold$(COMMA)$(CROSSINGS))
	$(call RECORD,pair_log,ff_cold$(COMMA)$(CROSSINGS))

COMMA := ,
CROSSINGS := ss_cold_caplow$(COMMA)ss_hot_lowvdd$(COMMA)ff_hot_lowvdd$(COMMA)ff_hot_lowvdd_caphigh

clean:
	rm -rf build
