gearbox.sv
bbpd.sv
cdr_loop.sv
prbs_check.sv
sequencer.sv
regs.sv
obrix_ctrl.sv
