* atslice_tsdly_1: delay TD into a flip-flop data input
* The load is the D pin of the kit's sg13g2_dfrbpq_1 (1.42 fF in its typical
* Liberty), our estimate of TSDFF's DN input until that cell is drawn.
.param cload=1.42f slew=0.1n
.param ramp={slew/0.6}

xdly a x vdd vss vsub atslice_tsdly_1
vvdd vdd 0 {vdd}
vvss vss 0 0
vvsub vsub 0 0
va a 0 pwl(0 0 0.2n 0 {0.2n+ramp} {vdd} 4n {vdd} {4n+ramp} 0)
cload x 0 {cload}

.csparam vdd={vdd}

.control
let half = vdd / 2
tran 2p 8n
meas tran rise trig v(a) val=$&half rise=1 targ v(x) val=$&half rise=1
meas tran fall trig v(a) val=$&half fall=1 targ v(x) val=$&half fall=1
let td_ns = rise * 1e9
print td_ns
let td_ns = fall * 1e9
print td_ns
.endc
.end
