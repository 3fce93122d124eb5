# Characterisation runs. `make sample` runs the CI sample, `make full` every cell and corner
# with its playback, `make check` the tests and sign-off.

ifneq ($(filter full,$(MAKECMDGOALS)),)
SET := full
endif
SET ?= sample
JOBS ?= sets/$(SET).jobs
BUILD := build
ZOSET := $(BUILD)/cmake/zoset
TESTS := $(BUILD)/cmake/zoset_tests
CACHE ?= $(BUILD)/cache
SHELL := /bin/bash

# Commit of the run, named in the header of every library and contour file
RUN_COMMIT := $(shell git rev-parse --short HEAD 2> /dev/null || echo unknown)$(shell git diff --quiet HEAD -- 2> /dev/null || echo ' with uncommitted changes')

# Job list: library:corner:cell:rule
JOB_LINES := $(shell awk '!/^\#/ && NF == 4 { print $$1 ":" $$2 ":" $$3 ":" $$4 }' $(JOBS))
field = $(word $(2),$(subst :, ,$(1)))
comma := ,
space := $(eval) $(eval)

# Results are the same whichever set asks for them, so the sets share them
RESULTS := $(BUILD)/results
LIBS := $(BUILD)/lib/$(SET)
CONTOURS := $(BUILD)/contours/$(SET)
PLAYBACK := $(BUILD)/playback/$(SET)

INVENTORY := $(BUILD)/inventory/inventory.json
POINTS_FILE := $(BUILD)/jobs/$(SET).mk
LOCKED := signoff/hd.limits.toml signoff/hdll.limits.toml signoff/hd-kit.limits.toml signoff/hdll-kit.limits.toml

.PHONY: all sample full netlists check zoset unit playback benchmark inventory sanitize clean reference-check
all: sample

# A step that fails leaves no target, so the next run repeats it
.DELETE_ON_ERROR:

zoset:
	cmake -S . -B $(BUILD)/cmake -DCMAKE_BUILD_TYPE=Release > /dev/null
	cmake --build $(BUILD)/cmake -j $$(nproc)

$(ZOSET) $(TESTS): zoset

# Digest of the binary. Its time changes only when the binary's content does, so every
# result made by an older binary is made again.
STAMP := $(BUILD)/zoset.sha256
$(STAMP): zoset
	@sha256sum $(ZOSET) | cmp -s - $@ || sha256sum $(ZOSET) > $@

# Kit inventory: headers, corners and grids that every job and library takes
$(INVENTORY): cells/plan.txt $(LOCKED) $(STAMP)
	$(ZOSET) inventory --plan cells/plan.txt --out $@ --doc $(BUILD)/inventory/inventory.rst \
		--delivered signoff/hd.limits.toml,signoff/hdll.limits.toml \
		--comparison signoff/hd-kit.limits.toml,signoff/hdll-kit.limits.toml

# The committed document must be what this kit gives
inventory: $(INVENTORY)
	cmp $(BUILD)/inventory/inventory.rst doc/inventory.rst || \
		{ echo "doc/inventory.rst differs from the kit's inventory; copy $(BUILD)/inventory/inventory.rst over it"; exit 1; }

# Constraint grid points of every job
$(POINTS_FILE): $(JOBS) $(wildcard cells/*.cell) $(INVENTORY) $(STAMP)
	@mkdir -p $(@D)
	$(ZOSET) points --jobs $(JOBS) --out $@

ifeq ($(filter clean zoset unit inventory check sanitize benchmark netlists,$(MAKECMDGOALS)),)
include $(POINTS_FILE)
endif

# Netlists: hdll converted from the kit's CDL, hd extracted by Magic from the kit's GDS
$(BUILD)/netlists/sky130_fd_sc_hdll/sky130_fd_sc_hdll__%.spice: $(STAMP)
	$(ZOSET) netlist --library sky130_fd_sc_hdll --cell $* --out $@

$(BUILD)/netlists/sky130_fd_sc_hd/sky130_fd_sc_hd__%.spice: magic/extract.tcl
	@mkdir -p $(@D)
	CELLS=$* OUT=$(@D) magic -dnull -noconsole -rcfile $$PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc \
		magic/extract.tcl > $(@D)/$*.log 2>&1 || { tail -20 $(@D)/$*.log; exit 1; }

# One job: a worker for each constraint grid point and data edge, and one for the delays
job_name = $(RESULTS)/$(call field,$(1),1)/$(call field,$(1),2)/$(call field,$(1),3)
job_points = $(POINTS.$(call field,$(1),1).$(call field,$(1),2).$(call field,$(1),3))
define worker
$(call job_name,$(1)).$(2)$(if $(3),.$(3)).json: $(BUILD)/netlists/$(call field,$(1),1)/$(call field,$(1),1)__$(call field,$(1),3).spice \
		cells/$(call field,$(1),3).cell decks/$(if $(filter delays,$(2)),delay,constraint).sp $(INVENTORY) $(STAMP)
	@mkdir -p $$(@D)
	$(ZOSET) characterise --library $(call field,$(1),1) --corner $(call field,$(1),2) --cell $(call field,$(1),3) \
		--rule $(call field,$(1),4) --part $(2) $(if $(3),--point $(3)) $(if $(filter delays,$(2)),,--cache $(CACHE)) \
		--out $$@ 2> $$(@:.json=.txt) || { tail -20 $$(@:.json=.txt); exit 1; }
RESULT_FILES += $(call job_name,$(1)).$(2)$(if $(3),.$(3)).json
endef
# The constraint grid points of one clock slew (a row of the grid) and one data edge share a
# worker, so that they share one model and deck load; each still writes its own result file
row_of = $(firstword $(subst -, ,$(1)))
job_rows = $(sort $(foreach point,$(call job_points,$(1)),$(call row_of,$(point))))
row_points = $(strip $(foreach point,$(call job_points,$(1)),$(if $(filter $(2),$(call row_of,$(point))),$(point))))
define group_worker
$(foreach point,$(call row_points,$(1),$(3)),$(call job_name,$(1)).$(2).$(point).json) &: \
		$(BUILD)/netlists/$(call field,$(1),1)/$(call field,$(1),1)__$(call field,$(1),3).spice \
		cells/$(call field,$(1),3).cell decks/constraint.sp $(INVENTORY) $(STAMP)
	@mkdir -p $$(@D)
	$(ZOSET) characterise --library $(call field,$(1),1) --corner $(call field,$(1),2) --cell $(call field,$(1),3) \
		--rule $(call field,$(1),4) --part $(2) --group $(subst $(space),$(comma),$(call row_points,$(1),$(3))) \
		--cache $(CACHE) --out $$(@D) 2> $(call job_name,$(1)).$(2).row-$(3).txt || \
		{ tail -20 $(call job_name,$(1)).$(2).row-$(3).txt; exit 1; }
RESULT_FILES += $(foreach point,$(call row_points,$(1),$(3)),$(call job_name,$(1)).$(2).$(point).json)
endef
# The falling edge and the slow rows take longest, so make starts them first
reverse = $(if $(1),$(call reverse,$(wordlist 2,$(words $(1)),$(1))) $(firstword $(1)))
define job
$(foreach edge,constraints-fall constraints-rise,$(foreach row,$(call reverse,$(call job_rows,$(1))),$(eval $(call group_worker,$(1),$(edge),$(row)))))
$(eval $(call worker,$(1),delays,))
endef
$(foreach line,$(JOB_LINES),$(eval $(call job,$(line))))

# One library per library and corner, from every cell of the set there that is not left out.
# A cell that misses an accuracy gate is left out (sets/left-out, with its reason on
# signoff/pending) and goes into a library of its own under left-out/, which playback and
# the measurement of its error read and which is never delivered.
LEFT_OUT := $(shell awk '!/^\#/ && NF == 3 { print $$1 ":" $$2 ":" $$3 }' sets/left-out)
left_out = $(filter $(1):$(2):$(3),$(LEFT_OUT))
LIBRARY_KEYS := $(sort $(foreach line,$(JOB_LINES),$(call field,$(line),1):$(call field,$(line),2):$(call field,$(line),4)))
cells_of = $(strip $(foreach line,$(JOB_LINES),$(if $(and $(filter $(call field,$(line),1),$(1)),$(filter $(call field,$(line),2),$(2)),$(if $(call left_out,$(1),$(2),$(call field,$(line),3)),$(3),$(if $(3),,yes))),$(call field,$(line),3))))
library_file = $(LIBS)/$(if $(2),left-out/)zoset_$(1).lib
job_library = $(call library_file,$(call field,$(1),1)__$(call field,$(1),2),$(call left_out,$(call field,$(1),1),$(call field,$(1),2),$(call field,$(1),3)))

# $(1) library key, $(2) empty for the delivered library, yes for the left-out one
define library
$(call library_file,$(call field,$(1),1)__$(call field,$(1),2),$(2)): $(filter $(RESULTS)/$(call field,$(1),1)/$(call field,$(1),2)/%,$(RESULT_FILES)) $(INVENTORY) $(STAMP) sets/left-out
	@mkdir -p $$(@D)
	$(ZOSET) library --library $(call field,$(1),1) --corner $(call field,$(1),2) \
		--cells $(subst $(space),$(comma),$(call cells_of,$(call field,$(1),1),$(call field,$(1),2),$(2))) --rule $(call field,$(1),3) \
		--results $(RESULTS)/$(call field,$(1),1)/$(call field,$(1),2) --run "make $(SET) at commit $(RUN_COMMIT)$(if $(2), (cells left out))" --out $$@ \
		$(if $(filter stable-window,$(call field,$(1),3)),--contours '$(CONTOURS)/$(if $(2),left-out/)zoset_$(call field,$(1),1)__$(call field,$(1),2).{cell}.csv')
LIBRARY_FILES += $(call library_file,$(call field,$(1),1)__$(call field,$(1),2),$(2))
endef
$(foreach key,$(LIBRARY_KEYS),$(foreach part,delivered left-out,$(if $(call cells_of,$(call field,$(key),1),$(call field,$(key),2),$(filter left-out,$(part))),$(eval $(call library,$(key),$(if $(filter left-out,$(part)),yes))))))

# Playback of every grid point against its written library, each in a fresh process and at the
# time step that the point's characterisation chose
define playback_point
$(PLAYBACK)/$(call field,$(1),1)/$(call field,$(1),2)/$(call field,$(1),3).$(2).txt: $(call job_library,$(1)) \
		$(call job_name,$(1)).constraints-rise.$(2).json $(call job_name,$(1)).constraints-fall.$(2).json $(INVENTORY) $(STAMP)
	@mkdir -p $$(@D)
	$(ZOSET) playback --library $(call field,$(1),1) --corner $(call field,$(1),2) --cell $(call field,$(1),3) \
		--rule $(call field,$(1),4) --point $(2) --liberty $$< --out $$@ \
		--results $(RESULTS)/$(call field,$(1),1)/$(call field,$(1),2) \
		$(if $(filter stable-window,$(call field,$(1),4)),--contours $(CONTOURS)/$(if $(call left_out,$(call field,$(1),1),$(call field,$(1),2),$(call field,$(1),3)),left-out/)zoset_$(call field,$(1),1)__$(call field,$(1),2).$(call field,$(1),3).csv)
PLAYBACK_FILES += $(PLAYBACK)/$(call field,$(1),1)/$(call field,$(1),2)/$(call field,$(1),3).$(2).txt
endef
$(foreach line,$(JOB_LINES),$(foreach point,$(call job_points,$(line)),$(eval $(call playback_point,$(line),$(point)))))

# Convergence of the step check's reference step: one grid point (the slowest clock, the fastest
# data) of each job of the set, both data edges, read at 1, 0.5 and 0.25 ps
REFERENCE := $(BUILD)/reference
define reference_point
$(REFERENCE)/$(call field,$(1),1)/$(call field,$(1),2)/$(call field,$(1),3).$(2).json: \
		$(BUILD)/netlists/$(call field,$(1),1)/$(call field,$(1),1)__$(call field,$(1),3).spice \
		cells/$(call field,$(1),3).cell decks/constraint.sp $(INVENTORY) $(STAMP)
	@mkdir -p $$(@D)
	$(ZOSET) characterise --library $(call field,$(1),1) --corner $(call field,$(1),2) --cell $(call field,$(1),3) \
		--rule $(call field,$(1),4) --part reference-check --point $(2) --out $$@ 2> $$(@:.json=.txt) || { tail -20 $$(@:.json=.txt); exit 1; }
REFERENCE_FILES += $(REFERENCE)/$(call field,$(1),1)/$(call field,$(1),2)/$(call field,$(1),3).$(2).json
endef
$(foreach line,$(JOB_LINES),$(eval $(call reference_point,$(line),2-0)))

reference-check: $(REFERENCE_FILES)
	git rev-parse --short HEAD > $(REFERENCE)/commit.txt 2> /dev/null || echo "no commit" > $(REFERENCE)/commit.txt

sample: $(LIBRARY_FILES)

playback: $(PLAYBACK_FILES)

full: $(LIBRARY_FILES) $(PLAYBACK_FILES)

# Netlists of every cell of the set, which signoff simulates
netlists: $(sort $(foreach line,$(JOB_LINES),$(BUILD)/netlists/$(call field,$(line),1)/$(call field,$(line),1)__$(call field,$(line),3).spice))

unit: zoset
	scripts/unit.sh

check:
	scripts/check.sh

clean:
	rm -rf $(BUILD)

benchmark: zoset
	scripts/benchmark.sh

# Unit tests built with the address and undefined-behaviour sanitizers
sanitize:
	cmake -S . -B $(BUILD)/sanitize -DCMAKE_BUILD_TYPE=Release -DZOSET_SANITIZE=ON > /dev/null
	cmake --build $(BUILD)/sanitize -j $$(nproc) --target zoset_tests
