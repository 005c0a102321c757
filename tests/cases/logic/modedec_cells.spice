* modedec
.subckt modedec TM1 TM0 nrm nrmb lo lob
+ hi hib VDD VSS
XMNI1 tm1b TM1 VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1 m=1
.ends modedec
