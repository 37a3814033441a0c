* atslice_tsdff_1: one input driven wrong alone leaves the master's bit in place
* Each copy first stores the opposite bit, then loads the bit into the master
* with DP = DN. One input is then driven to the wrong level, either for 1 ns in
* the low phase or from 100 ps before to 100 ps after the rising edge of CK.
* The cases, in order of the printed figures: bit 0 DN wrong, bit 0 DP wrong,
* bit 1 DN wrong, bit 1 DP wrong, first in the low phase and then across the
* edge. Each prints kept = 1 when Q ends at the bit, at the end of the high
* phase and after CK has fallen.
.param cload=5f edge=0.05n
.param ramp={edge/0.6}
.param tload=5.2n tedge=12n
.param tlow=8n wlow=1n tpre=0.1n tpost=0.1n

.subckt stimulus dp dn params: bit=0 wrong_dp=0 wrong_dn=0 tstart=0 tstop=0
vdp dp 0 pwl(0 {vdd*(1-bit)} {tload-ramp/2} {vdd*(1-bit)} {tload+ramp/2} {vdd*bit}
+ {tstart-ramp/2} {vdd*bit} {tstart+ramp/2} {vdd*abs(bit-wrong_dp)}
+ {tstop-ramp/2} {vdd*abs(bit-wrong_dp)} {tstop+ramp/2} {vdd*bit})
vdn dn 0 pwl(0 {vdd*(1-bit)} {tload-ramp/2} {vdd*(1-bit)} {tload+ramp/2} {vdd*bit}
+ {tstart-ramp/2} {vdd*bit} {tstart+ramp/2} {vdd*abs(bit-wrong_dn)}
+ {tstop-ramp/2} {vdd*abs(bit-wrong_dn)} {tstop+ramp/2} {vdd*bit})
.ends

vvdd vdd 0 {vdd}
vvss vss 0 0
vvsub vsub 0 0
vck ck 0 pwl(0 0 {2n-ramp/2} 0 {2n+ramp/2} {vdd} {5n-ramp/2} {vdd} {5n+ramp/2} 0
+ {tedge-ramp/2} 0 {tedge+ramp/2} {vdd} {tedge+2.5n-ramp/2} {vdd} {tedge+2.5n+ramp/2} 0)

* wrong for 1 ns in the low phase
xs1 dp1 dn1 stimulus bit=0 wrong_dn=1 tstart={tlow} tstop={tlow+wlow}
xs2 dp2 dn2 stimulus bit=0 wrong_dp=1 tstart={tlow} tstop={tlow+wlow}
xs3 dp3 dn3 stimulus bit=1 wrong_dn=1 tstart={tlow} tstop={tlow+wlow}
xs4 dp4 dn4 stimulus bit=1 wrong_dp=1 tstart={tlow} tstop={tlow+wlow}

* wrong across the rising edge
xs5 dp5 dn5 stimulus bit=0 wrong_dn=1 tstart={tedge-tpre} tstop={tedge+tpost}
xs6 dp6 dn6 stimulus bit=0 wrong_dp=1 tstart={tedge-tpre} tstop={tedge+tpost}
xs7 dp7 dn7 stimulus bit=1 wrong_dn=1 tstart={tedge-tpre} tstop={tedge+tpost}
xs8 dp8 dn8 stimulus bit=1 wrong_dp=1 tstart={tedge-tpre} tstop={tedge+tpost}

xff1 dp1 dn1 ck q1 qn1 vdd vss vsub atslice_tsdff_1
xff2 dp2 dn2 ck q2 qn2 vdd vss vsub atslice_tsdff_1
xff3 dp3 dn3 ck q3 qn3 vdd vss vsub atslice_tsdff_1
xff4 dp4 dn4 ck q4 qn4 vdd vss vsub atslice_tsdff_1
xff5 dp5 dn5 ck q5 qn5 vdd vss vsub atslice_tsdff_1
xff6 dp6 dn6 ck q6 qn6 vdd vss vsub atslice_tsdff_1
xff7 dp7 dn7 ck q7 qn7 vdd vss vsub atslice_tsdff_1
xff8 dp8 dn8 ck q8 qn8 vdd vss vsub atslice_tsdff_1
cq1 q1 0 {cload}
cq2 q2 0 {cload}
cq3 q3 0 {cload}
cq4 q4 0 {cload}
cq5 q5 0 {cload}
cq6 q6 0 {cload}
cq7 q7 0 {cload}
cq8 q8 0 {cload}

.csparam vdd={vdd}
.csparam tedge={tedge}
.csparam tload={tload}

.control
let half = vdd / 2
let high = 0.9 * vdd
let low = 0.1 * vdd
let loaded = tload + 0.6n
let closed = tedge + 2.4n
let last = tedge + 5.4n
tran 10p 17.5n
foreach case 1 2 3 4 5 6 7 8
  meas tran bit find v(dp$case) at=$&loaded
  meas tran q_open find v(q$case) at=$&closed
  meas tran q_end find v(q$case) at=$&last
  let want = bit gt half
  let kept = want * (q_open gt high) * (q_end gt high) + (1 - want) * (q_open lt low) * (q_end lt low)
  print kept
end
.endc
.end
