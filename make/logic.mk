# Band calibration logic

LOGIC_BUILD   := build/logic
LOGIC_RUN     := build/run-logic
LOGIC_RTL     := rtl/band_cal.sv
LOGIC_IVERILOG := iverilog -g2012 -Wall
LOGIC_SETTLE_LONG := 12

.PHONY: logic logic-test logic-smoke

# Icarus image loaded by d_cosim
logic: $(LOGIC_BUILD)/band_cal_cosim.vvp

$(LOGIC_BUILD)/band_cal_cosim.vvp: rtl/band_cal_cosim.sv $(LOGIC_RTL)
	@mkdir -p $(@D)
	$(LOGIC_IVERILOG) -s band_cal_cosim -o $@ rtl/band_cal_cosim.sv $(LOGIC_RTL)

# Self-checking bench at the default and a lengthened settle wait
$(LOGIC_BUILD)/tb_band_cal.vvp: rtl/tb_band_cal.sv $(LOGIC_RTL)
	@mkdir -p $(@D)
	$(LOGIC_IVERILOG) -s tb_band_cal -o $@ rtl/tb_band_cal.sv $(LOGIC_RTL)

$(LOGIC_BUILD)/tb_band_cal_settle.vvp: rtl/tb_band_cal.sv $(LOGIC_RTL)
	@mkdir -p $(@D)
	$(LOGIC_IVERILOG) -s tb_band_cal -Ptb_band_cal.SETTLE_CYCLES=$(LOGIC_SETTLE_LONG) -o $@ rtl/tb_band_cal.sv $(LOGIC_RTL)

logic-test: $(LOGIC_BUILD)/tb_band_cal.vvp $(LOGIC_BUILD)/tb_band_cal_settle.vvp
	@mkdir -p $(LOGIC_RUN)
	@for image in tb_band_cal tb_band_cal_settle; do \
	    vvp -n $(LOGIC_BUILD)/$$image.vvp | tee $(LOGIC_RUN)/$$image.log || exit 1; \
	    grep -qx 'failures = 0' $(LOGIC_RUN)/$$image.log || { echo "$$image: failures found"; exit 1; }; \
	    grep -qx 'unknown_outputs = 0' $(LOGIC_RUN)/$$image.log || { echo "$$image: unknown outputs after reset"; exit 1; }; \
	done

# ngspice run of benches/cosim_smoke.sp, which finds the image at ../logic
logic-smoke: logic
	@mkdir -p $(LOGIC_RUN)
	cd $(LOGIC_RUN) && ngspice -b ../../benches/cosim_smoke.sp > cosim_smoke.log 2>&1 || { tail -20 cosim_smoke.log; exit 1; }
	@grep -E 'search_time|final_code|cosim smoke' $(LOGIC_RUN)/cosim_smoke.log
	@grep -q 'cosim smoke: pass' $(LOGIC_RUN)/cosim_smoke.log
