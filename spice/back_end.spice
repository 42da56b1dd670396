* pumrix back end
.subckt back_end VDD VSS OUT9 OUT3 OUT1 A9 A3 V_TH VREF IB_BUF IB_CMP9 IB_CMP3 CLK RST_N FORCE FORCE_RANGE1 FORCE_RANGE0 OUT RANGE1 RANGE0

* phases and selects
xclock VDD VSS CLK bank sel9 sel3 sel1 strobe clk_decide reset reset_n
+ top_a top_a_n top_b top_b_n bottom_a bottom_a_n bottom_b bottom_b_n
+ flip_a9 flip_a9_n flip_a3 flip_a3_n flip_a1 flip_a1_n flip_b9 flip_b9_n flip_b3 flip_b3_n flip_b1 flip_b1_n clock_gen
xlogic VDD VSS clk_decide RST_N cmp9 cmp3 FORCE FORCE_RANGE1 FORCE_RANGE0 RANGE1 RANGE0 sel9 sel3 sel1 bank range_select

* range comparators
xcomparator9 VDD VSS V_TH A9 strobe cmp9 cmp9_n IB_CMP9 comparator
xcomparator3 VDD VSS V_TH A3 strobe cmp3 cmp3_n IB_CMP3 comparator

* hold capacitors and output buffer
xtrack VDD VSS OUT9 OUT3 OUT1 sum OUT VREF
+ top_a top_a_n bottom_a bottom_a_n top_b top_b_n bottom_b bottom_b_n
+ flip_a9 flip_a9_n flip_a3 flip_a3_n flip_a1 flip_a1_n flip_b9 flip_b9_n flip_b3 flip_b3_n flip_b1 flip_b1_n track_hold
xbuffer VDD VSS sum OUT VREF IB_BUF reset reset_n out_buffer

* wire estimates
Cw_strobe strobe VSS 20f
Cw_clk_decide clk_decide VSS 10f
Cw_top_a top_a VSS 15f
Cw_top_a_n top_a_n VSS 15f
Cw_top_b top_b VSS 15f
Cw_top_b_n top_b_n VSS 15f
Cw_bottom_a bottom_a VSS 15f
Cw_bottom_a_n bottom_a_n VSS 15f
Cw_bottom_b bottom_b VSS 15f
Cw_bottom_b_n bottom_b_n VSS 15f
Cw_cmp9 cmp9 VSS 5f
Cw_cmp3 cmp3 VSS 5f
.ends back_end
