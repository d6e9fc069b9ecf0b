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
#
#   make rtl              build/rtl/gt_seq_cosim.vvp
#   make check-seq-cosim  ngspice bench benches/seq_cosim_check.sp on it

IVERILOG ?= iverilog
NGSPICE  ?= ngspice
ROOT     ?= $(CURDIR)

RTL_DIR  := build/rtl
RTL_SRC  := rtl/gt_seq.sv rtl/gt_seq_cosim.sv
RTL_TOP  := gt_seq_cosim
RTL_VVP  := $(RTL_DIR)/$(RTL_TOP).vvp

.PHONY: rtl check-seq-cosim
all: rtl
rtl: $(RTL_VVP)

$(RTL_VVP): $(RTL_SRC) | $(RTL_DIR)
	$(IVERILOG) -g2012 -Wall -s $(RTL_TOP) -o $@ $(RTL_SRC)

$(RTL_DIR):
	mkdir -p $@

# The deck reaches the .vvp through $ROOT (read from the environment by
# ngspice's control language); it prints seq_ok = 1 when every check passed.
check-seq-cosim: $(RTL_VVP)
	ROOT='$(ROOT)' $(NGSPICE) -b benches/seq_cosim_check.sp > $(RTL_DIR)/seq_cosim_check.log 2>&1
	@grep -E '^(fs_fall_us|fs_after_us|ready_after_us|seq_ok) = ' $(RTL_DIR)/seq_cosim_check.log
	@grep -q '^seq_ok = 1' $(RTL_DIR)/seq_cosim_check.log

.PHONY: clean
clean::
	rm -rf $(RTL_DIR)

# ---------------------------------------------------------------------------
