# lavra-scan RTL: the sequencer for d_cosim, its lint and its Icarus testbench

IVERILOG  ?= iverilog
VVP       ?= vvp
VERILATOR ?= verilator

RTL_SRC   := rtl/sequencer.sv
RTL_TB    := rtl/tb/sequencer_tb.sv
RTL_BUILD := build/rtl

.PHONY: rtl rtl-lint rtl-check

rtl: $(RTL_BUILD)/sequencer.vvp

# d_cosim needs the sequencer alone as the top module.
$(RTL_BUILD)/sequencer.vvp: $(RTL_SRC)
	@mkdir -p $(RTL_BUILD)
	$(IVERILOG) -g2012 -Wall -s sequencer -o $@ $(RTL_SRC)

# Verilator and Icarus lint, both silent
rtl-lint:
	@mkdir -p $(RTL_BUILD)
	$(VERILATOR) --lint-only -Wall $(RTL_SRC)
	@$(IVERILOG) -g2012 -Wall -s sequencer -o $(RTL_BUILD)/lint.vvp $(RTL_SRC) \
	  > $(RTL_BUILD)/lint.log 2>&1; rc=$$?; cat $(RTL_BUILD)/lint.log; \
	  test $$rc -eq 0 && test ! -s $(RTL_BUILD)/lint.log

# Compiled on every call in a folder of its own, so that parallel runs share no files. Exits
# non-zero only when the testbench does not compile or run to its end; failures = N is its figure.
rtl-check:
	@mkdir -p $(RTL_BUILD)
	@d=$$(mktemp -d $(RTL_BUILD)/check.XXXXXX) || exit 1; \
	  $(IVERILOG) -g2012 -Wall -s sequencer_tb -o $$d/sequencer_tb.vvp $(RTL_TB) $(RTL_SRC) \
	    || { rm -rf $$d; exit 1; }; \
	  $(VVP) -n $$d/sequencer_tb.vvp > $$d/rtl-check.log 2>&1; rc=$$?; \
	  cat $$d/rtl-check.log; cp $$d/rtl-check.log $(RTL_BUILD)/rtl-check.log; \
	  n=$$(grep -c '^failures = [0-9][0-9]*$$' $$d/rtl-check.log); rm -rf $$d; \
	  if [ $$rc -ne 0 ]; then echo "rtl-check: vvp exited with $$rc" >&2; exit 1; fi; \
	  if [ "$$n" -ne 1 ]; then echo "rtl-check: the testbench did not run to its end" >&2; exit 1; fi

# The column ADC's logic: Verilator and Icarus lint (both silent), then its Icarus testbench as
# rtl-check runs the sequencer's; failures = N is its figure.
ADC_SRC := rtl/adc.sv
ADC_TB  := rtl/tb/adc_tb.sv

.PHONY: adc-check

adc-check:
	@mkdir -p $(RTL_BUILD)
	@d=$$(mktemp -d $(RTL_BUILD)/adc.XXXXXX) || exit 1; \
	  $(VERILATOR) --lint-only -Wall $(ADC_SRC) > $$d/lint.log 2>&1 \
	    || { cat $$d/lint.log; rm -rf $$d; exit 1; }; \
	  $(IVERILOG) -g2012 -Wall -s adc -o $$d/adc.vvp $(ADC_SRC) > $$d/lint.log 2>&1; rc=$$?; \
	  if [ $$rc -ne 0 ] || [ -s $$d/lint.log ]; then cat $$d/lint.log; rm -rf $$d; exit 1; fi; \
	  $(IVERILOG) -g2012 -Wall -s adc_tb -o $$d/adc_tb.vvp $(ADC_TB) $(ADC_SRC) \
	    || { rm -rf $$d; exit 1; }; \
	  $(VVP) -n $$d/adc_tb.vvp > $$d/adc-check.log 2>&1; rc=$$?; \
	  cat $$d/adc-check.log; cp $$d/adc-check.log $(RTL_BUILD)/adc-check.log; \
	  n=$$(grep -c '^failures = [0-9][0-9]*$$' $$d/adc-check.log); rm -rf $$d; \
	  if [ $$rc -ne 0 ]; then echo "adc-check: vvp exited with $$rc" >&2; exit 1; fi; \
	  if [ "$$n" -ne 1 ]; then echo "adc-check: the testbench did not run to its end" >&2; exit 1; fi
