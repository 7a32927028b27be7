RTL_BUILD := build/rtl
# TDC taps of the product
NT := 80
RTL_SOURCES := rtl/cs_pkg.sv rtl/cs_clock_root.sv rtl/cs_clock_gate.sv rtl/cs_serial.sv rtl/cs_pd.sv rtl/cs_filter.sv rtl/cs_norm.sv \
               rtl/cs_aluc.sv rtl/cs_cal.sv rtl/cs_seq.sv rtl/cs_regs.sv rtl/catch_step_ctrl.sv
RTL_BENCHES := tb_pd tb_filter tb_loop tb_reset
RTL_MODELS := tb/cs_ckv_model.sv
RTL_CASES := tests/cases/phase_decode_cases.csv
RTL_LOGS := $(addprefix $(RTL_BUILD)/,$(addsuffix .log,$(RTL_BENCHES)))

.PHONY: rtl-lint rtl-test logic-reset logic-bench rtl-synth

# the closed-loop bench around the fitted models, judged by its failures figure
LOGIC_MODELS := models/cs_dco_model.sv models/cs_tdc_model.sv models/cs_vpa_model.sv
LOGIC_FITS := models/fit_tt_25C_1v20.svh models/fit_ss_125C_1v14.svh models/fit_ff_m40C_1v26.svh

$(RTL_BUILD):
	mkdir -p $@

# a bench passes only on a zero exit and its own "failures = 0" line
$(RTL_LOGS): $(RTL_BUILD)/%.log: tb/%.sv $(RTL_SOURCES) $(RTL_MODELS) tb/cs_bus.svh tb/cs_trace.svh $(RTL_CASES) | $(RTL_BUILD)
	iverilog -g2012 -Wall -Itb -P$*.NT=$(NT) -o $(RTL_BUILD)/$*.vvp $(RTL_SOURCES) $(RTL_MODELS) $<
	vvp -n $(RTL_BUILD)/$*.vvp +cases=$(RTL_CASES) > $@.partial || { cat $@.partial; exit 1; }
	grep -qx 'failures = 0' $@.partial || { cat $@.partial; exit 1; }
	mv $@.partial $@

$(RTL_BUILD)/tb_catch_step.log: tb/tb_catch_step.sv $(RTL_SOURCES) $(LOGIC_MODELS) $(LOGIC_FITS) tb/cs_bus.svh tb/cs_fitted.svh tb/cs_trace.svh \
                                | $(RTL_BUILD)
	iverilog -g2012 -Wall -Itb -Imodels -Ptb_catch_step.NT=$(NT) -o $(RTL_BUILD)/tb_catch_step.vvp \
	  $(RTL_SOURCES) $(LOGIC_MODELS) $<
	vvp -n $(RTL_BUILD)/tb_catch_step.vvp > $@.partial || { cat $@.partial; exit 1; }
	grep -Eq '^failures = [0-9]+$$' $@.partial || { cat $@.partial; exit 1; }
	mv $@.partial $@

logic-bench: $(RTL_BUILD)/tb_reset.log $(RTL_BUILD)/tb_catch_step.log
	@grep -E '^unknown_outputs = [0-9]+$$' $(RTL_BUILD)/tb_reset.log
	@grep -E ': FAIL ' $(RTL_BUILD)/tb_catch_step.log || true
	@grep -E '^failures = [0-9]+$$' $(RTL_BUILD)/tb_catch_step.log

rtl-lint:
	verilator --lint-only -Wall -GNT=$(NT) --top-module catch_step_ctrl $(RTL_SOURCES)
	@echo "rtl_lint = clean"

rtl-test: $(RTL_LOGS)
	@for bench in $(RTL_BENCHES); do \
	  echo "$$bench: $$(grep -E '^failures = ' $(RTL_BUILD)/$$bench.log)"; \
	done

logic-reset: $(RTL_BUILD)/tb_reset.log
	@grep -E '^unknown_outputs = [0-9]+$$' $<

rtl-synth: | $(RTL_BUILD)
	yosys -q -l $(RTL_BUILD)/synth.log -p "read_slang -G NT=$(NT) $(RTL_SOURCES); synth -top catch_step_ctrl; stat" > /dev/null
	@cells=$$(grep -E '^ +[0-9]+ +cells$$' $(RTL_BUILD)/synth.log | tail -n 1 | awk '{print $$1}'); \
	  test -n "$$cells" || { echo "rtl-synth: no cell count in $(RTL_BUILD)/synth.log"; exit 1; }; \
	  echo "rtl_cells = $$cells"
