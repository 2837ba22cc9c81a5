.subckt crobit_buffer vdd vss in out

* TAPERED CHAIN
Np1 stage1 in vdd vdd pmos_lvt l=21n nfin=10 ; gm/ID 3 at 243uA, first stage, threshold raised toward the slow falling edge
Nn1 stage1 in vss vss nmos_lvt l=21n nfin=3 ; gm/ID 3 at 88.8uA, first stage, threshold raised toward the slow falling edge
Np2 stage2 stage1 vdd vdd pmos_lvt l=21n nfin=24 ; gm/ID 3 at 582uA, taper of four
Nn2 stage2 stage1 vss vss nmos_lvt l=21n nfin=16 ; gm/ID 3 at 474uA, taper of four
Np3 out stage2 vdd vdd pmos_lvt l=21n nfin=64 ; gm/ID 3 at 1.55mA, spine driver
Nn3 out stage2 vss vss nmos_lvt l=21n nfin=48 ; gm/ID 3 at 1.42mA, spine driver

* WIRE LOADS
Cw_stage1 stage1 vss {cwire*wire_scale*cscale}
Cw_stage2 stage2 vss {cwire*wire_scale*cscale}
.ends crobit_buffer
