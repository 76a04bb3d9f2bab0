# Perwa build, simulation and checks

PYTHON ?= python3
SIGNOFF ?= signoff
MAGIC ?= magic
OPENVAF ?= openvaf
MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))

# The extracted macro, flat, as signoff simulates it
EXTRACTED := build/extracted/perwa_lna.spice
NETLISTS := $(EXTRACTED)
OWN := build/own
KIT_LVS := $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout/tech/lvs/run_lvs.py

.PHONY: all build layout extract redraw-lna_core redraw-bias redraw-perwa_lna trim-table table-on-extraction model model-cards fault-b-model sim views twotone test pytest rules signoff layout-plot plots
.PHONY: review review-trim review-stages review-headroom review-power review-startup review-coils crossings trim-mismatch-crossings
.PHONY: esd-clamp esd-unprotected input-port ranging-delay

all: build

build: layout extract trim-table model

# Core, bias and macro layouts, and the macro's LEF. Magic exits 0 after an error in the script,
# so each GDS is removed first and looked for after.
draw = rm -f build/layout/$(1).gds && \
	$(MAGIC) -dnull -noconsole -rcfile $(MAGICRC) layout/$(1).tcl < /dev/null && \
	test -s build/layout/$(1).gds

layout:
	$(call draw,lna_core)
	$(call draw,bias)
	$(call draw,perwa_lna)
	test -s build/lef/perwa_lna.lef

build/layout/%.gds: layout/%.tcl layout/helpers.tcl
	$(call draw,$*)

# The macro places both blocks as written
build/layout/perwa_lna.gds: build/layout/lna_core.gds build/layout/bias.gds

# The macro's own extraction, one flat netlist of the core, the bias block, the decoupling, the ESD
# diodes and the top's wiring. Magic extracts all but the diodes, which Magic draws but does not
# extract; layout/extract.py adds them on the nets that the kit's KLayout deck finds, one thread.
own_extraction = \
	rm -rf $(EXTRACTED) $(OWN) && mkdir -p $(OWN) build/extracted && \
	$(PYTHON) layout/extract.py schematic circuits/perwa_lna.spice $(OWN)/perwa_lna.spice && \
	$(SIGNOFF) extract layout/magic.toml perwa_lna --to $(OWN)/magic --out $(OWN)/signoff && \
	$(PYTHON) $(KIT_LVS) --layout=build/layout/perwa_lna.gds --topcell=perwa_lna --run_mode=flat \
	  --net_only --run_dir=$(OWN)/klayout > $(OWN)/klayout.log 2>&1 && \
	$(PYTHON) layout/extract.py merge $(OWN)/magic/perwa_lna.spice $(OWN)/klayout/perwa_lna_extracted.cir \
	  $(EXTRACTED)

# Extracted core and bias block, and the macro's own extraction
extract: build/layout/lna_core.gds build/layout/bias.gds build/layout/perwa_lna.gds
	$(SIGNOFF) extract signoff/lna_core.toml lna_core
	test -s build/extracted/lna_core.spice
	$(SIGNOFF) extract signoff/bias.toml bias
	test -s build/extracted/bias.spice
	$(own_extraction)

# A fault's build: the patched block and the top drawn again, and the top's own extraction alone
redraw-lna_core redraw-bias: redraw-%:
	$(call draw,$*)
	$(call draw,perwa_lna)
	$(own_extraction)

redraw-perwa_lna:
	$(call draw,perwa_lna)
	$(own_extraction)

# Trim table from fifteen process points on the extracted macro, on every core, since CI waits for it
trim_table = PERWA_WORKERS=$(shell nproc) $(PYTHON) -m perwa.trim table $(NETLISTS)
trim-table: extract
	$(trim_table)

# Verilog-A model, compiled for ngspice
model build/model/perwa_lna.osdi: model/perwa_lna.va
	@mkdir -p build/model
	$(OPENVAF) model/perwa_lna.va -o build/model/perwa_lna.osdi

# Main job at the typical corner
sim: extract
	$(SIGNOFF) sim signoff/perwa.toml sp --corner tt
	$(SIGNOFF) sim signoff/perwa.toml noise --corner tt

# Touchstone views of the macro at the five corners and code 8, written to build/views/
views: extract
	$(SIGNOFF) sim signoff/perwa.toml sp --corner tt,ss_hot,ss_cold,ff_cold,ff_hot -j $(CORES) --out build/views/runs
	$(PYTHON) -m perwa.views build/views/runs

pytest:
	$(PYTHON) -m pytest -q tests

# Own measurement of LU.b and the wide-metal spacing on the drawn core, bias block and macro
rules: build/layout/lna_core.gds build/layout/bias.gds build/layout/perwa_lna.gds
	$(PYTHON) layout/rules.py build/layout/lna_core.gds
	$(PYTHON) layout/rules.py build/layout/bias.gds
	$(PYTHON) layout/rules.py build/layout/perwa_lna.gds

# Every configuration, each closing on its verdict
signoff:
	@mkdir -p build
	@status=0; for config in $(CONFIGS); do \
	  $(SIGNOFF) run $$config > build/$$(basename $$config .toml).signoff.log 2>&1 || status=1; \
	  cat build/$$(basename $$config .toml).signoff.log; \
	  echo "$$config: $$(tail -n 1 build/$$(basename $$config .toml).signoff.log)"; \
	done; exit $$status

# One configuration, its log printed whole when it ends
signoff-%:
	@mkdir -p build
	@status=0; $(SIGNOFF) run signoff/$*.toml > build/$*.signoff.log 2>&1 || status=1; \
	  cat build/$*.signoff.log; echo "signoff/$*.toml: $$(tail -n 1 build/$*.signoff.log)"; exit $$status

# The layouts and extraction first, since every later step reads them, then the trim table and the
# model, which the macro's configuration compares and runs. Every configuration, pytest and the rule
# script then run side by side, the macro's first as the longest. -k lets every check finish and
# print before make reports a failure.
test: layout extract
	$(MAKE) -j 2 table-on-extraction model
	$(MAKE) -k -j 6 signoff-perwa $(filter-out signoff-perwa,$(patsubst signoff/%.toml,signoff-%,$(CONFIGS))) \
	  pytest rules

# The trim table on the netlist that test has just extracted
table-on-extraction:
	$(trim_table)

# Pictures for the documents; plots needs matplotlib
layout-plot: build/layout/lna_core.gds build/layout/bias.gds build/layout/perwa_lna.gds
	$(PYTHON) layout/plot.py
	$(PYTHON) layout/plot.py bias
	$(PYTHON) layout/plot.py perwa_lna

plots:
	$(PYTHON) -m perwa.plots

# Recorded design-review runs, written to doc/runs/
RUNS := doc/runs
CORES := 2

review: review-trim review-stages review-headroom review-power review-startup review-coils

review-trim: extract
	@mkdir -p $(RUNS)
	{ echo "Generated by make review-trim (python3 -m perwa.trim table $(NETLISTS)): extracted macro, 1.2 V, 27 C."; \
	  PERWA_WORKERS=$(CORES) $(PYTHON) -m perwa.trim table $(NETLISTS); } > $(RUNS)/trim_points.txt

review-stages:
	@mkdir -p $(RUNS)
	{ echo "Generated by make review-stages (python3 -m perwa.review stages): schematic, ss, wcs, 85 C, 1.08 V, code 8."; \
	  $(PYTHON) -m perwa.review stages; } > $(RUNS)/stages_ss_hot.txt

review-headroom:
	@mkdir -p $(RUNS)
	{ echo "Generated by make review-headroom (python3 -m perwa.review headroom): schematic, 1.08 V."; \
	  $(PYTHON) -m perwa.review headroom; } > $(RUNS)/headroom.txt

review-power: extract
	@mkdir -p $(RUNS)
	{ echo "Generated by make review-power (python3 -m perwa.review power $(NETLISTS)): extracted macro, 1 ms supply ramp, tt at 1.2 V and 27 C, ff with bcs passives at 1.32 V and 85 C, codes 0, 8 and 15."; \
	  PERWA_WORKERS=$(CORES) $(PYTHON) -m perwa.review power $(NETLISTS); } > $(RUNS)/power.txt

review-startup: extract
	@mkdir -p $(RUNS)
	{ echo "Generated by make review-startup (python3 -m perwa.review startup $(NETLISTS)): extracted macro, 10 ms supply ramp, the process, passive and supply points of the CI corners, -40 and 85 C, code 8."; \
	  PERWA_WORKERS=$(CORES) $(PYTHON) -m perwa.review startup $(NETLISTS); } > $(RUNS)/startup_slow.txt

review-coils:
	@mkdir -p $(RUNS)
	{ echo "Generated by make review-coils (python3 -m perwa.coils): circuits/coils.spice with coil_capacitance=1."; \
	  $(PYTHON) -m perwa.coils; } > $(RUNS)/coils.txt

# Two-tone runs of the transistors about 4, 6 and 9 GHz at the five corners beside the model's, outside CI
twotone: extract build/model/perwa_lna.osdi
	@mkdir -p $(RUNS)
	{ echo "Generated by make twotone (python3 -m perwa.model twotone $(NETLISTS)): extracted macro, the five corners of the sign-off configuration, two tones about 4, 6 and 9 GHz."; \
	  PERWA_WORKERS=$(CORES) $(PYTHON) -m perwa.model twotone $(NETLISTS); } > $(RUNS)/twotone.txt

# The model bench at the five corners, its cards and figures, outside CI
model-cards: extract build/model/perwa_lna.osdi
	@mkdir -p $(RUNS)
	$(SIGNOFF) sim signoff/perwa.toml model --corner tt,ss_hot,ss_cold,ff_cold,ff_hot -j $(CORES) --out build/model/runs
	{ echo "Generated by make model-cards (signoff sim signoff/perwa.toml model at the five corners, then python3 -m perwa.model cards build/model/runs): extracted macro, code 8."; \
	  $(PYTHON) -m perwa.model cards build/model/runs; } > $(RUNS)/model_cards.txt

# The model bench on a copy with fault B planted, outside CI
FAULT_B := tests/faults/transformer_secondary_reversed.patch
fault-b-model: extract build/model/perwa_lna.osdi
	@mkdir -p $(RUNS)
	rm -rf build/fault_b && mkdir -p build/fault_b/build
	git ls-files -z | xargs -0 cp --parents -t build/fault_b
	cp -r build/layout build/extracted build/model build/fault_b/build/
	patch -d build/fault_b -p1 < $(FAULT_B)
	cd build/fault_b && $(SIGNOFF) sim signoff/perwa.toml model --corner tt,ss_hot,ss_cold,ff_cold,ff_hot -j $(CORES) --out build/runs
	{ echo "Generated by make fault-b-model (the model bench at the five corners on a copy with $(FAULT_B), then python3 -m perwa.model cards): extracted macro, code 8."; \
	  $(PYTHON) -m perwa.model cards build/fault_b/build/runs; } > $(RUNS)/model_cards_fault_b.txt

# Crossings of the corners, outside CI
crossings: extract
	@mkdir -p $(RUNS)
	{ echo "Generated by make crossings (python3 -m perwa.crossings run $(NETLISTS)): extracted macro."; \
	  PERWA_WORKERS=$(CORES) $(PYTHON) -m perwa.crossings run $(NETLISTS); } > $(RUNS)/crossings.txt

trim-mismatch-crossings: extract
	@mkdir -p $(RUNS)
	{ echo "Generated by make trim-mismatch-crossings (signoff sim benches/trim_mismatch.toml trim --samples 10): extracted macro, sf and fs, typical passives, 1.2 V, 27 C."; \
	  $(SIGNOFF) sim benches/trim_mismatch.toml trim --samples 10 -j $(CORES) --out build/trim_mismatch_crossings && \
	  $(PYTHON) -m perwa.crossings samples build/trim_mismatch_crossings; } > $(RUNS)/trim_mismatch_crossings.txt

# HBM records, outside CI, on the extracted macro unless ESD_VIEW=schematic
ESD_VIEW ?= extracted
ESD_CORNERS := tt,ss_hot,ss_cold,ff_cold,ff_hot
ESD_SECOND_CLAMP := 2
ESD_UNPROTECTED := b39221a
esd_flags = $(if $(filter schematic,$(ESD_VIEW)),--schematic)
esd_build = $(if $(filter schematic,$(ESD_VIEW)),,extract)

# The stated clamp of 1 ohm and a second stand-in, which move the absolute peaks and not the rows
esd-clamp: $(esd_build)
	@mkdir -p $(RUNS)
	$(SIGNOFF) sim signoff/perwa.toml esd_hbm --corner $(ESD_CORNERS) $(esd_flags) -j $(CORES) --out build/esd/clamp_stated
	$(SIGNOFF) sim signoff/perwa.toml esd_hbm --corner $(ESD_CORNERS) $(esd_flags) -j $(CORES) \
	  --at clamp_resistance=$(ESD_SECOND_CLAMP) --out build/esd/clamp_second
	{ echo "Generated by make esd-clamp ESD_VIEW=$(ESD_VIEW) (signoff sim signoff/perwa.toml esd_hbm at the five corners, with the stated clamp of 1 ohm and with --at clamp_resistance=$(ESD_SECOND_CLAMP), then python3 -m perwa.esd table): $(ESD_VIEW) macro, both clamps holding at the corner's supply."; \
	  $(PYTHON) -m perwa.esd table "1 ohm=build/esd/clamp_stated" "$(ESD_SECOND_CLAMP) ohm=build/esd/clamp_second"; } > $(RUNS)/esd_clamp.txt

# The same deck on the macro before its input protection, built from that commit in build/unprotected
esd-unprotected:
	@mkdir -p $(RUNS)
	rm -rf build/unprotected && mkdir -p build/unprotected
	git archive $(ESD_UNPROTECTED) | tar -x -C build/unprotected
	cp benches/esd_hbm.sp build/unprotected/benches/
	cp perwa/esd.py build/unprotected/perwa/
	printf '\n[[bench]]\nname = "esd_hbm"\ndeck = "benches/esd_hbm.sp"\npost = "python3 -m perwa.esd"\n' >> build/unprotected/signoff/perwa.toml
	$(if $(esd_build),cd build/unprotected && $(MAKE) layout extract)
	cd build/unprotected && $(SIGNOFF) sim signoff/perwa.toml esd_hbm --corner $(ESD_CORNERS) $(esd_flags) -j $(CORES) --out build/esd
	{ echo "Generated by make esd-unprotected ESD_VIEW=$(ESD_VIEW) (git archive $(ESD_UNPROTECTED) into build/unprotected with this tree's benches/esd_hbm.sp and perwa/esd.py, signoff sim signoff/perwa.toml esd_hbm at the five corners there, then python3 -m perwa.esd table): $(ESD_VIEW) macro of commit $(ESD_UNPROTECTED), which has no input protection, with the stated clamp of 1 ohm."; \
	  $(PYTHON) -m perwa.esd table "$(ESD_UNPROTECTED)=build/unprotected/build/esd"; } > $(RUNS)/esd_unprotected.txt

# The input port behind a bond wire at the five corners, outside CI
input-port: extract
	@mkdir -p $(RUNS)
	rm -rf build/input_port
	$(SIGNOFF) sim benches/input_port.toml input_port --corner tt,ss_hot,ss_cold,ff_cold,ff_hot -j $(CORES) --out build/input_port
	{ echo "Generated by make input-port (signoff sim benches/input_port.toml input_port at the five corners, then python3 -m perwa.port table build/input_port): extracted macro, code 8, the 32 fF pad at rfin, port 1 at the package pin behind a wire of 0.3 ohm per nH, and 1 nH with the board capacitor at the package pin."; \
	  $(PYTHON) -m perwa.port table build/input_port; } > $(RUNS)/input_port.txt.partial
	mv $(RUNS)/input_port.txt.partial $(RUNS)/input_port.txt

# The ranging delay at the five corners, over mismatch at tt and from -40 to 85 C, outside CI. The
# record is written aside and moved in place only when every run and figure is there.
RANGING := build/ranging_delay
ranging-delay: extract
	@mkdir -p $(RUNS)
	rm -rf $(RANGING) $(RUNS)/ranging_delay.txt.partial
	$(SIGNOFF) sim benches/ranging_delay.toml sp --samples 10 -j $(CORES) --out $(RANGING)/corners
	$(SIGNOFF) sim benches/ranging_delay.toml sp --corner tt,ss_hot,ff_cold,ff_hot --at temp=-40,85 --samples 0 \
	  -j $(CORES) --out $(RANGING)/temperature
	{ echo "Generated by make ranging-delay (signoff sim benches/ranging_delay.toml sp at the five corners with 10 mismatch samples at tt, and at tt, ss_hot, ff_cold and ff_hot with --at temp=-40,85, then python3 -m perwa.ranging table $(RANGING)): extracted macro, code 8, the 32 fF pad at rfin."; \
	  $(PYTHON) -m perwa.ranging table $(RANGING); } > $(RUNS)/ranging_delay.txt.partial
	mv $(RUNS)/ranging_delay.txt.partial $(RUNS)/ranging_delay.txt
