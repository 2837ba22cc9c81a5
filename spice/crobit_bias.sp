* ibn is the filtered gate line of a diode NMOS (16 l=42n fins) carrying 80 uA at tt, so a mirror device of
* l=42n draws 5 uA per fin in saturation. ibp is the gate line of a diode PMOS (24 l=42n fins) carrying the same 80 uA.

.subckt crobit_bias vdd vss en ibn ibp vmid

* ENABLE
Npen enb en vdd vdd pmos_lvt l=21n nfin=1 ; gm/ID 4 at 20uA, enable inverter pull-up
Nnen enb en vss vss nmos_lvt l=21n nfin=1 ; gm/ID 4 at 24uA, enable inverter pull-down
Nnoff core enb vss vss nmos_lvt l=21n nfin=1 ; gm/ID 4 at 24uA, holds core low while disabled
Npoff ibp en vdd vdd pmos_lvt l=21n nfin=1 ; gm/ID 4 at 20uA, holds ibp high while disabled

* BETA MULTIPLIER
* Every core device is a row of one-fin instances, because each device draws its own threshold offset and the
* current follows the offset between the two sides.
Nref0 core core vss vss nmos_lvt l=42n nfin=1 ; gm/ID 12 at 5.3uA, reference diode, one of sixteen
Nref1 core core vss vss nmos_lvt l=42n nfin=1 ; gm/ID 12 at 5.3uA, reference diode, one of sixteen
Nref2 core core vss vss nmos_lvt l=42n nfin=1 ; gm/ID 12 at 5.3uA, reference diode, one of sixteen
Nref3 core core vss vss nmos_lvt l=42n nfin=1 ; gm/ID 12 at 5.3uA, reference diode, one of sixteen
Nref4 core core vss vss nmos_lvt l=42n nfin=1 ; gm/ID 12 at 5.3uA, reference diode, one of sixteen
Nref5 core core vss vss nmos_lvt l=42n nfin=1 ; gm/ID 12 at 5.3uA, reference diode, one of sixteen
Nref6 core core vss vss nmos_lvt l=42n nfin=1 ; gm/ID 12 at 5.3uA, reference diode, one of sixteen
Nref7 core core vss vss nmos_lvt l=42n nfin=1 ; gm/ID 12 at 5.3uA, reference diode, one of sixteen
Nref8 core core vss vss nmos_lvt l=42n nfin=1 ; gm/ID 12 at 5.3uA, reference diode, one of sixteen
Nref9 core core vss vss nmos_lvt l=42n nfin=1 ; gm/ID 12 at 5.3uA, reference diode, one of sixteen
Nref10 core core vss vss nmos_lvt l=42n nfin=1 ; gm/ID 12 at 5.3uA, reference diode, one of sixteen
Nref11 core core vss vss nmos_lvt l=42n nfin=1 ; gm/ID 12 at 5.3uA, reference diode, one of sixteen
Nref12 core core vss vss nmos_lvt l=42n nfin=1 ; gm/ID 12 at 5.3uA, reference diode, one of sixteen
Nref13 core core vss vss nmos_lvt l=42n nfin=1 ; gm/ID 12 at 5.3uA, reference diode, one of sixteen
Nref14 core core vss vss nmos_lvt l=42n nfin=1 ; gm/ID 12 at 5.3uA, reference diode, one of sixteen
Nref15 core core vss vss nmos_lvt l=42n nfin=1 ; gm/ID 12 at 5.3uA, reference diode, one of sixteen
Nbig0 ibp core src vss nmos_lvt l=42n nfin=4 ; gm/ID 22 at 5.39uA, degenerated side, one of thirty-two
Nbig1 ibp core src vss nmos_lvt l=42n nfin=4 ; gm/ID 22 at 5.39uA, degenerated side, one of thirty-two
Nbig2 ibp core src vss nmos_lvt l=42n nfin=4 ; gm/ID 22 at 5.39uA, degenerated side, one of thirty-two
Nbig3 ibp core src vss nmos_lvt l=42n nfin=4 ; gm/ID 22 at 5.39uA, degenerated side, one of thirty-two
Nbig4 ibp core src vss nmos_lvt l=42n nfin=4 ; gm/ID 22 at 5.39uA, degenerated side, one of thirty-two
Nbig5 ibp core src vss nmos_lvt l=42n nfin=4 ; gm/ID 22 at 5.39uA, degenerated side, one of thirty-two
Nbig6 ibp core src vss nmos_lvt l=42n nfin=4 ; gm/ID 22 at 5.39uA, degenerated side, one of thirty-two
Nbig7 ibp core src vss nmos_lvt l=42n nfin=4 ; gm/ID 22 at 5.39uA, degenerated side, one of thirty-two
Nbig8 ibp core src vss nmos_lvt l=42n nfin=4 ; gm/ID 22 at 5.39uA, degenerated side, one of thirty-two
Nbig9 ibp core src vss nmos_lvt l=42n nfin=4 ; gm/ID 22 at 5.39uA, degenerated side, one of thirty-two
Nbig10 ibp core src vss nmos_lvt l=42n nfin=4 ; gm/ID 22 at 5.39uA, degenerated side, one of thirty-two
Nbig11 ibp core src vss nmos_lvt l=42n nfin=4 ; gm/ID 22 at 5.39uA, degenerated side, one of thirty-two
Nbig12 ibp core src vss nmos_lvt l=42n nfin=4 ; gm/ID 22 at 5.39uA, degenerated side, one of thirty-two
Nbig13 ibp core src vss nmos_lvt l=42n nfin=4 ; gm/ID 22 at 5.39uA, degenerated side, one of thirty-two
Nbig14 ibp core src vss nmos_lvt l=42n nfin=4 ; gm/ID 22 at 5.39uA, degenerated side, one of thirty-two
Nbig15 ibp core src vss nmos_lvt l=42n nfin=4 ; gm/ID 22 at 5.39uA, degenerated side, one of thirty-two
Nbig16 ibp core src vss nmos_lvt l=42n nfin=4 ; gm/ID 22 at 5.39uA, degenerated side, one of thirty-two
Nbig17 ibp core src vss nmos_lvt l=42n nfin=4 ; gm/ID 22 at 5.39uA, degenerated side, one of thirty-two
Nbig18 ibp core src vss nmos_lvt l=42n nfin=4 ; gm/ID 22 at 5.39uA, degenerated side, one of thirty-two
Nbig19 ibp core src vss nmos_lvt l=42n nfin=4 ; gm/ID 22 at 5.39uA, degenerated side, one of thirty-two
Nbig20 ibp core src vss nmos_lvt l=42n nfin=4 ; gm/ID 22 at 5.39uA, degenerated side, one of thirty-two
Nbig21 ibp core src vss nmos_lvt l=42n nfin=4 ; gm/ID 22 at 5.39uA, degenerated side, one of thirty-two
Nbig22 ibp core src vss nmos_lvt l=42n nfin=4 ; gm/ID 22 at 5.39uA, degenerated side, one of thirty-two
Nbig23 ibp core src vss nmos_lvt l=42n nfin=4 ; gm/ID 22 at 5.39uA, degenerated side, one of thirty-two
Nbig24 ibp core src vss nmos_lvt l=42n nfin=4 ; gm/ID 22 at 5.39uA, degenerated side, one of thirty-two
Nbig25 ibp core src vss nmos_lvt l=42n nfin=4 ; gm/ID 22 at 5.39uA, degenerated side, one of thirty-two
Nbig26 ibp core src vss nmos_lvt l=42n nfin=4 ; gm/ID 22 at 5.39uA, degenerated side, one of thirty-two
Nbig27 ibp core src vss nmos_lvt l=42n nfin=4 ; gm/ID 22 at 5.39uA, degenerated side, one of thirty-two
Nbig28 ibp core src vss nmos_lvt l=42n nfin=4 ; gm/ID 22 at 5.39uA, degenerated side, one of thirty-two
Nbig29 ibp core src vss nmos_lvt l=42n nfin=4 ; gm/ID 22 at 5.39uA, degenerated side, one of thirty-two
Nbig30 ibp core src vss nmos_lvt l=42n nfin=4 ; gm/ID 22 at 5.39uA, degenerated side, one of thirty-two
Nbig31 ibp core src vss nmos_lvt l=42n nfin=4 ; gm/ID 22 at 5.39uA, degenerated side, one of thirty-two
Rset src vss {1.3k*rscale}
Npref0 core ibp vdd vdd pmos_lvt l=42n nfin=1 ; gm/ID 12 at 3.1uA, mirror into the reference, one of twenty-four
Npref1 core ibp vdd vdd pmos_lvt l=42n nfin=1 ; gm/ID 12 at 3.1uA, mirror into the reference, one of twenty-four
Npref2 core ibp vdd vdd pmos_lvt l=42n nfin=1 ; gm/ID 12 at 3.1uA, mirror into the reference, one of twenty-four
Npref3 core ibp vdd vdd pmos_lvt l=42n nfin=1 ; gm/ID 12 at 3.1uA, mirror into the reference, one of twenty-four
Npref4 core ibp vdd vdd pmos_lvt l=42n nfin=1 ; gm/ID 12 at 3.1uA, mirror into the reference, one of twenty-four
Npref5 core ibp vdd vdd pmos_lvt l=42n nfin=1 ; gm/ID 12 at 3.1uA, mirror into the reference, one of twenty-four
Npref6 core ibp vdd vdd pmos_lvt l=42n nfin=1 ; gm/ID 12 at 3.1uA, mirror into the reference, one of twenty-four
Npref7 core ibp vdd vdd pmos_lvt l=42n nfin=1 ; gm/ID 12 at 3.1uA, mirror into the reference, one of twenty-four
Npref8 core ibp vdd vdd pmos_lvt l=42n nfin=1 ; gm/ID 12 at 3.1uA, mirror into the reference, one of twenty-four
Npref9 core ibp vdd vdd pmos_lvt l=42n nfin=1 ; gm/ID 12 at 3.1uA, mirror into the reference, one of twenty-four
Npref10 core ibp vdd vdd pmos_lvt l=42n nfin=1 ; gm/ID 12 at 3.1uA, mirror into the reference, one of twenty-four
Npref11 core ibp vdd vdd pmos_lvt l=42n nfin=1 ; gm/ID 12 at 3.1uA, mirror into the reference, one of twenty-four
Npref12 core ibp vdd vdd pmos_lvt l=42n nfin=1 ; gm/ID 12 at 3.1uA, mirror into the reference, one of twenty-four
Npref13 core ibp vdd vdd pmos_lvt l=42n nfin=1 ; gm/ID 12 at 3.1uA, mirror into the reference, one of twenty-four
Npref14 core ibp vdd vdd pmos_lvt l=42n nfin=1 ; gm/ID 12 at 3.1uA, mirror into the reference, one of twenty-four
Npref15 core ibp vdd vdd pmos_lvt l=42n nfin=1 ; gm/ID 12 at 3.1uA, mirror into the reference, one of twenty-four
Npref16 core ibp vdd vdd pmos_lvt l=42n nfin=1 ; gm/ID 12 at 3.1uA, mirror into the reference, one of twenty-four
Npref17 core ibp vdd vdd pmos_lvt l=42n nfin=1 ; gm/ID 12 at 3.1uA, mirror into the reference, one of twenty-four
Npref18 core ibp vdd vdd pmos_lvt l=42n nfin=1 ; gm/ID 12 at 3.1uA, mirror into the reference, one of twenty-four
Npref19 core ibp vdd vdd pmos_lvt l=42n nfin=1 ; gm/ID 12 at 3.1uA, mirror into the reference, one of twenty-four
Npref20 core ibp vdd vdd pmos_lvt l=42n nfin=1 ; gm/ID 12 at 3.1uA, mirror into the reference, one of twenty-four
Npref21 core ibp vdd vdd pmos_lvt l=42n nfin=1 ; gm/ID 12 at 3.1uA, mirror into the reference, one of twenty-four
Npref22 core ibp vdd vdd pmos_lvt l=42n nfin=1 ; gm/ID 12 at 3.1uA, mirror into the reference, one of twenty-four
Npref23 core ibp vdd vdd pmos_lvt l=42n nfin=1 ; gm/ID 12 at 3.1uA, mirror into the reference, one of twenty-four
Npdio0 ibp ibp vdd vdd pmos_lvt l=42n nfin=1 ; gm/ID 12 at 3.1uA, PMOS reference diode, one of twenty-four
Npdio1 ibp ibp vdd vdd pmos_lvt l=42n nfin=1 ; gm/ID 12 at 3.1uA, PMOS reference diode, one of twenty-four
Npdio2 ibp ibp vdd vdd pmos_lvt l=42n nfin=1 ; gm/ID 12 at 3.1uA, PMOS reference diode, one of twenty-four
Npdio3 ibp ibp vdd vdd pmos_lvt l=42n nfin=1 ; gm/ID 12 at 3.1uA, PMOS reference diode, one of twenty-four
Npdio4 ibp ibp vdd vdd pmos_lvt l=42n nfin=1 ; gm/ID 12 at 3.1uA, PMOS reference diode, one of twenty-four
Npdio5 ibp ibp vdd vdd pmos_lvt l=42n nfin=1 ; gm/ID 12 at 3.1uA, PMOS reference diode, one of twenty-four
Npdio6 ibp ibp vdd vdd pmos_lvt l=42n nfin=1 ; gm/ID 12 at 3.1uA, PMOS reference diode, one of twenty-four
Npdio7 ibp ibp vdd vdd pmos_lvt l=42n nfin=1 ; gm/ID 12 at 3.1uA, PMOS reference diode, one of twenty-four
Npdio8 ibp ibp vdd vdd pmos_lvt l=42n nfin=1 ; gm/ID 12 at 3.1uA, PMOS reference diode, one of twenty-four
Npdio9 ibp ibp vdd vdd pmos_lvt l=42n nfin=1 ; gm/ID 12 at 3.1uA, PMOS reference diode, one of twenty-four
Npdio10 ibp ibp vdd vdd pmos_lvt l=42n nfin=1 ; gm/ID 12 at 3.1uA, PMOS reference diode, one of twenty-four
Npdio11 ibp ibp vdd vdd pmos_lvt l=42n nfin=1 ; gm/ID 12 at 3.1uA, PMOS reference diode, one of twenty-four
Npdio12 ibp ibp vdd vdd pmos_lvt l=42n nfin=1 ; gm/ID 12 at 3.1uA, PMOS reference diode, one of twenty-four
Npdio13 ibp ibp vdd vdd pmos_lvt l=42n nfin=1 ; gm/ID 12 at 3.1uA, PMOS reference diode, one of twenty-four
Npdio14 ibp ibp vdd vdd pmos_lvt l=42n nfin=1 ; gm/ID 12 at 3.1uA, PMOS reference diode, one of twenty-four
Npdio15 ibp ibp vdd vdd pmos_lvt l=42n nfin=1 ; gm/ID 12 at 3.1uA, PMOS reference diode, one of twenty-four
Npdio16 ibp ibp vdd vdd pmos_lvt l=42n nfin=1 ; gm/ID 12 at 3.1uA, PMOS reference diode, one of twenty-four
Npdio17 ibp ibp vdd vdd pmos_lvt l=42n nfin=1 ; gm/ID 12 at 3.1uA, PMOS reference diode, one of twenty-four
Npdio18 ibp ibp vdd vdd pmos_lvt l=42n nfin=1 ; gm/ID 12 at 3.1uA, PMOS reference diode, one of twenty-four
Npdio19 ibp ibp vdd vdd pmos_lvt l=42n nfin=1 ; gm/ID 12 at 3.1uA, PMOS reference diode, one of twenty-four
Npdio20 ibp ibp vdd vdd pmos_lvt l=42n nfin=1 ; gm/ID 12 at 3.1uA, PMOS reference diode, one of twenty-four
Npdio21 ibp ibp vdd vdd pmos_lvt l=42n nfin=1 ; gm/ID 12 at 3.1uA, PMOS reference diode, one of twenty-four
Npdio22 ibp ibp vdd vdd pmos_lvt l=42n nfin=1 ; gm/ID 12 at 3.1uA, PMOS reference diode, one of twenty-four
Npdio23 ibp ibp vdd vdd pmos_lvt l=42n nfin=1 ; gm/ID 12 at 3.1uA, PMOS reference diode, one of twenty-four

* START-UP
* The kick carries the core and the filter capacitance most of the way to the operating point. From a small
* current the beta multiplier alone charges them too slowly to settle before the band search at ss_hot.
Rstart en kick {250k*rscale}
Nsense kick core vss vss nmos_lvt l=42n nfin=2 ; gm/ID 25 at 1.79uA, pulls kick low once the core runs
Nkick ibp kick core vss nmos_lvt l=21n nfin=8 ; gm/ID 12 at 52uA, injects current while kick is high

* OUTPUT FILTER
* ibn is the core's diode line behind 2 Mohm. With the ring's 4 pF on ibf the corner is near 18 kHz, so the
* core's noise and the resistor's own noise stay far inside the loop bandwidth. The core cannot charge that
* capacitance through 2 Mohm, so an NMOS switch shorts the resistor until the timer runs out, about
* 150 ns after en rises at tt.
Rfilt core ibn {2meg*rscale}
Cfilt ibn vss {0.5p*cscale}
Nbypass core fast ibn vss nmos_lvt l=21n nfin=32 ; gm/ID 4 at 768uA, shorts the filter resistor while fast is high

* FILTER TIMER
* Three inverters square the slow ramp on timer, so the switch opens within a nanosecond instead of fading out
* while the ramp crosses one threshold.
Rtimer en timer {2meg*rscale}
Ctimer timer vss {110f*cscale}
Npta running timer vdd vdd pmos_lvt l=21n nfin=1 ; gm/ID 4 at 20uA, timer inverter pull-up
Nnta running timer vss vss nmos_lvt l=21n nfin=1 ; gm/ID 4 at 24uA, timer inverter pull-down
Nptb stopped running vdd vdd pmos_lvt l=21n nfin=1 ; gm/ID 4 at 20uA, timer inverter pull-up
Nntb stopped running vss vss nmos_lvt l=21n nfin=1 ; gm/ID 4 at 24uA, timer inverter pull-down
Nptf fast stopped vdd vdd pmos_lvt l=21n nfin=1 ; gm/ID 4 at 20uA, timer inverter pull-up
Nntf fast stopped vss vss nmos_lvt l=21n nfin=1 ; gm/ID 4 at 24uA, timer inverter pull-down

* MID-SUPPLY STRING
Nstop top enb vdd vdd pmos_lvt l=21n nfin=1 ; gm/ID 4 at 20uA, string switch
Rtop top gn {30k*rscale}
Ndion gn gn mid vss nmos_lvt l=21n nfin=1 ; gm/ID 20 at 2.37uA, level shift matched to the NMOS follower
Ndiop gp gp mid vdd pmos_lvt l=21n nfin=1 ; gm/ID 20 at 1.3uA, level shift matched to the PMOS follower
Rbot gp bot {30k*rscale}
Nsbot bot en vss vss nmos_lvt l=21n nfin=1 ; gm/ID 4 at 24uA, string switch
Ngnoff gn enb vss vss nmos_lvt l=21n nfin=1 ; gm/ID 4 at 24uA, turns the NMOS follower off while disabled
Ngpoff gp en vdd vdd pmos_lvt l=21n nfin=1 ; gm/ID 4 at 20uA, turns the PMOS follower off while disabled
Nmidoff mid enb vss vss nmos_lvt l=21n nfin=1 ; gm/ID 4 at 24uA, holds the string's middle low while disabled
Nvmidoff vmid enb vss vss nmos_lvt l=21n nfin=1 ; gm/ID 4 at 24uA, holds vmid low while disabled

* CLASS-AB FOLLOWER
Nfoln vdd gn vmid vss nmos_lvt l=21n nfin=64 ; gm/ID 20 at 152uA, pull-up follower
Nfolp vss gp vmid vdd pmos_lvt l=21n nfin=64 ; gm/ID 20 at 83.1uA, pull-down follower

* WIRE LOADS
Cw_core core vss {cwire*wire_scale*cscale}
Cw_timer timer vss {cwire*wire_scale*cscale}
Cw_running running vss {cwire*wire_scale*cscale}
Cw_stopped stopped vss {cwire*wire_scale*cscale}
Cw_fast fast vss {cwire*wire_scale*cscale}
Cw_enb enb vss {cwire*wire_scale*cscale}
Cw_src src vss {cwire*wire_scale*cscale}
Cw_kick kick vss {cwire*wire_scale*cscale}
Cw_top top vss {cwire*wire_scale*cscale}
Cw_gn gn vss {cwire*wire_scale*cscale}
Cw_mid mid vss {cwire*wire_scale*cscale}
Cw_gp gp vss {cwire*wire_scale*cscale}
Cw_bot bot vss {cwire*wire_scale*cscale}
.ends crobit_bias
