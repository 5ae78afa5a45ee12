CONFIG := signoff/lewrgc.toml
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
PYTHON ?= python3
TT_BENCHES := zin stability stability_disc jitter power pulse_train threshold channel_scan startup injcal
CORES ?= $(shell nproc)
SIM_OUT ?= build/signoff/sim

include rtl/logic.mk

.PHONY: all build unit sim test clean

all: build

build: cosim layout

unit:
	$(PYTHON) -m pytest -q tests

# One signoff sim shares the cores among the benches, and the table of rows ends the output.
sim: build
	@signoff sim $(CONFIG) $(TT_BENCHES) --corner tt -j $(CORES) --out $(SIM_OUT); status=$$?; \
	echo; cat $(SIM_OUT)/spec/table.md || status=1; exit $$status

# Every configuration in signoff/ runs whole, all at once. The others run at a lower priority
# than the channel's, so they take the cores that its last long runs and its planted faults
# leave idle. At nice 10 a hot-corner pulse train waited 28 minutes for its 6 minutes of CPU,
# close to sign-off's 30-minute limit for one run, so they run at nice 5. Each one's output is printed when all have ended. A failing one does not stop
# the others, and the target fails if any did. Sign-off's table calls the channel rows
# schematic while any block is, so the jitter and zin decks are checked here for the extracted
# core. Sign-off only notes an operating point that fell back to a transient one, so the
# stability logs are checked here.
test: build unit
	@mkdir -p build/logs; rm -f build/logs/*.status; \
	for config in $(CONFIGS); do \
	  name=$$(basename $$config .toml); \
	  priority=5; test $$config = $(CONFIG) && priority=0; \
	  { nice -n $$priority signoff run $$config; echo $$? > build/logs/$$name.status; } > build/logs/$$name.log 2>&1 & \
	done; wait; \
	status=0; for config in $(CONFIGS); do \
	  name=$$(basename $$config .toml); \
	  echo "== signoff run $$config"; cat build/logs/$$name.log; \
	  test "$$(cat build/logs/$$name.status 2>/dev/null)" = 0 || status=1; \
	done; \
	for cells in build/signoff/lewrgc/spec/jitter/*/cells.spice build/signoff/lewrgc/spec/zin/*/cells.spice; do \
	  grep -q "core, extracted by Magic" $$cells || { echo "$$cells: no extracted core"; status=1; }; \
	done; \
	for log in build/signoff/lewrgc/spec/stability/*/run.log build/signoff/lewrgc/spec/stability_disc/*/run.log; do \
	  test -f $$log || { echo "$$log: missing"; status=1; continue; }; \
	  ! grep -q "Transient op" $$log || { echo "$$log: transient operating point"; status=1; }; \
	done; exit $$status

clean: cosim-clean
	rm -rf build

# RECORDED RUNS
# Each writes its figures to doc/records, failures too. They are not part of CI.
RECORDS := sipm_compare kick large_pulses threshold servo_kick zin_paths
RECORD_CORNERS = $(or $(RECORD_CORNERS_$@),tt)
RECORD_CORNERS_kick := tt,ff_cold
RECORD_CORNERS_threshold := tt,ss_cold,ss_hot,ff_cold
RECORD_CORNERS_servo_kick := tt,ff_cold
RECORD_CORNERS_zin_paths := tt,ss_cold,ss_hot,ff_cold
RECORD_SOURCE := extracted core with schematic blocks

.PHONY: records $(RECORDS)

records: $(RECORDS)

$(RECORDS): build
	@mkdir -p doc/records
	@{ echo "Written by 'make $@' (signoff sim $(CONFIG) $@ --corner $(RECORD_CORNERS)), $(RECORD_SOURCE), $$(date -u +%Y-%m-%d)."; \
	  signoff sim $(CONFIG) $@ --corner $(RECORD_CORNERS) --out build/signoff/records/$@; } > doc/records/$@.txt 2>&1; status=$$?; cat doc/records/$@.txt; exit $$status

# BOTH SETTINGS
# The jitter bench with the 35 pF SiPM in the large setting and with the 320 pF SiPM in the
# default one, at the four locked corners, for the datasheet's comparison of the settings.
# Not part of CI.
SETTINGS_RECORD ?= doc/records/settings.txt
SETTINGS_OUT ?= build/signoff/records/settings

.PHONY: settings

settings: build
	@mkdir -p $(dir $(SETTINGS_RECORD))
	@( echo "Written by 'make settings' (signoff sim $(CONFIG) jitter --corner $(PLOT_CORNERS) with --at large=1 and with --at csipm=320p --at large=0), $(RECORD_SOURCE), $$(date -u +%Y-%m-%d)."; \
	  status=0; \
	  signoff sim $(CONFIG) jitter --corner $(PLOT_CORNERS) --at large=1 -j $(CORES) --out $(SETTINGS_OUT)/large_35p || status=1; \
	  signoff sim $(CONFIG) jitter --corner $(PLOT_CORNERS) --at csipm=320p --at large=0 -j $(CORES) --out $(SETTINGS_OUT)/default_320p || status=1; \
	  exit $$status ) > $(SETTINGS_RECORD) 2>&1; status=$$?; cat $(SETTINGS_RECORD); exit $$status

# DATASHEET PLOTS
# doc/img/*.png are written by this target from the curves and thdac_block benches at the
# four locked corners, and doc/img/core_layout.png by core-png. thdac_block runs without its
# mismatch samples here. The S-curve is the channel model's full scan with its typical
# parameters, which are those of the model_scan bench at tt.
PLOT_OUT ?= build/signoff/plots
PLOT_CORNERS := tt,ss_cold,ss_hot,ff_cold

.PHONY: plots

plots: build core-png
	signoff sim $(CONFIG) curves thdac_block --corner $(PLOT_CORNERS) --samples 0 -j $(CORES) --out $(PLOT_OUT)
	iverilog -g2012 -o $(PLOT_OUT)/scan_bench.vvp model/channel.sv model/scan_bench.sv rtl/synchroniser.sv rtl/scan.sv
	vvp -N $(PLOT_OUT)/scan_bench.vvp +curve=$(PLOT_OUT)/scurve.txt
	$(PYTHON) scripts/plots.py $(PLOT_OUT)/spec --out doc/img --scurve $(PLOT_OUT)/scurve.txt

# CROSSED CORNERS
# Every channel bench and each block's shortest bench at the corners that
# corners/crossed.toml adds to the locked four. Not part of CI. Each bench is a
# signoff sim of its own, so the record holds every bench's figures and failures,
# and the target fails at the end if any did. A bench joins the record by its name
# in one of the two lists. signoff sim runs each bench with the parameters of every
# row that names it too, so the large setting's jitter, loops, input impedance and
# pulse train come with the default setting's.
CROSSED_CONFIG := corners/crossed.toml
CROSSED_CORNERS := ss_cold_high,ff_hot_low,ff_hot_high,sf_hot_low,fs_hot_low,sf_cold_high,fs_cold_high,ss_hot_bcs,ff_cold_wcs
CROSSED_CHANNEL_BENCHES := jitter zin pulse_train peak input_clamp two_pulse startup stability stability_disc \
	setting_change
CROSSED_BLOCK_BENCHES := injcal thdac_block disc_block disc_release bias_block
CROSSED_BENCHES := $(CROSSED_CHANNEL_BENCHES) $(CROSSED_BLOCK_BENCHES)
CROSSED_OUT ?= build/signoff/crossed
CROSSED_RECORD ?= doc/records/crossed.txt
CROSSED_CORES ?= 3

.PHONY: crossed

crossed: build
	@mkdir -p $(dir $(CROSSED_RECORD))
	@( echo "Written by 'make crossed' (signoff sim $(CROSSED_CONFIG) BENCH --corner $(CROSSED_CORNERS) --samples 0, for each of $(CROSSED_BENCHES)), $(RECORD_SOURCE), $$(date -u +%Y-%m-%d)."; \
	  status=0; \
	  for bench in $(CROSSED_BENCHES); do \
	    signoff sim $(CROSSED_CONFIG) $$bench --corner $(CROSSED_CORNERS) --samples 0 -j $(CROSSED_CORES) --out $(CROSSED_OUT)/$$bench || { echo "$$bench: signoff sim exited with $$?"; status=1; }; \
	  done; exit $$status ) > $(CROSSED_RECORD) 2>&1; status=$$?; cat $(CROSSED_RECORD); exit $$status

# LAYOUT
# The drawn core. Magic writes the GDS from the Tcl script, EXTBlock goes over the rppd
# bodies, and core-png draws doc/img/core_layout.png from it.
MAGIC_RC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc

.PHONY: layout core-png

layout:
	@mkdir -p build/layout
	rm -f build/layout/core.gds
	magic -dnull -noconsole -rcfile $(MAGIC_RC) layout/core.tcl < /dev/null > build/layout/magic.log 2>&1
	@test -f build/layout/core.gds || { cat build/layout/magic.log; exit 1; }
	$(PYTHON) layout/extblock.py build/layout/core.gds --expect 2

core-png: layout
	$(PYTHON) layout/render.py build/layout/core.gds doc/img/core_layout.png
