.SUBCKT top A Y VDD VSS
Xinv A mid VDD VSS inverter
Xbuf mid Y VDD VSS sky130_fd_io__buffer_not_here
.ENDS top

.SUBCKT inverter A Y VDD VSS
XP Y A VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15
XN Y A VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15
.ENDS inverter
