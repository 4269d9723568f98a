* Idle elements

.subckt beam_idle bbip bbqp bbin bbqn ph0 ph1 ph2 ph3 vdd vss
Egate0 gate0 vss ph0 vss 1
* branches: begin
xold c00 vss cap_cmim w=1u l=1u

.ends beam_idle
