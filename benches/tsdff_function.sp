* atslice_tsdff_1: D flip-flop on CK rising with DP = DN, and CK to Q into 5 fF
* D is 0 at the first edge, rises as CK falls after it and falls as CK falls
* after the second, so the master has a whole low phase of 5 ns to load. Q must
* hold in each low phase and follow D at each rising edge.
.param cload=5f edge=0.05n
.param ramp={edge/0.6}

xff d d ck q qn vdd vss vsub atslice_tsdff_1
vvdd vdd 0 {vdd}
vvss vss 0 0
vvsub vsub 0 0
cq q 0 {cload}
cqn qn 0 {cload}

vck ck 0 pwl(0 0 {2n-ramp/2} 0 {2n+ramp/2} {vdd} {4.5n-ramp/2} {vdd} {4.5n+ramp/2} 0
+ {9.5n-ramp/2} 0 {9.5n+ramp/2} {vdd} {12n-ramp/2} {vdd} {12n+ramp/2} 0
+ {17n-ramp/2} 0 {17n+ramp/2} {vdd} {19.5n-ramp/2} {vdd} {19.5n+ramp/2} 0)
vd d 0 pwl(0 0 {4.5n-ramp/2} 0 {4.5n+ramp/2} {vdd} {12n-ramp/2} {vdd} {12n+ramp/2} 0)

.csparam vdd={vdd}

.control
let half = vdd / 2
let high = 0.9 * vdd
let low = 0.1 * vdd
tran 10p 22n
meas tran ck_q_rise trig v(ck) val=$&half td=9n rise=1 targ v(q) val=$&half td=9n rise=1
meas tran ck_q_fall trig v(ck) val=$&half td=16.5n rise=1 targ v(q) val=$&half td=16.5n fall=1
meas tran q_first find v(q) at=9.4n
meas tran q_second find v(q) at=16.9n
meas tran q_third find v(q) at=21.9n
meas tran qn_second find v(qn) at=16.9n
let function_ok = (q_first lt low) * (q_second gt high) * (q_third lt low) * (qn_second lt low)
print function_ok
let ck_q_ps = ck_q_rise * 1e12
print ck_q_ps
let ck_q_ps = ck_q_fall * 1e12
print ck_q_ps
.endc
.end
