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

# Each run must end with "failures = 0". A run's options are joined by commas (latency,pipe=0
# runs with +latency +pipe=0).
LOOPBACK_RUNS = nominal extra=3 rxlat=0.4 rxlat=3.6 edge wide refbelow calfail samemaster \
	norxclk rxclk=4 rxclk=2 coarselimit eyeclosed stuck stuckref refclosed phaseclosed \
	timeout=1 timeout=2 timeout=3 timeout=4 timeout=5 timeout=6 timeout=7 timeout=8 timeout=9 \
	timeout=10 latency latency,rxlat=3.6 latency,pipe=0 latency,pipe=1

$(RTL_BUILD)/loopback_tb.vvp: $(RTL_SOURCES) tests/logic/loopback_tb.sv
	@mkdir -p $(RTL_BUILD)
	@$(IVERILOG) -g2012 -s loopback_tb -o $@ $(RTL_SOURCES) tests/logic/loopback_tb.sv \
		> $(RTL_BUILD)/loopback_compile.log 2>&1 \
		|| { cat $(RTL_BUILD)/loopback_compile.log; exit 1; }

# One word cycle more receive pipeline on one die must add exactly one cycle to that die's
# latency and none to the other's, and the worst of the two must follow.
rtl-loopback: $(RTL_BUILD)/loopback_tb.vvp
	@for run in $(LOOPBACK_RUNS); do \
		args=+$$(echo $$run | sed 's/,/ +/g'); [ $$run = nominal ] && args=; \
		log=$(RTL_BUILD)/loopback_$$(echo $$run | tr '=.,' '___').log; \
		$(VVP) -n $< $$args > $$log 2>&1; \
		grep -q '^failures = 0$$' $$log \
			|| { echo "rtl-loopback $$run failed:"; grep -E 'FAIL|failures' $$log; \
				echo "see $$log"; exit 1; }; \
	done
	@figure() { v=$$(sed -n "s/^$$2 = \([0-9][0-9]*\)$$/\1/p" $(RTL_BUILD)/loopback_$$1.log); \
		[ -n "$$v" ] || { echo "rtl-loopback: no $$2 in loopback_$$1.log" >&2; exit 1; }; \
		echo $$v; }; \
	base_l=$$(figure latency latency_l) && base_r=$$(figure latency latency_r) && \
	l0=$$(figure latency_pipe_0 latency_l) && r0=$$(figure latency_pipe_0 latency_r) && \
	w0=$$(figure latency_pipe_0 latency) && \
	l1=$$(figure latency_pipe_1 latency_l) && r1=$$(figure latency_pipe_1 latency_r) && \
	w1=$$(figure latency_pipe_1 latency) && \
	worst=$$(figure latency latency) && slow=$$(figure latency_rxlat_3_6 latency) && \
	max() { [ $$1 -gt $$2 ] && echo $$1 || echo $$2; } && \
	[ $$l0 -eq $$((base_l + 1)) ] && [ $$r0 -eq $$base_r ] && \
	[ $$r1 -eq $$((base_r + 1)) ] && [ $$l1 -eq $$base_l ] && \
	[ $$w0 -eq $$(max $$l0 $$r0) ] && [ $$w1 -eq $$(max $$l1 $$r1) ] && \
	[ $$worst -eq $$(max $$base_l $$base_r) ] \
		|| { echo "rtl-loopback: latency $$base_l $$base_r, with a die's pipeline one word" \
			"longer $$l0 $$r0 (worst $$w0) and $$l1 $$r1 (worst $$w1)"; exit 1; }; \
	echo "latency = $$(max $$worst $$slow) word cycles from a code change to the checker"
