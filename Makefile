CONFIGS := $(wildcard signoff/*.toml)
SIGNOFF_CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))
BENCH ?= read
CORNER ?= tt_27C_1v80
# A whole-macro run holds about 4 GB, because every transistor instance carries its own copy of
# the kit's binned model cards, so the sign-off takes one job for each 6 GB of memory, at most one a core.
JOBS ?= $(shell awk -v cores=$$(nproc) '/MemTotal/ { jobs = int($$2 / 6000000); if (jobs > cores) jobs = cores; if (jobs < 1) jobs = 1; print jobs }' /proc/meminfo)

.PHONY: all generate layout sim signoff test pytest junctions vt-corners footer-sweep crossings clean

all: signoff

generate:
	python3 scripts/gen_achquad.py
	python3 scripts/gen_benches.py

PDK_ROOT ?= /opt/pdk
MAGIC_RC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

layout: build/layout/column_slice.gds

build/layout/column_slice.gds: $(wildcard layout/*.tcl)
	mkdir -p build/layout
	rm -f $@
	cd build/layout && magic -dnull -noconsole -rcfile $(MAGIC_RC) ../../layout/column_slice.tcl </dev/null
	test -s $@

# one bench at one corner, while designing
sim: layout
	signoff sim signoff/achquad.toml $(BENCH) --corner $(CORNER)

# The macro's configuration takes the jobs that memory allows. The other configurations, whose runs
# are small, run beside it on one job each, and their output is printed when they end.
signoff: layout
	@mkdir -p build; status=0; others=""; \
	for config in $(filter-out signoff/achquad.toml,$(SIGNOFF_CONFIGS)); do \
		name=$$(basename $$config .toml); \
		signoff run $$config -j 1 > build/$$name.signoff.log 2>&1 & others="$$others $$!:$$name"; \
	done; \
	signoff run signoff/achquad.toml -j $(JOBS) || status=1; \
	for other in $$others; do \
		wait $${other%%:*} || status=1; cat build/$${other#*:}.signoff.log; \
	done; exit $$status

pytest:
	python3 -m pytest -q tests

# every transistor that the sign-off's benches simulated carries its junction areas
junctions:
	python3 tests/check_junctions.py build/signoff

test: pytest signoff junctions

# development decks, run outside the sign-off at every locked corner
vt-corners:
	python3 scripts/dev_deck.py benches/dev/vt_corners.sp

footer-sweep:
	python3 scripts/dev_deck.py benches/dev/footer_sweep.sp --corner ff_105C_1v98

# shortest bench of each block at the crossing corners, nominal, outside CI
CROSSING_CORNERS ?= ss_105C_1v62 fs_105C_1v62 ff_105C_1v62 tt_n40C_1v80 tt_105C_1v80 ss_n40C_1v62_rc_low ff_105C_1v98_rc_high
CROSSING_BENCHES ?= snm write_trip sa_offset leakage word_read read

crossings: layout
	@status=0; for bench in $(CROSSING_BENCHES); do for corner in $(CROSSING_CORNERS); do \
		signoff sim benches/crossings.toml $$bench --corner $$corner --samples 0 -j 1 --out build/crossings/$$corner/$$bench || status=1; \
	done; done; exit $$status

# model bench at one corner on the working tree and on a copy with a planted fault, outside CI
MODEL_FAULT ?= footer_length_slip
MODEL_FAULT_OUT ?= build/model_fault
MODEL_LOG = spec/model/$(CORNER)/command.log

.PHONY: model-fault
model-fault: layout
	rm -rf $(MODEL_FAULT_OUT)
	mkdir -p $(MODEL_FAULT_OUT)/tree
	tar --exclude=./build --exclude=./.git -cf - . | tar -xf - -C $(MODEL_FAULT_OUT)/tree
	patch -p1 --no-backup-if-mismatch -d $(MODEL_FAULT_OUT)/tree < tests/faults/$(MODEL_FAULT).patch
	$(MAKE) -C $(MODEL_FAULT_OUT)/tree layout
	signoff sim signoff/achquad.toml model --corner $(CORNER) -j 1 --out $(MODEL_FAULT_OUT)/clean
	cd $(MODEL_FAULT_OUT)/tree && signoff sim signoff/achquad.toml model --corner $(CORNER) -j 1 --out build/model
	@printf '%-32s %12s %12s\n' $(CORNER) clean $(MODEL_FAULT)
	@awk -F' = ' 'FNR == NR { fault[$$1] = $$2; next } NF == 2 { printf "%-32s %12s %12s\n", $$1, $$2, ($$1 in fault) ? fault[$$1] : "-" }' \
		$(MODEL_FAULT_OUT)/tree/build/model/$(MODEL_LOG) $(MODEL_FAULT_OUT)/clean/$(MODEL_LOG)

# input setup and hold, and the shortest clock period and high phase, at the slow and fast corners, outside CI
TIMING_CORNERS ?= ss_n40C_1v62,ff_105C_1v98
TIMING_OUT ?= build/timing
TIMING_JOBS ?= 2

.PHONY: timing
timing: layout
	signoff sim benches/timing.toml input_timing clock_period --corner $(TIMING_CORNERS) -j $(TIMING_JOBS) --out $(TIMING_OUT)
	python3 scripts/timing_table.py $(TIMING_OUT)
	python3 tests/check_junctions.py $(TIMING_OUT)

clean:
	rm -rf build
