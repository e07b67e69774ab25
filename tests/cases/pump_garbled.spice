* the SKY130 kick_pump that kumo_kick.netlist.render("kick_pump", "sky130") wrote, with the
* line of Xt3_4 cut off after l=
.subckt kick_pump vin vss ck ckb vcp
Xt0_0 vin vin p1 p1 sky130_fd_pr__nfet_01v8_lvt w=10 l=0.5
Xt0_1 vin vin p1 p1 sky130_fd_pr__nfet_01v8_lvt w=10 l=0.5
Xt0_2 vin vin p1 p1 sky130_fd_pr__nfet_01v8_lvt w=10 l=0.5
Xt0_3 vin vin p1 p1 sky130_fd_pr__nfet_01v8_lvt w=10 l=0.5
Xt0_4 vin vin p1 p1 sky130_fd_pr__nfet_01v8_lvt w=10 l=0.5
Xt0_5 vin vin p1 p1 sky130_fd_pr__nfet_01v8_lvt w=10 l=0.5
Xt0_6 vin vin p1 p1 sky130_fd_pr__nfet_01v8_lvt w=10 l=0.5
Xt0_7 vin vin p1 p1 sky130_fd_pr__nfet_01v8_lvt w=10 l=0.5
Xt0_well vss p1 sky130_fd_pr__model__parasitic__diode_ps2dn area=224 perim=60
Xt1_0 p1 p1 p2 p2 sky130_fd_pr__nfet_01v8_lvt w=10 l=0.5
Xt1_1 p1 p1 p2 p2 sky130_fd_pr__nfet_01v8_lvt w=10 l=0.5
Xt1_2 p1 p1 p2 p2 sky130_fd_pr__nfet_01v8_lvt w=10 l=0.5
Xt1_3 p1 p1 p2 p2 sky130_fd_pr__nfet_01v8_lvt w=10 l=0.5
Xt1_4 p1 p1 p2 p2 sky130_fd_pr__nfet_01v8_lvt w=10 l=0.5
Xt1_5 p1 p1 p2 p2 sky130_fd_pr__nfet_01v8_lvt w=10 l=0.5
Xt1_6 p1 p1 p2 p2 sky130_fd_pr__nfet_01v8_lvt w=10 l=0.5
Xt1_7 p1 p1 p2 p2 sky130_fd_pr__nfet_01v8_lvt w=10 l=0.5
Xt1_well vss p2 sky130_fd_pr__model__parasitic__diode_ps2dn area=224 perim=60
Xt2_0 p2 p2 p3 p3 sky130_fd_pr__nfet_01v8_lvt w=10 l=0.5
Xt2_1 p2 p2 p3 p3 sky130_fd_pr__nfet_01v8_lvt w=10 l=0.5
Xt2_2 p2 p2 p3 p3 sky130_fd_pr__nfet_01v8_lvt w=10 l=0.5
Xt2_3 p2 p2 p3 p3 sky130_fd_pr__nfet_01v8_lvt w=10 l=0.5
Xt2_4 p2 p2 p3 p3 sky130_fd_pr__nfet_01v8_lvt w=10 l=0.5
Xt2_5 p2 p2 p3 p3 sky130_fd_pr__nfet_01v8_lvt w=10 l=0.5
Xt2_6 p2 p2 p3 p3 sky130_fd_pr__nfet_01v8_lvt w=10 l=0.5
Xt2_7 p2 p2 p3 p3 sky130_fd_pr__nfet_01v8_lvt w=10 l=0.5
Xt2_well vss p3 sky130_fd_pr__model__parasitic__diode_ps2dn area=224 perim=60
Xt3_0 p3 p3 p4 p4 sky130_fd_pr__nfet_01v8_lvt w=10 l=0.5
Xt3_1 p3 p3 p4 p4 sky130_fd_pr__nfet_01v8_lvt w=10 l=0.5
Xt3_2 p3 p3 p4 p4 sky130_fd_pr__nfet_01v8_lvt w=10 l=0.5
Xt3_3 p3 p3 p4 p4 sky130_fd_pr__nfet_01v8_lvt w=10 l=0.5
Xt3_4 p3 p3 p4 p4 sky130_fd_pr__nfet_01v8_lvt w=10 l=
Xt3_5 p3 p3 p4 p4 sky130_fd_pr__nfet_01v8_lvt w=10 l=0.5
Xt3_6 p3 p3 p4 p4 sky130_fd_pr__nfet_01v8_lvt w=10 l=0.5
Xt3_7 p3 p3 p4 p4 sky130_fd_pr__nfet_01v8_lvt w=10 l=0.5
Xt3_well vss p4 sky130_fd_pr__model__parasitic__diode_ps2dn area=224 perim=60
Xt4_0 p4 p4 p5 p5 sky130_fd_pr__nfet_01v8_lvt w=10 l=0.5
Xt4_1 p4 p4 p5 p5 sky130_fd_pr__nfet_01v8_lvt w=10 l=0.5
Xt4_2 p4 p4 p5 p5 sky130_fd_pr__nfet_01v8_lvt w=10 l=0.5
Xt4_3 p4 p4 p5 p5 sky130_fd_pr__nfet_01v8_lvt w=10 l=0.5
Xt4_4 p4 p4 p5 p5 sky130_fd_pr__nfet_01v8_lvt w=10 l=0.5
Xt4_5 p4 p4 p5 p5 sky130_fd_pr__nfet_01v8_lvt w=10 l=0.5
Xt4_6 p4 p4 p5 p5 sky130_fd_pr__nfet_01v8_lvt w=10 l=0.5
Xt4_7 p4 p4 p5 p5 sky130_fd_pr__nfet_01v8_lvt w=10 l=0.5
Xt4_well vss p5 sky130_fd_pr__model__parasitic__diode_ps2dn area=224 perim=60
Xt5_0 p5 p5 p6 p6 sky130_fd_pr__nfet_01v8_lvt w=10 l=0.5
Xt5_1 p5 p5 p6 p6 sky130_fd_pr__nfet_01v8_lvt w=10 l=0.5
Xt5_2 p5 p5 p6 p6 sky130_fd_pr__nfet_01v8_lvt w=10 l=0.5
Xt5_3 p5 p5 p6 p6 sky130_fd_pr__nfet_01v8_lvt w=10 l=0.5
Xt5_4 p5 p5 p6 p6 sky130_fd_pr__nfet_01v8_lvt w=10 l=0.5
Xt5_5 p5 p5 p6 p6 sky130_fd_pr__nfet_01v8_lvt w=10 l=0.5
Xt5_6 p5 p5 p6 p6 sky130_fd_pr__nfet_01v8_lvt w=10 l=0.5
Xt5_7 p5 p5 p6 p6 sky130_fd_pr__nfet_01v8_lvt w=10 l=0.5
Xt5_well vss p6 sky130_fd_pr__model__parasitic__diode_ps2dn area=224 perim=60
Xt6_0 p6 p6 p7 p7 sky130_fd_pr__nfet_01v8_lvt w=10 l=0.5
Xt6_1 p6 p6 p7 p7 sky130_fd_pr__nfet_01v8_lvt w=10 l=0.5
Xt6_2 p6 p6 p7 p7 sky130_fd_pr__nfet_01v8_lvt w=10 l=0.5
Xt6_3 p6 p6 p7 p7 sky130_fd_pr__nfet_01v8_lvt w=10 l=0.5
Xt6_4 p6 p6 p7 p7 sky130_fd_pr__nfet_01v8_lvt w=10 l=0.5
Xt6_5 p6 p6 p7 p7 sky130_fd_pr__nfet_01v8_lvt w=10 l=0.5
Xt6_6 p6 p6 p7 p7 sky130_fd_pr__nfet_01v8_lvt w=10 l=0.5
Xt6_7 p6 p6 p7 p7 sky130_fd_pr__nfet_01v8_lvt w=10 l=0.5
Xt6_well vss p7 sky130_fd_pr__model__parasitic__diode_ps2dn area=224 perim=60
Xt7_0 p7 p7 p8 p8 sky130_fd_pr__nfet_01v8_lvt w=10 l=0.5
Xt7_1 p7 p7 p8 p8 sky130_fd_pr__nfet_01v8_lvt w=10 l=0.5
Xt7_2 p7 p7 p8 p8 sky130_fd_pr__nfet_01v8_lvt w=10 l=0.5
Xt7_3 p7 p7 p8 p8 sky130_fd_pr__nfet_01v8_lvt w=10 l=0.5
Xt7_4 p7 p7 p8 p8 sky130_fd_pr__nfet_01v8_lvt w=10 l=0.5
Xt7_5 p7 p7 p8 p8 sky130_fd_pr__nfet_01v8_lvt w=10 l=0.5
Xt7_6 p7 p7 p8 p8 sky130_fd_pr__nfet_01v8_lvt w=10 l=0.5
Xt7_7 p7 p7 p8 p8 sky130_fd_pr__nfet_01v8_lvt w=10 l=0.5
Xt7_well vss p8 sky130_fd_pr__model__parasitic__diode_ps2dn area=224 perim=60
Xt8_0 p8 p8 vcp vcp sky130_fd_pr__nfet_01v8_lvt w=10 l=0.5
Xt8_1 p8 p8 vcp vcp sky130_fd_pr__nfet_01v8_lvt w=10 l=0.5
Xt8_2 p8 p8 vcp vcp sky130_fd_pr__nfet_01v8_lvt w=10 l=0.5
Xt8_3 p8 p8 vcp vcp sky130_fd_pr__nfet_01v8_lvt w=10 l=0.5
Xt8_4 p8 p8 vcp vcp sky130_fd_pr__nfet_01v8_lvt w=10 l=0.5
Xt8_5 p8 p8 vcp vcp sky130_fd_pr__nfet_01v8_lvt w=10 l=0.5
Xt8_6 p8 p8 vcp vcp sky130_fd_pr__nfet_01v8_lvt w=10 l=0.5
Xt8_7 p8 p8 vcp vcp sky130_fd_pr__nfet_01v8_lvt w=10 l=0.5
Xt8_well vss vcp sky130_fd_pr__model__parasitic__diode_ps2dn area=224 perim=60
Xf1 ck p1 sky130_fd_pr__cap_mim_m3_1 w=50 l=50
Xf2 ckb p2 sky130_fd_pr__cap_mim_m3_1 w=50 l=50
Xf3 ck p3 sky130_fd_pr__cap_mim_m3_1 w=50 l=50
Xf4 ckb p4 sky130_fd_pr__cap_mim_m3_1 w=50 l=50
Xf5 ck p5 sky130_fd_pr__cap_mim_m3_1 w=50 l=50
Xf6 ckb p6 sky130_fd_pr__cap_mim_m3_1 w=50 l=50
Xf7 ck p7 sky130_fd_pr__cap_mim_m3_1 w=50 l=50
Xf8 ckb p8 sky130_fd_pr__cap_mim_m3_1 w=50 l=50
.ends kick_pump
