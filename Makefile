# HAMSUB

PYTHON ?= python3
SIGNOFF ?= signoff
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
SIM := build/signoff/hamsub.sim
PLOTS := build/plots
PDK_ROOT ?= /opt/pdk
LAYOUT := build/layout/hamsub_flash.gds
NETLIST := build/merged/hamsub_flash.spice
GM_LAYOUT := build/layout/hamsub_gm.gds
GM_NETLIST := build/merged/hamsub_gm.spice
TRIMDAC_LAYOUT := build/layout/hamsub_trimdac.gds
TRIMDAC_NETLIST := build/merged/hamsub_trimdac.spice
# The kit's PCell library writes a fixed file in /tmp as it loads, so two KLayout runs
# that start together under make -j break each other; hold them to one at a time.
KLAYOUT := flock /tmp/hamsub-klayout.lock env KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout klayout -zz

# signoff keeps a bench's progress lines in its log, so show that log while it runs
FOLLOW := $(PYTHON) tools/follow.py

.PHONY: all setup tt cal flash-gds flash-netlist flash-layout gm-gds gm-netlist gm-layout trimdac-gds trimdac-netlist trimdac-layout test pytest signoff pending clean

all: tt

# Python packages of the benches, the measurements and the tests
setup:
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -r requirements.txt

include rtl/cosim.mk

# Whole path at typical, spectrum plot
tt: setup cosim flash-netlist gm-netlist trimdac-netlist
	$(FOLLOW) $(SIM).path/spec/path/tt/command.log -- $(SIGNOFF) sim signoff/hamsub.toml path --corner tt --out $(SIM).path
	$(PYTHON) tools/plot_spectrum.py $(SIM).path/spec/path/tt/codes.txt $(PLOTS)/tt_spectrum.png

# Start-up calibration at typical, trim and offset plot
cal: setup cosim flash-netlist gm-netlist trimdac-netlist
	$(FOLLOW) $(SIM).cal/spec/cal/tt/run.log -- $(SIGNOFF) sim signoff/hamsub.toml cal --corner tt --samples 0 --out $(SIM).cal
	$(PYTHON) tools/plot_cal.py $(SIM).cal/spec/cal/tt/cal_wave.txt $(PLOTS)/cal.png

# Comparator array and ladder, drawn from the kit's PCells
flash-gds:
	$(KLAYOUT) -r layout/hamsub_flash.py -rd out=$(LAYOUT)

# Drawn array extracted, each device's fingers merged into one instance
# An empty flash_netlist takes the extracted key away, so that signoff extract writes
# Magic's netlist and not the merged one that the configuration names.
flash-netlist: flash-gds
	$(SIGNOFF) extract -D flash_netlist= signoff/hamsub_flash.toml hamsub_flash
	$(PYTHON) tools/merge_fingers.py build/extracted/hamsub_flash.spice $(NETLIST)

# Drawn array checked and extracted, with a picture
flash-layout: flash-netlist
	$(SIGNOFF) run signoff/hamsub_flash.toml --only drc,lvs,pex
	$(KLAYOUT) -r tools/plot_layout.py -rd gds=$(LAYOUT) -rd png=$(PLOTS)/flash_array.png

# Transconductor unit, drawn from the kit's PCells
gm-gds:
	$(KLAYOUT) -r layout/hamsub_gm.py -rd out=$(GM_LAYOUT)

# Transconductor unit extracted, each device's fingers merged into one instance
gm-netlist: gm-gds
	$(SIGNOFF) extract -D gm_netlist= signoff/hamsub_gm.toml hamsub_gm
	$(PYTHON) tools/merge_fingers.py build/extracted/hamsub_gm.spice $(GM_NETLIST)

# Transconductor unit checked and extracted, with a picture
gm-layout: gm-netlist
	$(SIGNOFF) run signoff/hamsub_gm.toml --only drc,lvs,pex
	$(KLAYOUT) -r tools/plot_layout.py -rd gds=$(GM_LAYOUT) -rd png=$(PLOTS)/gm_unit.png -rd width=1000 -rd height=300

# Trim DAC, drawn from the kit's PCells
trimdac-gds:
	$(KLAYOUT) -r layout/hamsub_trimdac.py -rd out=$(TRIMDAC_LAYOUT)

# Trim DAC extracted, each unit group merged into one instance
trimdac-netlist: trimdac-gds
	$(SIGNOFF) extract -D trimdac_netlist= signoff/hamsub_trimdac.toml hamsub_trimdac
	$(PYTHON) tools/merge_fingers.py build/extracted/hamsub_trimdac.spice $(TRIMDAC_NETLIST)

# Trim DAC checked and extracted, with the picture in doc/plots
trimdac-layout: trimdac-netlist
	$(SIGNOFF) run signoff/hamsub_trimdac.toml --only drc,lvs,pex
	$(KLAYOUT) -r tools/plot_layout.py -rd gds=$(TRIMDAC_LAYOUT) -rd png=doc/plots/trimdac_layout.png -rd width=800 -rd height=500

# What CI runs
test: setup cosim flash-netlist gm-netlist trimdac-netlist pytest signoff pending

pytest:
	$(PYTHON) -m pytest -v tests

signoff: flash-netlist gm-netlist trimdac-netlist
	@for config in $(CONFIGS); do echo "signoff run $$config"; $(SIGNOFF) run $$config || exit 1; done

# Calibration logic testbench and reset test in Icarus
.PHONY: logic
logic:
	tb/run.sh logic
	@tail -n 1 build/logic/hamsub_cal_tb.log | grep -qx 'failures = 0'
	tb/run.sh reset
	@tail -n 1 build/logic/hamsub_cal_reset_tb.log | grep -qx 'unknown_outputs = 0'

# Calibration logic through the kit's OpenROAD flow, timed at its slow and fast corners
.PHONY: flow
flow:
	flow/run.sh

# Short benches at the crossed corners and the whole path slow and hot, outside CI
.PHONY: crossed
crossed: setup cosim flash-netlist gm-netlist trimdac-netlist
	$(SIGNOFF) run corners/crossed.toml

# Error model fitted at three corners from its block runs, outside CI
.PHONY: model
MODEL := build/model
MODEL_CORNERS := tt ss_cold ff_hot
model: $(addprefix model-,$(MODEL_CORNERS))
	$(PYTHON) -m model $(foreach corner,$(MODEL_CORNERS),$(MODEL)/$(corner)/spec/model/$(corner))

model-%: setup flash-netlist gm-netlist trimdac-netlist
	$(FOLLOW) $(MODEL)/$*/spec/model/$*/command.log -- $(SIGNOFF) sim signoff/hamsub.toml model --corner $* --out $(MODEL)/$*

# Settling of the shorted path after reset and trim steps at three corners, outside CI
.PHONY: settle
SETTLE := build/settle
SETTLE_JOBS ?= 3
settle: setup flash-netlist gm-netlist trimdac-netlist
	$(SIGNOFF) sim signoff/hamsub.toml settle --corner tt,ss_cold,ff_hot --samples 0 -j $(SETTLE_JOBS) --out $(SETTLE)
	@for corner in tt ss_cold ff_hot; do echo "$$corner:"; grep ' = ' $(SETTLE)/spec/settle/$$corner/post.log; done

# Filter fc and rejection on the eight bias codes at three corners and three temperatures,
# with the tuning mode's chosen codes, outside CI
.PHONY: tune
TUNE := build/tune
TUNE_JOBS ?= 3
tune: setup flash-netlist gm-netlist trimdac-netlist
	$(SIGNOFF) sim signoff/hamsub.toml tune --corner tt,ss_cold,ff_hot --at temp=-20,27,85 --samples 0 -j $(TUNE_JOBS) --out $(TUNE)
	$(PYTHON) tools/tune.py --run $(TUNE)

# The path with the encoder's transistors replayed over the whole record at three corners,
# which must give the logic's 128 codes, outside CI
.PHONY: encoder-check
ENCODER_CHECK := build/encoder-check
ENCODER_CHECK_JOBS ?= 3
encoder-check: setup cosim flash-netlist gm-netlist trimdac-netlist
	$(SIGNOFF) sim signoff/hamsub.toml path_check --corner tt,ss_cold,ff_hot -j $(ENCODER_CHECK_JOBS) --out $(ENCODER_CHECK)
	@for corner in tt ss_cold ff_hot; do echo "$$corner:"; grep -E '^(sndr_db|power_mw|encoder_power_mw|encoder_codes_checked) = ' $(ENCODER_CHECK)/spec/path_check/$$corner/command.log; done

# Array benches on the per-finger and the merged netlist side by side, outside CI
.PHONY: compare-netlists
COMPARE ?= build/compare
compare-netlists: setup flash-netlist gm-netlist trimdac-netlist
	$(PYTHON) tools/compare_netlists.py --out $(COMPARE)

# The filter's runs on the unit's schematic, per-finger and merged netlists side by side, outside CI
.PHONY: compare-gm
COMPARE_GM ?= build/compare-gm
COMPARE_GM_JOBS ?= 6
compare-gm: setup cosim flash-netlist gm-netlist trimdac-netlist
	$(PYTHON) tools/compare_netlists.py --block gm --jobs $(COMPARE_GM_JOBS) --out $(COMPARE_GM)

# Filter poles at typical, fitted as the model fits them and held to their nominal
.PHONY: pole
pole: setup flash-netlist gm-netlist trimdac-netlist
	$(SIGNOFF) sim signoff/hamsub.toml pole --corner tt --out build/pole
	$(PYTHON) -m model.pole build/pole/spec/pole/tt

# Datasheet and its plots from the last recorded runs; it runs no simulation
.PHONY: datasheet
DATASHEET_BUILD ?= build
datasheet:
	$(PYTHON) tools/datasheet.py --build $(DATASHEET_BUILD)

pending:
	@echo "Open items (signoff/pending):"
	@cat signoff/pending

clean:
	rm -rf build
