# ---------------------------------------------------------------------------
# gmid.mk   gm/ID lookup tables from ngspice sweeps
# ---------------------------------------------------------------------------
PYTHON       ?= python3
GMID_DEVICES := nfet_01v8 nfet_01v8_lvt pfet_01v8 pfet_01v8_lvt
GMID_CORNERS := tt ss_cold ff_hot
GMID_TABLES  := $(foreach device,$(GMID_DEVICES),$(foreach corner,$(GMID_CORNERS),build/gmid/$(device)_$(corner).npz))

.PHONY: gmid
gmid: $(GMID_TABLES)

# Device and corner names both hold underscores, so each table gets its own rule
define gmid_rule
build/gmid/$(1)_$(2).npz: gmid/sweep.py signoff/lpf.limits.toml
	$(PYTHON) gmid/sweep.py $(1) $(2)
endef

$(foreach device,$(GMID_DEVICES),$(foreach corner,$(GMID_CORNERS),$(eval $(call gmid_rule,$(device),$(corner)))))
