# pincouple: netlists, measurements and Liberty of the built cells, at tt, for both netlist columns

PYTHON ?= python3
VENV := .venv
PY := $(VENV)/bin/python
STAMP := $(VENV)/.installed

LIBRARY := sky130_fd_sc_hd
# the buffer and two-input gate for Yosys's mapping, chosen per column by make candidates
# (reports/candidates_tt.md): buf_2 and nand2_1 in the extracted column, clkbuf_8 and nand2_1 in the plain one
MAPPING_CELLS := buf_2 clkbuf_8 nand2_1
# every built cell; netlists, the model subset and LVS cover them all
ALL_CELLS := clkinv_8 a2bb2oi_1 mux4_2 fa_2 ebufn_4 sdfrtp_1 $(MAPPING_CELLS)
# candidates for the mapping cells, measured for pin capacitance alone (architecture, Cells for mapping)
BUFFER_CANDIDATES := buf_1 buf_2 buf_4 buf_8 clkbuf_4 clkbuf_8
GATE_CANDIDATES := nand2_1 nor2_1 and2_1
CANDIDATE_CELLS := $(BUFFER_CANDIDATES) $(GATE_CANDIDATES)
# kit inverters that drive the pins in the direct-run proof, built in both columns like the cells
DRIVER_CELLS := inv_1 inv_2 inv_4 inv_8 inv_16
# the cells measured, characterised and merged: all for make lib, the CI sample for make test
CELLS := $(ALL_CELLS)
SAMPLE := .ci/sample
SAMPLE_CELLS := $(shell awk '$$1 == "cell" {print $$2}' $(SAMPLE) 2>/dev/null)
COLUMNS := extracted plain
CORNER := tt
CORNER_NAME := tt_025C_1v80

# the tree's own package comes first, so a copy of the project runs its own code
export PYTHONPATH := $(CURDIR)

full = $(addprefix $(LIBRARY)__,$(1))
SOURCES := $(wildcard pincouple/*.py pincouple/*/*.py) $(wildcard decks/*.sp)
NETLIST_SOURCES := pincouple/netlists.py tcl/extract.tcl
# the kit's Magic technology file, and our copy without diffusion resistance that extraction reads
KIT_TECH := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.tech
TECH := build/magic/sky130A.tech
# cells and timing groups that a signoff accuracy check fails, which the merged library leaves out
LEFT_OUT := signoff/left-out

.PHONY: FORCE all venv tech candidates netlists models lib samples ci-sample ci-lib ci-readback ci-direct report plots lvs readback directgate test pytest signoff clean
.DELETE_ON_ERROR:
# measurements and arcs are kept, though only the cell groups name them
.SECONDARY:

all: lib

# virtual environment
venv: $(STAMP)
$(STAMP): pyproject.toml
	$(PYTHON) -m venv $(VENV)
	$(VENV)/bin/pip install -q -e '.[test]'
	touch $@

# Magic technology copy
$(TECH): $(KIT_TECH) pincouple/magictech.py | $(STAMP)
	$(PY) -m pincouple techfile --out $@

tech: $(TECH)

# netlists
build/netlists/extracted/%.spice build/netlists/connectivity/%.spice build/netlists/conly/%.spice &: $(NETLIST_SOURCES) $(TECH) | $(STAMP)
	$(PY) -m pincouple extract $* --out build/netlists --tech $(TECH)

build/netlists/plain/%.spice: $(NETLIST_SOURCES) | $(STAMP)
	$(PY) -m pincouple plain $* --out build/netlists

netlists: $(foreach column,$(COLUMNS) connectivity conly,$(patsubst %,build/netlists/$(column)/%.spice,$(call full,$(ALL_CELLS) $(DRIVER_CELLS))))

# device-model subset of the kit library
MODELS := build/models/$(CORNER)/sky130_subset.lib.spice
MODEL_NETLISTS := $(foreach column,$(COLUMNS),$(patsubst %,build/netlists/$(column)/%.spice,$(call full,$(ALL_CELLS) $(DRIVER_CELLS))))
KIT_MODELS := $(wildcard $(PDK_ROOT)/sky130A/libs.tech/combined/sky130.lib.spice $(PDK_ROOT)/sky130A/libs.tech/combined/continuous/*.spice \
	$(PDK_ROOT)/sky130A/libs.tech/combined/corners/$(CORNER).spice $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_pr/spice/sky130_fd_pr__special_*__$(CORNER).pm3.spice \
	$(PDK_ROOT)/sky130A/libs.ref/sky130_fd_pr/spice/sky130_fd_pr__special_*__mismatch.corner.spice)

$(MODELS): $(MODEL_NETLISTS) $(KIT_MODELS) pincouple/spice/models.py | $(STAMP)
	$(PY) -m pincouple models --corner $(CORNER) --out $@ $(MODEL_NETLISTS)

models: $(MODELS)

# the cell list of the last build, rewritten only when it changes, so that proofs and libraries
# follow a change of CELLS
CELL_LIST := build/lib/cells.txt
$(shell mkdir -p build/lib && (echo "$(CELLS)" | cmp -s - $(CELL_LIST) || echo "$(CELLS)" > $(CELL_LIST)))

# run list of the arcs, printed before any arc deck runs
build/arcs/plan.txt: $(MODEL_NETLISTS) $(MODELS) $(SOURCES) $(CELL_LIST) | $(STAMP)
	mkdir -p build/arcs
	$(PY) -m pincouple arcplan $(call full,$(CELLS)) --columns $(COLUMNS) --corner $(CORNER) --models $(MODELS) > $@.part
	mv $@.part $@
	cat $@

# ARC_CELLS=kept (make test) characterises no arc and runs no direct-run proof of a cell that its pin
# capacitance already leaves out of the column; make lib does both for every cell, and so remakes the
# results that make test skipped.
ARC_CELLS := all
ARC_OPTIONS_all :=
ARC_OPTIONS_kept := --skip-left-out
$(if $(filter-out 1,$(words $(filter all kept,$(ARC_CELLS)))),$(error ARC_CELLS is '$(ARC_CELLS)', not all or kept))
ifeq ($(ARC_CELLS),all)
SKIPPED_ARCS := $(shell grep -l -s -e '"characterised": false' -e '"proved": false' \
	$(wildcard build/arcs/*/$(CORNER)/*.json build/proof/*/$(CORNER)/direct/*.json) </dev/null)
$(SKIPPED_ARCS): FORCE
endif
FORCE:

# measurements, arcs, cell groups and merged libraries
define column_rules
build/meas/$(1)/$(CORNER)/%.json: build/netlists/$(1)/%.spice $(MODELS) $(SOURCES) | $(STAMP)
	$(PY) -m pincouple measure $$* --column $(1) --corner $(CORNER) --models $(MODELS) --out $$@

# the arcs read the pin capacitance of an output that has its own (ebufn_4 Z), so they follow the measurement
build/arcs/$(1)/$(CORNER)/%.json: build/netlists/$(1)/%.spice build/meas/$(1)/$(CORNER)/%.json $(MODELS) $(SOURCES) | $(STAMP) build/arcs/plan.txt
	$(PY) -m pincouple arcs $$* --column $(1) --corner $(CORNER) --models $(MODELS) --measurement build/meas/$(1)/$(CORNER)/$$*.json $(ARC_OPTIONS_$(ARC_CELLS)) --out $$@

# cells/ holds each cell group whole, and written/ the group as merged, without the timing groups that
# the left-out list names. The written group needs the whole one only so that make lib keeps it built.
build/lib/$(1)/$(CORNER)/cells/%.lib: build/meas/$(1)/$(CORNER)/%.json build/arcs/$(1)/$(CORNER)/%.json $(SOURCES)
	$(PY) -m pincouple cellgroup $$< --arcs build/arcs/$(1)/$(CORNER)/$$*.json --out $$@

build/lib/$(1)/$(CORNER)/written/%.lib: build/meas/$(1)/$(CORNER)/%.json build/arcs/$(1)/$(CORNER)/%.json build/lib/$(1)/$(CORNER)/cells/%.lib $(SOURCES) $(LEFT_OUT)
	$(PY) -m pincouple cellgroup $$< --arcs build/arcs/$(1)/$(CORNER)/$$*.json --left-out $(LEFT_OUT) --column $(1) --out $$@

build/proof/$(1)/$(CORNER)/timing.json: $(patsubst %,build/arcs/$(1)/$(CORNER)/%.json,$(call full,$(CELLS))) $(CELL_LIST)
	$(PY) -m pincouple timingproof $$(filter %.json,$$^) --column $(1) --out $$@

build/proof/$(1)/$(CORNER)/kit.json: $(patsubst %,build/meas/$(1)/$(CORNER)/%.json,$(call full,$(CELLS))) $(CELL_LIST)
	$(PY) -m pincouple kitproof $$(filter %.json,$$^) --column $(1) --out $$@

# direct-run proof at the written slew, which gates the library, and the fixed drivers' reference data
build/proof/$(1)/$(CORNER)/direct/%.json: build/meas/$(1)/$(CORNER)/%.json build/netlists/$(1)/%.spice $(patsubst %,build/netlists/$(1)/%.spice,$(call full,$(DRIVER_CELLS))) $(MODELS) $(SOURCES) | $(STAMP) build/proof/plan.txt
	$(PY) -m pincouple direct $$* --column $(1) --corner $(CORNER) --models $(MODELS) --measurement $$< $(ARC_OPTIONS_$(ARC_CELLS)) --out $$@

build/proof/$(1)/$(CORNER)/fixed/%.json: build/meas/$(1)/$(CORNER)/%.json build/netlists/$(1)/%.spice $(patsubst %,build/netlists/$(1)/%.spice,$(call full,$(DRIVER_CELLS))) $(MODELS) $(SOURCES) | $(STAMP) build/proof/plan.txt
	$(PY) -m pincouple direct $$* --column $(1) --corner $(CORNER) --models $(MODELS) --measurement $$< --fixed --out $$@

build/proof/$(1)/$(CORNER)/direct.json: $(patsubst %,build/proof/$(1)/$(CORNER)/direct/%.json,$(call full,$(CELLS))) $(CELL_LIST) $(SOURCES)
	$(PY) -m pincouple directproof $$(filter %.json,$$^) --measurements $(patsubst %,build/meas/$(1)/$(CORNER)/%.json,$(call full,$(CELLS))) --column $(1) --out $$@

build/proof/$(1)/$(CORNER)/fixed.json: $(patsubst %,build/proof/$(1)/$(CORNER)/fixed/%.json,$(call full,$(CELLS))) $(CELL_LIST) $(SOURCES)
	$(PY) -m pincouple directproof $$(filter %.json,$$^) --measurements $(patsubst %,build/meas/$(1)/$(CORNER)/%.json,$(call full,$(CELLS))) --column $(1) --reference --out $$@

build/lib/$(1)/$(CORNER)/pincouple_$(1)__$(CORNER_NAME).lib: $(patsubst %,build/lib/$(1)/$(CORNER)/written/%.lib,$(call full,$(CELLS))) build/proof/$(1)/$(CORNER)/kit.json build/proof/$(1)/$(CORNER)/timing.json build/proof/$(1)/$(CORNER)/direct.json $(CELL_LIST) $(LEFT_OUT)
	$(PY) -m pincouple merge $$(filter %.lib,$$^) --proof build/proof/$(1)/$(CORNER)/kit.json --timing-proof build/proof/$(1)/$(CORNER)/timing.json \
		--direct-proof build/proof/$(1)/$(CORNER)/direct.json \
		--arcs $(patsubst %,build/arcs/$(1)/$(CORNER)/%.json,$(call full,$(CELLS))) --left-out $(LEFT_OUT) --column $(1) --corner $(CORNER) --out $$@
endef
$(foreach column,$(COLUMNS),$(eval $(call column_rules,$(column))))

LIBS := $(foreach column,$(COLUMNS),build/lib/$(column)/$(CORNER)/pincouple_$(column)__$(CORNER_NAME).lib)
MEASUREMENTS := $(foreach column,$(COLUMNS),$(patsubst %,build/meas/$(column)/$(CORNER)/%.json,$(call full,$(CELLS))))

ARCS := $(foreach column,$(COLUMNS),$(patsubst %,build/arcs/$(column)/$(CORNER)/%.json,$(call full,$(CELLS))))
TIMING_PROOFS := $(foreach column,$(COLUMNS),build/proof/$(column)/$(CORNER)/timing.json)
DIRECT_PROOFS := $(foreach column,$(COLUMNS),build/proof/$(column)/$(CORNER)/direct.json)
FIXED_DRIVERS := $(foreach column,$(COLUMNS),build/proof/$(column)/$(CORNER)/fixed.json)

# run list of the direct-run proof, printed before any of its decks runs
build/proof/plan.txt: $(MODEL_NETLISTS) $(MODELS) $(MEASUREMENTS) $(SOURCES) $(CELL_LIST) | $(STAMP)
	mkdir -p build/proof
	$(PY) -m pincouple directplan $(call full,$(CELLS)) --columns $(COLUMNS) --models $(MODELS) $(ARC_OPTIONS_$(ARC_CELLS)) > $@.part
	mv $@.part $@
	cat $@

# every cell that the direct-run proof leaves out must stand on pending with its worst case
directgate: $(DIRECT_PROOFS)
	$(PY) -m pincouple directgate $(DIRECT_PROOFS) --pending signoff/pending

# the written states of the sampled cells must be those the CI sample lists
SAMPLE_CHECK := build/lib/sample-check.txt
$(SAMPLE_CHECK): $(MEASUREMENTS) $(SAMPLE) $(CELL_LIST) | $(STAMP)
	$(PY) -m pincouple sample check --sample $(SAMPLE) $(MEASUREMENTS) > $@.part
	mv $@.part $@
	cat $@

lib: $(LIBS) $(TIMING_PROOFS) $(SAMPLE_CHECK)

# the CI sample's state rows, from the measurements of a full make lib
ci-sample: $(MEASUREMENTS)
	$(PY) -m pincouple sample write --out $(SAMPLE) --cells "$(SAMPLE_CELLS)" $(MEASUREMENTS)

# committed Liberty samples: the libraries of the CI sample, which CI rebuilds and signoff compares
samples:
	test -n "$(SAMPLE_CELLS)" || { echo "$(SAMPLE) lists no cell" >&2; false; }
	$(MAKE) CELLS="$(SAMPLE_CELLS)" ARC_CELLS=kept lib
	mkdir -p liberty
	cp $(LIBS) liberty/

report: reports/pincap_$(CORNER).md reports/timing_$(CORNER).md
SIGNOFF_REPORTS := $(foreach column,$(COLUMNS),build/signoff/pincouple-$(column)/report.json)
reports/timing_$(CORNER).md: $(ARCS) $(TIMING_PROOFS) $(SIGNOFF_REPORTS) $(SOURCES)
	$(PY) -m pincouple timingreport $(ARCS) $(addprefix --proof ,$(TIMING_PROOFS)) $(addprefix --signoff ,$(SIGNOFF_REPORTS)) --out $@

$(SIGNOFF_REPORTS):
	@echo "$@ is missing: make signoff writes it" >&2; false

PROOFS := $(foreach column,$(COLUMNS),build/proof/$(column)/$(CORNER)/kit.json)

# kit error histograms per pin class, and the same counts as a section of the report
HISTOGRAM_SECTION := build/plots/kit_error_$(CORNER).md
PLOTS := $(foreach column,$(COLUMNS),build/plots/kit_error_$(column)_$(CORNER).png) $(HISTOGRAM_SECTION)
$(PLOTS) &: $(PROOFS) $(SOURCES) | $(STAMP)
	$(PY) -m pincouple histograms $(PROOFS) --plots build/plots --out $(HISTOGRAM_SECTION)

plots: $(PLOTS)

reports/pincap_$(CORNER).md: $(MEASUREMENTS) $(PROOFS) $(DIRECT_PROOFS) $(FIXED_DRIVERS) $(PLOTS) $(SOURCES)
	$(PY) -m pincouple report $(MEASUREMENTS) $(addprefix --proof ,$(PROOFS)) $(addprefix --direct ,$(DIRECT_PROOFS)) \
		$(addprefix --fixed ,$(FIXED_DRIVERS)) --histograms $(HISTOGRAM_SECTION) --out $@

# candidates for the mapping cells: pin capacitance, kit medians and the arcs' run-list price, each
# column's cheapest passing buffer and two-input gate. They have a model subset and folders of their own,
# so that a candidate costs the sample's build nothing.
CANDIDATE_NETLISTS := $(foreach column,$(COLUMNS),$(patsubst %,build/netlists/$(column)/%.spice,$(call full,$(CANDIDATE_CELLS))))
CANDIDATE_MODELS := build/candidates/models/$(CORNER)/sky130_subset.lib.spice
$(CANDIDATE_MODELS): $(CANDIDATE_NETLISTS) $(KIT_MODELS) pincouple/spice/models.py | $(STAMP)
	$(PY) -m pincouple models --corner $(CORNER) --out $@ $(CANDIDATE_NETLISTS)

define candidate_rules
build/candidates/meas/$(1)/$(CORNER)/%.json: build/netlists/$(1)/%.spice $(CANDIDATE_MODELS) $(SOURCES) | $(STAMP)
	$(PY) -m pincouple measure $$* --column $(1) --corner $(CORNER) --models $(CANDIDATE_MODELS) --out $$@

build/candidates/proof/$(1)/$(CORNER)/kit.json: $(patsubst %,build/candidates/meas/$(1)/$(CORNER)/%.json,$(call full,$(CANDIDATE_CELLS)))
	$(PY) -m pincouple kitproof $$^ --column $(1) --out $$@
endef
$(foreach column,$(COLUMNS),$(eval $(call candidate_rules,$(column))))
CANDIDATE_PROOFS := $(foreach column,$(COLUMNS),build/candidates/proof/$(column)/$(CORNER)/kit.json)

reports/candidates_$(CORNER).md: $(CANDIDATE_PROOFS) $(CANDIDATE_NETLISTS) $(CANDIDATE_MODELS) $(SOURCES)
	$(PY) -m pincouple candidates $(CANDIDATE_PROOFS) --buffers $(BUFFER_CANDIDATES) --gates $(GATE_CANDIDATES) --models $(CANDIDATE_MODELS) --corner $(CORNER) --out $@

candidates: reports/candidates_$(CORNER).md

# checks
lvs: netlists
	$(PY) -m pincouple lvs $(call full,$(ALL_CELLS) $(DRIVER_CELLS)) --out build/netlists

readback: lib
	$(foreach column,$(COLUMNS),$(PY) -m pincouple readback build/lib/$(column)/$(CORNER)/pincouple_$(column)__$(CORNER_NAME).lib \
		$(patsubst %,build/meas/$(column)/$(CORNER)/%.json,$(call full,$(CELLS))) --proof build/proof/$(column)/$(CORNER)/kit.json --timing-proof build/proof/$(column)/$(CORNER)/timing.json \
		--direct-proof build/proof/$(column)/$(CORNER)/direct.json \
		--arcs $(patsubst %,build/arcs/$(column)/$(CORNER)/%.json,$(call full,$(CELLS))) --left-out $(LEFT_OUT) \
		--groups $(patsubst %,build/lib/$(column)/$(CORNER)/cells/%.lib,$(call full,$(CELLS))) &&) true

# pytest runs one worker per core that this make may use (taskset limits count); each worker's
# ngspice runs stay one thread each. nproc would follow OMP_NUM_THREADS, which CI sets to 1.
CORES := $(shell env -u OMP_NUM_THREADS -u OMP_THREAD_LIMIT nproc)

pytest: lib
	@start=$$(date +%s); $(PY) -m pytest -q -n $(CORES); status=$$?; \
	echo "== pytest took $$(( $$(date +%s) - start )) s on $(CORES) workers"; exit $$status

# The columns' signoff runs go side by side, each with a transcript of its own that is printed
# whole when both have ended, and either one's failure fails the target.
signoff: lib
	@mkdir -p build/signoff; start=$$(date +%s); pids=""; \
	for column in $(COLUMNS); do \
		( signoff run signoff/pincouple.toml -D column=$$column > build/signoff/$$column.txt 2>&1; status=$$?; \
		  echo "== signoff run of the $$column column took $$(( $$(date +%s) - start )) s, exit $$status" >> build/signoff/$$column.txt; \
		  exit $$status ) & pids="$$pids $$!"; \
	done; \
	status=0; for pid in $$pids; do wait $$pid || status=1; done; \
	for column in $(COLUMNS); do cat build/signoff/$$column.txt; done; exit $$status

# the tests build the CI sample's cells whole, and draw the kit error histograms of them; make lib
# builds every cell. ci-lib, ci-readback and ci-direct are the sample's build, readback and
# direct-run gate alone, which signoff's fault copies run.
test ci-lib ci-readback ci-direct:
	test -n "$(SAMPLE_CELLS)" || { echo "$(SAMPLE) lists no cell" >&2; false; }
	$(MAKE) CELLS="$(SAMPLE_CELLS)" ARC_CELLS=kept $(TEST_GOALS_$@)
TEST_GOALS_test := lib lvs readback directgate plots pytest signoff
TEST_GOALS_ci-lib := lib
TEST_GOALS_ci-readback := readback
TEST_GOALS_ci-direct := directgate

clean:
	rm -rf build
