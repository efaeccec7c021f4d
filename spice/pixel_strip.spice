* Four pixels on one column line. Pixel k+1 sits above pixel k. Each pixel moves the RST bundle
* over by one track, so pixel m's track TRKi carries the RST of pixel m+1+i, and the tracks that
* enter the strip at its top on position p (TRKp) reach pixel m as its TRK(p+3-m).
.subckt pixel_strip VDD VSTI VDDD VSS COL VLIM VRP PD0 PD1 PD2 PD3 RSEL_N0 RSEL_N1 RSEL_N2 RSEL_N3
+ RST0 RST1 RST2 RST3 TRK0 TRK1 TRK2 TRK3 TRK4 TRK5 TRK6 TRK7 TRK8 TRK9 TRK10 TRK11 TRK12 TRK13 TRK14
X0 VDD VSTI VDDD VSS PD0 COL RSEL_N0 VLIM VRP RST0
+ RST1 RST2 RST3 TRK0 TRK1 TRK2 TRK3 TRK4 TRK5 TRK6 TRK7 TRK8 TRK9 TRK10 TRK11 pixel
X1 VDD VSTI VDDD VSS PD1 COL RSEL_N1 VLIM VRP RST1
+ RST2 RST3 TRK0 TRK1 TRK2 TRK3 TRK4 TRK5 TRK6 TRK7 TRK8 TRK9 TRK10 TRK11 TRK12 pixel
X2 VDD VSTI VDDD VSS PD2 COL RSEL_N2 VLIM VRP RST2
+ RST3 TRK0 TRK1 TRK2 TRK3 TRK4 TRK5 TRK6 TRK7 TRK8 TRK9 TRK10 TRK11 TRK12 TRK13 pixel
X3 VDD VSTI VDDD VSS PD3 COL RSEL_N3 VLIM VRP RST3
+ TRK0 TRK1 TRK2 TRK3 TRK4 TRK5 TRK6 TRK7 TRK8 TRK9 TRK10 TRK11 TRK12 TRK13 TRK14 pixel
.ends
