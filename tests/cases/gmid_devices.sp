* device lines for the pick parser
.subckt crobit_sample vdd vss in out
N1 out in vss vss nmos_lvt l=21n nfin=2 ; gm/ID 18 at 2uA, tail, weak inversion for low offset
Np1 out in vdd vdd pmos_lvt
+ l=42n nfin=3 ; gm/ID 12.5 at 150nA, mirror
N2 out in vss vss nmos_lvt l=0.042u nfin=1
N3 out in vss vss nmos_lvt l=21n nfin=5 ; gm/ID 18 at 2 A, current without a prefix
n4 out in vss vss nmos_slvt l=21n nfin=1 ; gm/ID 10 at 1mA, switch
Cw_mid out vss {cwire*wire_scale*cscale}
.ends crobit_sample
