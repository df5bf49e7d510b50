# Imtide build and checks

BUILD ?= build/cmake
JOBS ?= $(shell nproc)
IMTIDE = $(BUILD)/bin/imtide
CORNERS = tt ss ff
STUDY_AGGRESSOR = BUFx4_ASAP7_75t_R
STUDY_VICTIM = INVx1_ASAP7_75t_R
STUDY_RECEIVER = INVx1_ASAP7_75t_R
CI_CELLS = INVx1_ASAP7_75t_R INVx2_ASAP7_75t_R BUFx4_ASAP7_75t_R NAND2x1_ASAP7_75t_R XOR2x1_ASAP7_75t_R
KINDS = INVx1 INVx2 BUFx4 NAND2x1 AOI22x1 XOR2x1 MAJx2
FLAVOURS = R L SL
FULL_CELLS = $(foreach flavour,$(FLAVOURS),$(foreach kind,$(KINDS),$(kind)_ASAP7_75t_$(flavour)))
SPEF_KINDS = NAND2x1 XOR2x1 MAJx2
PACKAGES = cmake g++ make patch libeigen3-dev libtomlplusplus-dev nlohmann-json3-dev libcli11-dev \
           libfmt-dev libgtest-dev zlib1g-dev libssl-dev ccache gnuplot-nox python3

# Kit locations of this machine, unless the caller gives others
export FLOW_HOME ?= /opt/orfs/flow
export PDK_ROOT ?= /opt/pdk

# ccache hits across copies of the project, such as the sign-off's fault builds
export CCACHE_BASEDIR := $(CURDIR)
export CCACHE_NOHASHDIR := 1

.PHONY: deps build bin testbin unit pending liberty mapping mapping-tests report-tests spef-reads studies signoff run test \
        full-liberty full-mapping full-spef-reads full-report full clean

# Install missing Debian packages
deps:
	@missing=$$(for p in $(PACKAGES); do dpkg-query -W -f='$${Status}\n' $$p 2>/dev/null | grep -q 'ok installed' || echo $$p; done); \
	if [ -n "$$missing" ]; then \
	  echo "deps: installing$$(printf ' %s' $$missing)"; \
	  if [ "$$(id -u)" = 0 ]; then SUDO=; else SUDO=sudo; fi; \
	  $$SUDO apt-get update -q && DEBIAN_FRONTEND=noninteractive $$SUDO apt-get install -y -q $$missing; \
	else echo "deps: all installed"; fi

build: deps
	cmake -S . -B $(BUILD) -DCMAKE_BUILD_TYPE=RelWithDebInfo
	cmake --build $(BUILD) -j $(JOBS)

# Build the command alone, as the sign-off's fault copies need it
bin: deps
	cmake -S . -B $(BUILD) -DCMAKE_BUILD_TYPE=RelWithDebInfo
	cmake --build $(BUILD) -j $(JOBS) --target imtide

# Build the unit tests alone, for the sign-off's fault on the segment list
testbin: deps
	cmake -S . -B $(BUILD) -DCMAKE_BUILD_TYPE=RelWithDebInfo
	cmake --build $(BUILD) -j $(JOBS) --target imtide_tests

unit: build
	$(BUILD)/bin/imtide_tests

# Refuse a pending list that would excuse an accuracy gate, because a
# SIGNOFF OPEN verdict exits 0
pending: build
	$(IMTIDE) pending

# Characterise the CI sample of driver cells and write each corner's Liberty
liberty: build
	@for corner in $(CORNERS); do \
	  echo "liberty: characterising the CI sample at $$corner"; \
	  $(IMTIDE) characterise --corner $$corner --cells $(CI_CELLS) --run char-ci-$$corner -j $(JOBS) || exit 1; \
	done

# Map the small design onto each written library and time it in OpenSTA
mapping: liberty
	synth/check_mapping

# Tests of the Liberty error tables' generators
report-tests:
	tests/tools/test_liberty_report.sh
	tests/tools/test_liberty_full_report.sh
	tests/tools/test_noise_forms_report.sh

# Read SPEF pairs with the CI sample's multi-input drivers over Imtide's Liberty
spef-reads: liberty
	@for corner in $(CORNERS); do \
	  for driver in NAND2x1_ASAP7_75t_R XOR2x1_ASAP7_75t_R; do \
	    echo "spef-reads: $$driver pair at $$corner"; \
	    $(IMTIDE) spef --corner $$corner --layer M4 --length 1000 --driver $$driver --receiver INVx1_ASAP7_75t_R \
	      --out build/spef/$$driver-$$corner > /dev/null || exit 1; \
	  done; \
	done

# Tests of the mapping check on made-up libraries
mapping-tests:
	tests/synth/run_tests.sh

# Run the CI studies, which fill the simulation cache that the sign-off reads
studies: liberty
	@for corner in $(CORNERS); do \
	  echo "studies: noise bench at $$corner"; \
	  $(IMTIDE) bench noise --corner $$corner --characterisation char-ci-$$corner --run ci-noise-$$corner -j $(JOBS) || exit 1; \
	done

signoff: pending studies liberty mapping spef-reads
	signoff run signoff/imtide.toml

# Characterise the study's cells, run the default study from their data, then
# write the SPEF of its two wires, whose Verilog drives both nets with the
# aggressor's cell, and read it into OpenSTA over a Liberty of those cells,
# kept apart from the CI sample's. The cell list goes through sort, which
# drops a cell named twice, because characterise refuses one.
run: build
	$(IMTIDE) characterise --corner tt --cells $(sort $(STUDY_AGGRESSOR) $(STUDY_VICTIM) $(STUDY_RECEIVER)) \
	  --run char-study-tt --library-folder build/lib-study -j $(JOBS)
	$(IMTIDE) study --corner tt --layer M7 --length 1000 --aggressor $(STUDY_AGGRESSOR) --victim $(STUDY_VICTIM) \
	  --receiver $(STUDY_RECEIVER) --characterisation char-study-tt -j $(JOBS)
	$(IMTIDE) spef --corner tt --layer M7 --length 1000 --driver $(STUDY_AGGRESSOR) --receiver $(STUDY_RECEIVER) \
	  --liberty build/lib-study/tt/imtide_asap7_tt.lib --out build/spef/study

# Characterise the whole library of 21 driver cells into build/lib-full
full-liberty: build
	@for corner in $(CORNERS); do \
	  echo "full-liberty: characterising 21 cells at $$corner"; \
	  $(IMTIDE) characterise --corner $$corner --cells $(FULL_CELLS) --run char-full-$$corner \
	    --library-folder build/lib-full -j $(JOBS) || exit 1; \
	done

# Map the small design onto each whole library and time it in OpenSTA
full-mapping: full-liberty
	synth/check_mapping --build build/full build/lib-full/*/imtide_asap7_*.lib

# Read SPEF pairs of the multi-input drivers of every flavour over the whole library
full-spef-reads: full-liberty
	@for corner in $(CORNERS); do \
	  for flavour in $(FLAVOURS); do \
	    for kind in $(SPEF_KINDS); do \
	      driver=$${kind}_ASAP7_75t_$$flavour; \
	      echo "full-spef-reads: $$driver pair at $$corner"; \
	      $(IMTIDE) spef --corner $$corner --layer M4 --length 1000 --driver $$driver \
	        --receiver INVx1_ASAP7_75t_$$flavour --liberty build/lib-full/$$corner/imtide_asap7_$$corner.lib \
	        --out build/full/spef/$$driver-$$corner > /dev/null || exit 1; \
	    done; \
	  done; \
	done

# Write the whole library's error tables and histograms from its sign-off
full-report:
	@mkdir -p build/reports/liberty_full
	tools/liberty_full_report --signoff build/signoff/imtide_full \
	  --runs build/reports/char-full-tt build/reports/char-full-ss build/reports/char-full-ff \
	  --plots build/reports/liberty_full --links liberty_full/ > build/reports/liberty_full.md

# Run the whole library at three corners: Liberty, mapping, SPEF, noise, sign-off
full: pending full-liberty full-mapping full-spef-reads
	@for corner in $(CORNERS); do \
	  echo "full: noise bench at $$corner"; \
	  $(IMTIDE) bench noise --corner $$corner --characterisation char-full-$$corner --sample tests/cases/noise_full.toml --run full-noise-$$corner -j $(JOBS) || exit 1; \
	done
	signoff run signoff/imtide_full.toml
	$(MAKE) full-report

test: unit mapping-tests report-tests signoff
	@echo "Open items in signoff/pending:"; awk '!/^[[:space:]]*(#|$$)/' signoff/pending

clean:
	rm -rf build
