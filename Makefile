comma := ,
PYTHON ?= python3
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: setup main logic test crossings trim layout folded decoder flow model records plots datasheet

setup:
	$(PYTHON) -m pip install --quiet -r requirements.txt

# Drawn cells, each a klayout.db script under layout/
LAYOUTS := vdba bias

layout:
	@for cell in $(LAYOUTS); do \
		echo "layout/$$cell.py build/gds/$$cell.gds"; \
		$(or $(PYTHON_EXE),python3) layout/$$cell.py build/gds/$$cell.gds || exit 1; \
	done

# The filter simulates Magic's extraction of each drawn cell, with the fingers and unit plates that are the
# same device m times over folded into one instance each (tools/fold_fingers.py): the same circuit, whose
# operating points take a third of the time. signoff extract writes Magic's netlist after matching the layout.
folded: layout
	signoff extract signoff/vdba.toml $(LAYOUTS)
	@for cell in $(LAYOUTS); do \
		$(PYTHON) tools/fold_fingers.py build/extracted/$$cell.spice -o build/folded/$$cell.spice || exit 1; \
	done

# DECODER
# The filter simulates the routed decoder, with the port buffers that the flow inserts. The flow runs to
# its end in a folder of its own, because flow/run.sh starts build/flow afresh. Its 6_final.v leaves out
# every physical-only cell, antenna diodes among them, so the netlist is the flow's own 6_final.odb.v,
# every instance of the final database, which a second make writes once 6_final.odb exists.
DECODER_RESULTS := build/decoder/results/ihp-sg13g2/decoder/base
DECODER_ROUTED := $(DECODER_RESULTS)/6_final.odb.v
DECODER_FLOW = $(MAKE) -C $(FLOW_HOME) DESIGN_CONFIG=$(CURDIR)/flow/config.mk WORK_HOME=$(CURDIR)/build/decoder

decoder:
	@test -d "$(FLOW_HOME)" || { echo "FLOW_HOME is not set to the ORFS flow folder" >&2; exit 1; }
	rm -rf build/decoder && mkdir -p build/decoder
	$(DECODER_FLOW) finish > build/decoder/flow.log 2>&1 || { tail -n 40 build/decoder/flow.log; exit 1; }
	$(DECODER_FLOW) 6_final.odb.v >> build/decoder/flow.log 2>&1 || { tail -n 40 build/decoder/flow.log; exit 1; }
	$(PYTHON) tools/decoder_spice.py $(DECODER_ROUTED) -o build/decoder/decoder.sp

flow:
	flow/run.sh

# Verilog-A models of the filter's blocks, compiled for ngspice
MODELS := $(patsubst model/%.va,build/model/%.osdi,$(wildcard model/*.va))

model: $(MODELS)

build/model/%.osdi: model/%.va
	@mkdir -p $(@D)
	openvaf $< -o $@

# The band-pass bench simulates the drawn cells, so main builds them first. The decoder's netlist is committed.
main: folded
	signoff sim signoff/nosvdba.toml bandpass --corner tt --samples 0

logic:
	sh tb/run.sh build/logic

# The open items are printed whatever the verdict, and any failure fails the target.
test: folded decoder model
	@status=0; \
	for cell in $(LAYOUTS); do $(PYTHON) tools/layout_rules.py build/gds/$$cell.gds || status=1; done; \
	$(PYTHON) -m pytest -q -p no:cacheprovider tests || status=1; \
	for config in $(CONFIGS); do signoff run $$config || status=1; done; \
	echo "Open items (signoff/pending):"; cat signoff/pending; \
	exit $$status

# Each block's shortest bench at the crossings outside CI. A run that misses a row is recorded too.
CROSSING_BENCHES := ota switch buffer decoder startup bandpass thd stability
CROSSING_CORNERS := ss_cold ff_hot ss_bcs ff_wcs
CROSSING_SIM = signoff sim -j 1 signoff/crossings/nosvdba.toml BENCH --corner CORNER --at temp=0,85 --at vdd=1.08,1.32 --samples 0

crossings: folded
	@rm -rf build/crossings && mkdir -p build/crossings
	@for bench in $(CROSSING_BENCHES); do ( for corner in $(CROSSING_CORNERS); do \
		$(subst CORNER,$$corner,$(subst BENCH,$$bench,$(CROSSING_SIM))) > build/crossings/$$bench.$$corner.log 2>&1; \
		cp build/signoff/crossings.sim.$$bench/spec/table.md build/crossings/$$bench.$$corner.md; \
	done ) & done; wait
	$(PYTHON) tools/crossings_table.py build/crossings --command '$(CROSSING_SIM)' > doc/crossings.rst

# The trim bench at every corner and crossing and over 40 mismatch samples at the ends of f0, outside CI.
# A run that misses a row is recorded too.
TRIM_SIM = signoff sim -j $(TRIM_JOBS) --out build/trim/RUN signoff/crossings/nosvdba.toml trim
TRIM_JOBS ?= 8
TRIM_CORNER_ROWS := trim_error_low trim_error_high trim_q_low trim_q_high trim_gain_low trim_gain_high trim_range_top_low \
	trim_range_bottom_low trim_range_top_high trim_range_bottom_high trim_step_low trim_step_high trim_field_low trim_field_high

trim: folded
	@rm -rf build/trim && mkdir -p build/trim/tables
	-$(subst RUN,corners,$(TRIM_SIM)) --corner tt,ss_cold,ss_hot,ff_cold,ff_hot --samples 0 > build/trim/corners.log 2>&1
	-$(subst RUN,crossings,$(TRIM_SIM)) --corner ss_cold,ff_hot,ss_bcs,ff_wcs --at temp=0,85 --at vdd=1.08,1.32 --samples 0 \
		> build/trim/crossings.log 2>&1
	-$(subst RUN,mismatch,$(TRIM_SIM)) --samples 40 > build/trim/mismatch.log 2>&1
	@for run in corners crossings mismatch; do cp build/trim/$$run/spec/table.md build/trim/tables/trim.$$run.md || exit 1; done
	$(PYTHON) tools/crossings_table.py build/trim/tables --title Trim \
		--intro "The trim bench ran at the five locked corners, at the crossings (ss and ff at 0 and 85 C and at 1.08 and 1.32 V, and each process against the opposite passives), and over 40 mismatch samples at ss_hot and ff_cold." \
		--command '$(subst RUN,corners,$(TRIM_SIM)) --corner tt,ss_cold,ss_hot,ff_cold,ff_hot --samples 0; $(subst RUN,crossings,$(TRIM_SIM)) --corner ss_cold,ff_hot,ss_bcs,ff_wcs --at temp=0,85 --at vdd=1.08,1.32 --samples 0; $(subst RUN,mismatch,$(TRIM_SIM)) --samples 40' \
		> doc/trim.rst
	$(PYTHON) tools/datasheet_table.py build/trim/corners/spec/values.csv --locked signoff/nosvdba.limits.toml \
		--project signoff/nosvdba.toml --run "the corners run of make trim on commit $(shell git rev-parse --short HEAD)" \
		--by-corner $(TRIM_CORNER_ROWS) --corners-only > doc/trim_corners.rst

# Records from the Verilog-A model, too long for CI. The model bench fits the model at each corner and at
# four temperatures of the typical corner, and tools/model_records.py runs its records from those fits.
RECORD_CORNERS := tt ss_cold ss_hot ff_cold ff_hot
RECORD_TEMPS := 0 27 50 85
MODEL_RUN := build/signoff/nosvdba.sim.model/spec/model

# The cascade's band-pass and THD under mismatch, which CI runs without it. A run that misses a row is recorded too.
CASCADE_SIM = signoff sim -j $(RECORD_JOBS) --out build/records/RUN signoff/records/nosvdba4.toml
RECORD_JOBS ?= 8

records: folded model
	@rm -rf build/records && mkdir -p build/records/params
	signoff sim -j 5 signoff/nosvdba.toml model --samples 0 > build/records/corners.log 2>&1 || { tail -n 20 build/records/corners.log; exit 1; }
	@for corner in $(RECORD_CORNERS); do cp $(MODEL_RUN)/$$corner/model_params.sp build/records/params/$$corner.sp || exit 1; done
	signoff sim -j 4 signoff/nosvdba.toml model --corner tt --at temp=$(subst $(eval) ,$(comma),$(RECORD_TEMPS)) --samples 0 \
		> build/records/temperatures.log 2>&1 || { tail -n 20 build/records/temperatures.log; exit 1; }
	@for temp in $(RECORD_TEMPS); do cp $(MODEL_RUN)/tt_temp_$$temp.0/model_params.sp build/records/params/temp_$$temp.sp || exit 1; done
	$(PYTHON) tools/model_records.py build/records/params build/records > build/records/records.rst
	cp build/records/records.rst doc/records.rst
	-$(subst RUN,cascade_bandpass,$(CASCADE_SIM)) bandpass --corner tt,ss_hot,ff_cold --samples 40 > build/records/cascade_bandpass.log 2>&1
	-$(subst RUN,cascade_thd,$(CASCADE_SIM)) thd --corner ss_cold --samples 40 > build/records/cascade_thd.log 2>&1
	@mkdir -p build/records/cascade
	@for bench in bandpass thd; do cp build/records/cascade_$$bench/spec/table.md build/records/cascade/$$bench.mismatch.md || exit 1; done
	$(PYTHON) tools/crossings_table.py build/records/cascade --title "Cascade under mismatch" \
		--intro "The cascade's band-pass bench ran over 40 mismatch samples at tt, ss_hot and ff_cold, and its THD bench over 40 samples at ss_cold." \
		--command '$(subst RUN,cascade_bandpass,$(CASCADE_SIM)) bandpass --corner tt,ss_hot,ff_cold --samples 40; $(subst RUN,cascade_thd,$(CASCADE_SIM)) thd --corner ss_cold --samples 40' \
		> doc/records_cascade.rst

# The datasheet's plots, from the whole run that make test leaves and from the model's records.
RUN_SPEC ?= build/signoff/nosvdba/spec
CASCADE_SPEC ?= build/signoff/nosvdba4/spec
RUN_LABEL ?= the whole run of make test on commit $(shell git rev-parse --short HEAD)

RECORDS_RUN ?= make records on commit $(shell git rev-parse --short HEAD)

plots:
	$(PYTHON) tools/datasheet_plots.py $(RUN_SPEC) build/records doc --records-run "$(RECORDS_RUN)" --cascade $(CASCADE_SPEC)
	for cell in $(LAYOUTS); do $(or $(PYTHON_EXE),python3) layout/plot.py build/gds/$$cell.gds doc/$${cell}_layout.png $$cell || exit 1; done

# The datasheet's tables and plots from the whole run that make test leaves, after make records.
CASCADE_CORNER_ROWS := bp_f0_low bp_f0_high gain_low gain_high bandwidth_low thd_low pm_mid_notch
DATASHEET_CORNER_ROWS := power_high_corners power_low psrr_low psrr_high offset kick_vin kick_vout muted_offset model_f0 model_f0_high

datasheet: plots
	$(PYTHON) tools/datasheet_table.py $(RUN_SPEC)/values.csv \
		--locked signoff/nosvdba.limits.toml --project signoff/nosvdba.toml --run "$(RUN_LABEL)" \
		--by-corner $(DATASHEET_CORNER_ROWS) > doc/datasheet_tables.rst
	$(PYTHON) tools/datasheet_table.py $(CASCADE_SPEC)/values.csv --project signoff/nosvdba4.toml --run "$(RUN_LABEL)" \
		--project-title "Rows of the cascade" --by-corner $(CASCADE_CORNER_ROWS) > doc/datasheet_cascade.rst
