* TRANSCONDUCTOR WITH A MEASURED TABLE
* Port for port with crobit_gm. While gate and en are high it sources Gm of its code times vr - vs into out, with a
* soft limit at vlinear. k1..k15 are the behavioural Gm of each code, so the model follows the measured Kcp per code
* where it is not proportional to the code.
.subckt crobit_gm_table_beh vdd vss vs vr gate en ibn g0 g1 g2 g3 out
+ k1=1u k2=2u k3=3u k4=4u k5=5u k6=6u k7=7u k8=8u k9=9u k10=10u k11=11u k12=12u k13=13u k14=14u k15=15u
+ vlinear=10 vlogic=5m
Bcode code vss V=0.5*(15+tanh((V(g0,vss)-0.5*V(vdd,vss))/vlogic)+2*tanh((V(g1,vss)-0.5*V(vdd,vss))/vlogic)
+ +4*tanh((V(g2,vss)-0.5*V(vdd,vss))/vlogic)+8*tanh((V(g3,vss)-0.5*V(vdd,vss))/vlogic))
Bgm gm vss V=V(code,vss)<0.5?0:V(code,vss)<1.5?k1:V(code,vss)<2.5?k2:V(code,vss)<3.5?k3:V(code,vss)<4.5?k4
+ :V(code,vss)<5.5?k5:V(code,vss)<6.5?k6:V(code,vss)<7.5?k7:V(code,vss)<8.5?k8:V(code,vss)<9.5?k9
+ :V(code,vss)<10.5?k10:V(code,vss)<11.5?k11:V(code,vss)<12.5?k12:V(code,vss)<13.5?k13:V(code,vss)<14.5?k14:k15
Rgm gm vss 1g
Bout vss out I=V(gm,vss)*vlinear*tanh(V(vr,vs)/vlinear)
+ *0.25*(1+tanh((V(gate,vss)-0.5*V(vdd,vss))/vlogic))*(1+tanh((V(en,vss)-0.5*V(vdd,vss))/vlogic))
.ends crobit_gm_table_beh
