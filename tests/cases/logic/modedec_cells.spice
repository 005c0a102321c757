* modedec
.subckt modedec LOG TM1 TM0 nrm nrmb lo lob
+ hi hib tn tnb lin linb VDD VSS
XMNILOG logb LOG VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1 m=1
.ends modedec
