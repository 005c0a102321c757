* Rf string alone, eight rppd segments in series
.lib cornerRES.lib res_typ
.param seg_l=24.055u

xr1 n0 n1 0 rppd w=1u l={seg_l} b=0
xr2 n1 n2 0 rppd w=1u l={seg_l} b=0
xr3 n2 n3 0 rppd w=1u l={seg_l} b=0
xr4 n3 n4 0 rppd w=1u l={seg_l} b=0
xr5 n4 n5 0 rppd w=1u l={seg_l} b=0
xr6 n5 n6 0 rppd w=1u l={seg_l} b=0
xr7 n6 n7 0 rppd w=1u l={seg_l} b=0
xr8 n7 n8 0 rppd w=1u l={seg_l} b=0
vtop n0 0 1.2
vbot n8 0 1.0

.control
* print the string resistance at 27 C
op
let r_kohm = 0.2 / -i(vtop) / 1000
echo "rf_typ_kohm = $&r_kohm"
.endc
.end
