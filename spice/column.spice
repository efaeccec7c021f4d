* Self-resetting 16-pixel column: blocks and estimated wire loads

.subckt column VDD VSTI VDDD VSS PD0 PD1 PD2 PD3 PD4 PD5 PD6 PD7 PD8 PD9 PD10 PD11 PD12 PD13 PD14 PD15 SEL0 SEL1 SEL2 SEL3 SEL4 SEL5 SEL6 SEL7 SEL8 SEL9 SEL10 SEL11 SEL12 SEL13 SEL14 SEL15 SH OUT
+ RST0 RST1 RST2 RST3 RST4 RST5 RST6 RST7 RST8 RST9 RST10 RST11 RST12 RST13 RST14 RST15

* bias
xbias VDD VSTI VSS vbp vbn vlim vrp bias_core
xload VDD vbp col mirror_bank

* pixels, row 0 at the top of the line. Each pixel carries the RST lines of the rows after it on
* its tracks, TRKi being row k+1+i's; a track that would come from beyond row 15 is tied to VSS here
* (on silicon it ends open).
xpix0 VDD VSTI VDDD VSS PD0 col rseln0 vlim vrp RST0
+ RST1 RST2 RST3 RST4 RST5 RST6 RST7 RST8 RST9 RST10 RST11 RST12 RST13 RST14 RST15 pixel
xpix1 VDD VSTI VDDD VSS PD1 col rseln1 vlim vrp RST1
+ RST2 RST3 RST4 RST5 RST6 RST7 RST8 RST9 RST10 RST11 RST12 RST13 RST14 RST15 VSS pixel
xpix2 VDD VSTI VDDD VSS PD2 col rseln2 vlim vrp RST2
+ RST3 RST4 RST5 RST6 RST7 RST8 RST9 RST10 RST11 RST12 RST13 RST14 RST15 VSS VSS pixel
xpix3 VDD VSTI VDDD VSS PD3 col rseln3 vlim vrp RST3
+ RST4 RST5 RST6 RST7 RST8 RST9 RST10 RST11 RST12 RST13 RST14 RST15 VSS VSS VSS pixel
xpix4 VDD VSTI VDDD VSS PD4 col rseln4 vlim vrp RST4
+ RST5 RST6 RST7 RST8 RST9 RST10 RST11 RST12 RST13 RST14 RST15 VSS VSS VSS VSS pixel
xpix5 VDD VSTI VDDD VSS PD5 col rseln5 vlim vrp RST5
+ RST6 RST7 RST8 RST9 RST10 RST11 RST12 RST13 RST14 RST15 VSS VSS VSS VSS VSS pixel
xpix6 VDD VSTI VDDD VSS PD6 col rseln6 vlim vrp RST6
+ RST7 RST8 RST9 RST10 RST11 RST12 RST13 RST14 RST15 VSS VSS VSS VSS VSS VSS pixel
xpix7 VDD VSTI VDDD VSS PD7 col rseln7 vlim vrp RST7
+ RST8 RST9 RST10 RST11 RST12 RST13 RST14 RST15 VSS VSS VSS VSS VSS VSS VSS pixel
xpix8 VDD VSTI VDDD VSS PD8 col rseln8 vlim vrp RST8
+ RST9 RST10 RST11 RST12 RST13 RST14 RST15 VSS VSS VSS VSS VSS VSS VSS VSS pixel
xpix9 VDD VSTI VDDD VSS PD9 col rseln9 vlim vrp RST9
+ RST10 RST11 RST12 RST13 RST14 RST15 VSS VSS VSS VSS VSS VSS VSS VSS VSS pixel
xpix10 VDD VSTI VDDD VSS PD10 col rseln10 vlim vrp RST10
+ RST11 RST12 RST13 RST14 RST15 VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS pixel
xpix11 VDD VSTI VDDD VSS PD11 col rseln11 vlim vrp RST11
+ RST12 RST13 RST14 RST15 VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS pixel
xpix12 VDD VSTI VDDD VSS PD12 col rseln12 vlim vrp RST12
+ RST13 RST14 RST15 VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS pixel
xpix13 VDD VSTI VDDD VSS PD13 col rseln13 vlim vrp RST13
+ RST14 RST15 VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS pixel
xpix14 VDD VSTI VDDD VSS PD14 col rseln14 vlim vrp RST14
+ RST15 VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS pixel
xpix15 VDD VSTI VDDD VSS PD15 col rseln15 vlim vrp RST15
+ VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS pixel

* row select drivers
xsel0 VDD VDDD VSS SEL0 selp0 rseln0 level_shifter
xsel1 VDD VDDD VSS SEL1 selp1 rseln1 level_shifter
xsel2 VDD VDDD VSS SEL2 selp2 rseln2 level_shifter
xsel3 VDD VDDD VSS SEL3 selp3 rseln3 level_shifter
xsel4 VDD VDDD VSS SEL4 selp4 rseln4 level_shifter
xsel5 VDD VDDD VSS SEL5 selp5 rseln5 level_shifter
xsel6 VDD VDDD VSS SEL6 selp6 rseln6 level_shifter
xsel7 VDD VDDD VSS SEL7 selp7 rseln7 level_shifter
xsel8 VDD VDDD VSS SEL8 selp8 rseln8 level_shifter
xsel9 VDD VDDD VSS SEL9 selp9 rseln9 level_shifter
xsel10 VDD VDDD VSS SEL10 selp10 rseln10 level_shifter
xsel11 VDD VDDD VSS SEL11 selp11 rseln11 level_shifter
xsel12 VDD VDDD VSS SEL12 selp12 rseln12 level_shifter
xsel13 VDD VDDD VSS SEL13 selp13 rseln13 level_shifter
xsel14 VDD VDDD VSS SEL14 selp14 rseln14 level_shifter
xsel15 VDD VDDD VSS SEL15 selp15 rseln15 level_shifter

* sample-and-hold and output follower
xshift VDD VDDD VSS SH shp shn level_shifter
xhold VDD VSS col hold shp shn sample_hold
xout VDD VSS hold OUT vbn ota_follower

* wire loads, from a 15 um by 20 um pitch; the pixels' own junctions come with their devices
* column line, 330 um of Metal2 with crossings
xwcol col VSS cparasitic c=60f
* VSTI, VLIM and VRP run the length of the column beside it
xwvsti VSTI VSS cparasitic c=50f
xwvlim vlim VSS cparasitic c=50f
xwvrp vrp VSS cparasitic c=50f
* select lines from the driver row to each pixel
xwsel0 rseln0 VSS cparasitic c=50f
xwsel1 rseln1 VSS cparasitic c=50f
xwsel2 rseln2 VSS cparasitic c=50f
xwsel3 rseln3 VSS cparasitic c=50f
xwsel4 rseln4 VSS cparasitic c=50f
xwsel5 rseln5 VSS cparasitic c=50f
xwsel6 rseln6 VSS cparasitic c=50f
xwsel7 rseln7 VSS cparasitic c=50f
xwsel8 rseln8 VSS cparasitic c=50f
xwsel9 rseln9 VSS cparasitic c=50f
xwsel10 rseln10 VSS cparasitic c=50f
xwsel11 rseln11 VSS cparasitic c=50f
xwsel12 rseln12 VSS cparasitic c=50f
xwsel13 rseln13 VSS cparasitic c=50f
xwsel14 rseln14 VSS cparasitic c=50f
xwsel15 rseln15 VSS cparasitic c=50f
* logic inputs from the sequencer's row, about 100 um each
xwin0 SEL0 VSS cparasitic c=20f
xwin1 SEL1 VSS cparasitic c=20f
xwin2 SEL2 VSS cparasitic c=20f
xwin3 SEL3 VSS cparasitic c=20f
xwin4 SEL4 VSS cparasitic c=20f
xwin5 SEL5 VSS cparasitic c=20f
xwin6 SEL6 VSS cparasitic c=20f
xwin7 SEL7 VSS cparasitic c=20f
xwin8 SEL8 VSS cparasitic c=20f
xwin9 SEL9 VSS cparasitic c=20f
xwin10 SEL10 VSS cparasitic c=20f
xwin11 SEL11 VSS cparasitic c=20f
xwin12 SEL12 VSS cparasitic c=20f
xwin13 SEL13 VSS cparasitic c=20f
xwin14 SEL14 VSS cparasitic c=20f
xwin15 SEL15 VSS cparasitic c=20f
xwinsh SH VSS cparasitic c=20f
* reset outputs beyond the column's edge; their tracks inside the column come with the pixels
xwrst0 RST0 VSS cparasitic c=50f
xwrst1 RST1 VSS cparasitic c=50f
xwrst2 RST2 VSS cparasitic c=50f
xwrst3 RST3 VSS cparasitic c=50f
xwrst4 RST4 VSS cparasitic c=50f
xwrst5 RST5 VSS cparasitic c=50f
xwrst6 RST6 VSS cparasitic c=50f
xwrst7 RST7 VSS cparasitic c=50f
xwrst8 RST8 VSS cparasitic c=50f
xwrst9 RST9 VSS cparasitic c=50f
xwrst10 RST10 VSS cparasitic c=50f
xwrst11 RST11 VSS cparasitic c=50f
xwrst12 RST12 VSS cparasitic c=50f
xwrst13 RST13 VSS cparasitic c=50f
xwrst14 RST14 VSS cparasitic c=50f
xwrst15 RST15 VSS cparasitic c=50f
* hold strobes, hold node and output
xwshp shp VSS cparasitic c=20f
xwshn shn VSS cparasitic c=20f
xwhold hold VSS cparasitic c=5f
xwout OUT VSS cparasitic c=20f

.ends column
