* Behavioural PFD and helper pump, port for port with crobit_pfd and crobit_pump. Both work on XSPICE digital
* nodes behind bridges at half the supply, and need the .param vdd of the corner header.

.model crobit_helper_in adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p
.model crobit_helper_out dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=10p t_fall=10p
.model crobit_helper_high d_pullup
.model crobit_helper_and d_and rise_delay=1p fall_delay=1p
.model crobit_helper_or d_or rise_delay=1p fall_delay=1p
.model crobit_helper_dff d_dff clk_delay=5p set_delay=5p reset_delay=5p rise_delay=1p fall_delay=1p

* PFD
* Two flip-flops with a delayed reset, so both outputs pulse for treset when the inputs are in phase.
.subckt crobit_pfd_beh vdd vss ref div up dn treset=30p
.model pfd_reset_and d_and rise_delay={treset} fall_delay=1p
Ain [ref div] [dref ddiv] crobit_helper_in
Ahigh high crobit_helper_high
Aup high dref null dreset dup null crobit_helper_dff
Adn high ddiv null dreset ddn null crobit_helper_dff
Areset [dup ddn] dreset pfd_reset_and
Aout [dup ddn] [up dn] crobit_helper_out
.ends crobit_pfd_beh

* PUMP
* Only the interval in which exactly one of up and dn is high counts. It drives the pump once it outlasts zone,
* and sets the act latch once it outlasts narrow, or wide under dzw. The current is ibase + istep*code, off while
* en is low, and fades within about 50 mV of either rail.
.subckt crobit_pump_beh vdd vss up dn en dzw ibn i0 i1 out act clr
+ zone=40p narrow=80p wide=350p ibase=80u istep=16.7u vedge=20m
.model pump_zone d_buffer rise_delay={zone} fall_delay={zone}
.model pump_narrow d_buffer rise_delay={narrow} fall_delay={narrow}
.model pump_wide d_buffer rise_delay={wide} fall_delay={wide}
Ain [up dn dzw clr] [dup ddn ddzw dclr] crobit_helper_in
Ahigh high crobit_helper_high

* exactly one of up and dn
Axup [dup ~ddn] xup crobit_helper_and
Axdn [~dup ddn] xdn crobit_helper_and
Ax [xup xdn] x crobit_helper_or

* pump windows
Aupdelay xup xupd pump_zone
Adndelay xdn xdnd pump_zone
Aupon [xup xupd] upon crobit_helper_and
Adnon [xdn xdnd] dnon crobit_helper_and

* act taps and latch
Anarrow x xn pump_narrow
Awide x xw pump_wide
Ahitn [x xn ~ddzw] hitn crobit_helper_and
Ahitw [x xw ddzw] hitw crobit_helper_and
Ahit [hitn hitw] hit crobit_helper_or
Aact high hit null dclr dact null crobit_helper_dff
Aout [dact upon dnon] [act upa dna] crobit_helper_out

* CURRENT
Bcode code vss V=0.5*(3+tanh((V(i0,vss)-0.5*V(vdd,vss))/vedge)+2*tanh((V(i1,vss)-0.5*V(vdd,vss))/vedge))
Bon on vss V=0.5*(1+tanh((V(en,vss)-0.5*V(vdd,vss))/vedge))
Bpump vss out I=(ibase+istep*V(code,vss))*V(on,vss)*(
+ V(upa,vss)/V(vdd,vss)*0.5*(1+tanh((V(vdd,vss)-0.05-V(out,vss))/vedge))
+ -V(dna,vss)/V(vdd,vss)*0.5*(1+tanh((V(out,vss)-0.05)/vedge)))
.ends crobit_pump_beh
