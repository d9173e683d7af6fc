# Runs outside CI, each into its own folder under build/offline

OFFLINE := build/offline
OFFLINE_JOBS ?= 2
MISMATCH_SAMPLES ?= 60
CROSSINGS := ss_cold_hv,ff_hot_lv,ss_rc_low,ff_rc_high
IBIAS_CROSSINGS := ss_hot_ib90,ss_hot_ib110,ff_cold_ib90,ff_cold_ib110
ALL_CROSSINGS := $(CROSSINGS),$(IBIAS_CROSSINGS)

# Forced offsets in mV, three times the sigmas that make offset-sigmas prints
VOS_REP_MV ?= 5.11
VOS_CMP_MV ?= 1.79
VOS_REP := -$(VOS_REP_MV)e-3,$(VOS_REP_MV)e-3
VOS_CMP := -$(VOS_CMP_MV)e-3,$(VOS_CMP_MV)e-3

.PHONY: cmp-noise crossings crossings-blocks crossings-core mismatch60 passives-mismatch offset-sigmas forced-offset cal-reset drift

# Run one signoff sim into $(OFFLINE)/NAME with its output beside the folder,
# print the time it took, run REPORT if given, and fail as signoff sim did
# $(call offline_sim,NAME,CONFIG,ARGUMENTS[,REPORT])
define offline_sim
	@mkdir -p $(OFFLINE)
	@start=$$SECONDS; \
	signoff sim $(2) $(3) --out $(OFFLINE)/$(1) 2>&1 | tee $(OFFLINE)/$(1).log; \
	status=$${PIPESTATUS[0]}; \
	echo "$(1): $$((SECONDS - start)) s"; \
	$(if $(4),$(4) || status=1;) \
	exit $$status
endef

# $(call offline_table,NAME)
offline_table = $(PYTHON) offline/summary.py table $(OFFLINE)/$(1)/spec/values.csv --title "$(1)"

# Comparator noise from the S-curve at tt
cmp-noise: netlist
	$(call offline_sim,cmp_noise,offline/cmp_noise.toml,cmp_noise --corner tt --samples 0 -j 1)
	@$(call offline_table,cmp_noise)

# Block benches at the crossings
# IBIAS reaches only the core and DAC benches, so only they run at its crossings.
crossings: crossings-blocks crossings-core

crossings-blocks: netlist
	$(call offline_sim,crossings_blocks,offline/crossings.toml,fsf_stab cmp_pol --corner $(CROSSINGS) --samples 0 -j $(OFFLINE_JOBS))
	@$(call offline_table,crossings_blocks)

crossings-core: netlist
	@for deck in benches/core_gm.sp benches/replica_dc.sp; do \
	  grep -qiE '^\.param.*\bibias *=' $$deck || { echo "$$deck has no ibias parameter, so the IBIAS crossings would not move it"; exit 1; }; \
	done
	$(call offline_sim,crossings_core,offline/crossings.toml,core_gm replica_dc --corner $(ALL_CROSSINGS) --samples 0 -j $(OFFLINE_JOBS))
	@$(call offline_table,crossings_core)

# f0, codes and the draw check under mismatch at tt
mismatch60: all
	$(call offline_sim,mismatch$(MISMATCH_SAMPLES),offline/mismatch.toml,cal_ac --corner tt --samples $(MISMATCH_SAMPLES) -j $(OFFLINE_JOBS))
	$(PYTHON) offline/summary.py mismatch $(OFFLINE)/mismatch$(MISMATCH_SAMPLES)/spec/values.csv --title "mismatch, $(MISMATCH_SAMPLES) samples at tt"

# Q and f0 under mismatch where Q is lowest and highest
# The table is printed before the target fails on a sample that misses.
PASSIVES_SAMPLES ?= 8
PASSIVES_ENDS := ss_rc_low_hv,ff_rc_high_lv

passives-mismatch: all
	$(call offline_sim,passives_mismatch,offline/passives_mismatch.toml,cal_ac --corner $(PASSIVES_ENDS) --samples $(PASSIVES_SAMPLES) -j $(OFFLINE_JOBS),$(call offline_table,passives_mismatch))

# Reset in the middle of each polarity's search, against a calibration without it
RESET_CORNER ?= tt

cal-reset: all
	$(call offline_sim,cal_reset_$(RESET_CORNER),offline/reset.toml,cal_reset --corner $(RESET_CORNER) --samples 0 -j 1)
	@$(call offline_table,cal_reset_$(RESET_CORNER))

# Calibration at each corner, then f0 and Q at the held code at the ends of temperature and supply
DRIFT_CORNERS ?= tt,ss_cold,ff_hot,ss_hot,ff_cold

drift: all
	$(call offline_sim,drift,offline/drift.toml,cal_drift --corner $(DRIFT_CORNERS) --samples 0 -j $(OFFLINE_JOBS))
	@$(call offline_table,drift)

# Offset sigmas of the comparator and the replica, 20 samples at tt
offset-sigmas: netlist
	$(call offline_sim,offset_sigmas,offline/offsets.toml,cmp_pol replica_dc --corner tt --samples 20 -j $(OFFLINE_JOBS))
	@$(call offline_table,offset_sigmas)

# cal_ac with both offsets forced to plus and minus VOS_*_MV, four sign combinations a corner
forced-offset: all
	$(PYTHON) offline/force_offset.py --netlist build/netlist --out build/offset
	$(call offline_sim,forced_offset_ss_hot,offline/forced_offset.toml,cal_ac --corner ss_hot --at ibias=0.9 --at vos_rep=$(VOS_REP) --at vos_cmp=$(VOS_CMP) --samples 0 -j $(OFFLINE_JOBS))
	@$(call offline_table,forced_offset_ss_hot)
	$(call offline_sim,forced_offset_ff_hot,offline/forced_offset.toml,cal_ac --corner ff_hot --at ibias=1.1 --at vos_rep=$(VOS_REP) --at vos_cmp=$(VOS_CMP) --samples 0 -j $(OFFLINE_JOBS))
	@$(call offline_table,forced_offset_ff_hot)
	$(call offline_sim,forced_offset_ff_cold,offline/forced_offset.toml,cal_ac --corner ff_cold --at ibias=1.1 --at vos_rep=$(VOS_REP) --at vos_cmp=$(VOS_CMP) --samples 0 -j $(OFFLINE_JOBS))
	@$(call offline_table,forced_offset_ff_cold)

# Long records on the model at every corner
MODEL_CORNERS := tt,ss_cold,ff_hot,ss_hot,ff_cold
MODEL_IBIAS := 0.90,0.95,1.00,1.05,1.10

.PHONY: model-thd model-ibias

# THD at the model's LP output against input amplitude
model-thd: all
	$(call offline_sim,model_thd,offline/model.toml,model_thd --corner $(MODEL_CORNERS) --samples 0 -j $(OFFLINE_JOBS))
	@$(call offline_table,model_thd)

# The model's calibration over IBIAS from 90% to 110%
model-ibias: all
	$(call offline_sim,model_ibias,offline/model.toml,model_cal --corner $(MODEL_CORNERS) --at ibias=$(MODEL_IBIAS) --samples 0 -j $(OFFLINE_JOBS))
	@$(call offline_table,model_ibias)
