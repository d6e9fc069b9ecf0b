# Gull-Tail build.
#
# Each section adds itself to `all` and to `clean` (a double-colon rule, so
# every section can give clean a recipe of its own).

.PHONY: all
all:

# ---------------------------------------------------------------------------
# RTL: wake-up sequencer, compiled for ngspice's d_cosim (simulation="ivlng")
# ---------------------------------------------------------------------------
#
# The .vvp is plain Icarus output. ngspice's ivlng shim loads libvvp and its
# own VPI module (ivlng.vpi) from ngspice's library folder at run time, so the
# .vvp names no VPI module: compiling with `-m ivlng` fails, because iverilog
# itself loads the module and cannot resolve the shim's symbols.
# gt_seq instantiates the kit's clock gate (sky130_fd_sc_hd__dlclkp_1): Icarus
# takes its functional model from the kit under $(PDK_ROOT), as library files
# (only the cells used are elaborated).
#
#   make rtl              build/rtl/gt_seq_cosim.vvp
#   make check-seq-cosim  ngspice bench benches/seq_cosim_check.sp on it
#   make seq              the logic bench and reset test (benches/seq.sh, signoff's bench seq)

IVERILOG ?= iverilog
NGSPICE  ?= ngspice
ROOT     ?= $(CURDIR)

RTL_DIR  := build/rtl
RTL_SRC  := rtl/gt_seq.sv rtl/gt_seq_cosim.sv
RTL_TOP  := gt_seq_cosim
RTL_VVP  := $(RTL_DIR)/$(RTL_TOP).vvp
KIT_V    := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/verilog
KIT_VLIB := $(KIT_V)/primitives.v $(KIT_V)/sky130_fd_sc_hd.v

.PHONY: rtl check-seq-cosim seq
all: rtl
rtl: $(RTL_VVP)

$(RTL_VVP): $(RTL_SRC) | $(RTL_DIR)
	@test -n "$(PDK_ROOT)" || { echo "PDK_ROOT is not set" >&2; exit 1; }
	$(IVERILOG) -g2012 -Wall -DFUNCTIONAL -DUNIT_DELAY= -s $(RTL_TOP) -o $@ $(RTL_SRC) $(addprefix -l ,$(KIT_VLIB))

$(RTL_DIR):
	mkdir -p $@

# The deck reaches the .vvp through $ROOT (read from the environment by
# ngspice's control language); it prints seq_ok = 1 when every check passed.
# The counts (localparams N_*) are read from rtl/gt_seq.sv and reach the deck as
# control-language variables n_fs .. n_fade (ngspice -D).
SEQ_COUNTS := N_FS N_RDY N_RS N_BST N_FADE
seq_count   = $(shell sed -n 's/^ *localparam int $(1) *= *\([0-9][0-9]*\);.*/\1/p' rtl/gt_seq.sv)
SEQ_DEFS   := $(foreach c,$(SEQ_COUNTS),$(shell echo $(c) | tr A-Z a-z)=$(call seq_count,$(c)))

check-seq-cosim: $(RTL_VVP)
	@for d in $(SEQ_DEFS); do \
	  case $$d in *=[0-9]*) ;; *) echo "no count $$d in rtl/gt_seq.sv" >&2; exit 1;; esac; done
	ROOT='$(ROOT)' $(NGSPICE) $(addprefix -D ,$(SEQ_DEFS)) -b benches/seq_cosim_check.sp \
	  > $(RTL_DIR)/seq_cosim_check.log 2>&1
	@grep -E '^(fs_after_us|ready_after_us|fs2_after_us|bst_us|ready_fr_after_us|rs_after_ovr_us|rs_us|rs_bst_us|ready_rs_after_us|ch2_still|ok[123]|seq_ok) = ' $(RTL_DIR)/seq_cosim_check.log
	@grep -q '^seq_ok = 1' $(RTL_DIR)/seq_cosim_check.log

seq: | $(RTL_DIR)
	mkdir -p $(RTL_DIR)/seq
	SIGNOFF_DIR=$(RTL_DIR)/seq bash benches/seq.sh

.PHONY: clean
clean::
	rm -rf $(RTL_DIR)

# ---------------------------------------------------------------------------
# Bench netlists: the macro's top level with a 0 V source on each block's vdd,
# generated from design/gulltail.spice, for the supply bench's per-block currents
# ---------------------------------------------------------------------------
BENCH_DIR := build/bench

.PHONY: bench
all: bench
bench: $(BENCH_DIR)/gulltail_metered.spice

$(BENCH_DIR)/gulltail_metered.spice: design/gulltail.spice benches/metered.py
	mkdir -p $(BENCH_DIR)
	$(PYTHON) benches/metered.py design/gulltail.spice $@

clean::
	rm -rf $(BENCH_DIR)

# ---------------------------------------------------------------------------
# Tests of the measurements (gulltail/) on tests/cases/
# ---------------------------------------------------------------------------
PYTHON ?= python3

.PHONY: test
test:
	$(PYTHON) -m pytest -q tests

# ---------------------------------------------------------------------------
# Main job: the whole circuit at tt, wake-up and amplification, with the
# sequencer acting (signoff's function bench, no mismatch samples), its
# figures and a plot of the wake-up in build/run/function_tt.png
# ---------------------------------------------------------------------------
RUN_DIR := build/run

.PHONY: run
run: rtl layout
	signoff sim signoff/gulltail.toml function --corner tt --samples 0 --out $(RUN_DIR)/sim
	$(PYTHON) doc/plots.py function $(RUN_DIR)/sim/spec/function/tt/function.dat $(RUN_DIR)/function_tt.png

clean::
	rm -rf $(RUN_DIR)

# Datasheet plots (committed in doc/): ac, psrr and function benches at tt and the ac bench at
# every corner, extracted OTA core
PLOT_CORNERS := tt ss_cold ff_hot ff_hot_low
.PHONY: plots
plots: rtl layout
	signoff sim signoff/gulltail.toml ac psrr function --corner tt --samples 0 --out $(RUN_DIR)/plots
	$(PYTHON) doc/plots.py ac $(RUN_DIR)/plots/spec/ac/tt/ac.dat doc/ac_tt.png
	$(PYTHON) doc/plots.py psrr $(RUN_DIR)/plots/spec/psrr/tt/psrr.dat doc/psrr_tt.png
	$(PYTHON) doc/plots.py function $(RUN_DIR)/plots/spec/function/tt/function.dat doc/function_tt.png
	$(PYTHON) doc/plots.py timing $(RUN_DIR)/plots/spec/function/tt/function.dat doc/timing_tt.png
	for c in $(PLOT_CORNERS); do \
	  signoff sim signoff/gulltail.toml ac --corner $$c --samples 0 --out $(RUN_DIR)/plots_$$c || exit 1; \
	done
	$(PYTHON) doc/plots.py ac_corners doc/ac_corners.png $(foreach c,$(PLOT_CORNERS),$(c)=$(RUN_DIR)/plots_$(c)/spec/ac/$(c)/ac.dat)

# ---------------------------------------------------------------------------
# Layout: the OTA core drawn by layout/gt_ota.py (klayout.db), and its picture
# ---------------------------------------------------------------------------
#
#   make layout   build/gds/gt_ota.gds and doc/gt_ota_layout.png
#   signoff run signoff/gt_ota.toml   DRC, LVS, extraction and the core's own row
PYTHON_EXE ?= python3
GDS_DIR := build/gds

# always redrawn (about a second), so a changed script is never taken for an up-to-date GDS
.PHONY: layout
all: layout
layout:
	mkdir -p $(GDS_DIR)
	$(PYTHON_EXE) layout/gt_ota.py $(GDS_DIR)/gt_ota.gds doc/gt_ota_layout.png

clean::
	rm -rf $(GDS_DIR)

# ---------------------------------------------------------------------------
# Flow: gt_seq through the kit's stock OpenROAD flow (sky130hd), and its gates
# as SPICE for the supply bench
# ---------------------------------------------------------------------------
#
#   make flow   build/flow/ (the flow's folders, its sign-off timing) and
#               build/flow/gt_seq_gates.spice, which benches/supply.sp includes
#   signoff's bench `flow` runs the same script in its own folder
FLOW_OUT := build/flow
FLOW_SRC := rtl/gt_seq.sv flow/run.sh flow/config.mk flow/constraint.sdc flow/sta.tcl flow/gates_spice.py

.PHONY: flow
all: flow
flow: $(FLOW_OUT)/gt_seq_gates.spice

$(FLOW_OUT)/gt_seq_gates.spice: $(FLOW_SRC)
	bash flow/run.sh $(FLOW_OUT)

clean::
	rm -rf $(FLOW_OUT)

# ---------------------------------------------------------------------------
# Long runs, outside CI (their results are recorded in doc/datasheet.md)
# ---------------------------------------------------------------------------
#
#   make wake-long   three seconds from the wake-up at ff_hot, 10 mismatch samples: the end
#                    state of OUT - VREF and MID - RAW against the operating point
#   make corners-mismatch   ac, psrr and function with 10 samples at ss_cold and ff_hot_low
#   make recovery-long   channel 1's own recovery from a 10 ms overload of either sign, each corner
#   make model-long  the model fitted afresh at each corner (signoff's bench model), then on
#                    the model: THD against amplitude, the wake-up with the 5 mVpp 100 Hz input
#                    present, and a 64 s noise record; figures in build/long/model_*/long/*.txt,
#                    plots doc/model_thd.png, doc/wake_signal.png (ss_cold, the slowest
#                    recovery) and doc/noise.png
LONG_DIR := build/long
MODEL_CORNERS := tt ss_cold ff_hot ff_hot_low

.PHONY: wake-long corners-mismatch model-long recovery-long
wake-long: rtl layout
	signoff sim signoff/long/wake.toml wake_long --corner ff_hot --samples 10 --out $(LONG_DIR)/wake

# channel 1's own recovery from a 10 ms overload of either sign, two seconds, at each corner
recovery-long: rtl layout
	for c in $(MODEL_CORNERS); do \
	  signoff sim signoff/long/recovery.toml recovery_long --corner $$c --samples 0 --out $(LONG_DIR)/recovery_$$c || exit 1; \
	done

corners-mismatch: rtl layout
	for c in ss_cold ff_hot_low; do \
	  signoff sim signoff/gulltail.toml ac psrr function --corner $$c --samples 10 --out $(LONG_DIR)/cxm_$$c || exit 1; \
	done

model-long: rtl layout
	for c in $(MODEL_CORNERS); do \
	  signoff sim signoff/gulltail.toml model --corner $$c --samples 0 --out $(LONG_DIR)/model_$$c || exit 1; \
	  for run in thd wake noise; do \
	    $(PYTHON) model/long.py $$run $(LONG_DIR)/model_$$c/spec/model/$$c/params.json $(LONG_DIR)/model_$$c/long \
	      > $(LONG_DIR)/model_$$c/long_$$run.txt || exit 1; \
	  done; \
	done
	cat $(LONG_DIR)/model_*/long_*.txt
	$(PYTHON) doc/plots.py model_thd doc/model_thd.png $(foreach c,$(MODEL_CORNERS),$(c)=$(LONG_DIR)/model_$(c)/long/thd_amplitude.csv)
	$(PYTHON) doc/plots.py wake doc/wake_signal.png $(LONG_DIR)/model_ss_cold/long
	$(PYTHON) doc/plots.py noise doc/noise.png $(foreach c,$(MODEL_CORNERS),$(c)=$(LONG_DIR)/model_$(c)/spec/model/$(c))

clean::
	rm -rf $(LONG_DIR)

# ---------------------------------------------------------------------------
# Indirect against Miller compensation, outside CI: the product and a copy with
# tests/cases/miller_tuned.patch (Cc to the second-stage gate through Rz, tuned to the same
# pm_settle at tt) through the loop and psrr benches at every corner
# ---------------------------------------------------------------------------
#
#   make miller-compare   build/miller/compare.md (about 8 minutes on two cores)
MILLER_DIR := build/miller

.PHONY: miller-compare
miller-compare: rtl layout
	bash benches/compare_miller.sh $(MILLER_DIR)

clean::
	rm -rf $(MILLER_DIR)
