* nestle-sigma top level
* y = +1 pulls O1N and O2N down, so the comparator sees O2N on its positive input.
* Each amplifier output (A) joins its network output here, so that the loop
* benches can break the loop between them.
.subckt dsm_top VDD VSS INP INN VREF IBIAS CLK RST_N BIT
xbias VDD VSS IBIAS VREF VICM VBP bias
xclk VDD VSS CLK PH1 PH1B PH2 PH2B PHC clkgen
xsmp VDD VSS VBP VICM INP INN TP TN TP TN PH2 sampler
xint1 VDD VSS VBP VICM VREF TP TN O1P O1N O1P O1N PH1 PH2 RSTI DAC1PB DAC1NB int1_core
xint2 VDD VSS VBP VICM VREF O1P O1N O2P O2N O2P O2N PH1 PH2 RSTI DAC2PB DAC2NB int2_core
xcmp VDD VSS VBP O2N O2P PHC RSTC D DB comparator
xlog VDD VSS D PH1 PH1B PH2 CLK RST_N DAC1PB DAC1NB DAC2PB DAC2NB RSTI RSTC BIT logic
.ends dsm_top
