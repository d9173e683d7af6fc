# Datasheet runs and figures, outside CI

DATASHEET := build/datasheet
DATASHEET_JOBS ?= 3
DATASHEET_CORNERS := tt,ss_cold,ff_hot,ss_hot,ff_cold
RANGE_ENDS := ss_hot,ff_cold
FIGURES := doc/figures
ALL_CODES := $(shell seq -s, 0 31)
EVEN_CODES := $(shell seq -s, 0 2 30),31

# The SAR's reset state: code 16 with the half cell on
RESET_CODE := --at code=16 --at half=1

.PHONY: uncal-spread cal-spread datasheet-cal datasheet-runs datasheet-plots

# Run one signoff sim into a fresh $(DATASHEET)/NAME with its output beside the folder
# signoff sim judges every row at every corner it is given, so it exits 1 on rows
# that the sign-off holds to other corners (idd_stretch at ff_hot). Exit 1 is let
# through for that reason, and bunting.datasheet then fails on any run that printed
# no figures. Any other exit stops the target.
# $(call datasheet_sim,NAME,CONFIG,ARGUMENTS)
define datasheet_sim
	@rm -rf $(DATASHEET)/$(1)
	@mkdir -p $(DATASHEET)
	@start=$$SECONDS; \
	signoff sim $(2) $(3) --out $(DATASHEET)/$(1) 2>&1 | tee $(DATASHEET)/$(1).log; \
	status=$${PIPESTATUS[0]}; \
	echo "$(1): $$((SECONDS - start)) s, signoff sim exit $$status"; \
	test $$status -le 1
endef

# f0 and Q at the reset code, five corners and 20 mismatch samples at tt
uncal-spread: all
	$(call offline_sim,uncal_corners,offline/forced_code.toml,forced_code --corner $(DATASHEET_CORNERS) --samples 0 $(RESET_CODE) -j $(DATASHEET_JOBS))
	$(call offline_sim,uncal_mismatch,offline/forced_code.toml,forced_code --corner tt --samples 20 $(RESET_CODE) -j $(DATASHEET_JOBS))
	$(PYTHON) -m bunting.datasheet spread --corners $(OFFLINE)/uncal_corners --mismatch $(OFFLINE)/uncal_mismatch \
	  --title "reset code 16 with the half cell, not calibrated"

# Calibration at the five corners, nominal devices
datasheet-cal: all
	$(call datasheet_sim,cal_ac,signoff/biquad.toml,cal_ac --corner $(DATASHEET_CORNERS) --samples 0 -j $(DATASHEET_JOBS))

# Calibrated f0 at the same points, printed beside the reset code's
cal-spread: uncal-spread datasheet-cal
	$(call datasheet_sim,cal_mismatch,signoff/biquad.toml,cal_ac --corner tt --samples 20 -j $(DATASHEET_JOBS))
	$(PYTHON) -m bunting.datasheet spread --corners $(DATASHEET)/cal_ac --mismatch $(DATASHEET)/cal_mismatch \
	  --title "calibrated"
	$(PYTHON) -m bunting.datasheet compare --uncal $(OFFLINE)/uncal_corners --cal $(DATASHEET)/cal_ac \
	  --uncal-mismatch $(OFFLINE)/uncal_mismatch --cal-mismatch $(DATASHEET)/cal_mismatch

# Runs behind the figures, nominal devices
datasheet-runs: datasheet-cal
	$(call datasheet_sim,noise,signoff/biquad.toml,noise --corner tt --samples 0 -j 1)
	$(call datasheet_sim,cal_wave,offline/datasheet.toml,cal_wave --corner tt --samples 0 -j 1)
	$(call datasheet_sim,f0_code_tt,offline/forced_code.toml,forced_code --corner tt --samples 0 --at code=$(ALL_CODES) --at half=0 -j $(DATASHEET_JOBS))
	$(call datasheet_sim,f0_code_ends,offline/forced_code.toml,forced_code --corner $(RANGE_ENDS) --samples 0 --at code=$(EVEN_CODES) --at half=0 -j $(DATASHEET_JOBS))

# Figures for the datasheet (generated, committed)
datasheet-plots: datasheet-runs
	$(PYTHON) -m bunting.datasheet plots --runs $(DATASHEET) --out $(FIGURES)
