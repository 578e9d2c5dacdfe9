* Behavioural line, detector and pump for closing the loop before the transistor blocks

* line of nine RC stages with tanh restore, delay set by the tail current
.param i0=56u rv2i=20k band=0 cnode=130f
.param gnode={0.69*cnode/(812p*56u)}
.func itail(v) {i0*(1+band/5) + max(v-0.4, 0)/rv2i}

.subckt line_behavioural ref vctrl p0 p1 p2 p3 p4 p5 p6 p7 p8 vss
xcond ref c0 vctrl vss stage_behavioural
xs0 c0 p0 vctrl vss stage_behavioural
xs1 p0 p1 vctrl vss stage_behavioural
xs2 p1 p2 vctrl vss stage_behavioural
xs3 p2 p3 vctrl vss stage_behavioural
xs4 p3 p4 vctrl vss stage_behavioural
xs5 p4 p5 vctrl vss stage_behavioural
xs6 p5 p6 vctrl vss stage_behavioural
xs7 p6 p7 vctrl vss stage_behavioural
xs8 p7 p8 vctrl vss stage_behavioural
.ends

.subckt stage_behavioural in out vctrl vss
bcharge vss x i = {gnode}*itail(v(vctrl))*(v(in)-v(x))
cx x vss {cnode}
bout out vss v = 0.9 + 0.9*tanh(25*(v(x)-0.9))
.ends

* tri-state detector, reset delay, enable retimed on the reference
.subckt pfd_behavioural ref fb pump_en up dn vss
.model to_digital adc_bridge(in_low=0.85 in_high=0.95 rise_delay=1p fall_delay=1p)
.model to_analog dac_bridge(out_low=0 out_high=1.8 t_rise=20p t_fall=20p)
.model flop d_dff(clk_delay=20p set_delay=20p reset_delay=20p rise_delay=20p fall_delay=20p)
.model gate_or d_or(rise_delay=20p fall_delay=20p)
.model gate_and d_and(rise_delay=20p fall_delay=20p)
.model reset_delay d_buffer(rise_delay=100p fall_delay=20p)
.model tie_high d_pullup
.model tie_low d_pulldown
aref [ref fb pump_en] [ref_d fb_d enable_d] to_digital
ahigh one tie_high
alow zero tie_low
aretime enable_d ref_d zero zero enable_q enable_qb flop
aup one ref_d zero clear up_d up_db flop
adn one fb_d zero clear dn_d dn_db flop
aboth [up_d dn_d] both gate_and
adelay both both_late reset_delay
aclear [both_late enable_qb] clear gate_or
aout [up_d dn_d] [up dn] to_analog
.ends

* pump of one tail current into the loop capacitor
.subckt cp_behavioural up dn vctrl vss
bpump vss vctrl i = itail(v(vctrl))*(v(up)-v(dn))/1.8
.ends
