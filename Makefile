PYTHON ?= python3
BUILD ?= build
BUOYTRIP = $(PYTHON) -m buoytrip

SOURCES = $(wildcard buoytrip/*.py buoytrip/*/*.py) $(wildcard decks/*.sp)

HD_CORNER = tt_025C_1v80
HDLL_CORNER = tt_025C_1v80
SG13G2_CORNER = typ_1p20V_25C

HD_CELLS ?= $(shell $(BUOYTRIP) cells sky130_fd_sc_hd)
HDLL_CELLS ?= $(shell $(BUOYTRIP) cells sky130_fd_sc_hdll)
SG13G2_CELLS ?= $(shell $(BUOYTRIP) cells sg13g2_stdcell)

HD_LIB = $(BUILD)/liberty/buoytrip_sky130_fd_sc_hd__$(HD_CORNER).lib
HDLL_LIB = $(BUILD)/liberty/buoytrip_sky130_fd_sc_hdll__$(HDLL_CORNER).lib
SG13G2_LIB = $(BUILD)/liberty/buoytrip_sg13g2_stdcell__$(SG13G2_CORNER).lib

HD_JOBS = $(foreach cell,$(HD_CELLS),$(BUILD)/cells/sky130_fd_sc_hd/$(HD_CORNER)/$(cell).json)
HDLL_JOBS = $(foreach cell,$(HDLL_CELLS),$(BUILD)/cells/sky130_fd_sc_hdll/$(HDLL_CORNER)/$(cell).json)
SG13G2_JOBS = $(foreach cell,$(SG13G2_CELLS),$(BUILD)/cells/sg13g2_stdcell/$(SG13G2_CORNER)/$(cell).json)

# variant libraries: cells measured under a variant header of tests/cases/headers (cells/*.toml)
HD_VARIANT = r30f70
HDLL_VARIANT = r70f30
SG13G2_VARIANT = r70f30
HD_VARIANT_CELLS ?= $(shell $(BUOYTRIP) cells sky130_fd_sc_hd --variant $(HD_VARIANT))
HDLL_VARIANT_CELLS ?= $(shell $(BUOYTRIP) cells sky130_fd_sc_hdll --variant $(HDLL_VARIANT))
SG13G2_VARIANT_CELLS ?= $(shell $(BUOYTRIP) cells sg13g2_stdcell --variant $(SG13G2_VARIANT))
HD_VARIANT_DIR = $(HD_CORNER)__variant_$(HD_VARIANT)
HDLL_VARIANT_DIR = $(HDLL_CORNER)__variant_$(HDLL_VARIANT)
SG13G2_VARIANT_DIR = $(SG13G2_CORNER)__variant_$(SG13G2_VARIANT)
HD_VARIANT_LIB = $(BUILD)/liberty/buoytrip_sky130_fd_sc_hd__$(HD_VARIANT_DIR).lib
HDLL_VARIANT_LIB = $(BUILD)/liberty/buoytrip_sky130_fd_sc_hdll__$(HDLL_VARIANT_DIR).lib
SG13G2_VARIANT_LIB = $(BUILD)/liberty/buoytrip_sg13g2_stdcell__$(SG13G2_VARIANT_DIR).lib
HD_VARIANT_JOBS = $(foreach cell,$(HD_VARIANT_CELLS),$(BUILD)/cells/sky130_fd_sc_hd/$(HD_VARIANT_DIR)/$(cell).json)
HDLL_VARIANT_JOBS = $(foreach cell,$(HDLL_VARIANT_CELLS),$(BUILD)/cells/sky130_fd_sc_hdll/$(HDLL_VARIANT_DIR)/$(cell).json)
SG13G2_VARIANT_JOBS = $(foreach cell,$(SG13G2_VARIANT_CELLS),$(BUILD)/cells/sg13g2_stdcell/$(SG13G2_VARIANT_DIR)/$(cell).json)

# extracted libraries: the sky130 cells on the netlists that Magic extracts from the kit's GDS, every
# cell of the [extracted] tables of cells/*.toml, or with SAMPLE=ci the fixed sample of CI (review N3)
SAMPLE ?=
EXTRACTED_OPTIONS = --extracted $(if $(filter ci,$(SAMPLE)),--sample)
HD_EXTRACTED_CELLS ?= $(shell $(BUOYTRIP) cells sky130_fd_sc_hd $(EXTRACTED_OPTIONS))
HDLL_EXTRACTED_CELLS ?= $(shell $(BUOYTRIP) cells sky130_fd_sc_hdll $(EXTRACTED_OPTIONS))
HD_EXTRACTED_DIR = $(HD_CORNER)__extracted
HDLL_EXTRACTED_DIR = $(HDLL_CORNER)__extracted
HD_EXTRACTED_LIB = $(BUILD)/liberty/buoytrip_sky130_fd_sc_hd__$(HD_EXTRACTED_DIR).lib
HDLL_EXTRACTED_LIB = $(BUILD)/liberty/buoytrip_sky130_fd_sc_hdll__$(HDLL_EXTRACTED_DIR).lib
HD_EXTRACTED_JOBS = $(foreach cell,$(HD_EXTRACTED_CELLS),$(BUILD)/cells/sky130_fd_sc_hd/$(HD_EXTRACTED_DIR)/$(cell).json)
HDLL_EXTRACTED_JOBS = $(foreach cell,$(HDLL_EXTRACTED_CELLS),$(BUILD)/cells/sky130_fd_sc_hdll/$(HDLL_EXTRACTED_DIR)/$(cell).json)
# the cell list of each extracted library, rewritten only when it changes, so that a library merged
# from every cell is merged again from the sample and the other way round
HD_EXTRACTED_LIST = $(BUILD)/cells/sky130_fd_sc_hd/$(HD_EXTRACTED_DIR).cells
HDLL_EXTRACTED_LIST = $(BUILD)/cells/sky130_fd_sc_hdll/$(HDLL_EXTRACTED_DIR).cells

KIT_LIBRARIES = $(HD_LIB) $(HDLL_LIB) $(SG13G2_LIB)
VARIANT_LIBRARIES = $(HD_VARIANT_LIB) $(HDLL_VARIANT_LIB) $(SG13G2_VARIANT_LIB)
EXTRACTED_LIBRARIES = $(HD_EXTRACTED_LIB) $(HDLL_EXTRACTED_LIB)
LIBRARIES = $(KIT_LIBRARIES) $(VARIANT_LIBRARIES) $(EXTRACTED_LIBRARIES)
VERILOG = $(patsubst $(BUILD)/liberty/%.lib,$(BUILD)/verilog/%.v,$(LIBRARIES))

# hd_extracted lists CI's sample and hd_extracted_all every extracted hd cell, because sign-off judges
# every listed cell (review N2); the hdll sample is every extracted hdll cell
HD_EXTRACTED_CONFIG = $(if $(filter ci,$(SAMPLE)),hd_extracted,hd_extracted_all)
SIGNOFF_CONFIGS = hd hdll sg13g2 hd_$(HD_VARIANT) hdll_$(HDLL_VARIANT) sg13g2_$(SG13G2_VARIANT) \
	$(HD_EXTRACTED_CONFIG) hdll_extracted
SIGNOFF_RUNS = $(addprefix signoff-,$(SIGNOFF_CONFIGS))

# the library of each sign-off configuration, as the datasheet command names it
LIBRARY_hd = sky130_fd_sc_hd
LIBRARY_hdll = sky130_fd_sc_hdll
LIBRARY_sg13g2 = sg13g2_stdcell
LIBRARY_hd_$(HD_VARIANT) = sky130_fd_sc_hd:$(HD_VARIANT)
LIBRARY_hdll_$(HDLL_VARIANT) = sky130_fd_sc_hdll:$(HDLL_VARIANT)
LIBRARY_sg13g2_$(SG13G2_VARIANT) = sg13g2_stdcell:$(SG13G2_VARIANT)
LIBRARY_hd_extracted = sky130_fd_sc_hd:extracted
LIBRARY_hd_extracted_all = sky130_fd_sc_hd:extracted=hd_extracted_all
LIBRARY_hdll_extracted = sky130_fd_sc_hdll:extracted
DATASHEET = $(BUOYTRIP) datasheet --build $(BUILD)
TEST_DATASHEETS = $(addprefix test-datasheet-,$(SIGNOFF_CONFIGS))

.PHONY: all models misses signoff $(SIGNOFF_RUNS) capacitance mapping chains sdf rings ring-cases datasheets pytest \
	test test-checks test-paths $(TEST_DATASHEETS) pending samples clean FORCE
.DELETE_ON_ERROR:

all: models

models: $(LIBRARIES) $(VERILOG)

# one job per cell and corner; a variant's folder is CORNER__variant_NAME, an extracted library's
# CORNER__extracted
job_kit = $(word 1,$(subst /, ,$*))
job_folder = $(subst __, ,$(word 2,$(subst /, ,$*)))
job_options = $(if $(filter extracted,$(word 2,$(job_folder))),--extracted,\
	$(if $(word 2,$(job_folder)),--variant $(patsubst variant_%,%,$(word 2,$(job_folder)))))
$(BUILD)/cells/%.json: $(SOURCES) cells/*.toml tests/cases/headers/*.lib magic/*.tcl
	$(BUOYTRIP) characterize --kit $(job_kit) --corner $(word 1,$(job_folder)) $(job_options) \
		--cell $(notdir $*) --build $(BUILD) --cache $(BUILD)/cache

# one merge per library
$(HD_LIB): $(HD_JOBS)
	$(BUOYTRIP) merge --kit sky130_fd_sc_hd --corner $(HD_CORNER) \
		--cells $(BUILD)/cells/sky130_fd_sc_hd/$(HD_CORNER) --out $@ $(HD_CELLS)

$(HDLL_LIB): $(HDLL_JOBS)
	$(BUOYTRIP) merge --kit sky130_fd_sc_hdll --corner $(HDLL_CORNER) \
		--cells $(BUILD)/cells/sky130_fd_sc_hdll/$(HDLL_CORNER) --out $@ $(HDLL_CELLS)

$(SG13G2_LIB): $(SG13G2_JOBS)
	$(BUOYTRIP) merge --kit sg13g2_stdcell --corner $(SG13G2_CORNER) \
		--cells $(BUILD)/cells/sg13g2_stdcell/$(SG13G2_CORNER) --out $@ $(SG13G2_CELLS)

$(HD_VARIANT_LIB): $(HD_VARIANT_JOBS)
	$(BUOYTRIP) merge --kit sky130_fd_sc_hd --corner $(HD_CORNER) --variant $(HD_VARIANT) \
		--cells $(BUILD)/cells/sky130_fd_sc_hd/$(HD_VARIANT_DIR) --out $@ $(HD_VARIANT_CELLS)

$(HDLL_VARIANT_LIB): $(HDLL_VARIANT_JOBS)
	$(BUOYTRIP) merge --kit sky130_fd_sc_hdll --corner $(HDLL_CORNER) --variant $(HDLL_VARIANT) \
		--cells $(BUILD)/cells/sky130_fd_sc_hdll/$(HDLL_VARIANT_DIR) --out $@ $(HDLL_VARIANT_CELLS)

$(SG13G2_VARIANT_LIB): $(SG13G2_VARIANT_JOBS)
	$(BUOYTRIP) merge --kit sg13g2_stdcell --corner $(SG13G2_CORNER) --variant $(SG13G2_VARIANT) \
		--cells $(BUILD)/cells/sg13g2_stdcell/$(SG13G2_VARIANT_DIR) --out $@ $(SG13G2_VARIANT_CELLS)

$(HD_EXTRACTED_LIST) $(HDLL_EXTRACTED_LIST): FORCE
	@mkdir -p $(@D)
	@echo "$(if $(findstring sky130_fd_sc_hdll/,$@),$(HDLL_EXTRACTED_CELLS),$(HD_EXTRACTED_CELLS))" | cmp -s - $@ || \
		echo "$(if $(findstring sky130_fd_sc_hdll/,$@),$(HDLL_EXTRACTED_CELLS),$(HD_EXTRACTED_CELLS))" > $@

$(HD_EXTRACTED_LIB): $(HD_EXTRACTED_JOBS) $(HD_EXTRACTED_LIST)
	$(BUOYTRIP) merge --kit sky130_fd_sc_hd --corner $(HD_CORNER) --extracted \
		--cells $(BUILD)/cells/sky130_fd_sc_hd/$(HD_EXTRACTED_DIR) --out $@ $(HD_EXTRACTED_CELLS)

$(HDLL_EXTRACTED_LIB): $(HDLL_EXTRACTED_JOBS) $(HDLL_EXTRACTED_LIST)
	$(BUOYTRIP) merge --kit sky130_fd_sc_hdll --corner $(HDLL_CORNER) --extracted \
		--cells $(BUILD)/cells/sky130_fd_sc_hdll/$(HDLL_EXTRACTED_DIR) --out $@ $(HDLL_EXTRACTED_CELLS)

# one Verilog model file per library, with its specify delays
$(BUILD)/verilog/%.v: $(BUILD)/liberty/%.lib $(SOURCES)
	$(BUOYTRIP) verilog --library $< --out $@

pending:
	@echo "signoff/pending:"
	@grep -v -E '^\s*(#|$$)' signoff/pending || echo "(empty)"

misses: models
	$(BUOYTRIP) misses --build $(BUILD)

# one sign-off run per configuration; the make runs of its fault builds are sign-off's own, so they
# are kept out of this make's job slots
$(SIGNOFF_RUNS): signoff-%: misses
	env -u MAKEFLAGS -u MFLAGS -u MAKELEVEL signoff run signoff/$*.toml

# every configuration, each run whole whatever the others give
signoff: models
	$(MAKE) --no-print-directory -k $(SIGNOFF_RUNS)

# five input pins (the rings' switching pins among them) against a constant-current drive from rail
# to rail, and the rise and fall split of every input pin of every library
capacitance: models
	status=0; \
	$(BUOYTRIP) capcheck --kit sky130_fd_sc_hd --corner $(HD_CORNER) --cell buf_8 --pin A \
		--library $(HD_LIB) --build $(BUILD) --cache $(BUILD)/cache || status=1; \
	$(BUOYTRIP) capcheck --kit sky130_fd_sc_hd --corner $(HD_CORNER) --cell a21oi_2 --pin B1 \
		--library $(HD_LIB) --build $(BUILD) --cache $(BUILD)/cache || status=1; \
	$(BUOYTRIP) capcheck --kit sky130_fd_sc_hd --corner $(HD_CORNER) --cell a21oi_2 --pin A1 \
		--library $(HD_LIB) --build $(BUILD) --cache $(BUILD)/cache || status=1; \
	$(BUOYTRIP) capcheck --kit sky130_fd_sc_hdll --corner $(HDLL_CORNER) --cell nand2_1 --pin A \
		--library $(HDLL_LIB) --build $(BUILD) --cache $(BUILD)/cache || status=1; \
	$(BUOYTRIP) capcheck --kit sg13g2_stdcell --corner $(SG13G2_CORNER) --cell inv_4 --pin A \
		--library $(SG13G2_LIB) --build $(BUILD) --cache $(BUILD)/cache || status=1; \
	$(BUOYTRIP) capsplit --library $(LIBRARIES) || status=1; \
	exit $$status

# the small design onto every library, proven equal to its source
mapping: models
	status=0; \
	for library in $(LIBRARIES); do \
		$(BUOYTRIP) mapcheck --library $$library --design tests/cases/mapping/small.v --top small \
			--build $(BUILD) || status=1; \
	done; \
	exit $$status

# mixed hd/hdll chains: OpenSTA with the project's extension against ngspice, to the load cell's input pin;
# then the sky130 chains whose cells are extracted, on the extracted libraries and netlists
chains: models
	status=0; \
	$(BUOYTRIP) chains --spec rings/chains.toml --build $(BUILD) --cache $(BUILD)/cache || status=1; \
	$(BUOYTRIP) chains --spec rings/chains.toml --build $(BUILD) --cache $(BUILD)/cache $(EXTRACTED_OPTIONS) || status=1; \
	exit $$status

# every chain's SDF: written by OpenSTA, folded, read back by OpenSTA and run in Icarus
sdf: models
	$(BUOYTRIP) sdf --spec rings/chains.toml --build $(BUILD)

# rings of each kit: periods from report_dcalc against write_path_spice laps and the closed ring in
# ngspice, then the closed-ring frequencies read back as a measured CSV
rings: models
	$(BUOYTRIP) rings --spec rings/rings.toml --build $(BUILD) --cache $(BUILD)/cache
	$(BUOYTRIP) correlate --measured $(BUILD)/rings/frequencies.csv --predicted $(BUILD)/rings/rings.csv \
		--out $(BUILD)/rings/correlation.csv
	$(BUOYTRIP) rings --spec rings/rings.toml --build $(BUILD) --cache $(BUILD)/cache $(EXTRACTED_OPTIONS)
	$(BUOYTRIP) correlate --measured $(BUILD)/rings_extracted/frequencies.csv \
		--predicted $(BUILD)/rings_extracted/rings.csv --out $(BUILD)/rings_extracted/correlation.csv

# one PDF, a PNG and a CSV per page for every cell of every written library, from its measurements, its
# off-grid runs and the last make signoff's comparison with the kit's tables
datasheets: models
	$(DATASHEET) $(foreach config,$(SIGNOFF_CONFIGS),$(LIBRARY_$(config)))

# the ring results that tests/test_correlate_rings.py reads, from the last make rings
ring-cases:
	mkdir -p tests/cases/rings
	cp $(BUILD)/rings/frequencies.csv $(BUILD)/rings/rings.csv tests/cases/rings/

pytest:
	$(PYTHON) -m pytest -q tests

# the models with CI's sample of extracted cells, JOBS at a time; then every check as one graph, two at
# a time, as .ci/run has two cores; each check's output is printed whole when it ends, and a failed
# check stops none of the others
JOBS ?= 2
test:
	$(MAKE) --no-print-directory -j$(JOBS) models SAMPLE=ci
	status=0; \
	$(MAKE) --no-print-directory -k -j2 --output-sync=target test-checks SAMPLE=ci || status=1; \
	$(MAKE) --no-print-directory pending; \
	exit $$status

# the longest sign-off run (hd, whose fault remakes buf_8) first, and beside it the chains, SDF, rings
# and pytest, which share build/chains and build/rings and so run in turn
test-checks: signoff-hd test-paths $(filter-out signoff-hd,$(SIGNOFF_RUNS)) capacitance mapping $(TEST_DATASHEETS)

test-paths: models
	status=0; \
	for step in chains sdf rings pytest; do $(MAKE) --no-print-directory $$step || status=1; done; \
	exit $$status

# a library's datasheets read its sign-off run's comparison with the kit's tables
$(TEST_DATASHEETS): test-datasheet-%: signoff-%
	$(DATASHEET) $(LIBRARY_$*)

clean:
	rm -rf $(BUILD)

# committed samples, compared with the fresh build by signoff's rebuilt check; the extracted ones are
# CI's sample
samples:
	$(MAKE) --no-print-directory models SAMPLE=ci
	mkdir -p liberty
	cp $(LIBRARIES) liberty/
