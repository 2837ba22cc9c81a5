* LOADED DELAY STAGE
* The load is the gate of a wide inverter, not a capacitor, so the delay follows the transistors over
* the corners and not the capacitor spread.
.subckt crobit_pump_stage vdd vss in out
Nn out in vss vss nmos_lvt l=42n nfin=1 ; gm/ID 3 at 25uA, delay stage
Np out in vdd vdd pmos_lvt l=42n nfin=1 ; gm/ID 3 at 19uA, delay stage
Nln load out vss vss nmos_lvt l=42n nfin=7 ; gm/ID 3 at 170uA, gate load of the delay stage
Nlp load out vdd vdd pmos_lvt l=42n nfin=7 ; gm/ID 3 at 130uA, gate load of the delay stage
Cw_load load vss {cwire*wire_scale*cscale}
.ends crobit_pump_stage

* CHARGE PUMP WITH DEAD ZONE AND ACTIVITY LATCH
* x is high while exactly one of up and dn is high, so it carries the phase error alone. The pump
* conducts only after x has lasted through the short delay (xp), and act is set only after it has lasted
* through xp and four more stages (xa) or through the long line as well (xw, under dzw). Each act tap lies
* behind the pump tap on the same line, so the act threshold exceeds the pump dead zone whatever the
* corner or the mismatch draw.
.subckt crobit_pump vdd vss up dn en dzw ibn i0 i1 out act clr

* CONTROL INVERTERS
Nenn enb en vss vss nmos_lvt l=21n nfin=1 ; gm/ID 3 at 30uA, control inverter
Nenp enb en vdd vdd pmos_lvt l=21n nfin=1 ; gm/ID 3 at 24uA, control inverter
Ni0n i0b i0 vss vss nmos_lvt l=21n nfin=1 ; gm/ID 3 at 30uA, control inverter
Ni0p i0b i0 vdd vdd pmos_lvt l=21n nfin=1 ; gm/ID 3 at 24uA, control inverter
Ni1n i1b i1 vss vss nmos_lvt l=21n nfin=1 ; gm/ID 3 at 30uA, control inverter
Ni1p i1b i1 vdd vdd pmos_lvt l=21n nfin=1 ; gm/ID 3 at 24uA, control inverter
Ndzn dzwb dzw vss vss nmos_lvt l=21n nfin=1 ; gm/ID 3 at 30uA, control inverter
Ndzp dzwb dzw vdd vdd pmos_lvt l=21n nfin=1 ; gm/ID 3 at 24uA, control inverter
Nupn upb up vss vss nmos_lvt l=21n nfin=1 ; gm/ID 3 at 30uA, input inverter
Nupp upb up vdd vdd pmos_lvt l=21n nfin=1 ; gm/ID 3 at 24uA, input inverter
Ndnn dnb dn vss vss nmos_lvt l=21n nfin=1 ; gm/ID 3 at 30uA, input inverter
Ndnp dnb dn vdd vdd pmos_lvt l=21n nfin=1 ; gm/ID 3 at 24uA, input inverter

* DIFFERENCE PULSES
Nuxp0 upxb up vdd vdd pmos_lvt l=21n nfin=1 ; gm/ID 3 at 24uA, up alone, nand
Nuxp1 upxb dnb vdd vdd pmos_lvt l=21n nfin=1 ; gm/ID 3 at 24uA, up alone, nand
Nuxn0 upxb up ux vss nmos_lvt l=21n nfin=1 ; gm/ID 3 at 30uA, up alone, nand
Nuxn1 ux dnb vss vss nmos_lvt l=21n nfin=1 ; gm/ID 3 at 30uA, up alone, nand
Ndxp0 dnxb dn vdd vdd pmos_lvt l=21n nfin=1 ; gm/ID 3 at 24uA, dn alone, nand
Ndxp1 dnxb upb vdd vdd pmos_lvt l=21n nfin=1 ; gm/ID 3 at 24uA, dn alone, nand
Ndxn0 dnxb dn dx vss nmos_lvt l=21n nfin=1 ; gm/ID 3 at 30uA, dn alone, nand
Ndxn1 dx upb vss vss nmos_lvt l=21n nfin=1 ; gm/ID 3 at 30uA, dn alone, nand
Nxp0 x upxb vdd vdd pmos_lvt l=21n nfin=1 ; gm/ID 3 at 24uA, either alone, nand
Nxp1 x dnxb vdd vdd pmos_lvt l=21n nfin=1 ; gm/ID 3 at 24uA, either alone, nand
Nxn0 x upxb xs vss nmos_lvt l=21n nfin=1 ; gm/ID 3 at 30uA, either alone, nand
Nxn1 xs dnxb vss vss nmos_lvt l=21n nfin=1 ; gm/ID 3 at 30uA, either alone, nand
Nuxin upx upxb vss vss nmos_lvt l=21n nfin=1 ; gm/ID 3 at 30uA, up alone, inverter
Nuxip upx upxb vdd vdd pmos_lvt l=21n nfin=1 ; gm/ID 3 at 24uA, up alone, inverter

* DELAY LINE
Nd0n d0 x vss vss nmos_lvt l=42n nfin=1 ; gm/ID 3 at 25uA, dead-zone delay
Nd0p d0 x vdd vdd pmos_lvt l=42n nfin=1 ; gm/ID 3 at 19uA, dead-zone delay
Nd1n xp d0 vss vss nmos_lvt l=42n nfin=1 ; gm/ID 3 at 25uA, dead-zone delay
Nd1p xp d0 vdd vdd pmos_lvt l=42n nfin=1 ; gm/ID 3 at 19uA, dead-zone delay
Na1n a1 xp vss vss nmos_lvt l=42n nfin=1 ; gm/ID 3 at 25uA, act margin delay
Na1p a1 xp vdd vdd pmos_lvt l=42n nfin=1 ; gm/ID 3 at 19uA, act margin delay
Na2n a2 a1 vss vss nmos_lvt l=42n nfin=1 ; gm/ID 3 at 25uA, act margin delay
Na2p a2 a1 vdd vdd pmos_lvt l=42n nfin=1 ; gm/ID 3 at 19uA, act margin delay
Na3n a3 a2 vss vss nmos_lvt l=42n nfin=1 ; gm/ID 3 at 25uA, act margin delay
Na3p a3 a2 vdd vdd pmos_lvt l=42n nfin=1 ; gm/ID 3 at 19uA, act margin delay
Na4n xa a3 vss vss nmos_lvt l=42n nfin=1 ; gm/ID 3 at 25uA, act margin delay
Na4p xa a3 vdd vdd pmos_lvt l=42n nfin=1 ; gm/ID 3 at 19uA, act margin delay
Xd4 vdd vss xa d4 crobit_pump_stage
Xd5 vdd vss d4 d5 crobit_pump_stage
Xd6 vdd vss d5 d6 crobit_pump_stage
Xd7 vdd vss d6 d7 crobit_pump_stage
Xd8 vdd vss d7 d8 crobit_pump_stage
Xd9 vdd vss d8 d9 crobit_pump_stage
Xd10 vdd vss d9 d10 crobit_pump_stage
Xd11 vdd vss d10 xw crobit_pump_stage

* SWITCH DRIVERS
* The dn driver starts from d0, one stage ahead of xp, and ends on dnxb, one gate ahead of upx, so both
* windows open and close one stage apart and have the same width.
Nsup0 su0 upx vdd vdd pmos_lvt l=21n nfin=2 ; gm/ID 3 at 49uA, up window, nand
Nsup1 su0 xp vdd vdd pmos_lvt l=21n nfin=2 ; gm/ID 3 at 49uA, up window, nand
Nsup2 su0 en vdd vdd pmos_lvt l=21n nfin=2 ; gm/ID 3 at 49uA, up window, nand
Nsun0 su0 upx su0a vss nmos_lvt l=21n nfin=2 ; gm/ID 3 at 59uA, up window, nand
Nsun1 su0a xp su0b vss nmos_lvt l=21n nfin=2 ; gm/ID 3 at 59uA, up window, nand
Nsun2 su0b en vss vss nmos_lvt l=21n nfin=2 ; gm/ID 3 at 59uA, up window, nand
Nsu1n su1 su0 vss vss nmos_lvt l=21n nfin=4 ; gm/ID 3 at 120uA, up switch driver
Nsu1p su1 su0 vdd vdd pmos_lvt l=21n nfin=4 ; gm/ID 3 at 97uA, up switch driver
Nsu2n gup su1 vss vss nmos_lvt l=21n nfin=12 ; gm/ID 3 at 360uA, up switch driver
Nsu2p gup su1 vdd vdd pmos_lvt l=21n nfin=12 ; gm/ID 3 at 290uA, up switch driver
Nsdn0 sd0 dnxb vss vss nmos_lvt l=21n nfin=2 ; gm/ID 3 at 59uA, dn window, nor
Nsdn1 sd0 d0 vss vss nmos_lvt l=21n nfin=2 ; gm/ID 3 at 59uA, dn window, nor
Nsdn2 sd0 enb vss vss nmos_lvt l=21n nfin=2 ; gm/ID 3 at 59uA, dn window, nor
Nsdp0 sd0 dnxb sd0a vdd pmos_lvt l=21n nfin=4 ; gm/ID 3 at 97uA, dn window, nor
Nsdp1 sd0a d0 sd0b vdd pmos_lvt l=21n nfin=4 ; gm/ID 3 at 97uA, dn window, nor
Nsdp2 sd0b enb vdd vdd pmos_lvt l=21n nfin=4 ; gm/ID 3 at 97uA, dn window, nor
Nsd1n sd1 sd0 vss vss nmos_lvt l=21n nfin=4 ; gm/ID 3 at 120uA, dn switch driver
Nsd1p sd1 sd0 vdd vdd pmos_lvt l=21n nfin=4 ; gm/ID 3 at 97uA, dn switch driver
Nsd2n gdn sd1 vss vss nmos_lvt l=21n nfin=12 ; gm/ID 3 at 360uA, dn switch driver
Nsd2p gdn sd1 vdd vdd pmos_lvt l=21n nfin=12 ; gm/ID 3 at 290uA, dn switch driver

* ACT LATCH
* tapb = not((xa and not dzw) or (xw and dzw)), set = x and the selected tap
Nmn0 tapb xa mna vss nmos_lvt l=21n nfin=1 ; gm/ID 3 at 30uA, zone select
Nmn1 mna dzwb vss vss nmos_lvt l=21n nfin=1 ; gm/ID 3 at 30uA, zone select
Nmn2 tapb xw mnb vss nmos_lvt l=21n nfin=1 ; gm/ID 3 at 30uA, zone select
Nmn3 mnb dzw vss vss nmos_lvt l=21n nfin=1 ; gm/ID 3 at 30uA, zone select
Nmp0 mp xa vdd vdd pmos_lvt l=21n nfin=1 ; gm/ID 3 at 24uA, zone select
Nmp1 mp dzwb vdd vdd pmos_lvt l=21n nfin=1 ; gm/ID 3 at 24uA, zone select
Nmp2 tapb xw mp vdd pmos_lvt l=21n nfin=1 ; gm/ID 3 at 24uA, zone select
Nmp3 tapb dzw mp vdd pmos_lvt l=21n nfin=1 ; gm/ID 3 at 24uA, zone select
Nxbn xb x vss vss nmos_lvt l=21n nfin=1 ; gm/ID 3 at 30uA, set gate input
Nxbp xb x vdd vdd pmos_lvt l=21n nfin=1 ; gm/ID 3 at 24uA, set gate input
Nsetn0 set xb vss vss nmos_lvt l=21n nfin=1 ; gm/ID 3 at 30uA, set gate, nor
Nsetn1 set tapb vss vss nmos_lvt l=21n nfin=1 ; gm/ID 3 at 30uA, set gate, nor
Nsetp0 set xb seta vdd pmos_lvt l=21n nfin=1 ; gm/ID 3 at 24uA, set gate, nor
Nsetp1 seta tapb vdd vdd pmos_lvt l=21n nfin=1 ; gm/ID 3 at 24uA, set gate, nor
Nqbn0 qb set vss vss nmos_lvt l=21n nfin=1 ; gm/ID 3 at 30uA, latch, nor
Nqbn1 qb q vss vss nmos_lvt l=21n nfin=1 ; gm/ID 3 at 30uA, latch, nor
Nqbp0 qb set qba vdd pmos_lvt l=21n nfin=1 ; gm/ID 3 at 24uA, latch, nor
Nqbp1 qba q vdd vdd pmos_lvt l=21n nfin=1 ; gm/ID 3 at 24uA, latch, nor
Nqn0 q clr vss vss nmos_lvt l=21n nfin=1 ; gm/ID 3 at 30uA, latch, nor
Nqn1 q qb vss vss nmos_lvt l=21n nfin=1 ; gm/ID 3 at 30uA, latch, nor
Nqp0 q clr qa vdd pmos_lvt l=21n nfin=1 ; gm/ID 3 at 24uA, latch, nor
Nqp1 qa qb vdd vdd pmos_lvt l=21n nfin=1 ; gm/ID 3 at 24uA, latch, nor
Nactn act qb vss vss nmos_lvt l=21n nfin=1 ; gm/ID 3 at 30uA, act output
Nactp act qb vdd vdd pmos_lvt l=21n nfin=1 ; gm/ID 3 at 24uA, act output

* BIAS
* ibn reaches the mirror through a pass gate, so a disabled pump leaves the shared line alone.
* The mirrors run near weak inversion for a low saturation voltage at the output.
Ntgn ibn en vg vss nmos_lvt l=21n nfin=1 ; gm/ID 3 at 30uA, bias pass gate
Ntgp ibn enb vg vdd pmos_lvt l=21n nfin=1 ; gm/ID 3 at 24uA, bias pass gate
Nvgo vg enb vss vss nmos_lvt l=21n nfin=1 ; gm/ID 3 at 30uA, mirror off while disabled
Nmir0 vbp vg vss vss nmos_lvt l=42n nfin=1 ; gm/ID 12 at 5.3uA, copy of ibn, one of four
Nmir1 vbp vg vss vss nmos_lvt l=42n nfin=1 ; gm/ID 12 at 5.3uA, copy of ibn, one of four
Nmir2 vbp vg vss vss nmos_lvt l=42n nfin=1 ; gm/ID 12 at 5.3uA, copy of ibn, one of four
Nmir3 vbp vg vss vss nmos_lvt l=42n nfin=1 ; gm/ID 12 at 5.3uA, copy of ibn, one of four
Ndp0 vbp vbp vdd vdd pmos_lvt l=42n nfin=4 ; gm/ID 17 at 5.4uA, PMOS diode, one of four
Ndp1 vbp vbp vdd vdd pmos_lvt l=42n nfin=4 ; gm/ID 17 at 5.4uA, PMOS diode, one of four
Ndp2 vbp vbp vdd vdd pmos_lvt l=42n nfin=4 ; gm/ID 17 at 5.4uA, PMOS diode, one of four
Ndp3 vbp vbp vdd vdd pmos_lvt l=42n nfin=4 ; gm/ID 17 at 5.4uA, PMOS diode, one of four
Npm0 vbn vbp vdd vdd pmos_lvt l=42n nfin=4 ; gm/ID 17 at 5.4uA, PMOS mirror into the NMOS diode, one of four
Npm1 vbn vbp vdd vdd pmos_lvt l=42n nfin=4 ; gm/ID 17 at 5.4uA, PMOS mirror into the NMOS diode, one of four
Npm2 vbn vbp vdd vdd pmos_lvt l=42n nfin=4 ; gm/ID 17 at 5.4uA, PMOS mirror into the NMOS diode, one of four
Npm3 vbn vbp vdd vdd pmos_lvt l=42n nfin=4 ; gm/ID 17 at 5.4uA, PMOS mirror into the NMOS diode, one of four
Ndn0 vbn vbn vss vss nmos_lvt l=42n nfin=2 ; gm/ID 17 at 5.3uA, NMOS diode, one of four
Ndn1 vbn vbn vss vss nmos_lvt l=42n nfin=2 ; gm/ID 17 at 5.3uA, NMOS diode, one of four
Ndn2 vbn vbn vss vss nmos_lvt l=42n nfin=2 ; gm/ID 17 at 5.3uA, NMOS diode, one of four
Ndn3 vbn vbn vss vss nmos_lvt l=42n nfin=2 ; gm/ID 17 at 5.3uA, NMOS diode, one of four
Nvpo vbp en vdd vdd pmos_lvt l=21n nfin=1 ; gm/ID 3 at 24uA, PMOS bias off while disabled
Nvno vbn enb vss vss nmos_lvt l=21n nfin=1 ; gm/ID 3 at 30uA, NMOS bias off while disabled

* CURRENT CODE
Ntn0 vbn i0 vbn0 vss nmos_lvt l=21n nfin=1 ; gm/ID 3 at 30uA, code pass gate
Ntp0 vbn i0b vbn0 vdd pmos_lvt l=21n nfin=1 ; gm/ID 3 at 24uA, code pass gate
Nto0 vbn0 i0b vss vss nmos_lvt l=21n nfin=1 ; gm/ID 3 at 30uA, segment off
Nun0 vbp i0 vbp0 vss nmos_lvt l=21n nfin=1 ; gm/ID 3 at 30uA, code pass gate
Nup0 vbp i0b vbp0 vdd pmos_lvt l=21n nfin=1 ; gm/ID 3 at 24uA, code pass gate
Nuo0 vbp0 i0 vdd vdd pmos_lvt l=21n nfin=1 ; gm/ID 3 at 24uA, segment off
Ntn1 vbn i1 vbn1 vss nmos_lvt l=21n nfin=1 ; gm/ID 3 at 30uA, code pass gate
Ntp1 vbn i1b vbn1 vdd pmos_lvt l=21n nfin=1 ; gm/ID 3 at 24uA, code pass gate
Nto1 vbn1 i1b vss vss nmos_lvt l=21n nfin=1 ; gm/ID 3 at 30uA, segment off
Nun1 vbp i1 vbp1 vss nmos_lvt l=21n nfin=1 ; gm/ID 3 at 30uA, code pass gate
Nup1 vbp i1b vbp1 vdd pmos_lvt l=21n nfin=1 ; gm/ID 3 at 24uA, code pass gate
Nuo1 vbp1 i1 vdd vdd pmos_lvt l=21n nfin=1 ; gm/ID 3 at 24uA, segment off

* OUTPUT
* 16 units of 5 uA always, 3 more under i0 and 7 more under i1 (80, 95, 115 and 130 uA)
Nsrc0 mu vbp vdd vdd pmos_lvt l=42n nfin=16 ; gm/ID 17 at 22uA, up source, one of four
Nsrc1 mu vbp vdd vdd pmos_lvt l=42n nfin=16 ; gm/ID 17 at 22uA, up source, one of four
Nsrc2 mu vbp vdd vdd pmos_lvt l=42n nfin=16 ; gm/ID 17 at 22uA, up source, one of four
Nsrc3 mu vbp vdd vdd pmos_lvt l=42n nfin=16 ; gm/ID 17 at 22uA, up source, one of four
Nsrc4 mu vbp0 vdd vdd pmos_lvt l=42n nfin=12 ; gm/ID 17 at 16uA, up source, code i0
Nsrc5 mu vbp1 vdd vdd pmos_lvt l=42n nfin=14 ; gm/ID 17 at 19uA, up source, code i1, one of two
Nsrc6 mu vbp1 vdd vdd pmos_lvt l=42n nfin=14 ; gm/ID 17 at 19uA, up source, code i1, one of two
Nsnk0 md vbn vss vss nmos_lvt l=42n nfin=8 ; gm/ID 17 at 21uA, down sink, one of four
Nsnk1 md vbn vss vss nmos_lvt l=42n nfin=8 ; gm/ID 17 at 21uA, down sink, one of four
Nsnk2 md vbn vss vss nmos_lvt l=42n nfin=8 ; gm/ID 17 at 21uA, down sink, one of four
Nsnk3 md vbn vss vss nmos_lvt l=42n nfin=8 ; gm/ID 17 at 21uA, down sink, one of four
Nsnk4 md vbn0 vss vss nmos_lvt l=42n nfin=6 ; gm/ID 17 at 16uA, down sink, code i0
Nsnk5 md vbn1 vss vss nmos_lvt l=42n nfin=7 ; gm/ID 17 at 18uA, down sink, code i1, one of two
Nsnk6 md vbn1 vss vss nmos_lvt l=42n nfin=7 ; gm/ID 17 at 18uA, down sink, code i1, one of two
Nswu out gup mu vdd pmos_lvt l=21n nfin=96 ; gm/ID 20 at 125uA, up switch, wide for a small drop
Nswd out gdn md vss nmos_lvt l=21n nfin=72 ; gm/ID 22 at 132uA, down switch, wide for a small drop
* While disabled, mu is pulled low and md high. Each switch then sees its gate beyond its source by
* about vdd/2, which cuts the off current into out at 125 C from tens of nA to tens of pA.
Nmuo mu enb vss vss nmos_lvt l=21n nfin=1 ; gm/ID 3 at 30uA, holds mu low while disabled
Nmdo md en vdd vdd pmos_lvt l=21n nfin=1 ; gm/ID 3 at 24uA, holds md high while disabled

* WIRE LOADS
Cw_enb enb vss {cwire*wire_scale*cscale}
Cw_i0b i0b vss {cwire*wire_scale*cscale}
Cw_i1b i1b vss {cwire*wire_scale*cscale}
Cw_dzwb dzwb vss {cwire*wire_scale*cscale}
Cw_upb upb vss {cwire*wire_scale*cscale}
Cw_dnb dnb vss {cwire*wire_scale*cscale}
Cw_upxb upxb vss {cwire*wire_scale*cscale}
Cw_dnxb dnxb vss {cwire*wire_scale*cscale}
Cw_ux ux vss {cwire*wire_scale*cscale}
Cw_dx dx vss {cwire*wire_scale*cscale}
Cw_x x vss {cwire*wire_scale*cscale}
Cw_xs xs vss {cwire*wire_scale*cscale}
Cw_upx upx vss {cwire*wire_scale*cscale}
Cw_d0 d0 vss {cwire*wire_scale*cscale}
Cw_xp xp vss {cwire*wire_scale*cscale}
Cw_a1 a1 vss {cwire*wire_scale*cscale}
Cw_a2 a2 vss {cwire*wire_scale*cscale}
Cw_a3 a3 vss {cwire*wire_scale*cscale}
Cw_xa xa vss {cwire*wire_scale*cscale}
Cw_d4 d4 vss {cwire*wire_scale*cscale}
Cw_d5 d5 vss {cwire*wire_scale*cscale}
Cw_d6 d6 vss {cwire*wire_scale*cscale}
Cw_d7 d7 vss {cwire*wire_scale*cscale}
Cw_d8 d8 vss {cwire*wire_scale*cscale}
Cw_d9 d9 vss {cwire*wire_scale*cscale}
Cw_d10 d10 vss {cwire*wire_scale*cscale}
Cw_xw xw vss {cwire*wire_scale*cscale}
Cw_su0 su0 vss {cwire*wire_scale*cscale}
Cw_su0a su0a vss {cwire*wire_scale*cscale}
Cw_su0b su0b vss {cwire*wire_scale*cscale}
Cw_su1 su1 vss {cwire*wire_scale*cscale}
Cw_gup gup vss {cwire*wire_scale*cscale}
Cw_sd0 sd0 vss {cwire*wire_scale*cscale}
Cw_sd0a sd0a vss {cwire*wire_scale*cscale}
Cw_sd0b sd0b vss {cwire*wire_scale*cscale}
Cw_sd1 sd1 vss {cwire*wire_scale*cscale}
Cw_gdn gdn vss {cwire*wire_scale*cscale}
Cw_tapb tapb vss {cwire*wire_scale*cscale}
Cw_mna mna vss {cwire*wire_scale*cscale}
Cw_mnb mnb vss {cwire*wire_scale*cscale}
Cw_mp mp vss {cwire*wire_scale*cscale}
Cw_xb xb vss {cwire*wire_scale*cscale}
Cw_set set vss {cwire*wire_scale*cscale}
Cw_seta seta vss {cwire*wire_scale*cscale}
Cw_qb qb vss {cwire*wire_scale*cscale}
Cw_qba qba vss {cwire*wire_scale*cscale}
Cw_q q vss {cwire*wire_scale*cscale}
Cw_qa qa vss {cwire*wire_scale*cscale}
Cw_vg vg vss {cwire*wire_scale*cscale}
Cw_vbp vbp vss {cwire*wire_scale*cscale}
Cw_vbn vbn vss {cwire*wire_scale*cscale}
Cw_vbn0 vbn0 vss {cwire*wire_scale*cscale}
Cw_vbp0 vbp0 vss {cwire*wire_scale*cscale}
Cw_vbn1 vbn1 vss {cwire*wire_scale*cscale}
Cw_vbp1 vbp1 vss {cwire*wire_scale*cscale}
Cw_mu mu vss {cwire*wire_scale*cscale}
Cw_md md vss {cwire*wire_scale*cscale}
.ends crobit_pump
