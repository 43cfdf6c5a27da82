PYTHON ?= python3

.PHONY: all test signoff records frame clean
all: seq

include rtl/seq.mk
include rtl/hist.mk
include layout/layout.mk

test: seq seq_routed layout
	$(PYTHON) -m pytest -q tests
	PYTHON=$(PYTHON) bash scripts/signoff_all.sh

# one miss frame and two detection frames of the whole converter at tt
frame: seq layout
	signoff sim signoff/tac.toml frame --corner tt

signoff: seq seq_routed layout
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
	$(call RECORD,seq_energy,tt)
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
	$(call RECORD,fe_pulse,tt$(COMMA)ss_cold$(COMMA)ff_hot$(COMMA)ss_cold_vexlow$(COMMA)ff_hot_vexhigh)
	# the front end drawn, at every crossing, with its checks and errors after signoff's summary
	mkdir -p records/results; signoff sim records/frame_drawn.toml spadfe_check --corner $(FE_CROSSINGS) \
		> records/results/spadfe_drawn.txt 2>&1; status=$$?; \
	grep -H -E 'busy at arm|calibration at stage 0|det_en (low|high) at|hit (low|high) at|^errors =|^busy_errors =|^holdoff_ns =|^cal0_det_max_v =' \
		build/signoff/frame_drawn.sim.spadfe_check/spec/spadfe_check/*/run.log \
		>> records/results/spadfe_drawn.txt; cat records/results/spadfe_drawn.txt; exit $$status
	$(call RECORD,model,ff_cold$(COMMA)$(CROSSINGS))
	$(call RECORD,pair_log,ff_cold$(COMMA)$(CROSSINGS))

COMMA := ,
CROSSINGS := ss_cold_caplow$(COMMA)ss_hot_lowvdd$(COMMA)ff_hot_lowvdd$(COMMA)ff_hot_lowvdd_caphigh
FE_CROSSINGS := ff_cold$(COMMA)$(CROSSINGS)$(COMMA)tt_hot_lowvdd$(COMMA)tt_cold_highvdd$(COMMA)ss_cold_highvdd$(COMMA)sf$(COMMA)fs$(COMMA)ss_cold_vexlow$(COMMA)ff_hot_vexhigh

clean:
	rm -rf build
