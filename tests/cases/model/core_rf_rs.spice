* tia_core with a four-segment Rf and a three-segment source resistor, for the model's tests
.subckt tia_core inp inn vo fb nbias pbias VDD VSS s1 s2 tail inp_s inn_s rb VG VW VX VGR
X0 fb net_a VSS rppd l=24.06u w=1u
X1 net_b net_a VSS rppd l=24.06u w=1u
X2 net_b net_c VSS rppd l=24.06u w=1u
X3 rb net_c VSS rppd l=24.06u w=1u
X4 vo nz VSS rppd l=19u w=1u
X5 nz x cap_cmim l=60.53u w=60.53u
X6 x1_d1 inp_s s1 s1 sg13_hv_nmos w=10u l=1u
X7 s1 s2 tail tail sg13_hv_nmos w=8u l=1.25u
X8 VSS nbias tail VSS sg13_hv_nmos w=1u l=30u
X9 VDD x vo VDD sg13_hv_pmos w=10u l=0.5u
X10 inp_s inp VSS inp_s sg13_hv_pmos w=10u l=2u
X11 s2 s2 s2 s2 sg13_hv_nmos w=10u l=1u
X12 VDD x1_d2 x1_dm VDD sg13_hv_pmos w=1u l=1u
X13 net_d fb VSS rppd l=24.06u w=1u
X14 net_d net_e VSS rppd l=24.06u w=1u
X15 ls net_e VSS rppd l=24.06u w=1u
X16 inn VG ls VW sg13_hv_pmos w=48u l=0.5u
.ends tia_core
