.subckt front_end VDD VSS IN PRE V_BL IB_PRE IB_SRV
xpreamp VDD VSS IN PRE IB_PRE preamp
xservo VDD VSS PRE IN V_BL IB_SRV servo

* wire estimate
Cw_IN IN VSS 0.3p
Cw_PRE PRE VSS 0.5p
Cw_IB_PRE IB_PRE VSS 0.1p
Cw_IB_SRV IB_SRV VSS 0.1p
.ends
