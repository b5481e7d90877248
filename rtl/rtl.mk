# rtl.mk: the controller for ngspice d_cosim

RTL_SRC := rtl/col_ctrl.sv rtl/col_ctrl_cosim.sv

build/col_ctrl.vvp: $(RTL_SRC)
	@mkdir -p $(@D)
	iverilog -g2012 -Wall -s col_ctrl_cosim -o $@ $(RTL_SRC)

# build the settled-bias controller (N_WAIT = 1)
build/col_ctrl_settled.vvp: $(RTL_SRC)
	@mkdir -p $(@D)
	iverilog -g2012 -Wall -s col_ctrl_cosim -Pcol_ctrl_cosim.N_WAIT=1 -o $@ $(RTL_SRC)
