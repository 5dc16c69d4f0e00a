* A 4-bit CDAC with a redundant 2 (weights 1, 2, 2r, 4, 8), written for tests/test_planner.py in the
* netlist convention of seacdac.planner.read_netlist. Units of 2 um x 2 um; XC3a and XC3b make the 4.

.subckt cdac4 top b[0] b[1] b[2] b[3] b[4] vss
XC0 top b[0] sky130_fd_pr__cap_mim_m3_1 w=2 l=2 mf=1 m=1
XC1 top b[1] sky130_fd_pr__cap_mim_m3_1 w=2 l=2 mf=2 m=1
XC2 b[2] top sky130_fd_pr__cap_mim_m3_1 W=2 L=2 M=2
XC3a top b[3] sky130_fd_pr__cap_mim_m3_1 w=2 l=2 mf=2
XC3b top b[3] sky130_fd_pr__cap_mim_m3_1 w=2 l=2 mf=2 $ second half of the 4
XC4 top b[4] sky130_fd_pr__cap_mim_m3_1
+ w = 2 l = 2 mf = 8
XT top vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2
* Dummies have no node on top.
XD0 vss vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2 mf=6
XD1 b[4] b[4] sky130_fd_pr__cap_mim_m3_1 w=2 l=2
.ends
