# Controller for ngspice d_cosim (Icarus, simulation="ivlng"): the .vvp that the d_cosim
# model names in sim_args. ngspice's ivlng.so / ivlng.vpi (installed with ngspice) run it
# through libvvp; plain iverilog output is all they need. Included by the top Makefile;
# also runs alone: make -f rtl/rtl.mk build/col_ctrl.vvp (from the project root).

RTL_SRC := rtl/col_ctrl.sv rtl/col_ctrl_cosim.sv

build/col_ctrl.vvp: $(RTL_SRC)
	@mkdir -p $(@D)
	iverilog -g2012 -Wall -s col_ctrl_cosim -o $@ $(RTL_SRC)

# the benches that start from a stated, settled bias (offset, calsign): the same controller with
# a one-cycle wait before phase R, since the bias is up before their clock starts
build/col_ctrl_settled.vvp: $(RTL_SRC)
	@mkdir -p $(@D)
	iverilog -g2012 -Wall -s col_ctrl_cosim -Pcol_ctrl_cosim.N_WAIT=1 -o $@ $(RTL_SRC)
