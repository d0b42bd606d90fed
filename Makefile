PYTHON ?= python3
PDK_ROOT ?= /opt/pdk
SIGNOFF ?= signoff
CONFIG := signoff/ellwakerx.toml
export TMPDIR := /tmp

SEQ := build/seq
LAYOUT := build/layout
MERGED := build/merged
MODEL := build/model
KLAYOUT_PYTHON ?= $(or $(PYTHON_EXE),python3)
JOBS ?= $(shell nproc)

.PHONY: all seq layout model pictures test chain signoff converge crossings mismatch tolerance seqbench seqflow modelfit transfer pattern datasheet clean

all: seq layout model

seq: $(SEQ)/wur_seq.spice $(SEQ)/wur_seq_listening.spice

$(SEQ)/wur_seq.json: rtl/wur_seq.sv synth/wur_seq.ys
	mkdir -p $(SEQ)
	ln -sf $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib $(SEQ)/
	yosys -q -l $(SEQ)/yosys.log synth/wur_seq.ys

$(SEQ)/wur_seq.spice: $(SEQ)/wur_seq.json synth/seq_netlist.py
	$(PYTHON) synth/seq_netlist.py $< $@

$(SEQ)/wur_seq_generic.json: rtl/wur_seq.sv synth/wur_seq_generic.ys
	mkdir -p $(SEQ)
	yosys -q -l $(SEQ)/yosys_generic.log synth/wur_seq_generic.ys

$(SEQ)/wur_seq_listening.spice: $(SEQ)/wur_seq_generic.json synth/seq_xspice.py
	$(PYTHON) synth/seq_xspice.py $< $@

model: $(MODEL)/ellwakerx_env.osdi

$(MODEL)/ellwakerx_env.osdi: model/ellwakerx_env.va
	mkdir -p $(MODEL)
	openvaf $< -o $@

layout: $(LAYOUT)/wur_det.gds $(LAYOUT)/wur_bbamp.gds $(MERGED)/wur_det.spice $(MERGED)/wur_bbamp.spice

$(LAYOUT)/%.gds: layout/%.py
	mkdir -p $(LAYOUT)
	$(KLAYOUT_PYTHON) $< $@

$(MERGED)/%.spice: $(LAYOUT)/%.gds spice/%.spice layout/extract.py
	$(PYTHON) layout/extract.py $* $< spice/$*.spice $@

pictures: layout
	for cell in wur_det wur_bbamp; do \
		klayout -zz -r layout/picture.py -rd gds=$(LAYOUT)/$$cell.gds -rd png=doc/pictures/$$cell.png; \
	done

test:
	$(PYTHON) -m pytest -q tests

chain: seq layout
	$(SIGNOFF) sim $(CONFIG) chain --corner tt --samples 0

signoff: seq layout
	$(SIGNOFF) run $(CONFIG)

converge: seq layout
	$(PYTHON) analysis/converge.py $(CONFIG)
	$(PYTHON) analysis/converge.py $(CONFIG) --bench chain433 --folder build/converge433

crossings: seq layout
	$(SIGNOFF) sim crossings/ellwakerx_crossings.toml s11 rfloop loop psrr wake pd detconv chain \
		s11_433 rfloop433 psrr433 wake433 pd433 noise433 chain433 --corner ff_hot_lowv,ss_rc_low,ff_rc_high \
		--samples 0 -j $(JOBS) --out build/crossings

mismatch: seq layout
	$(SIGNOFF) sim mismatch/ellwakerx_mismatch.toml chain chain433 loop --corner ff_hot --samples 30 -j $(JOBS) \
		--out build/mismatch

# each sign-off corner with the inductor at plus and minus 2% and the pads at plus and minus 20%
TOLERANCE_CORNERS := $(shell echo $(foreach corner,tt ss_cold ff_hot,\
	$(corner)_lhigh_padhigh $(corner)_lhigh_padlow $(corner)_llow_padhigh $(corner)_llow_padlow) | tr ' ' ,)

tolerance: seq layout
	$(SIGNOFF) sim tolerance/ellwakerx_tolerance.toml s11 chain --corner $(TOLERANCE_CORNERS) --samples 0 \
		-j $(JOBS) --out build/tolerance

MODELFIT := build/modelfit/spec/modelfit
MODELFIT433 := build/modelfit/spec/modelfit433

# both bands in one run, because signoff sim empties its --out folder first
$(MODELFIT)/tt/model_parameters.txt $(MODELFIT433)/tt/model_parameters.txt &: $(MODEL)/ellwakerx_env.osdi \
		model/bench.py model/fit.py benches/frontend.inc benches/bandpass.inc benches/band.inc \
		benches/board.inc benches/trim.inc $(wildcard spice/*.spice) | seq layout
	$(SIGNOFF) sim model/ellwakerx_model.toml modelfit modelfit433 --corner tt,ss_cold,ff_hot --samples 0 \
		-j 3 --out build/modelfit

modelfit: $(MODELFIT)/tt/model_parameters.txt $(MODELFIT433)/tt/model_parameters.txt

transfer: modelfit
	$(PYTHON) model/records.py transfer $(MODELFIT) --band 868 --out $(MODEL)/transfer.txt
	$(PYTHON) model/records.py transfer $(MODELFIT433) --band 433 --out $(MODEL)/transfer_433.txt

MODELNOISE := build/modelnoise/spec/noise
MODELNOISE433 := build/modelnoise/spec/noise433

# signoff sim exits with 1 here, because the noise row, which the specification binds at tt
# only, reads above its limit at ff_hot. records.py fails on any density file that is missing
$(MODELNOISE)/tt/noise_density.txt $(MODELNOISE433)/tt/noise_density.txt &: benches/noise.sp \
		benches/noise433.sp benches/noise.inc benches/band.inc benches/board.inc benches/trim.inc \
		$(wildcard spice/*.spice) | seq layout
	-$(SIGNOFF) sim $(CONFIG) noise noise433 --corner tt,ss_cold,ff_hot --samples 0 -j 3 --out build/modelnoise

pattern: modelfit $(MODELNOISE)/tt/noise_density.txt $(MODELNOISE433)/tt/noise_density.txt
	$(PYTHON) model/records.py pattern $(MODELFIT) --band 868 --noise $(MODELNOISE) --out $(MODEL)/pattern.txt
	$(PYTHON) model/records.py pattern $(MODELFIT433) --band 433 --noise $(MODELNOISE433) \
		--out $(MODEL)/pattern_433.txt

DATASHEET_JOBS ?= 3

datasheet: seq layout transfer
	$(SIGNOFF) sim $(CONFIG) s11 --corner tt,ss_cold,ff_hot --samples 0 -j $(DATASHEET_JOBS) \
		--out build/datasheet/s11
	$(SIGNOFF) sim $(CONFIG) s11_433 --corner tt,ss_cold,ff_hot --samples 0 -j $(DATASHEET_JOBS) \
		--out build/datasheet/s11_433
	$(SIGNOFF) sim $(CONFIG) noise chain --corner tt --samples 0 -j 2 --out build/datasheet/tt
	@# signoff sim exits with 1 here, because the active current, which the specification binds
	@# at tt only, reads above its limit at ff_hot. The plot step fails on any missing figure
	-$(SIGNOFF) sim $(CONFIG) wake --corner tt,ss_cold,ff_hot --samples 0 -j $(DATASHEET_JOBS) \
		--out build/datasheet/wake
	$(PYTHON) analysis/datasheet_plots.py --runs build/datasheet --out doc/pictures \
		--transfer $(MODEL)/transfer.txt --transfer-433 $(MODEL)/transfer_433.txt

seqbench:
	mkdir -p build/seqbench
	$(PYTHON) benches/seqbench.py build/seqbench

seqflow:
	$(PYTHON) flow/seqflow.py

clean:
	rm -rf build
