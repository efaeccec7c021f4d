* Four pixels on one column line
.subckt pixel_strip VDD VSTI VDDD VSS COL VLIM VRP PD0 PD1 PD2 PD3 RSEL_N0 RSEL_N1 RSEL_N2 RSEL_N3
+ RST0 RST1 RST2 RST3
X0 VDD VSTI VDDD VSS PD0 COL RSEL_N0 VLIM VRP RST0 pixel
X1 VDD VSTI VDDD VSS PD1 COL RSEL_N1 VLIM VRP RST1 pixel
X2 VDD VSTI VDDD VSS PD2 COL RSEL_N2 VLIM VRP RST2 pixel
X3 VDD VSTI VDDD VSS PD3 COL RSEL_N3 VLIM VRP RST3 pixel
.ends
