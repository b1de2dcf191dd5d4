* nestle-sigma two-phase non-overlapping clock generator
.subckt clkgen VDD VSS CLK PH1 PH1B PH2 PH2B PHC

* clock input
* Minimum inverters with the pfet 2.5 times wider for equal edges. They only
* drive the two gates below.
XMI1N clkb CLK VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMI1P clkb CLK VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2.5 l=0.35 nf=1 ad=0.725 as=0.725 pd=5.58 ps=5.58
XMI2N clki clkb VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMI2P clki clkb VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2.5 l=0.35 nf=1 ad=0.725 as=0.725 pd=5.58 ps=5.58

* phase 1 gate
* NOR of the clock and the other phase's delayed copy, so PH1 rises only after
* PH2 has fallen through the delay line.
XMG1NA x1 clki s1 VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMG1NB s1 g2 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMG1PA x1 clki VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMG1PB x1 g2 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* phase 1 drivers
* Taper of about 3 a stage into the 1 pF or so of switch gates and wire on PH1.
XMA1N a1 x1 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMA1P a1 x1 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2.5 l=0.35 nf=1 ad=0.725 as=0.725 pd=5.58 ps=5.58
XMB1N b1 a1 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=3 l=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMB1P b1 a1 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=7 l=0.35 nf=1 ad=2.03 as=2.03 pd=14.58 ps=14.58
XMO1N PH1 b1 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=0.15 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
XMO1P PH1 b1 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=24 l=0.35 nf=4 ad=3.48 as=5.22 pd=25.16 ps=37.74
XMC1N PH1B PH1 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMC1P PH1B PH1 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=5 l=0.35 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58

* phase 1 non-overlap delay
* Four starved inverters at minimum width and L = 1.5 set most of the gap.
* The gap tracks the switches' own speed over the corners. At L = 1.65 the whole
* modulator took wrong DAC decisions at ff, 1.5 V, 70 C, so the gap stays near
* 3.4 ns there.
XMD11N d11 PH1B VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=1.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMD11P d11 PH1B VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=1.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMD12N d12 d11 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=1.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMD12P d12 d11 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=1.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMD13N d13 d12 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=1.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMD13P d13 d12 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=1.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMD14N g1 d13 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=1.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMD14P g1 d13 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=1.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* phase 2 gate
XMG2NA x2 clkb s2 VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMG2NB s2 g1 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMG2PA x2 clkb VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMG2PB x2 g1 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* phase 2 drivers
XMA2N a2 x2 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMA2P a2 x2 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2.5 l=0.35 nf=1 ad=0.725 as=0.725 pd=5.58 ps=5.58
XMB2N b2 a2 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=3 l=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMB2P b2 a2 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=7 l=0.35 nf=1 ad=2.03 as=2.03 pd=14.58 ps=14.58
XMO2N PH2 b2 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=0.15 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
XMO2P PH2 b2 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=24 l=0.35 nf=4 ad=3.48 as=5.22 pd=25.16 ps=37.74
XMC2N PH2B PH2 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMC2P PH2B PH2 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=5 l=0.35 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58

* phase 2 non-overlap delay
XMD21N d21 PH2B VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=1.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMD21P d21 PH2B VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=1.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMD22N d22 d21 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=1.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMD22P d22 d21 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=1.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMD23N d23 d22 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=1.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMD23P d23 d22 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=1.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMD24N g2 d23 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=1.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMD24P g2 d23 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=1.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* strobe, low through phase 1
* PHC rises a delay after PH1 falls. The L = 2 inverter sets the 1 ns to 3 ns
* wait, which lets latch L2 close before the comparator moves.
XMSNA PHC a1 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=3 l=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMSNB PHC h1 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMSPA sp a1 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMSPB PHC h1 sp VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMH1N h0 PH1 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=2 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMH1P h0 PH1 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=2 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMH2N h1 h0 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMH2P h1 h0 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* wire load estimates
CWCLKB clkb VSS 5f
CWCLKI clki VSS 5f
CWX1 x1 VSS 5f
CWX2 x2 VSS 5f
CWB1 b1 VSS 10f
CWB2 b2 VSS 10f
CWPH1 PH1 VSS 20f
CWPH2 PH2 VSS 20f
CWPH1B PH1B VSS 10f
CWPH2B PH2B VSS 10f
CWPHC PHC VSS 10f
.ends clkgen
