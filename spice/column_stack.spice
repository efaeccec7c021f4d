* One column at the 15 um pitch: four strips over the column load, the sample-and-hold and the
* follower. Row k is the k-th pixel up from the readout. Each strip's top tracks carry the RST
* lines of the rows above it; those that would come from beyond row 15 end open (trk_top).
.subckt column_stack VDD VSTI VDDD VSS VBP VBN VLIM VRP SH SH_N OUT PD0 PD1 PD2 PD3 PD4 PD5 PD6 PD7 PD8 PD9 PD10 PD11 PD12 PD13 PD14 PD15
+ RSEL_N0 RSEL_N1 RSEL_N2 RSEL_N3 RSEL_N4 RSEL_N5 RSEL_N6 RSEL_N7 RSEL_N8 RSEL_N9 RSEL_N10 RSEL_N11 RSEL_N12 RSEL_N13 RSEL_N14 RSEL_N15
+ RST0 RST1 RST2 RST3 RST4 RST5 RST6 RST7 RST8 RST9 RST10 RST11 RST12 RST13 RST14 RST15
xstrip0 VDD VSTI VDDD VSS col VLIM VRP PD0 PD1 PD2 PD3 RSEL_N0 RSEL_N1 RSEL_N2 RSEL_N3 RST0 RST1 RST2 RST3
+ RST4 RST5 RST6 RST7 RST8 RST9 RST10 RST11 RST12 RST13 RST14 RST15 trk_top0 trk_top1 trk_top2 pixel_strip
xstrip1 VDD VSTI VDDD VSS col VLIM VRP PD4 PD5 PD6 PD7 RSEL_N4 RSEL_N5 RSEL_N6 RSEL_N7 RST4 RST5 RST6 RST7
+ RST8 RST9 RST10 RST11 RST12 RST13 RST14 RST15 trk_top0 trk_top1 trk_top2 trk_top3 trk_top4 trk_top5 trk_top6 pixel_strip
xstrip2 VDD VSTI VDDD VSS col VLIM VRP PD8 PD9 PD10 PD11 RSEL_N8 RSEL_N9 RSEL_N10 RSEL_N11 RST8 RST9 RST10 RST11
+ RST12 RST13 RST14 RST15 trk_top0 trk_top1 trk_top2 trk_top3 trk_top4 trk_top5 trk_top6 trk_top7 trk_top8 trk_top9 trk_top10 pixel_strip
xstrip3 VDD VSTI VDDD VSS col VLIM VRP PD12 PD13 PD14 PD15 RSEL_N12 RSEL_N13 RSEL_N14 RSEL_N15 RST12 RST13 RST14 RST15
+ trk_top0 trk_top1 trk_top2 trk_top3 trk_top4 trk_top5 trk_top6 trk_top7 trk_top8 trk_top9 trk_top10 trk_top11 trk_top12 trk_top13 trk_top14 pixel_strip
xload VDD VBP col mirror_bank
xhold VDD VSS col hold SH SH_N sample_hold
xout VDD VSS hold OUT VBN ota_follower
.ends
