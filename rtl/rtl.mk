# SystemVerilog logic of the slice: sources, lint, synthesis and the Icarus tests

RTL_TOP = slice_logic
RTL_SOURCES = \
	rtl/slice_pkg.sv \
	rtl/slice_sync.sv \
	rtl/slice_serializer.sv \
	rtl/slice_tx_word.sv \
	rtl/slice_rx_fifo.sv \
	rtl/slice_prbs_checker.sv \
	rtl/slice_offset_cal.sv \
	rtl/slice_margin_scan.sv \
	rtl/slice_word_align.sv \
	rtl/slice_sequencer.sv \
	rtl/slice_regs.sv \
	rtl/slice_logic.sv

RTL_BUILD = build/rtl
VERILATOR ?= verilator
IVERILOG ?= iverilog
VVP ?= vvp
YOSYS ?= yosys

ALL_TARGETS += $(RTL_BUILD)/slice_logic.v
TEST_TARGETS += rtl-lint synth rtl-loopback

.PHONY: rtl-lint synth reset-test rtl-loopback

rtl-lint: $(RTL_SOURCES)
	@mkdir -p $(RTL_BUILD)
	$(VERILATOR) --lint-only -Wall --quiet --top-module $(RTL_TOP) $(RTL_SOURCES)

synth: $(RTL_BUILD)/slice_logic.v

# Fails on any latch left after synthesis and, through check -assert, on multiple drivers.
$(RTL_BUILD)/slice_logic.v: $(RTL_SOURCES)
	@mkdir -p $(RTL_BUILD)
	TMPDIR=/tmp $(YOSYS) -q -l $(RTL_BUILD)/synth.log -p " \
		read_slang $(RTL_SOURCES) --top $(RTL_TOP); \
		synth -top $(RTL_TOP); \
		check -assert; \
		select -assert-none t:\$$*dlatch* t:\$$_DLATCH* t:\$$_SR_*; \
		tee -q -o $(RTL_BUILD)/synth_stat.txt stat; \
		write_verilog -noattr $@.tmp" || { rm -f $@.tmp; exit 1; }
	@mv $@.tmp $@
	@grep -m1 -E '^ +[0-9]+ +cells$$' $(RTL_BUILD)/synth_stat.txt | awk '{print "synth_cells = " $$1}'

# Prints the figure line; fails only when the simulation could not run.
reset-test: $(RTL_SOURCES) tests/logic/reset_tb.sv
	@mkdir -p $(RTL_BUILD)
	@$(IVERILOG) -g2012 -s reset_tb -o $(RTL_BUILD)/reset_tb.vvp $(RTL_SOURCES) \
		tests/logic/reset_tb.sv > $(RTL_BUILD)/reset_compile.log 2>&1 \
		|| { cat $(RTL_BUILD)/reset_compile.log; exit 1; }
	@$(VVP) -n $(RTL_BUILD)/reset_tb.vvp > $(RTL_BUILD)/reset_test.log 2>&1 \
		|| { cat $(RTL_BUILD)/reset_test.log; exit 1; }
	@grep -E '^reset_unknowns = [0-9]+$$' $(RTL_BUILD)/reset_test.log \
		|| { echo "reset-test: no figure line in $(RTL_BUILD)/reset_test.log"; exit 1; }

# Each run must end with "failures = 0".
LOOPBACK_RUNS = nominal extra=3 rxlat=0.4 rxlat=3.6 edge calfail norxclk coarselimit nolock \
	refclosed phaseclosed \
	timeout=1 timeout=2 timeout=3 timeout=4 timeout=5 timeout=6 timeout=7 timeout=8 timeout=9 \
	timeout=10

$(RTL_BUILD)/loopback_tb.vvp: $(RTL_SOURCES) tests/logic/loopback_tb.sv
	@mkdir -p $(RTL_BUILD)
	@$(IVERILOG) -g2012 -s loopback_tb -o $@ $(RTL_SOURCES) tests/logic/loopback_tb.sv \
		> $(RTL_BUILD)/loopback_compile.log 2>&1 \
		|| { cat $(RTL_BUILD)/loopback_compile.log; exit 1; }

rtl-loopback: $(RTL_BUILD)/loopback_tb.vvp
	@for run in $(LOOPBACK_RUNS); do \
		args=+$$run; [ $$run = nominal ] && args=; \
		log=$(RTL_BUILD)/loopback_$$(echo $$run | tr '=.' '__').log; \
		$(VVP) -n $< $$args > $$log 2>&1; \
		grep -q '^failures = 0$$' $$log \
			|| { echo "rtl-loopback $$run failed:"; grep -E 'FAIL|failures' $$log; \
				echo "see $$log"; exit 1; }; \
	done
