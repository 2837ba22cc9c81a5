* Loop filter: R in series with C1, C2 across both, and the preset to vmid.

.subckt crobit_filter vdd vss vtune vmid preset

* FILTER
Rz vtune nc1 {2.5k*rscale}
C1 nc1 vss {80p*cscale}
C2 vtune vss {2p*cscale}

* PRESET
* Both ends of R are preset, so releasing the preset leaves no charge to move between C1 and C2.
Npip presetb preset vdd vdd pmos_lvt l=21n nfin=2 ; gm/ID 4 at 40uA, preset inverter
Npin presetb preset vss vss nmos_lvt l=21n nfin=2 ; gm/ID 4 at 48uA, preset inverter
Ncn nc1 preset vmid vss nmos_lvt l=21n nfin=16 ; gm/ID 4 at 380uA, preset switch of C1
Ncp nc1 presetb vmid vdd pmos_lvt l=21n nfin=16 ; gm/ID 4 at 320uA, preset switch of C1
Nvn vtune preset vmid vss nmos_lvt l=21n nfin=2 ; gm/ID 4 at 48uA, preset switch of vtune
Nvp vtune presetb vmid vdd pmos_lvt l=21n nfin=2 ; gm/ID 4 at 40uA, preset switch of vtune

* WIRE LOADS
Cw_nc1 nc1 vss {cwire*wire_scale*cscale}
Cw_presetb presetb vss {cwire*wire_scale*cscale}
.ends crobit_filter
