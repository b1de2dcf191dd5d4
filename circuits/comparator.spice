* nestle-sigma comparator: PMOS pair, NMOS latch, SR latch
.subckt comparator VDD VSS VBP INP INN PHC RSTC D DB

* strobe and reset inversions
* Minimum devices. Each drives only two latch-reset gates.
XMIPN phcb PHC VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMIPP phcb PHC VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMIRN rstcb RSTC VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMIRP rstcb RSTC VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* tail, on from PHC rising until the latch has decided
* 60 uA from VBP at the bias cell's 0.5 uA per um. The switch XMS is wide so
* that its drop leaves XMT saturated. Once qa or qb falls the gate logic turns the
* tail off, so the tail draws current only while the comparator decides. From then
* on dp and dn are not driven, and the rail latch holds the decision on its own.
XMT ts VBP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=120 l=1 nf=24 ad=17.4 as=18.85 pd=126.96 ps=137.54
XMS tail tg ts VDD sky130_fd_pr__pfet_01v8_lvt w=12 l=0.35 nf=2 ad=1.74 as=3.48 pd=12.58 ps=25.16
XMG1 tg PHC VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMG2 tg qa VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMG3 tg qb VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMG4 tg PHC g1 VSS sky130_fd_pr__nfet_01v8_lvt w=3 l=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMG5 g1 qa g2 VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMG6 g2 qb VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* input pair
* PMOS, because the inputs sit near 0.45 V. L = 0.35 for speed. Its offset of a few
* mV enters at the quantizer and is shaped by both integrators, so area is not spent here.
XM1 dp INP tail tail sky130_fd_pr__pfet_01v8_lvt w=12 l=0.35 nf=2 ad=1.74 as=3.48 pd=12.58 ps=25.16
XM2 dn INN tail tail sky130_fd_pr__pfet_01v8_lvt w=12 l=0.35 nf=2 ad=1.74 as=3.48 pd=12.58 ps=25.16

* regeneration latch
* Cross-coupled nfets at minimum length, wide enough that the decision comes
* about 2 ns after PHC at tt against the pair's drains and the rail latch gates.
XM3 dp dn VSS VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XM4 dn dp VSS VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* latch reset to ground
* Small, since dp and dn only need clearing within the 90 ns before the next strobe.
XM5 dp phcb VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XM6 dn phcb VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XM7 dp RSTC VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XM8 dn RSTC VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58

* rail-to-rail latch, precharged high
* Minimum devices. XM17 and XM18 are regular nfets, so they stay off until dp or
* dn has risen well clear of ground.
XM9 qa PHC VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM10 qb PHC VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM11 qa rstcb VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM12 qb rstcb VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM13 qa qb VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM14 qb qa VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM15 qa qb sa VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM16 qb qa sb VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM17 sa dn VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM18 sb dp VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* hold of the rail latch until the precharge
* Once a q node falls past its inverter's threshold, the inverter turns on a foot
* beside XM17 or XM18, so the low node is held at ground through XM15 or XM16 and
* the other is held high by XM13 or XM14, whatever dp and dn do after the tail is
* off. The inverters' nfets are long, which puts the threshold at 0.70 V to 0.87 V
* over the corners, so the hold engages even where a 1 mV input at fs, 70 C leaves
* the low node near 0.6 V without it. The feet are long, 20 uA to 40 uA when on,
* so that XM9 and XM10 overcome them at the precharge, and they need only beat the
* off pfets' leakage, a few tenths of a uA at 70 C.
XMHPA qai qa VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMHNA qai qa VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMHPB qbi qb VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMHNB qbi qb VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMFA sa qai VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=1 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMFB sb qbi VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=1 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* SR latch, RSTC sets D
* 1.5 um devices drive the logic's inputs within 1 ns. XM27 and XM30 are tied on
* so that DB sees the same stack and load as D, which keeps the two edges equal.
XM19 D qa VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1.5 l=0.35 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
XM20 D DB VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1.5 l=0.35 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
XM21 D rstcb VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1.5 l=0.35 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
XM22 D qa n1 VSS sky130_fd_pr__nfet_01v8_lvt w=1.5 l=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
XM23 n1 DB n2 VSS sky130_fd_pr__nfet_01v8_lvt w=1.5 l=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
XM24 n2 rstcb VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1.5 l=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
XM25 DB qb VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1.5 l=0.35 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
XM26 DB D VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1.5 l=0.35 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
XM27 DB VDD VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1.5 l=0.35 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
XM28 DB qb n3 VSS sky130_fd_pr__nfet_01v8_lvt w=1.5 l=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
XM29 n3 D n4 VSS sky130_fd_pr__nfet_01v8_lvt w=1.5 l=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
XM30 n4 VDD VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1.5 l=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58

* wire load estimates
CWTAIL tail VSS 5f
CWDP dp VSS 5f
CWDN dn VSS 5f
CWQA qa VSS 5f
CWQB qb VSS 5f
CWQAI qai VSS 2f
CWQBI qbi VSS 2f
CWD D VSS 10f
CWDB DB VSS 10f
.ends comparator
