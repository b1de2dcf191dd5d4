* Flat two-stage amplifier pair in the form of an extracted netlist, for the device classes
.subckt toy_core VDD VSS VBP VICM XP XN AP AN PHR
X0 xhp_tail VBP VDD VDD sky130_fd_pr__pfet_01v8_lvt ad=1 pd=6 as=1 ps=6 w=4 l=1
X1 xhp_d1 XP xhp_tail xhp_tail sky130_fd_pr__pfet_01v8_lvt ad=1 pd=6 as=1 ps=6 w=4 l=1
X2 xhp_tail VICM xhp_d2 xhp_tail sky130_fd_pr__pfet_01v8_lvt ad=1 pd=6 as=1 ps=6 w=4 l=1
X3 xhp_tail xhp_tail xhp_tail xhp_tail sky130_fd_pr__pfet_01v8_lvt ad=1 pd=6 as=0 ps=0 w=4 l=1
X4 xhp_d1 xhp_d1 VSS VSS sky130_fd_pr__nfet_01v8_lvt ad=1 pd=6 as=1 ps=6 w=4 l=1
X5 VSS xhp_d1 xhp_d2 VSS sky130_fd_pr__nfet_01v8_lvt ad=1 pd=6 as=1 ps=6 w=4 l=1
X6 AP xhp_d2 VSS VSS sky130_fd_pr__nfet_01v8_lvt ad=1 pd=6 as=1 ps=6 w=4 l=1
X7 VDD VBP AP VDD sky130_fd_pr__pfet_01v8_lvt ad=1 pd=6 as=1 ps=6 w=4 l=2
X8 xhp_d2 xhp_z VSS sky130_fd_pr__res_high_po_1p41 l=5
X9 xhp_z AP sky130_fd_pr__cap_mim_m3_1 l=20 w=20
X10 XP xhp_s VSS sky130_fd_pr__res_high_po w=2 l=40
X11 XP PHR AP VSS sky130_fd_pr__nfet_01v8_lvt ad=1 pd=6 as=1 ps=6 w=4 l=0.15
X12 xhn_tail VBP VDD VDD sky130_fd_pr__pfet_01v8_lvt ad=1 pd=6 as=1 ps=6 w=4 l=1
X13 xhn_tail XN xhn_d1 xhn_tail sky130_fd_pr__pfet_01v8_lvt ad=1 pd=6 as=1 ps=6 w=4 l=1
X14 xhn_d2 VICM xhn_tail xhn_tail sky130_fd_pr__pfet_01v8_lvt ad=1 pd=6 as=1 ps=6 w=4 l=1
X15 xhn_tail xhn_tail xhn_tail xhn_tail sky130_fd_pr__pfet_01v8_lvt ad=1 pd=6 as=0 ps=0 w=4 l=1
X16 VSS xhn_d1 xhn_d1 VSS sky130_fd_pr__nfet_01v8_lvt ad=1 pd=6 as=1 ps=6 w=4 l=1
X17 xhn_d2 xhn_d1 VSS VSS sky130_fd_pr__nfet_01v8_lvt ad=1 pd=6 as=1 ps=6 w=4 l=1
X18 VSS xhn_d2 AN VSS sky130_fd_pr__nfet_01v8_lvt ad=1 pd=6 as=1 ps=6 w=4 l=1
X19 AN VBP VDD VDD sky130_fd_pr__pfet_01v8_lvt ad=1 pd=6 as=1 ps=6 w=4 l=2
X20 xhn_z xhn_d2 VSS sky130_fd_pr__res_high_po_1p41 l=5
X21 xhn_z AN sky130_fd_pr__cap_mim_m3_1 l=20 w=20
X22 XN xhn_s VSS sky130_fd_pr__res_high_po w=2 l=40
X23 AN PHR XN VSS sky130_fd_pr__nfet_01v8_lvt ad=1 pd=6 as=1 ps=6 w=4 l=0.15
Cw0 AP VSS 20f
.ends toy_core

xint1 vdd 0 vbp vicm xp xn amp1 o1n ph1 toy_core
rsrc xp src 100
