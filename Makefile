XSCHEM ?= xschem
MAGIC ?= magic
KLAYOUT ?= klayout
IVERILOG ?= iverilog
PYTHON ?= python3
BUILD := build
CELLS := bitcell replica_cell precharge col_mux write_driver sense_amp nand2 inverter wl_driver wl_underdrive buffer delay_cell nor2 detector row_gate done_gate dl_precharge
NETLISTS := $(CELLS:%=$(BUILD)/xschem/%.spice)
COSIM := $(BUILD)/cosim/pattern.vvp $(BUILD)/cosim/unique.vvp $(BUILD)/cosim/slice.vvp $(BUILD)/cosim/skew.vvp $(BUILD)/cosim/rows.vvp
GENERATED := spice/array.spice spice/array_loads.spice benches/state_macro.spice benches/state_array.spice benches/state_slice.spice benches/state_slice_checkerboard.spice
CONFIGS := $(wildcard signoff/*.toml)
RTL := rtl/sram_seq.sv
RECORDS := $(BUILD)/records
RECORD_CORNERS := tt ss_cold ff_hot sf_cold fs_hot
TRAFFIC := 20000

.PHONY: all build netlists cosim generated layout plots pattern unit test signoff alias-copy leg-skew march traffic datasheet-sweeps datasheet-plots clean

all: build pattern

build: netlists cosim generated layout

# NETLISTS
netlists: $(NETLISTS)

# Parallel xschem runs can exit 1 or cut a netlist short without a .xschem folder and a memory undo.
$(BUILD)/xschem/%.spice: xschem/%.sch xschem/xschemrc
	@mkdir -p $(dir $@) $(HOME)/.xschem
	$(XSCHEM) -n -s -q -x --rcfile xschem/xschemrc --tcl 'set undo_type memory' -o $(abspath $(dir $@)) $<
	@test -s $@

# COSIMULATION
cosim: $(COSIM)

# Each bench mode is sram_bench.sv built with its define, the name in capitals; pattern has none.
$(BUILD)/cosim/%.vvp: $(RTL) benches/sram_bench.sv
	@mkdir -p $(dir $@)
	$(IVERILOG) -g2012 $(if $(filter pattern,$*),,-D$(shell echo $* | tr a-z A-Z)) -o $@ $^

# LAYOUT
# Magic writes every cell of the slice into build/layout, where the sign-off configurations read them.
layout: $(BUILD)/layout/column_slice.mag

$(BUILD)/layout/column_slice.mag: layout/slice.tcl
	@mkdir -p $(dir $@)
	rm -f $(dir $@)*.mag
	cd $(dir $@) && $(MAGIC) -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc $(abspath $<) </dev/null
	@test -s $@

# Layout pictures for the datasheet, from the GDS that Magic writes beside the cells.
plots: layout
	$(KLAYOUT) -zz -r scripts/layout_png.py -rd gds=$(BUILD)/layout/column_slice.gds -rd out=doc

# GENERATED NETLISTS
# The outputs are committed; this rule fails if they no longer match their generator.
generated: scripts/gen_array.py
	$(PYTHON) scripts/gen_array.py
	git diff --exit-code -- $(GENERATED)

# RUNS
pattern: build
	signoff sim signoff/sram.toml pattern --corner tt

unit:
	$(PYTHON) -m pytest -q tests

signoff: build
	@for config in $(CONFIGS); do \
	    case $$config in *.limits.toml) continue ;; esac; \
	    signoff run $$config || exit 1; \
	done

test: build unit signoff
	@echo "Open items (signoff/pending):"
	@cat signoff/pending

# EXPERIMENT COPIES
# Each patches a copy of the tree in build/copies, outside make test.
alias-copy: build
	$(PYTHON) scripts/copies.py alias

leg-skew: build
	$(PYTHON) scripts/copies.py leg-skew

# MODEL RECORDS
# March C- and random traffic on the timed model, too long for CI. Each corner's parameters come
# from its own model_fit run, tagged with the commit it ran on. A run's counts go into
# build/records/TEST.txt, and the target fails after the table when any testbench failed.
# signoff sim also exits non-zero when model_agreement misses, so a fit
# counts as run when its log ends with the last figure that model/fit.py prints.
$(RECORDS)/%/params.txt: model/fit.py model/fit_tb.sv model/sram_model.sv $(RTL) | build
	-signoff sim signoff/sram.toml model_fit --corner $* -j 1 --out $(RECORDS)/$*
	tail -n 1 $(RECORDS)/$*/spec/model_fit/$*/command.log | grep -q '^refused_codes = '
	git describe --always --dirty > $(RECORDS)/$*/commit
	cp $(RECORDS)/$*/spec/model_fit/$*/params.txt $@

$(RECORDS)/records.vvp: model/records_tb.sv model/sram_model.sv $(RTL)
	@mkdir -p $(dir $@)
	$(IVERILOG) -g2012 -o $@ $^

# $(1) test, $(2) corners, $(3) codes, $(4) plusargs
define records
	@mkdir -p $(RECORDS)/$(1)
	@status=0; \
	printf '%-8s %-4s %8s %8s %6s %7s %s\n' corner code writes reads errors x_reads params > $(RECORDS)/$(1).txt; \
	for corner in $(2); do \
	    if [ $$corner = untimed ]; then params=; commit=-; \
	    else params=+params=$(RECORDS)/$$corner/params.txt; commit=$$(cat $(RECORDS)/$$corner/commit); fi; \
	    for code in $(3); do \
	        log=$(RECORDS)/$(1)/$$corner-$$code.log; \
	        vvp -n $(RECORDS)/records.vvp $$params +code=$$code $(4) > $$log 2>&1 || status=1; \
	        awk -v corner=$$corner -v code=$$code -v commit=$$commit \
	            '$$2 == "=" { value[$$1] = $$3 } \
	             END { printf "%-8s %-4s %8s %8s %6s %7s %s\n", corner, code, value["writes"], value["reads"], \
	                   value["errors"], value["x_reads"], commit; exit !("x_reads" in value) }' \
	            $$log >> $(RECORDS)/$(1).txt || status=1; \
	    done; \
	done; \
	cat $(RECORDS)/$(1).txt; \
	exit $$status
endef

march: $(RECORD_CORNERS:%=$(RECORDS)/%/params.txt) $(RECORDS)/records.vvp
	$(call records,march,untimed $(RECORD_CORNERS),0 1 2 3 4 5 6 7,+march)

traffic: $(RECORD_CORNERS:%=$(RECORDS)/%/params.txt) $(RECORDS)/records.vvp
	$(call records,traffic,untimed $(RECORD_CORNERS),3,+traffic=$(TRAFFIC) +seed=1)

# DATASHEET
# The sweeps are not sign-off runs. Five mismatch samples a point keep them to about 40 minutes
# on two cores, so their worst case is milder than that of the 30-sample rows.
# Rows judged away from their own supply or code can miss (snm_gain below code 011), so signoff's
# exit 1 is accepted. A run that printed no figure still stops datasheet-plots.
SWEEPS ?= $(BUILD)/sweeps
SWEEP_CORNERS ?= tt,sf_cold,fs_hot
SWEEP_SAMPLES ?= 5
SWEEP_JOBS ?= 2
SWEEP_NAME = make datasheet-sweeps on commit $$(git describe --always --dirty), $(SWEEP_CORNERS)
DATASHEET_RUN ?=
DATASHEET_NAME ?=

datasheet-sweeps: build
	signoff sim signoff/sram.toml read_snm write_margin --corner $(SWEEP_CORNERS) --at vdd=1.4,1.6,1.8,1.95 --samples $(SWEEP_SAMPLES) -j $(SWEEP_JOBS) --out $(SWEEPS)/supply; test $$? -le 1
	echo "$(SWEEP_NAME)" > $(SWEEPS)/supply/run.txt
	signoff sim signoff/sram.toml read_snm --corner $(SWEEP_CORNERS) --at code2=0,1 --at code1=0,1 --at code0=0,1 --samples $(SWEEP_SAMPLES) -j $(SWEEP_JOBS) --out $(SWEEPS)/codes; test $$? -le 1
	echo "$(SWEEP_NAME)" > $(SWEEPS)/codes/run.txt

datasheet-plots:
	@test -n "$(DATASHEET_RUN)" || { echo "set DATASHEET_RUN to the spec folder of a sign-off run"; exit 1; }
	$(PYTHON) scripts/datasheet_plots.py $(DATASHEET_RUN) --sweeps $(SWEEPS) --out doc $(if $(DATASHEET_NAME),--name "$(DATASHEET_NAME)")

clean:
	rm -rf $(BUILD)
