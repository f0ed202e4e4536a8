* quadrature LO for the benches: 0 to vddd, Q lagging I by 90 degrees plus lo_err
* The deck sets lo_start and lo_err. Edges are tanh-shaped with 30 ps from 10 to 90 %, not
* pulse corners: every pulse corner is a breakpoint, and at 16 of them per LO period they cost
* the whole macro 16 % of its run time. Each phase is held low until a quarter period before
* its first rising midpoint, where the wave is within 0.1 mV of 0 V.
.param lo_freq=2.4e9 lo_edge=30p
.param lo_period={1/lo_freq} lo_sharp={2.1972246/(6.2831853*lo_freq*lo_edge)}
.param lo_q_start={lo_start+lo_period*(90+lo_err)/360}

Bloip loip_s 0 V = (time > {lo_start-lo_period/4}) ? {vddd/2}*(1+tanh({lo_sharp}*sin({6.2831853*lo_freq}*(time-{lo_start})))) : 0
Bloin loin_s 0 V = (time > {lo_start+lo_period/4}) ? {vddd/2}*(1+tanh({lo_sharp}*sin({6.2831853*lo_freq}*(time-{lo_start+lo_period/2})))) : 0
Bloqp loqp_s 0 V = (time > {lo_q_start-lo_period/4}) ? {vddd/2}*(1+tanh({lo_sharp}*sin({6.2831853*lo_freq}*(time-{lo_q_start})))) : 0
Bloqn loqn_s 0 V = (time > {lo_q_start+lo_period/4}) ? {vddd/2}*(1+tanh({lo_sharp}*sin({6.2831853*lo_freq}*(time-{lo_q_start+lo_period/2})))) : 0
