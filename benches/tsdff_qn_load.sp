* atslice_tsdff_1: CK to Q with its own load on Q and another on QN, DP back at the old bit
* The timeline is the characteriser's. CK pulses high once to load the slave with the
* old bit, both data pins take the new bit while CK is low, DP goes back to the old bit,
* and CK rises at 3.2 ns, so the master keeps the new bit while its A side is held wrong.
.param cload_q=5f cload_qn=40f slew=0.1n old=0
.param ramp={slew/0.6} fast={0.02n/0.6} new={1-old}

xff dp dn ck q qn vdd vss vsub atslice_tsdff_1
vvdd vdd 0 {vdd}
vvss vss 0 0
vvsub vsub 0 0
cq q 0 {cload_q}
cqn qn 0 {cload_qn}

vck ck 0 pwl(0 0 {0.05n-fast/2} 0 {0.05n+fast/2} {vdd} {1n-fast/2} {vdd} {1n+fast/2} 0
+ {3.2n-ramp/2} 0 {3.2n+ramp/2} {vdd})
vdn dn 0 pwl(0 {old*vdd} {1.1n-fast/2} {old*vdd} {1.1n+fast/2} {new*vdd})
vdp dp 0 pwl(0 {old*vdd} {1.1n-fast/2} {old*vdd} {1.1n+fast/2} {new*vdd}
+ {1.8n-fast/2} {new*vdd} {1.8n+fast/2} {old*vdd})

.csparam vdd={vdd}

.control
let half = vdd / 2
tran 5p 5.2n 0 5p
meas tran ck_q trig v(ck) val=$&half td=3.0n rise=1 targ v(q) val=$&half td=3.0n cross=1
meas tran q_before find v(q) at=3.0n
meas tran q_end find v(q) at=5.2n
let ck_q_ps = ck_q * 1e12
print ck_q_ps
let q_before_v = q_before
print q_before_v
let q_end_v = q_end
print q_end_v
.endc
.end
