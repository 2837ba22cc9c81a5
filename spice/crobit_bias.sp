* ibn is the gate line of a diode NMOS (four l=42n fins) carrying 20 uA at tt, so a mirror device of l=42n
* draws 5 uA per fin in saturation. ibp is the gate line of a diode PMOS (six l=42n fins) carrying the same 20 uA.

.subckt crobit_bias vdd vss en ibn ibp vmid

* ENABLE
Npen enb en vdd vdd pmos_lvt l=21n nfin=1 ; gm/ID 4 at 20uA, enable inverter pull-up
Nnen enb en vss vss nmos_lvt l=21n nfin=1 ; gm/ID 4 at 24uA, enable inverter pull-down
Nnoff ibn enb vss vss nmos_lvt l=21n nfin=1 ; gm/ID 4 at 24uA, holds ibn low while disabled
Npoff ibp en vdd vdd pmos_lvt l=21n nfin=1 ; gm/ID 4 at 20uA, holds ibp high while disabled

* BETA MULTIPLIER
* Every core device is a row of one-fin instances, because each device draws its own threshold offset and the
* current follows the offset between the two sides.
Nref0 ibn ibn vss vss nmos_lvt l=42n nfin=1 ; gm/ID 12 at 5.3uA, reference diode, one of four
Nref1 ibn ibn vss vss nmos_lvt l=42n nfin=1 ; gm/ID 12 at 5.3uA, reference diode, one of four
Nref2 ibn ibn vss vss nmos_lvt l=42n nfin=1 ; gm/ID 12 at 5.3uA, reference diode, one of four
Nref3 ibn ibn vss vss nmos_lvt l=42n nfin=1 ; gm/ID 12 at 5.3uA, reference diode, one of four
Nbig0 ibp ibn src vss nmos_lvt l=42n nfin=4 ; gm/ID 22 at 5.39uA, degenerated side, one of eight
Nbig1 ibp ibn src vss nmos_lvt l=42n nfin=4 ; gm/ID 22 at 5.39uA, degenerated side, one of eight
Nbig2 ibp ibn src vss nmos_lvt l=42n nfin=4 ; gm/ID 22 at 5.39uA, degenerated side, one of eight
Nbig3 ibp ibn src vss nmos_lvt l=42n nfin=4 ; gm/ID 22 at 5.39uA, degenerated side, one of eight
Nbig4 ibp ibn src vss nmos_lvt l=42n nfin=4 ; gm/ID 22 at 5.39uA, degenerated side, one of eight
Nbig5 ibp ibn src vss nmos_lvt l=42n nfin=4 ; gm/ID 22 at 5.39uA, degenerated side, one of eight
Nbig6 ibp ibn src vss nmos_lvt l=42n nfin=4 ; gm/ID 22 at 5.39uA, degenerated side, one of eight
Nbig7 ibp ibn src vss nmos_lvt l=42n nfin=4 ; gm/ID 22 at 5.39uA, degenerated side, one of eight
Rset src vss {5.2k*rscale}
Npref0 ibn ibp vdd vdd pmos_lvt l=42n nfin=1 ; gm/ID 12 at 3.1uA, mirror into the reference, one of six
Npref1 ibn ibp vdd vdd pmos_lvt l=42n nfin=1 ; gm/ID 12 at 3.1uA, mirror into the reference, one of six
Npref2 ibn ibp vdd vdd pmos_lvt l=42n nfin=1 ; gm/ID 12 at 3.1uA, mirror into the reference, one of six
Npref3 ibn ibp vdd vdd pmos_lvt l=42n nfin=1 ; gm/ID 12 at 3.1uA, mirror into the reference, one of six
Npref4 ibn ibp vdd vdd pmos_lvt l=42n nfin=1 ; gm/ID 12 at 3.1uA, mirror into the reference, one of six
Npref5 ibn ibp vdd vdd pmos_lvt l=42n nfin=1 ; gm/ID 12 at 3.1uA, mirror into the reference, one of six
Npdio0 ibp ibp vdd vdd pmos_lvt l=42n nfin=1 ; gm/ID 12 at 3.1uA, PMOS reference diode, one of six
Npdio1 ibp ibp vdd vdd pmos_lvt l=42n nfin=1 ; gm/ID 12 at 3.1uA, PMOS reference diode, one of six
Npdio2 ibp ibp vdd vdd pmos_lvt l=42n nfin=1 ; gm/ID 12 at 3.1uA, PMOS reference diode, one of six
Npdio3 ibp ibp vdd vdd pmos_lvt l=42n nfin=1 ; gm/ID 12 at 3.1uA, PMOS reference diode, one of six
Npdio4 ibp ibp vdd vdd pmos_lvt l=42n nfin=1 ; gm/ID 12 at 3.1uA, PMOS reference diode, one of six
Npdio5 ibp ibp vdd vdd pmos_lvt l=42n nfin=1 ; gm/ID 12 at 3.1uA, PMOS reference diode, one of six

* START-UP
Rstart en kick {1meg*rscale}
Nsense kick ibn vss vss nmos_lvt l=42n nfin=2 ; gm/ID 25 at 1.79uA, pulls kick low once the core runs
Nkick ibp kick ibn vss nmos_lvt l=21n nfin=1 ; gm/ID 12 at 6.5uA, injects current while kick is high

* MID-SUPPLY STRING
Nstop top enb vdd vdd pmos_lvt l=21n nfin=1 ; gm/ID 4 at 20uA, string switch
Rtop top gn {30k*rscale}
Ndion gn gn mid vss nmos_lvt l=21n nfin=1 ; gm/ID 20 at 2.37uA, level shift matched to the NMOS follower
Ndiop gp gp mid vdd pmos_lvt l=21n nfin=1 ; gm/ID 20 at 1.3uA, level shift matched to the PMOS follower
Rbot gp bot {30k*rscale}
Nsbot bot en vss vss nmos_lvt l=21n nfin=1 ; gm/ID 4 at 24uA, string switch
Ngnoff gn enb vss vss nmos_lvt l=21n nfin=1 ; gm/ID 4 at 24uA, turns the NMOS follower off while disabled
Ngpoff gp en vdd vdd pmos_lvt l=21n nfin=1 ; gm/ID 4 at 20uA, turns the PMOS follower off while disabled

* CLASS-AB FOLLOWER
Nfoln vdd gn vmid vss nmos_lvt l=21n nfin=64 ; gm/ID 20 at 152uA, pull-up follower
Nfolp vss gp vmid vdd pmos_lvt l=21n nfin=64 ; gm/ID 20 at 83.1uA, pull-down follower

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
