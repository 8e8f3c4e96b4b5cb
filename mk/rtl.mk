RTL_SOURCES := rtl/korrmac_ctrl.sv rtl/korrmac_ctrl_cosim.sv

.PHONY: rtl
rtl: build/rtl/korrmac_ctrl.vvp

build/rtl/korrmac_ctrl.vvp: $(RTL_SOURCES)
	@mkdir -p $(@D)
	iverilog -g2012 -Wall -s korrmac_ctrl_cosim -o $@ $(RTL_SOURCES)
