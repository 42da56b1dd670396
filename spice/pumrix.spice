* pumrix channel

.subckt pumrix VDD VSS IN OUT RANGE1 RANGE0 CLK RST_N FORCE FORCE_RANGE1 FORCE_RANGE0
xbias VDD VSS ib_pre ib_srv ib_g9 ib_g3 ib_g1 ib_buf ib_cmp9 ib_cmp3 v_bl v_x9 v_x3 v_x1 v_th vref bias
xfront VDD VSS IN pre v_bl ib_pre ib_srv front_end
xgain VDD VSS pre a9 a3 out9 out3 out1 v_x9 v_x3 v_x1 ib_g9 ib_g3 ib_g1 gain_core
xback VDD VSS out9 out3 out1 a9 a3 v_th vref ib_buf ib_cmp9 ib_cmp3 CLK RST_N FORCE FORCE_RANGE1 FORCE_RANGE0
+ OUT RANGE1 RANGE0 back_end

* wire estimates between blocks
cw_pre pre VSS 150f
cw_vref vref VSS 100f
cw_v_th v_th VSS 50f
cw_a9 a9 VSS 30f
cw_a3 a3 VSS 30f

* v_x3 is shared by the gain-3 and gain-1 pairs, and the gain-3 pair dumps charge on it when that
* stage overloads above 1.3 pC, which the gain-1 output repeats 2.75 times; 66 pF here cuts the step 4x
xdecouple_x3 v_x3 VSS sky130_fd_pr__cap_mim_m3_1 W=30 L=30 MF=33 m=33
.ends pumrix
