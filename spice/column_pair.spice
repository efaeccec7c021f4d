* Two column stacks side by side, sharing the row selects, strobes, biases and supplies that
* their straps join at the common edge
.subckt column_pair VDD VSTI VDDD VSS VBP VBN VLIM VRP SH SH_N RSEL_N0 RSEL_N1 RSEL_N2 RSEL_N3 RSEL_N4 RSEL_N5 RSEL_N6 RSEL_N7 RSEL_N8 RSEL_N9 RSEL_N10 RSEL_N11 RSEL_N12 RSEL_N13 RSEL_N14 RSEL_N15
+ OUT_LEFT PD0_LEFT PD1_LEFT PD2_LEFT PD3_LEFT PD4_LEFT PD5_LEFT PD6_LEFT PD7_LEFT PD8_LEFT PD9_LEFT PD10_LEFT PD11_LEFT PD12_LEFT PD13_LEFT PD14_LEFT PD15_LEFT
+ RST0_LEFT RST1_LEFT RST2_LEFT RST3_LEFT RST4_LEFT RST5_LEFT RST6_LEFT RST7_LEFT RST8_LEFT RST9_LEFT RST10_LEFT RST11_LEFT RST12_LEFT RST13_LEFT RST14_LEFT RST15_LEFT
+ OUT_RIGHT PD0_RIGHT PD1_RIGHT PD2_RIGHT PD3_RIGHT PD4_RIGHT PD5_RIGHT PD6_RIGHT PD7_RIGHT PD8_RIGHT PD9_RIGHT PD10_RIGHT PD11_RIGHT PD12_RIGHT PD13_RIGHT PD14_RIGHT PD15_RIGHT
+ RST0_RIGHT RST1_RIGHT RST2_RIGHT RST3_RIGHT RST4_RIGHT RST5_RIGHT RST6_RIGHT RST7_RIGHT RST8_RIGHT RST9_RIGHT RST10_RIGHT RST11_RIGHT RST12_RIGHT RST13_RIGHT RST14_RIGHT RST15_RIGHT
xleft VDD VSTI VDDD VSS VBP VBN VLIM VRP SH SH_N OUT_LEFT PD0_LEFT PD1_LEFT PD2_LEFT PD3_LEFT PD4_LEFT PD5_LEFT PD6_LEFT PD7_LEFT PD8_LEFT PD9_LEFT PD10_LEFT PD11_LEFT PD12_LEFT PD13_LEFT PD14_LEFT PD15_LEFT
+ RSEL_N0 RSEL_N1 RSEL_N2 RSEL_N3 RSEL_N4 RSEL_N5 RSEL_N6 RSEL_N7 RSEL_N8 RSEL_N9 RSEL_N10 RSEL_N11 RSEL_N12 RSEL_N13 RSEL_N14 RSEL_N15
+ RST0_LEFT RST1_LEFT RST2_LEFT RST3_LEFT RST4_LEFT RST5_LEFT RST6_LEFT RST7_LEFT RST8_LEFT RST9_LEFT RST10_LEFT RST11_LEFT RST12_LEFT RST13_LEFT RST14_LEFT RST15_LEFT column_stack
xright VDD VSTI VDDD VSS VBP VBN VLIM VRP SH SH_N OUT_RIGHT PD0_RIGHT PD1_RIGHT PD2_RIGHT PD3_RIGHT PD4_RIGHT PD5_RIGHT PD6_RIGHT PD7_RIGHT PD8_RIGHT PD9_RIGHT PD10_RIGHT PD11_RIGHT PD12_RIGHT PD13_RIGHT PD14_RIGHT PD15_RIGHT
+ RSEL_N0 RSEL_N1 RSEL_N2 RSEL_N3 RSEL_N4 RSEL_N5 RSEL_N6 RSEL_N7 RSEL_N8 RSEL_N9 RSEL_N10 RSEL_N11 RSEL_N12 RSEL_N13 RSEL_N14 RSEL_N15
+ RST0_RIGHT RST1_RIGHT RST2_RIGHT RST3_RIGHT RST4_RIGHT RST5_RIGHT RST6_RIGHT RST7_RIGHT RST8_RIGHT RST9_RIGHT RST10_RIGHT RST11_RIGHT RST12_RIGHT RST13_RIGHT RST14_RIGHT RST15_RIGHT column_stack
.ends
