* nestle-sigma loop logic from sky130_fd_sc_hd cells
.subckt logic VDD VSS D PH1 PH1B PH2 CLK RST_N DAC1PB DAC1NB DAC2PB DAC2NB RSTI RSTC BIT

* reset release
* RSTI falls at the first fall of PH1 after RST_N rises, RSTC at the next rise of PH1.
xtie VSS VSS VDD VDD hi tielo sky130_fd_sc_hd__conb_1
xrel1 PH1B hi RST_N VSS VSS VDD VDD run1 sky130_fd_sc_hd__dfrtp_1
xrel2 PH1 run1 RST_N VSS VSS VDD VDD run2 sky130_fd_sc_hd__dfrtp_1
* the integrators' eight reset switches and their route, well under 0.3 pF
xrsti run1 VSS VSS VDD VDD RSTI sky130_fd_sc_hd__inv_4
xrstc run2 VSS VSS VDD VDD RSTC sky130_fd_sc_hd__inv_2

* latch L2, transparent in phi1, held at y = -1 while RSTI is high
xl2 D PH1 run1 VSS VSS VDD VDD l2 sky130_fd_sc_hd__dlrtp_1
xl2b l2 VSS VSS VDD VDD l2b sky130_fd_sc_hd__inv_1

* DAC controls, active low
xd1n PH2 l2 VSS VSS VDD VDD DAC1NB sky130_fd_sc_hd__nand2_1
xd1p PH2 l2b VSS VSS VDD VDD DAC1PB sky130_fd_sc_hd__nand2_1
xd2n PH1 l2 VSS VSS VDD VDD DAC2NB sky130_fd_sc_hd__nand2_1
xd2p PH1 l2b VSS VSS VDD VDD DAC2PB sky130_fd_sc_hd__nand2_1

* output register
* D settles in the gap after phi1, nearly half a cycle before CLK rises.
xbit CLK D RST_N VSS VSS VDD VDD BIT sky130_fd_sc_hd__dfrtp_1

* wire load estimates
CWL2 l2 VSS 5f
CWL2B l2b VSS 5f
CWRUN1 run1 VSS 5f
CWRSTI RSTI VSS 40f
CWRSTC RSTC VSS 10f
CWD1N DAC1NB VSS 10f
CWD1P DAC1PB VSS 10f
CWD2N DAC2NB VSS 10f
CWD2P DAC2PB VSS 10f
.ends logic
