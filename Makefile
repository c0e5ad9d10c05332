# Hybrid channel-select filter

CONFIG := signoff/hybrid_filter.toml
CORNER ?= tt
BUILD := build

.PHONY: all rtl layout extract wiring channel test unit signoff bench runs linearity offset_outlier crossings datasheet clean

all: rtl

rtl: $(BUILD)/rtl/mode_sequencer.vvp

$(BUILD)/rtl/mode_sequencer.vvp: rtl/mode_sequencer.sv
	mkdir -p $(dir $@)
	iverilog -g2012 -o $@ $<

# Draw the SC biquad core; PYTHON_EXE must have the klayout module
PYTHON_EXE ?= python3
layout: $(BUILD)/gds/sc_biquad.gds $(BUILD)/gds/ota_folded_cascode.gds

$(BUILD)/gds/sc_biquad.gds: layout/*.py design/sc_biquad.sp design/ota_folded_cascode.sp
	mkdir -p $(dir $@)
	cd layout && $(PYTHON_EXE) sc_biquad.py ../$@

$(BUILD)/gds/ota_folded_cascode.gds: layout/*.py design/ota_folded_cascode.sp
	mkdir -p $(dir $@)
	cd layout && $(PYTHON_EXE) ota.py ../$@

# Extract the core and the OTA and merge their parallel fingers, which the benches simulate
EXTRACTED := $(BUILD)/extracted/sc_biquad_merged.spice $(BUILD)/extracted/ota_folded_cascode_merged.spice \
	$(BUILD)/extracted/ota_folded_cascode_probed.spice
extract: $(EXTRACTED)

$(BUILD)/extracted/sc_biquad.spice: $(BUILD)/gds/sc_biquad.gds design/sc_biquad.sp design/ota_folded_cascode.sp design/sc_cmfb.sp
	signoff extract signoff/sc_biquad.toml sc_biquad -D merged= --to $(BUILD)/extracted --out $(BUILD)/signoff/extract

$(BUILD)/extracted/ota_folded_cascode.spice: $(BUILD)/gds/ota_folded_cascode.gds design/ota_folded_cascode.sp
	signoff extract $(CONFIG) ota_folded_cascode -D merged= -D merged_ota= --to $(BUILD)/extracted --out $(BUILD)/signoff/extract_ota

$(BUILD)/extracted/%_merged.spice: $(BUILD)/extracted/%.spice scripts/merge_fingers.py
	python3 scripts/merge_fingers.py $< $@

# Open the booster loops of the extracted OTA for ota_loop
$(BUILD)/extracted/ota_folded_cascode_probed.spice: $(BUILD)/extracted/ota_folded_cascode_merged.spice scripts/probe_boosters.py
	python3 scripts/probe_boosters.py $< $@

# Print the core's wiring capacitance on its virtual grounds and outputs
wiring: $(BUILD)/extracted/sc_biquad_merged.spice
	python3 scripts/wiring_caps.py $<

# Run the whole channel at one corner
channel: rtl extract
	signoff sim $(CONFIG) channel --corner $(CORNER)

# Run any one bench at one corner: make bench BENCH=doc CORNER=ss_cold
bench: rtl extract
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER)

unit:
	python3 -m unittest discover -s tests -p 'test_*.py' -v

signoff: rtl extract
	signoff run $(CONFIG)
	signoff run signoff/sc_biquad.toml

test: unit signoff

# Recorded runs of the design review, kept as short text under doc/runs
RECORD := scripts/record_run.sh

# DC and on-resistance runs take the schematic, since extraction adds only capacitance
SCHEMATIC_VIEW := "schematic (transistors, estimated wire loads)"
RUNS := doc/runs
runs: extract $(RUNS)/switch_ron.txt $(RUNS)/headroom_frontend.txt $(RUNS)/headroom_ota.txt \
	$(RUNS)/ota1_mismatch.txt $(RUNS)/doc_mismatch.txt $(RUNS)/offset_tones.txt \
	$(RUNS)/startup_early.txt $(RUNS)/channel_cpu.txt $(RUNS)/channel_flat.txt \
	$(RUNS)/response.txt $(RUNS)/offset_samples.txt $(RUNS)/linearity.txt $(RUNS)/offset_outlier.txt \
	$(RUNS)/offset_outlier_ota1.txt

$(RUNS)/switch_ron.txt: benches/switch_ron.sp design/sc_biquad.sp design/track_hold.sp
	-VIEW=$(SCHEMATIC_VIEW) $(RECORD) switch_ron switch_ron ss_cold --schematic --out $(BUILD)/runs/switch_ron

# Whole-channel runs at tt: training tones through preamble, reset released early, CPU time
$(RUNS)/offset_tones.txt: benches/offset.sp benches/offset_measure.inc design/*.sp
	-$(RECORD) offset_tones offset tt --at training=0.0125 --samples 0 --out $(BUILD)/runs/offset_tones

$(RUNS)/startup_early.txt: benches/startup.sp design/*.sp
	-$(RECORD) startup_early startup tt --at rst_release=1e-7 --out $(BUILD)/runs/startup_early

$(RUNS)/channel_cpu.txt: benches/channel.sp design/*.sp $(EXTRACTED)
	-$(RECORD) channel_cpu channel tt --out $(BUILD)/runs/channel_cpu

# The same run on Magic's netlists as written, every finger a transistor
$(RUNS)/channel_flat.txt: benches/channel.sp design/*.sp $(EXTRACTED)
	-VIEW="transistors; the SC biquad core and the lone OTA extracted from their layouts (capacitance only, each finger a transistor as Magic writes it), the other blocks schematic with estimated wire loads" \
		$(RECORD) channel_flat channel tt -D merged=$(BUILD)/extracted/sc_biquad.spice \
		-D merged_ota=$(BUILD)/extracted/ota_folded_cascode.spice --out $(BUILD)/runs/channel_flat

# Channel response over 30 tones at the three corners, for the datasheet
RESPONSE_TONES = $(BUILD)/runs/response/spec/response/$(1)/post.log
$(RUNS)/response.txt: benches/response.sp scripts/channel_measure.py design/*.sp $(EXTRACTED)
	-$(RECORD) response response tt,ss_cold,ff_hot -j 3 --out $(BUILD)/runs/response
	-for corner in tt ss_cold ff_hot; do echo "Tones at $$corner"; grep ' tone ' $(call RESPONSE_TONES,$$corner); done >> $@

# Headroom listings at ss_cold, with the table of the post step appended
HEADROOM_TABLE = $(BUILD)/runs/$(1)/spec/$(1)/ss_cold/post.log

$(RUNS)/headroom_frontend.txt: benches/headroom_frontend.sp scripts/headroom_table.py design/hybrid_filter.sp \
		design/towthomas_biquad.sp design/opamp_two_stage.sp design/offset_canceller.sp design/bias.sp
	-$(RECORD) headroom_frontend headroom_frontend ss_cold --out $(BUILD)/runs/headroom_frontend
	-cat $(call HEADROOM_TABLE,headroom_frontend) >> $@

$(RUNS)/headroom_ota.txt: benches/headroom_ota.sp scripts/headroom_table.py design/ota_folded_cascode.sp design/sc_cmfb.sp
	-VIEW=$(SCHEMATIC_VIEW) $(RECORD) headroom_ota headroom_ota ss_cold --schematic --out $(BUILD)/runs/headroom_ota
	-cat $(call HEADROOM_TABLE,headroom_ota) >> $@

# The yield deck's offset and analysis time on four samples
$(RUNS)/offset_samples.txt: benches/offset.sp benches/offset_measure.inc design/*.sp $(EXTRACTED)
	-$(RECORD) offset_samples offset tt --at vdd=1.62 --samples 4 -j 4 --out $(BUILD)/runs/offset_samples
	-echo "Offset, time points and ngspice analysis time of each run" >> $@
	-for run in $(BUILD)/runs/offset_samples/spec/offset/*/; do echo "$$(basename $$run): $$(grep -h '^offset_mv' $$run/run.log) mV, $$(grep -h 'Accepted timepoints' $$run/run.log), $$(grep -h 'Total analysis time' $$run/run.log)"; done >> $@

# Two-tone linearity in band and with blockers at three corners
linearity: extract $(RUNS)/linearity.txt

LINEARITY_RUNS := $(BUILD)/runs/linearity/spec
$(RUNS)/linearity.txt: benches/linearity.sp benches/linearity_blockers.sp scripts/linearity_measure.py scripts/channel_measure.py \
		design/*.sp $(EXTRACTED)
	-$(RECORD) linearity "linearity linearity_blockers" tt,ss_cold,ff_hot -j 2 --out $(BUILD)/runs/linearity
	-echo "ngspice analysis time of each run" >> $@
	-for run in $(LINEARITY_RUNS)/*/*/; do echo "$$(basename $$(dirname $$run)) $$(basename $$run): $$(grep -h 'Total analysis time' $$run/run.log)"; done >> $@

# Offset yield sample 26 with one block's mismatch switched off at a time
offset_outlier: extract $(RUNS)/offset_outlier.txt $(RUNS)/offset_outlier_ota1.txt

OUTLIER_BLOCKS := none,ota1,ota2,cmfb,switches,canceller,opamp_a,opamp_b,track_hold,bias,passives,clock,all
$(RUNS)/offset_outlier.txt: scripts/offset_outlier.py benches/offset.sp benches/offset_measure.inc design/*.sp $(EXTRACTED)
	-$(RECORD) offset_outlier offset_outlier tt --at vdd=1.62 --at block=$(OUTLIER_BLOCKS) -j 2 --out $(BUILD)/runs/offset_outlier

# The same sample with one part of OTA 1 switched off at a time
OTA1_PARTS := ota1_pair,ota1_sources,ota1_sinks,ota1_cascodes,ota1_boosters,ota1_bias
$(RUNS)/offset_outlier_ota1.txt: scripts/offset_outlier.py benches/offset.sp benches/offset_measure.inc design/*.sp $(EXTRACTED)
	-$(RECORD) offset_outlier_ota1 offset_outlier tt --at vdd=1.62 --at block=$(OTA1_PARTS) -j 2 --out $(BUILD)/runs/offset_outlier_ota1

# Mismatch runs, 30 fixed seeds at tt and 1.62 V
$(RUNS)/ota1_mismatch.txt: benches/ota1_offset.sp design/ota_folded_cascode.sp
	-VIEW=$(SCHEMATIC_VIEW) $(RECORD) ota1_mismatch ota1_offset tt --at vdd=1.62 --samples 30 -j 2 --schematic --out $(BUILD)/runs/ota1_mismatch

$(RUNS)/doc_mismatch.txt: benches/doc_offset.sp design/offset_canceller.sp design/bias.sp design/wire_loads_doc.sp
	-$(RECORD) doc_mismatch doc_offset tt --at vdd=1.62 --samples 30 -j 2 --out $(BUILD)/runs/doc_mismatch

# Short benches at the crossings of the specification's ranges, outside CI
CROSSINGS := ss_cold_hv,ff_hot_lv,ss_lowrc_lv,ss_lowrc_hv,ff_highrc_lv,ff_highrc_hv
crossings: rtl extract
	-CONFIG=crossings.toml $(RECORD) crossings "doc opamp_loop ota_loop ota_settle switch_ron offset_powerup bias_buffers" $(CROSSINGS) -j 5 --out $(BUILD)/crossings

# Datasheet curves from the last signoff run (make test) and the recorded response run
datasheet: $(BUILD)/gds/sc_biquad.gds
	python3 scripts/datasheet_plots.py --signoff $(BUILD)/signoff/hybrid_filter/spec --response $(BUILD)/runs/response/spec/response \
		--gain-codes $(BUILD)/signoff/hybrid_filter/spec/model/tt --gain-codes-run "bench model at tt, last signoff run"
	$(PYTHON_EXE) scripts/layout_png.py $(BUILD)/gds/sc_biquad.gds doc/sc_biquad_layout.png

clean:
	rm -rf $(BUILD)
