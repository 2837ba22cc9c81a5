* ibn is the gate line of a diode NMOS (l=42n nfin=4) carrying 20 uA at tt, so a mirror device of l=42n
* draws 5 uA per fin in saturation. ibp is the gate line of a diode PMOS (l=42n nfin=6) carrying the same 20 uA.

.subckt crobit_bias vdd vss en ibn ibp vmid

* ENABLE
Npen enb en vdd vdd pmos_lvt l=21n nfin=1 ; gm/ID 4 at 20uA, enable inverter pull-up
Nnen enb en vss vss nmos_lvt l=21n nfin=1 ; gm/ID 4 at 24uA, enable inverter pull-down
Nnoff ibn enb vss vss nmos_lvt l=21n nfin=1 ; gm/ID 4 at 24uA, holds ibn low while disabled
Npoff ibp en vdd vdd pmos_lvt l=21n nfin=1 ; gm/ID 4 at 20uA, holds ibp high while disabled

* BETA MULTIPLIER
Nref ibn ibn vss vss nmos_lvt l=42n nfin=4 ; gm/ID 12 at 20uA, reference diode
Nbig ibp ibn src vss nmos_lvt l=42n nfin=16 ; gm/ID 18 at 36uA, degenerated side
Rset src vss {3.9k*rscale}
Npref ibn ibp vdd vdd pmos_lvt l=42n nfin=6 ; gm/ID 12 at 19uA, mirror into the reference
Npdio ibp ibp vdd vdd pmos_lvt l=42n nfin=6 ; gm/ID 12 at 19uA, PMOS reference diode

* START-UP
Rstart en kick {400k*rscale}
Nsense kick ibn vss vss nmos_lvt l=42n nfin=1 ; gm/ID 25 at 1uA, pulls kick low once the core runs
Nkick ibp kick ibn vss nmos_lvt l=21n nfin=1 ; gm/ID 12 at 6.5uA, injects current while kick is high

* MID-SUPPLY STRING
Nstop top enb vdd vdd pmos_lvt l=21n nfin=1 ; gm/ID 4 at 20uA, string switch
Rtop top gn {30k*rscale}
Ndion gn gn mid vss nmos_lvt l=21n nfin=1 ; gm/ID 20 at 2.4uA, level shift matched to the NMOS follower
Ndiop gp gp mid vdd pmos_lvt l=21n nfin=1 ; gm/ID 20 at 2.6uA, level shift matched to the PMOS follower
Rbot gp bot {30k*rscale}
Nsbot bot en vss vss nmos_lvt l=21n nfin=1 ; gm/ID 4 at 24uA, string switch
Ngnoff gn enb vss vss nmos_lvt l=21n nfin=1 ; gm/ID 4 at 24uA, turns the NMOS follower off while disabled
Ngpoff gp en vdd vdd pmos_lvt l=21n nfin=1 ; gm/ID 4 at 20uA, turns the PMOS follower off while disabled

* CLASS-AB FOLLOWER
Nfoln vdd gn vmid vss nmos_lvt l=21n nfin=16 ; gm/ID 20 at 38uA, pull-up follower
Nfolp vss gp vmid vdd pmos_lvt l=21n nfin=16 ; gm/ID 20 at 42uA, pull-down follower

* WIRE LOADS
Cw_enb enb vss {cwire*wire_scale*cscale}
Cw_src src vss {cwire*wire_scale*cscale}
Cw_kick kick vss {cwire*wire_scale*cscale}
Cw_top top vss {cwire*wire_scale*cscale}
Cw_gn gn vss {cwire*wire_scale*cscale}
Cw_mid mid vss {cwire*wire_scale*cscale}
Cw_gp gp vss {cwire*wire_scale*cscale}
Cw_bot bot vss {cwire*wire_scale*cscale}
.ends crobit_bias
