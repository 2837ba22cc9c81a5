* The deck must load crobit_ring_va.osdi and crobit_div_va.osdi with pre_osdi in its .control block, because plain osdi runs after the
* netlist has been read.
.model crobit_ring_va crobit_ring_va

.model crobit_div_va crobit_div_va

* RING
* phx carries the excess phase in cycles to the behavioural divider.
.subckt crobit_ring_beh vdd vss vtune ibn b0 b1 b2 b3 b4 ph0 ph1 ph2 phx
+ f0=6e9 v0=0.35 kv=1.5e9 kv2=0 kv3=0 ksteer=0 vsteer=0.35 wsteer=0.1 tfix=0 tb0=0 tb1=0 tb2=0 tb3=0 tb4=0
+ phase0=0 sharp=0 middle=0.5 swing=0.5
Nring vdd vss vtune b0 b1 b2 b3 b4 ph0 ph1 ph2 phx crobit_ring_va f0={f0} v0={v0} kv={kv} kv2={kv2} kv3={kv3}
+ ksteer={ksteer} vsteer={vsteer} wsteer={wsteer} tfix={tfix} tb0={tb0} tb1={tb1} tb2={tb2} tb3={tb3} tb4={tb4}
+ phase0={phase0} sharp={sharp} middle={middle} swing={swing}
.ends crobit_ring_beh

* DIVIDER
* Counts the ring's cycles from phx; clk is only a load on the ring node.
.subckt crobit_mmd_beh vdd vss clk rst p0 p1 p2 p3 p4 div phx f0=6e9 lag=0 sharp=30 cload=1f
Ndiv vdd vss phx rst p0 p1 p2 p3 p4 div crobit_div_va f0={f0} lag={lag} sharp={sharp}
Cload clk vss {cload}
.ends crobit_mmd_beh

* SAMPLER
* The sample is taken as trk falls, and the held value trails vin by chold/gon (0.5 ps).
.subckt crobit_sspd_beh vdd vss ref vin vs vr gate
+ tpulse=30p gon=10m chold=5f raverage=100k caverage=1p vlogic=10m
.param cdelay=10f
Edelay rbuf vss ref vss 1
Rdelay rbuf refd {tpulse/(cdelay*ln(2))}
Cdelay refd vss {cdelay}
Btrack trk vss V=0.25*(1+tanh((V(ref,vss)-0.5*V(vdd,vss))/vlogic))*(1-tanh((V(refd,vss)-0.5*V(vdd,vss))/vlogic))
Bhold vss vs I=gon*V(trk,vss)*(V(vin,vss)-V(vs,vss))
Chold vs vss {chold}
Bgate gate vss V=0.25*V(vdd,vss)*(1+tanh((V(ref,vss)-0.5*V(vdd,vss))/vlogic))*(1+tanh((V(refd,vss)-0.5*V(vdd,vss))/vlogic))
Raverage vin vr {raverage}
Caverage vr vss {caverage}
.ends crobit_sspd_beh

* TRANSCONDUCTOR
* Current flows into out while gate and en are high, gm + gmstep*code times vr - vs, limited softly at vlinear.
.subckt crobit_gm_beh vdd vss vs vr gate en ibn g0 g1 g2 g3 out
+ gm=9.4u gmstep=0 vlinear=10 vlogic=5m
Bcode code vss V=0.5*(15+tanh((V(g0,vss)-0.5*V(vdd,vss))/vlogic)+2*tanh((V(g1,vss)-0.5*V(vdd,vss))/vlogic)
+ +4*tanh((V(g2,vss)-0.5*V(vdd,vss))/vlogic)+8*tanh((V(g3,vss)-0.5*V(vdd,vss))/vlogic))
Bout vss out I=(gm+gmstep*V(code,vss))*vlinear*tanh(V(vr,vs)/vlinear)
+ *0.25*(1+tanh((V(gate,vss)-0.5*V(vdd,vss))/vlogic))*(1+tanh((V(en,vss)-0.5*V(vdd,vss))/vlogic))
.ends crobit_gm_beh

* TRANSCONDUCTOR AT ONE CODE
* crobit_gm_beh without the code inputs and the enable, for loops that keep one code. ngspice evaluates every B
* source at every iteration, and in the step runs the idle code decoder alone took a sixth of the CPU.
.subckt crobit_gm_fixed_beh vdd vss vs vr gate out gm=9.4u vlinear=10 vlogic=5m
Bout vss out I=gm*vlinear*tanh(V(vr,vs)/vlinear)*0.5*(1+tanh((V(gate,vss)-0.5*V(vdd,vss))/vlogic))
.ends crobit_gm_fixed_beh

* FILTER
* The preset switch holds vtune at vmid while preset is high.
.subckt crobit_filter_beh vdd vss vtune vmid preset
+ r=2.5k c1=80p c2=2p gpreset=1m vlogic=5m
R1 vtune nc1 {r}
C1 nc1 vss {c1}
C2 vtune vss {c2}
Bpreset vtune vmid I=gpreset*V(vtune,vmid)*0.5*(1+tanh((V(preset,vss)-0.5*V(vdd,vss))/vlogic))
.ends crobit_filter_beh

* FILTER WITHOUT PRESET
* crobit_filter_beh without its preset source, which costs a tenth of a step run's CPU even while it is off.
.subckt crobit_filter_rc_beh vtune vss r=2.5k c1=80p c2=2p
R1 vtune nc1 {r}
C1 nc1 vss {c1}
C2 vtune vss {c2}
.ends crobit_filter_rc_beh
