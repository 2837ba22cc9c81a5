* ibn is the gate line of an output diode NMOS (384 l=42n fins) carrying 2 mA at tt, so a mirror device of l=42n
* draws 5 uA per fin in saturation. ibp is the gate line of the core's diode PMOS (24 l=42n fins) carrying 80 uA.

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
* The kick carries the core most of the way to the operating point. From a small current the beta multiplier
* alone starts too slowly to settle before the band search at ss_hot.
Rstart en kick {250k*rscale}
Nsense kick core vss vss nmos_lvt l=42n nfin=2 ; gm/ID 25 at 1.79uA, pulls kick low once the core runs
Nkick ibp kick core vss nmos_lvt l=21n nfin=8 ; gm/ID 12 at 52uA, injects current while kick is high

* FAST COPY
* A copy of the core at ten times its current drives the filter, so the filter capacitance charges within the
* start-up window while the core itself carries no load beyond these gates.
Ncopy0 fastp core vss vss nmos_lvt l=42n nfin=10 ; gm/ID 12 at 53uA, mirror from the core, one of sixteen
Ncopy1 fastp core vss vss nmos_lvt l=42n nfin=10 ; gm/ID 12 at 53uA, mirror from the core, one of sixteen
Ncopy2 fastp core vss vss nmos_lvt l=42n nfin=10 ; gm/ID 12 at 53uA, mirror from the core, one of sixteen
Ncopy3 fastp core vss vss nmos_lvt l=42n nfin=10 ; gm/ID 12 at 53uA, mirror from the core, one of sixteen
Ncopy4 fastp core vss vss nmos_lvt l=42n nfin=10 ; gm/ID 12 at 53uA, mirror from the core, one of sixteen
Ncopy5 fastp core vss vss nmos_lvt l=42n nfin=10 ; gm/ID 12 at 53uA, mirror from the core, one of sixteen
Ncopy6 fastp core vss vss nmos_lvt l=42n nfin=10 ; gm/ID 12 at 53uA, mirror from the core, one of sixteen
Ncopy7 fastp core vss vss nmos_lvt l=42n nfin=10 ; gm/ID 12 at 53uA, mirror from the core, one of sixteen
Ncopy8 fastp core vss vss nmos_lvt l=42n nfin=10 ; gm/ID 12 at 53uA, mirror from the core, one of sixteen
Ncopy9 fastp core vss vss nmos_lvt l=42n nfin=10 ; gm/ID 12 at 53uA, mirror from the core, one of sixteen
Ncopy10 fastp core vss vss nmos_lvt l=42n nfin=10 ; gm/ID 12 at 53uA, mirror from the core, one of sixteen
Ncopy11 fastp core vss vss nmos_lvt l=42n nfin=10 ; gm/ID 12 at 53uA, mirror from the core, one of sixteen
Ncopy12 fastp core vss vss nmos_lvt l=42n nfin=10 ; gm/ID 12 at 53uA, mirror from the core, one of sixteen
Ncopy13 fastp core vss vss nmos_lvt l=42n nfin=10 ; gm/ID 12 at 53uA, mirror from the core, one of sixteen
Ncopy14 fastp core vss vss nmos_lvt l=42n nfin=10 ; gm/ID 12 at 53uA, mirror from the core, one of sixteen
Ncopy15 fastp core vss vss nmos_lvt l=42n nfin=10 ; gm/ID 12 at 53uA, mirror from the core, one of sixteen
Nfastdio0 fastp fastp vdd vdd pmos_lvt l=21n nfin=8 ; gm/ID 10 at 50uA, diode of the fast copy, one of sixteen
Nfastdio1 fastp fastp vdd vdd pmos_lvt l=21n nfin=8 ; gm/ID 10 at 50uA, diode of the fast copy, one of sixteen
Nfastdio2 fastp fastp vdd vdd pmos_lvt l=21n nfin=8 ; gm/ID 10 at 50uA, diode of the fast copy, one of sixteen
Nfastdio3 fastp fastp vdd vdd pmos_lvt l=21n nfin=8 ; gm/ID 10 at 50uA, diode of the fast copy, one of sixteen
Nfastdio4 fastp fastp vdd vdd pmos_lvt l=21n nfin=8 ; gm/ID 10 at 50uA, diode of the fast copy, one of sixteen
Nfastdio5 fastp fastp vdd vdd pmos_lvt l=21n nfin=8 ; gm/ID 10 at 50uA, diode of the fast copy, one of sixteen
Nfastdio6 fastp fastp vdd vdd pmos_lvt l=21n nfin=8 ; gm/ID 10 at 50uA, diode of the fast copy, one of sixteen
Nfastdio7 fastp fastp vdd vdd pmos_lvt l=21n nfin=8 ; gm/ID 10 at 50uA, diode of the fast copy, one of sixteen
Nfastdio8 fastp fastp vdd vdd pmos_lvt l=21n nfin=8 ; gm/ID 10 at 50uA, diode of the fast copy, one of sixteen
Nfastdio9 fastp fastp vdd vdd pmos_lvt l=21n nfin=8 ; gm/ID 10 at 50uA, diode of the fast copy, one of sixteen
Nfastdio10 fastp fastp vdd vdd pmos_lvt l=21n nfin=8 ; gm/ID 10 at 50uA, diode of the fast copy, one of sixteen
Nfastdio11 fastp fastp vdd vdd pmos_lvt l=21n nfin=8 ; gm/ID 10 at 50uA, diode of the fast copy, one of sixteen
Nfastdio12 fastp fastp vdd vdd pmos_lvt l=21n nfin=8 ; gm/ID 10 at 50uA, diode of the fast copy, one of sixteen
Nfastdio13 fastp fastp vdd vdd pmos_lvt l=21n nfin=8 ; gm/ID 10 at 50uA, diode of the fast copy, one of sixteen
Nfastdio14 fastp fastp vdd vdd pmos_lvt l=21n nfin=8 ; gm/ID 10 at 50uA, diode of the fast copy, one of sixteen
Nfastdio15 fastp fastp vdd vdd pmos_lvt l=21n nfin=8 ; gm/ID 10 at 50uA, diode of the fast copy, one of sixteen

* OUTPUT FILTER
* The filter sits on the gate line of the output sources, whose gate current does not change when the ring
* starts. Its resistor is kept at 50 kohm so that this current moves quiet by microvolts. The switch shorts it
* until the timer runs out, so the capacitor charges from the fast copy's diode.
Rfilt fastp quiet {50k*rscale}
Cfilt quiet vdd {37p*cscale}
Nbypass quiet running fastp vss nmos_lvt l=21n nfin=192 ; gm/ID 4 at 4.65mA, shorts the filter resistor while running is high
* The dummy takes up the share of the switch's channel charge that reaches quiet as it opens. Without it quiet
* stepped down by about 35 uV, which the filter would take 2 us to remove. It is sized on that step, not at half
* the switch, because the switch's slow gate edge returns most of its charge through fastp.
Ndummy quiet stopped quiet vss nmos_lvt l=21n nfin=80 ; gm/ID 4 at 1.94mA, charge dummy of the bypass switch

* OUTPUT STAGE
* ibn is a diode line of about 40 ohm, so the ring's gate current cannot move it. The output current is set by
* noise, because the sources and the diode are not filtered.
Nsource0 ibn quiet vdd vdd pmos_lvt l=21n nfin=20 ; gm/ID 10 at 125uA, output source on the filtered line, one of sixteen
Nsource1 ibn quiet vdd vdd pmos_lvt l=21n nfin=20 ; gm/ID 10 at 125uA, output source on the filtered line, one of sixteen
Nsource2 ibn quiet vdd vdd pmos_lvt l=21n nfin=20 ; gm/ID 10 at 125uA, output source on the filtered line, one of sixteen
Nsource3 ibn quiet vdd vdd pmos_lvt l=21n nfin=20 ; gm/ID 10 at 125uA, output source on the filtered line, one of sixteen
Nsource4 ibn quiet vdd vdd pmos_lvt l=21n nfin=20 ; gm/ID 10 at 125uA, output source on the filtered line, one of sixteen
Nsource5 ibn quiet vdd vdd pmos_lvt l=21n nfin=20 ; gm/ID 10 at 125uA, output source on the filtered line, one of sixteen
Nsource6 ibn quiet vdd vdd pmos_lvt l=21n nfin=20 ; gm/ID 10 at 125uA, output source on the filtered line, one of sixteen
Nsource7 ibn quiet vdd vdd pmos_lvt l=21n nfin=20 ; gm/ID 10 at 125uA, output source on the filtered line, one of sixteen
Nsource8 ibn quiet vdd vdd pmos_lvt l=21n nfin=20 ; gm/ID 10 at 125uA, output source on the filtered line, one of sixteen
Nsource9 ibn quiet vdd vdd pmos_lvt l=21n nfin=20 ; gm/ID 10 at 125uA, output source on the filtered line, one of sixteen
Nsource10 ibn quiet vdd vdd pmos_lvt l=21n nfin=20 ; gm/ID 10 at 125uA, output source on the filtered line, one of sixteen
Nsource11 ibn quiet vdd vdd pmos_lvt l=21n nfin=20 ; gm/ID 10 at 125uA, output source on the filtered line, one of sixteen
Nsource12 ibn quiet vdd vdd pmos_lvt l=21n nfin=20 ; gm/ID 10 at 125uA, output source on the filtered line, one of sixteen
Nsource13 ibn quiet vdd vdd pmos_lvt l=21n nfin=20 ; gm/ID 10 at 125uA, output source on the filtered line, one of sixteen
Nsource14 ibn quiet vdd vdd pmos_lvt l=21n nfin=20 ; gm/ID 10 at 125uA, output source on the filtered line, one of sixteen
Nsource15 ibn quiet vdd vdd pmos_lvt l=21n nfin=20 ; gm/ID 10 at 125uA, output source on the filtered line, one of sixteen
Nout0 ibn ibn vss vss nmos_lvt l=42n nfin=24 ; gm/ID 12 at 125uA, output diode, one of sixteen
Nout1 ibn ibn vss vss nmos_lvt l=42n nfin=24 ; gm/ID 12 at 125uA, output diode, one of sixteen
Nout2 ibn ibn vss vss nmos_lvt l=42n nfin=24 ; gm/ID 12 at 125uA, output diode, one of sixteen
Nout3 ibn ibn vss vss nmos_lvt l=42n nfin=24 ; gm/ID 12 at 125uA, output diode, one of sixteen
Nout4 ibn ibn vss vss nmos_lvt l=42n nfin=24 ; gm/ID 12 at 125uA, output diode, one of sixteen
Nout5 ibn ibn vss vss nmos_lvt l=42n nfin=24 ; gm/ID 12 at 125uA, output diode, one of sixteen
Nout6 ibn ibn vss vss nmos_lvt l=42n nfin=24 ; gm/ID 12 at 125uA, output diode, one of sixteen
Nout7 ibn ibn vss vss nmos_lvt l=42n nfin=24 ; gm/ID 12 at 125uA, output diode, one of sixteen
Nout8 ibn ibn vss vss nmos_lvt l=42n nfin=24 ; gm/ID 12 at 125uA, output diode, one of sixteen
Nout9 ibn ibn vss vss nmos_lvt l=42n nfin=24 ; gm/ID 12 at 125uA, output diode, one of sixteen
Nout10 ibn ibn vss vss nmos_lvt l=42n nfin=24 ; gm/ID 12 at 125uA, output diode, one of sixteen
Nout11 ibn ibn vss vss nmos_lvt l=42n nfin=24 ; gm/ID 12 at 125uA, output diode, one of sixteen
Nout12 ibn ibn vss vss nmos_lvt l=42n nfin=24 ; gm/ID 12 at 125uA, output diode, one of sixteen
Nout13 ibn ibn vss vss nmos_lvt l=42n nfin=24 ; gm/ID 12 at 125uA, output diode, one of sixteen
Nout14 ibn ibn vss vss nmos_lvt l=42n nfin=24 ; gm/ID 12 at 125uA, output diode, one of sixteen
Nout15 ibn ibn vss vss nmos_lvt l=42n nfin=24 ; gm/ID 12 at 125uA, output diode, one of sixteen
Nibnoff ibn enb vss vss nmos_lvt l=21n nfin=2 ; gm/ID 4 at 48uA, holds ibn low while disabled

* FILTER TIMER
* The inverter turns the slow ramp on timer into an edge of a few nanoseconds on the switch's gate, which opens
* about 80 ns after en at tt, 120 ns at ss_hot and 50 ns at ff_cold.
Rtimer en timer {2meg*rscale}
Ctimer timer vss {57f*cscale}
Npta running timer vdd vdd pmos_lvt l=21n nfin=1 ; gm/ID 4 at 20uA, timer inverter pull-up
Nnta running timer vss vss nmos_lvt l=21n nfin=1 ; gm/ID 4 at 24uA, timer inverter pull-down
Nptb stopped running vdd vdd pmos_lvt l=21n nfin=1 ; gm/ID 4 at 20uA, dummy driver pull-up
Nntb stopped running vss vss nmos_lvt l=21n nfin=1 ; gm/ID 4 at 24uA, dummy driver pull-down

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
Cw_enb enb vss {cwire*wire_scale*cscale}
Cw_src src vss {cwire*wire_scale*cscale}
Cw_kick kick vss {cwire*wire_scale*cscale}
Cw_fastp fastp vss {cwire*wire_scale*cscale}
Cw_quiet quiet vss {cwire*wire_scale*cscale}
Cw_top top vss {cwire*wire_scale*cscale}
Cw_gn gn vss {cwire*wire_scale*cscale}
Cw_mid mid vss {cwire*wire_scale*cscale}
Cw_gp gp vss {cwire*wire_scale*cscale}
Cw_bot bot vss {cwire*wire_scale*cscale}
.ends crobit_bias
