* Small schematic for the layout match tests: two inverters and a metal link.
.subckt inv IN OUT VPWR VGND
XN OUT IN VGND VGND sky130_fd_pr__nfet_01v8 m=1 w=2 l=0.15
XP OUT IN VPWR VPWR sky130_fd_pr__pfet_01v8 m=1 w=3 l=0.15
.ends inv

.subckt pad A Y VDD VSS
X1 A mid VDD VSS inv
X2 mid link VDD VSS inv
R1 link Y sky130_fd_pr__res_generic_m1 W=0.26 L=0.01
.ends pad
