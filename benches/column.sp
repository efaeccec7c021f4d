Whole column: sixteen self-resetting pixels read into 2 pF
* 1e-14 S from every node to ground lets the operating point converge at slow and 0 C,
* where the idle followers' sources are held by femtoamperes; at PD it is 15 fA, 0.15% of 10 pA
.option gmin=1e-15 rshunt=1e14
* KLU factors the column's matrix, whose RST lines couple into every pixel below them through the
* tracks, in three quarters of the time that the default solver takes (same accepted steps)
.option klu

* photocurrents, schedule, initial PD levels and the long run's step pacing from the calibration run
.include presets.spice

* supplies
vvdd vdd_in 0 {vdd}
rvdd vdd_in vdd 1
vvsti vsti_in 0 {vsti}
rvsti vsti_in vsti 10
vvddd vddd_in 0 {vddd}
rvddd vddd_in vddd 1

xcol vdd vsti vddd 0
+ pd0 pd1 pd2 pd3 pd4 pd5 pd6 pd7 pd8 pd9 pd10 pd11 pd12 pd13 pd14 pd15
+ sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 sel8 sel9 sel10 sel11 sel12 sel13 sel14 sel15
+ sh out
+ rst0 rst1 rst2 rst3 rst4 rst5 rst6 rst7 rst8 rst9 rst10 rst11 rst12 rst13 rst14 rst15 column
cload out 0 2p

* each reset output drives one standard-cell input
xrstin0 seen0 rst0 vddd 0 sg13g2_inv_1
xrstin1 seen1 rst1 vddd 0 sg13g2_inv_1
xrstin2 seen2 rst2 vddd 0 sg13g2_inv_1
xrstin3 seen3 rst3 vddd 0 sg13g2_inv_1
xrstin4 seen4 rst4 vddd 0 sg13g2_inv_1
xrstin5 seen5 rst5 vddd 0 sg13g2_inv_1
xrstin6 seen6 rst6 vddd 0 sg13g2_inv_1
xrstin7 seen7 rst7 vddd 0 sg13g2_inv_1
xrstin8 seen8 rst8 vddd 0 sg13g2_inv_1
xrstin9 seen9 rst9 vddd 0 sg13g2_inv_1
xrstin10 seen10 rst10 vddd 0 sg13g2_inv_1
xrstin11 seen11 rst11 vddd 0 sg13g2_inv_1
xrstin12 seen12 rst12 vddd 0 sg13g2_inv_1
xrstin13 seen13 rst13 vddd 0 sg13g2_inv_1
xrstin14 seen14 rst14 vddd 0 sg13g2_inv_1
xrstin15 seen15 rst15 vddd 0 sg13g2_inv_1

* the counter's input and wire on each cell output
cseen0 seen0 0 2f
cseen1 seen1 0 2f
cseen2 seen2 0 2f
cseen3 seen3 0 2f
cseen4 seen4 0 2f
cseen5 seen5 0 2f
cseen6 seen6 0 2f
cseen7 seen7 0 2f
cseen8 seen8 0 2f
cseen9 seen9 0 2f
cseen10 seen10 0 2f
cseen11 seen11 0 2f
cseen12 seen12 0 2f
cseen13 seen13 0 2f
cseen14 seen14 0 2f
cseen15 seen15 0 2f

* bench photodiodes: the kit's n-well to substrate junction, 8 um by 8 um, with the
* photocurrent beside it; each pixel's light steps on and off at its own times
xd0 pd0 0 ddnwpsub l=8u w=8u
xd1 pd1 0 ddnwpsub l=8u w=8u
xd2 pd2 0 ddnwpsub l=8u w=8u
xd3 pd3 0 ddnwpsub l=8u w=8u
xd4 pd4 0 ddnwpsub l=8u w=8u
xd5 pd5 0 ddnwpsub l=8u w=8u
xd6 pd6 0 ddnwpsub l=8u w=8u
xd7 pd7 0 ddnwpsub l=8u w=8u
xd8 pd8 0 ddnwpsub l=8u w=8u
xd9 pd9 0 ddnwpsub l=8u w=8u
xd10 pd10 0 ddnwpsub l=8u w=8u
xd11 pd11 0 ddnwpsub l=8u w=8u
xd12 pd12 0 ddnwpsub l=8u w=8u
xd13 pd13 0 ddnwpsub l=8u w=8u
xd14 pd14 0 ddnwpsub l=8u w=8u
xd15 pd15 0 ddnwpsub l=8u w=8u
i0 pd0 0 pwl(0 {dark0} {on0} {dark0} {on0+0.1u} {light0} {off0} {light0} {off0+1u} 0)
i1 pd1 0 pwl(0 {dark1} {on1} {dark1} {on1+0.1u} {light1} {off1} {light1} {off1+1u} 0)
i2 pd2 0 pwl(0 {dark2} {on2} {dark2} {on2+0.1u} {light2} {off2} {light2} {off2+1u} 0)
i3 pd3 0 pwl(0 {dark3} {on3} {dark3} {on3+0.1u} {light3} {off3} {light3} {off3+1u} 0)
i4 pd4 0 pwl(0 {dark4} {on4} {dark4} {on4+0.1u} {light4} {off4} {light4} {off4+1u} 0)
i5 pd5 0 pwl(0 {dark5} {on5} {dark5} {on5+0.1u} {light5} {off5} {light5} {off5+1u} 0)
i6 pd6 0 pwl(0 {dark6} {on6} {dark6} {on6+0.1u} {light6} {off6} {light6} {off6+1u} 0)
i7 pd7 0 pwl(0 {dark7} {on7} {dark7} {on7+0.1u} {light7} {off7} {light7} {off7+1u} 0)
i8 pd8 0 pwl(0 {dark8} {on8} {dark8} {on8+0.1u} {light8} {off8} {light8} {off8+1u} 0)
i9 pd9 0 pwl(0 {dark9} {on9} {dark9} {on9+0.1u} {light9} {off9} {light9} {off9+1u} 0)
i10 pd10 0 pwl(0 {dark10} {on10} {dark10} {on10+0.1u} {light10} {off10} {light10} {off10+1u} 0)
i11 pd11 0 pwl(0 {dark11} {on11} {dark11} {on11+0.1u} {light11} {off11} {light11} {off11+1u} 0)
i12 pd12 0 pwl(0 {dark12} {on12} {dark12} {on12+0.1u} {light12} {off12} {light12} {off12+1u} 0)
i13 pd13 0 pwl(0 {dark13} {on13} {dark13} {on13+0.1u} {light13} {off13} {light13} {off13+1u} 0)
i14 pd14 0 pwl(0 {dark14} {on14} {dark14} {on14+0.1u} {light14} {off14} {light14} {off14+1u} 0)
i15 pd15 0 pwl(0 {dark15} {on15} {dark15} {on15+0.1u} {light15} {off15} {light15} {off15+1u} 0)

* CLK, RST_N and START come from inputs.txt, which column_run.py writes beside the presets: the
* clock held low until half a period before the frame, START sampled by the edge at t_frame, and
* RST_N high and then low from 0.1 to 0.5 us, because the flops' asynchronous reset acts on its
* falling edge in simulation and they would stay unknown with the clock held. They reach the
* sequencer through standard-cell outputs, since a pulse source's breakpoints cost the column
* about nine more time steps at every clock edge.
ainputs [clk_d rst_d start_d] sequencer_inputs
.model sequencer_inputs d_source(input_file="inputs.txt")
adrive [clk_d rst_d start_d] [clk_in rst_in start_in] cell_out
rclk clk_in clk_a 2k
rrst rst_in rst_a 2k
rstart start_in start_a 2k
aclk [clk_a rst_a start_a] [clk rst_n start] logic_in
.model logic_in adc_bridge(in_low=0.5 in_high=0.6)

* the reset outputs reach the sequencer's guard through a cell-input threshold
arst [rst0 rst1 rst2 rst3 rst4 rst5 rst6 rst7 rst8 rst9 rst10 rst11 rst12 rst13 rst14 rst15]
+ [p0 p1 p2 p3 p4 p5 p6 p7 p8 p9 p10 p11 p12 p13 p14 p15] reset_in
.model reset_in adc_bridge(in_low={0.45*vddd} in_high={0.55*vddd})

aseq [clk rst_n start p0 p1 p2 p3 p4 p5 p6 p7 p8 p9 p10 p11 p12 p13 p14 p15]
+ [s0 s1 s2 s3 s4 s5 s6 s7 s8 s9 s10 s11 s12 s13 s14 s15 shd valid done] sequencer
* 0.5 ns from clock to output, inside the kit flip-flop's 0.2 to 0.5 ns at typical. With the default
* the short run at fast stopped at one select edge with "timestep too small".
.model sequencer d_cosim simulation="ivlng" sim_args=["./seq"] delay=0.5n

* VALID and DONE are observed only
aflag [valid done] [valid_v done_v] cell_out

* standard-cell outputs: 0.2 ns edges and 2 kOhm
aout [s0 s1 s2 s3 s4 s5 s6 s7 s8 s9 s10 s11 s12 s13 s14 s15 shd]
+ [c0 c1 c2 c3 c4 c5 c6 c7 c8 c9 c10 c11 c12 c13 c14 c15 csh] cell_out
.model cell_out dac_bridge(out_low=0 out_high={vddd} t_rise=0.2n t_fall=0.2n)
rsel0 c0 sel0 2k
rsel1 c1 sel1 2k
rsel2 c2 sel2 2k
rsel3 c3 sel3 2k
rsel4 c4 sel4 2k
rsel5 c5 sel5 2k
rsel6 c6 sel6 2k
rsel7 c7 sel7 2k
rsel8 c8 sel8 2k
rsel9 c9 sel9 2k
rsel10 c10 sel10 2k
rsel11 c11 sel11 2k
rsel12 c12 sel12 2k
rsel13 c13 sel13 2k
rsel14 c14 sel14 2k
rsel15 c15 sel15 2k
rsh csh sh 2k

.tran 20n {t_end} 0 {t_max}

.control
* no transient fallback for the operating point, which would ignore the presets
optran 1 1 1 0 1u 0
save v(pd0) v(pd1) v(pd2) v(pd3) v(pd4) v(pd5) v(pd6) v(pd7)
+ v(pd8) v(pd9) v(pd10) v(pd11) v(pd12) v(pd13) v(pd14) v(pd15)
+ v(sel0) v(sel1) v(sel2) v(sel3) v(sel4) v(sel5) v(sel6) v(sel7)
+ v(sel8) v(sel9) v(sel10) v(sel11) v(sel12) v(sel13) v(sel14) v(sel15)
+ v(sh) v(out) v(xcol.col) v(xcol.hold) i(vvdd) i(vvsti) i(vvddd)
+ v(rst0) v(rst1) v(rst2) v(rst3) v(rst4) v(rst5) v(rst6) v(rst7)
+ v(rst8) v(rst9) v(rst10) v(rst11) v(rst12) v(rst13) v(rst14) v(rst15)
+ v(valid_v) v(done_v)
run
write column.raw
rusage everything
.endc
