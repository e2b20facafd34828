# prodera job control
#
# Every recipe runs bin/prodera on one cell, one corner and, for Monte Carlo,
# one seed set and one range of samples. make -j N runs N of them side by side,
# each one ngspice session in its own run folder.

SHELL := /bin/bash
export PDK := ihp-sg13g2
# TIMED, empty unless given, goes before every recipe's command; make budget
# sets it to env time -a -o FILE -f '%e %C' so that FILE gets each command's
# wall time (see reports/budget.md)
TIMED ?=
PRODERA = $(TIMED) tclsh bin/prodera
JOBS ?= $(shell nproc)

# Cells and corners built so far; the rest stand in signoff/pending. The CI
# sample is CI_CELLS (build/liberty/prodera_CORNER.lib); make builds every
# cell of CELLS into the release library build/liberty/release/prodera_CORNER.lib
CI_CELLS := sg13g2_inv_1 sg13g2_dfrbp_1
RELEASE_CELLS := sg13g2_dfrbp_2 sg13g2_dlhrq_1 sg13g2_slgcp_1
CELLS := $(CI_CELLS) $(RELEASE_CELLS)
CORNERS := typ_1p20V_25C
CI_CORNER := typ_1p20V_25C

# Monte Carlo samples 0 to 99 of a seed set, in jobs of five; every point
# of a sample draws from its own seed, so the split does not change results
FIRSTS := $(shell seq 0 5 95)
CHUNK := 5

# Jobs of seed set A whose samples (10 to 19) calibrate the predicted
# thresholds of every other constraint draw; they run first
CALIBRATION := 10 15
calibration_results = $(foreach first,$(CALIBRATION),build/run/$(1)-$(2)-sample-A-$(first)/results.txt)

SOURCES := $(wildcard lib/prodera/*.tcl) decks/cell.sp bin/prodera

# Setup and hold pairs of a cell. make refine refines each pair's index in
# STAGES stages of SLICES jobs; every other build measures the pair at the
# committed index cells/index/CELL.CORNER.tcl in PARTS slices of its grid
# and of its midpoint checks (read once a cell, since the rules ask for
# them many times)
$(foreach cell,$(CELLS),$(eval PAIRS_$(cell) := $(shell tclsh bin/prodera pairs $(cell))))
pairs = $(PAIRS_$(1))
STAGES := $(word 1,$(shell tclsh bin/prodera stages))
SLICES := $(word 2,$(shell tclsh bin/prodera stages))
PARTS := $(word 3,$(shell tclsh bin/prodera stages))
stage_numbers := $(shell seq 1 $(STAGES))
slice_numbers := $(shell seq 0 $$(($(SLICES) - 1)))
part_numbers := $(shell seq 0 $$(($(PARTS) - 1)))

# Run folders of one refinement stage: $(1) corner, $(2) cell, $(3) pair, $(4) stage
stage_results = $(foreach slice,$(slice_numbers),build/run/$(1)-$(2)-refine-constraint-$(3)-s$(4)-$(slice)/results.txt)

# Run folders of one part at the committed index: $(1) corner, $(2) cell, $(3) pair, $(4) part
part_results = $(foreach slice,$(part_numbers),build/run/$(1)-$(2)-nominal-constraint-$(3)-$(4)-$(slice)/results.txt)

.PHONY: all check test budget ci-report ci-sample pending reports draws-report studies seed-check forms offgrid benches refine release release-gates release-midpoints release-report clean

all: $(foreach corner,$(CORNERS),build/liberty/prodera_$(corner).lib build/liberty/release/prodera_$(corner).lib)

# Rules of one cell at one corner: $(1) cell, $(2) corner, $(3) cells of the
# library whose fits set the acceptance level (the CI sample for its cells,
# every cell built for the others)
define cell_rules
build/run/$(2)-$(1)-nominal-conditioning/results.txt: $(SOURCES) cells/$(1).tcl
	$(PRODERA) nominal conditioning $(1) $(2)

build/run/$(2)-$(1)-nominal-delay/results.txt: $(SOURCES) cells/$(1).tcl build/run/$(2)-$(1)-nominal-conditioning/results.txt
	$(PRODERA) nominal delay $(1) $(2)

$(foreach pair,$(call pairs,$(1)),
$(foreach stage,$(stage_numbers),$(foreach slice,$(slice_numbers),
build/run/$(2)-$(1)-refine-constraint-$(pair)-s$(stage)-$(slice)/results.txt: $(SOURCES) cells/$(1).tcl build/run/$(2)-$(1)-nominal-conditioning/results.txt $(if $(filter 1,$(stage)),,$(call stage_results,$(2),$(1),$(pair),$(shell expr $(stage) - 1)))
	$(PRODERA) refine constraint $(1) $(2) $(pair) $(stage) $(slice)
))
build/run/$(2)-$(1)-refine-constraint-$(pair)/results.txt: $(call stage_results,$(2),$(1),$(pair),$(STAGES))
	$(PRODERA) refine constraint $(1) $(2) $(pair)

$(foreach slice,$(part_numbers),
build/run/$(2)-$(1)-nominal-constraint-$(pair)-grid-$(slice)/results.txt: $(SOURCES) cells/$(1).tcl cells/index/$(1).$(2).tcl build/run/$(2)-$(1)-nominal-conditioning/results.txt
	$(PRODERA) nominal constraint $(1) $(2) $(pair) grid $(slice)

build/run/$(2)-$(1)-nominal-constraint-$(pair)-midpoints-$(slice)/results.txt: $(call part_results,$(2),$(1),$(pair),grid)
	$(PRODERA) nominal constraint $(1) $(2) $(pair) midpoints $(slice)

build/run/$(2)-$(1)-nominal-constraint-$(pair)-rest-$(slice)/results.txt: $(call part_results,$(2),$(1),$(pair),grid)
	$(PRODERA) nominal constraint $(1) $(2) $(pair) rest $(slice)
)
build/run/$(2)-$(1)-nominal-constraint-$(pair)/results.txt: $(call part_results,$(2),$(1),$(pair),midpoints)
	$(PRODERA) nominal constraint $(1) $(2) $(pair)
)

# The committed constraint index, from the refinement of every pair
refine-$(2)-$(1): $(foreach pair,$(call pairs,$(1)),build/run/$(2)-$(1)-refine-constraint-$(pair)/results.txt)
	$(PRODERA) index $(2) $(1)

# The midpoints of the committed index that make check leaves out
release-midpoints-$(2)-$(1): $(foreach pair,$(call pairs,$(1)),$(call part_results,$(2),$(1),$(pair),rest))

$(foreach first,$(FIRSTS),
build/run/$(2)-$(1)-sample-A-$(first)/results.txt: build/run/$(2)-$(1)-nominal-delay/results.txt $(foreach pair,$(call pairs,$(1)),build/run/$(2)-$(1)-nominal-constraint-$(pair)/results.txt) $(if $(filter $(first),$(CALIBRATION)),,$(call calibration_results,$(2),$(1)))
	$(PRODERA) sample $(1) $(2) A $(first) $(CHUNK)

build/run/$(2)-$(1)-sample-B-$(first)/results.txt: build/run/$(2)-$(1)-nominal-delay/results.txt $(foreach pair,$(call pairs,$(1)),build/run/$(2)-$(1)-nominal-constraint-$(pair)/results.txt) $(call calibration_results,$(2),$(1))
	$(PRODERA) sample $(1) $(2) B $(first) $(CHUNK)
)

build/char/$(2)/$(1).A.tcl: $(foreach first,$(FIRSTS),build/run/$(2)-$(1)-sample-A-$(first)/results.txt)
	$(PRODERA) fit $(1) $(2) A all $(3)

# The writer takes each table's verdict from the committed report of the
# last seed check and holds the committed statistics to it
build/liberty/$(2)/$(1).lib: build/char/$(2)/$(1).A.tcl reports/$(2)/$(1).seed.md reports/$(2)/$(1).A.stats reports/$(2)/$(1).B.stats signoff/pending
	$(PRODERA) liberty $(1) $(2)

# Seed set B on every table of the cell, for a release; its report and the
# sample statistics of both seed sets are committed with the library
seed-check-$(2)-$(1): $(foreach first,$(FIRSTS),build/run/$(2)-$(1)-sample-B-$(first)/results.txt) build/char/$(2)/$(1).A.tcl
	$(PRODERA) fit $(1) $(2) B all $(3)
	$(PRODERA) seed-check $(2) $(1) all
	mkdir -p reports/$(2)
	cp build/char/$(2)/$(1).seed.md build/char/$(2)/$(1).A.stats build/char/$(2)/$(1).B.stats reports/$(2)/

# Both seed sets fitted again from the committed statistics, with no
# Monte Carlo run
refit-$(2)-$(1):
	$(PRODERA) refit $(1) $(2) A $(3)
	$(PRODERA) refit $(1) $(2) B $(3)
endef

$(foreach corner,$(CORNERS),$(foreach cell,$(CI_CELLS),$(eval $(call cell_rules,$(cell),$(corner),$(CI_CELLS)))))
$(foreach corner,$(CORNERS),$(foreach cell,$(RELEASE_CELLS),$(eval $(call cell_rules,$(cell),$(corner),$(CELLS)))))

build/liberty/prodera_%.lib: $(foreach cell,$(CI_CELLS),build/liberty/%/$(cell).lib)
	$(PRODERA) merge $* $(CI_CELLS)

build/liberty/release/prodera_%.lib: $(foreach cell,$(CELLS),build/liberty/%/$(cell).lib)
	$(PRODERA) merge-release $* $(CELLS)

# Copy the cell reports and the built library to their committed places
reports: all
	mkdir -p $(foreach corner,$(CORNERS),reports/$(corner)) liberty/release
	$(foreach corner,$(CORNERS),$(foreach cell,$(CELLS),cp build/char/$(corner)/$(cell).A.md reports/$(corner)/;))
	$(foreach corner,$(CORNERS),cp build/liberty/prodera_$(corner).lib liberty/;)
	$(foreach corner,$(CORNERS),cp build/liberty/release/prodera_$(corner).lib liberty/release/;)

# Unit tests, the CI sample and its sign-off
check: test
	$(MAKE) -j$(JOBS) ci-sample
	@$(MAKE) --no-print-directory pending
	$(TIMED) signoff run signoff/prodera-ci.toml

test:
	$(TIMED) tclsh tests/all.tcl

# The independent sigma benches and the sign-off configurations with their bounds
benches: build/liberty/prodera_$(CI_CORNER).lib
	$(PRODERA) benches $(CI_CORNER)

# The release sign-off of every cell and corner built, after the off-grid
# constraint gate of every cell outside the CI sample, whose records go
# under reports/ to be committed with the library. signoff 1.6c fails no
# item for a declared corner without a library, so the release stops on one
# itself.
release: all release-gates release-midpoints
	$(PRODERA) corners signoff/prodera.toml
	signoff run signoff/prodera.toml

# Every midpoint of every committed index, make check's list and the rest
release-midpoints: $(foreach corner,$(CORNERS),$(foreach cell,$(CELLS),release-midpoints-$(corner)-$(cell)))

# The committed constraint index of every cell and corner, refined afresh
refine: $(foreach corner,$(CORNERS),$(foreach cell,$(CELLS),refine-$(corner)-$(cell)))

release-gates: build/liberty/release/prodera_$(CI_CORNER).lib
	mkdir -p reports/$(CI_CORNER)
	$(foreach cell,$(RELEASE_CELLS),$(PRODERA) gate $(CI_CORNER) $(cell) $< reports/$(CI_CORNER)/$(cell).gate.txt &&) true

# The committed log of the release sign-off of the typical corner's models
release-report: all release-gates
	set -o pipefail; { echo "# signoff run signoff/prodera.toml --only liberty,reference,arcs,logic -v, prodera commit $$(git rev-parse --short=12 HEAD)"; \
		signoff run signoff/prodera.toml --only liberty,reference,arcs,logic -v; } 2>&1 | tee reports/release-$(CI_CORNER).txt

# The committed log of the CI sample's sign-off, whose figures the README quotes
ci-report: ci-sample
	set -o pipefail; { echo "# signoff run signoff/prodera-ci.toml -v, prodera commit $$(git rev-parse --short=12 HEAD)"; \
		signoff run signoff/prodera-ci.toml -v; } 2>&1 | tee reports/signoff-ci-$(CI_CORNER).txt

# Seed set B on every table of every cell and corner built
seed-check: $(foreach corner,$(CORNERS),$(foreach cell,$(CELLS),seed-check-$(corner)-$(cell)))

# The committed report of every sigma form tried on both seed sets of the
# cells of the sigma form issue, fitted again from their committed statistics
FORM_CELLS := sg13g2_inv_1 sg13g2_dfrbp_1 sg13g2_dfrbp_2 sg13g2_dlhrq_1
forms: $(foreach cell,$(FORM_CELLS),refit-$(CI_CORNER)-$(cell))
	$(PRODERA) forms $(CI_CORNER) $(FORM_CELLS)

# Direct runs of 1,000 samples at points off the sigma grid, each CELL:CASE:
# TRANSITION:LOAD held to the model of seed set A; their records make the
# committed report reports/CORNER/offgrid-sigma.md. The flip-flop's CLK to Q
# point is that of the CLK to Q bench; the inverter's lie where its output
# ramp turns from following the input to following the load, and so does
# the clock gate's at its second load
OFFGRID := sg13g2_dfrbp_1:clk_q_rise:0.6408:0.0648 sg13g2_inv_1:a_fall:1.5741:0.144 sg13g2_inv_1:a_rise:1.5741:0.144 \
	sg13g2_slgcp_1:clk_fall:1.8852:0.0038
offgrid_record = build/offgrid/$(CI_CORNER)-$(word 1,$(subst :, ,$(1)))-$(word 2,$(subst :, ,$(1))).txt
define offgrid_rule
$(call offgrid_record,$(1)): build/char/$(CI_CORNER)/$(word 1,$(subst :, ,$(1))).A.tcl signoff/pending
	$(PRODERA) offgrid $(CI_CORNER) $(subst :, ,$(1))
endef
$(foreach point,$(OFFGRID),$(eval $(call offgrid_rule,$(point))))
offgrid: $(foreach point,$(OFFGRID),$(call offgrid_record,$(point)))
	{ echo "# Direct Monte Carlo off the sigma grid at $(CI_CORNER)"; echo; \
		echo "Written by make offgrid from the records of bin/prodera offgrid, one a point, each 1,000 samples from its own seeds held to the sigma of seed set A's model within 20 % or 0.5 ps and to its written mean shift within three standard errors of the difference of the two means."; \
		$(foreach point,$(OFFGRID),echo; cat $(call offgrid_record,$(point));) } > reports/$(CI_CORNER)/offgrid-sigma.md

ci-sample: build/liberty/prodera_$(CI_CORNER).lib build/draws/$(CI_CORNER)-sg13g2_dfrbp_1.txt build/gate/$(CI_CORNER)-sg13g2_dfrbp_1.txt build/hand/$(CI_CORNER).txt

# Hand checks of a sample sigma and of a pin capacitance
build/hand/%.txt: build/liberty/prodera_%.lib
	$(PRODERA) hand $* $<

# Setup and hold of the written library held to direct searches off its index
build/gate/%-sg13g2_dfrbp_1.txt: build/liberty/prodera_%.lib
	$(PRODERA) gate $* sg13g2_dfrbp_1 $<

# Sample searches of 8 fixed draws held to full searches of the same draws,
# and the sigmas of the 10 draws of hold fall at the smallest transitions by
# both searches held to each other
build/draws/%-sg13g2_dfrbp_1.txt: build/run/%-sg13g2_dfrbp_1-nominal-delay/results.txt $(foreach pair,$(call pairs,sg13g2_dfrbp_1),build/run/%-sg13g2_dfrbp_1-nominal-constraint-$(pair)/results.txt) $(call calibration_results,%,sg13g2_dfrbp_1)
	$(PRODERA) draws check $* sg13g2_dfrbp_1

# The committed comparison of 40 draws
FLOP_NOMINAL := build/run/$(CI_CORNER)-sg13g2_dfrbp_1-nominal-delay/results.txt $(foreach pair,$(call pairs,sg13g2_dfrbp_1),build/run/$(CI_CORNER)-sg13g2_dfrbp_1-nominal-constraint-$(pair)/results.txt)
draws-report: $(FLOP_NOMINAL) $(call calibration_results,$(CI_CORNER),sg13g2_dfrbp_1)
	$(PRODERA) draws report $(CI_CORNER) sg13g2_dfrbp_1

# The committed studies of the start state and the output loads
studies: $(FLOP_NOMINAL)
	$(PRODERA) starts $(CI_CORNER) sg13g2_dfrbp_1
	$(PRODERA) loads $(CI_CORNER) sg13g2_dfrbp_1
	$(PRODERA) draw-starts $(CI_CORNER) sg13g2_dfrbp_1
	$(PRODERA) nominal conditioning sg13g2_slgcp_1 $(CI_CORNER)
	$(PRODERA) pulse $(CI_CORNER) sg13g2_slgcp_1

# The measured cost of make check, written to reports/budget.md with its
# three logs. Run it from an empty cache, pinned to the cores it is measured
# on (taskset -c 0,1 make budget)
budget:
	rm -rf build/budget
	mkdir -p build/budget
	env time -v -o build/budget/time.txt tclsh bin/prodera watch build/budget/memory.txt \
		$(MAKE) check TIMED="env time -a -o build/budget/times.txt -f '%e %C'"
	$(PRODERA) budget $(CI_CORNER) build/budget/time.txt build/budget/memory.txt build/budget/times.txt build/run $(CI_CELLS)

pending:
	@echo "Open items (signoff/pending):"
	@grep -v '^\s*#' signoff/pending | grep -v '^\s*$$'

clean:
	rm -rf build/run build/char build/liberty build/signoff build/draws build/gate build/hand
