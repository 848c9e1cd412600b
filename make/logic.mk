# Band calibration logic

LOGIC_BUILD   := build/logic
LOGIC_RUN     := build/run-logic
LOGIC_RTL     := rtl/band_cal.sv
LOGIC_IVERILOG := iverilog -g2012 -Wall

.PHONY: logic logic-test logic-smoke

# Icarus images loaded by d_cosim
logic: $(LOGIC_BUILD)/band_cal_cosim.vvp $(LOGIC_BUILD)/band_cal_pair_cosim.vvp

$(LOGIC_BUILD)/%.vvp: rtl/%.sv $(LOGIC_RTL)
	@mkdir -p $(@D)
	$(LOGIC_IVERILOG) -s $* -o $@ $< $(LOGIC_RTL)

# Testbenches of the logic, as the logic bench runs them
logic-test:
	$(PYTHON) benches/logic.py

# ngspice run of benches/cosim_smoke.sp, which finds the image at ../logic
logic-smoke: logic
	@mkdir -p $(LOGIC_RUN)
	cd $(LOGIC_RUN) && ngspice -b ../../benches/cosim_smoke.sp > cosim_smoke.log 2>&1 || { tail -20 cosim_smoke.log; exit 1; }
	@grep -E 'search_time|final_code|cosim smoke' $(LOGIC_RUN)/cosim_smoke.log
	@grep -q 'cosim smoke: pass' $(LOGIC_RUN)/cosim_smoke.log
