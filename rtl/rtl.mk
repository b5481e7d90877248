# rtl.mk: the controllers for ngspice d_cosim

CTRL_SRC := rtl/col_seq.sv rtl/col_sar.sv rtl/col_ctrl.sv rtl/col_ctrl_cosim.sv
BANK_SRC := rtl/col_seq.sv rtl/col_sar.sv rtl/col_bank.sv rtl/col_bank_cosim.sv

build/col_ctrl.vvp: $(CTRL_SRC)
	@mkdir -p $(@D)
	iverilog -g2012 -Wall -s col_ctrl_cosim -o $@ $(CTRL_SRC)

# build the settled-bias controller (N_WAIT = 1)
build/col_ctrl_settled.vvp: $(CTRL_SRC)
	@mkdir -p $(@D)
	iverilog -g2012 -Wall -s col_ctrl_cosim -Pcol_ctrl_cosim.N_WAIT=1 -o $@ $(CTRL_SRC)

# build the bank of 4 columns (N_WAIT = 20)
build/col_bank4.vvp: $(BANK_SRC)
	@mkdir -p $(@D)
	iverilog -g2012 -Wall -s col_bank_cosim -Pcol_bank_cosim.NB=4 -o $@ $(BANK_SRC)

# build the bank bench's controller (NB = 4, integration 2 cycles)
build/col_bank4_short.vvp: $(BANK_SRC)
	@mkdir -p $(@D)
	iverilog -g2012 -Wall -s col_bank_cosim -Pcol_bank_cosim.NB=4 -Pcol_bank_cosim.INT_CYCLES=2 -o $@ $(BANK_SRC)
