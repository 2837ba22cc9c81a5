* Sub-sampling phase detector: sampling pulse from the reference rising edge, sampler and hold capacitor, the
* average of the sampled ring node, and the transconductor window.

.subckt crobit_sspd vdd vss ref vin vs vr gate

* DELAY LINE
Nd1p r1 ref vdd vdd pmos_lvt l=42n nfin=1 ; gm/ID 4 at 13uA, pulse delay
Nd1n r1 ref vss vss nmos_lvt l=42n nfin=1 ; gm/ID 4 at 18uA, pulse delay
Nd2p r2 r1 vdd vdd pmos_lvt l=42n nfin=1 ; gm/ID 4 at 13uA, pulse delay
Nd2n r2 r1 vss vss nmos_lvt l=42n nfin=1 ; gm/ID 4 at 18uA, pulse delay
Nd3p r3 r2 vdd vdd pmos_lvt l=42n nfin=1 ; gm/ID 4 at 13uA, pulse delay
Nd3n r3 r2 vss vss nmos_lvt l=42n nfin=1 ; gm/ID 4 at 18uA, pulse delay
Nd4p r4 r3 vdd vdd pmos_lvt l=42n nfin=1 ; gm/ID 4 at 13uA, window delay
Nd4n r4 r3 vss vss nmos_lvt l=42n nfin=1 ; gm/ID 4 at 18uA, window delay
Nd5p r5 r4 vdd vdd pmos_lvt l=42n nfin=1 ; gm/ID 4 at 13uA, window delay
Nd5n r5 r4 vss vss nmos_lvt l=42n nfin=1 ; gm/ID 4 at 18uA, window delay
Nd6p r6 r5 vdd vdd pmos_lvt l=42n nfin=1 ; gm/ID 4 at 13uA, window delay
Nd6n r6 r5 vss vss nmos_lvt l=42n nfin=1 ; gm/ID 4 at 18uA, window delay
Cd1 r1 vss {0.5f*cscale}
Cd2 r2 vss {0.5f*cscale}
Cd3 r3 vss {0.5f*cscale}

* PULSE
Npp1 pb ref vdd vdd pmos_lvt l=21n nfin=8 ; gm/ID 4 at 160uA, pulse NAND
Npp2 pb r3 vdd vdd pmos_lvt l=21n nfin=8 ; gm/ID 4 at 160uA, pulse NAND
Npn1 pb ref pm vss nmos_lvt l=21n nfin=8 ; gm/ID 4 at 192uA, pulse NAND
Npn2 pm r3 vss vss nmos_lvt l=21n nfin=8 ; gm/ID 4 at 192uA, pulse NAND
Nqp pulse pb vdd vdd pmos_lvt l=21n nfin=10 ; gm/ID 4 at 200uA, NMOS switch driver
Nqn pulse pb vss vss nmos_lvt l=21n nfin=10 ; gm/ID 4 at 240uA, NMOS switch driver
* pulseb rises one stage after pulse falls, so the PMOS switch opens last, a few picoseconds after the pulse edge,
* and its own tracking lag brings the sampling instant back to that edge. Driving it through a pass gate opened
* the PMOS switch 5 ps early instead.
Nkp pbb pb vdd vdd pmos_lvt l=21n nfin=5 ; gm/ID 4 at 100uA, PMOS switch predriver
Nkn pbb pb vss vss nmos_lvt l=21n nfin=5 ; gm/ID 4 at 120uA, PMOS switch predriver
Nlp pulseb pbb vdd vdd pmos_lvt l=21n nfin=10 ; gm/ID 4 at 200uA, PMOS switch driver
Nln pulseb pbb vss vss nmos_lvt l=21n nfin=10 ; gm/ID 4 at 240uA, PMOS switch driver
Cpbb pbb vss {0.75f*cscale}

* SAMPLER
Nsn vin pulse vs vss nmos_lvt l=21n nfin=20 ; gm/ID 5 at 400uA, sampling switch
Nsp vin pulseb vs vdd pmos_lvt l=21n nfin=12 ; gm/ID 5 at 190uA, sampling switch, smaller because it opens last
Chold vs vss {5f*cscale}

* AVERAGE OF THE RING NODE
Rav vin vr {1.5meg*rscale}
Cav vr vss {100f*cscale}

* WINDOW
Nwp1 wb ref vdd vdd pmos_lvt l=21n nfin=1 ; gm/ID 4 at 20uA, window NAND
Nwp2 wb r6 vdd vdd pmos_lvt l=21n nfin=1 ; gm/ID 4 at 20uA, window NAND
Nwn1 wb ref wm vss nmos_lvt l=21n nfin=1 ; gm/ID 4 at 24uA, window NAND
Nwn2 wm r6 vss vss nmos_lvt l=21n nfin=1 ; gm/ID 4 at 24uA, window NAND
Nop gate wb vdd vdd pmos_lvt l=21n nfin=1 ; gm/ID 4 at 20uA, window driver
Non gate wb vss vss nmos_lvt l=21n nfin=1 ; gm/ID 4 at 24uA, window driver

* WIRE LOADS
Cw_r1 r1 vss {cwire*wire_scale*cscale}
Cw_r2 r2 vss {cwire*wire_scale*cscale}
Cw_r3 r3 vss {cwire*wire_scale*cscale}
Cw_r4 r4 vss {cwire*wire_scale*cscale}
Cw_r5 r5 vss {cwire*wire_scale*cscale}
Cw_r6 r6 vss {cwire*wire_scale*cscale}
Cw_pb pb vss {cwire*wire_scale*cscale}
Cw_pm pm vss {cwire*wire_scale*cscale}
Cw_pulse pulse vss {cwire*wire_scale*cscale}
Cw_pbb pbb vss {cwire*wire_scale*cscale}
Cw_pulseb pulseb vss {cwire*wire_scale*cscale}
Cw_wb wb vss {cwire*wire_scale*cscale}
Cw_wm wm vss {cwire*wire_scale*cscale}
.ends crobit_sspd
