* atslice_tsdff_1: the master keeps its last agreed bit while DP and DN disagree
* Each copy first stores the opposite bit, then loads the bit into the master
* with DP = DN, splits the inputs for 2.5 ns before CK rises and keeps them
* split until the slave has closed again. The cases, in order of the printed
* figures: master 0 split 10, master 0 split 01, master 1 split 10, master 1
* split 01. Each prints held = 1 when Q ends at the master's bit, at the end of
* the high phase and after CK has fallen.
.param cload=5f edge=0.05n
.param ramp={edge/0.6}
.param tload=5.2n tsplit=9.5n tedge=12n tjoin=15n

vvdd vdd 0 {vdd}
vvss vss 0 0
vvsub vsub 0 0
vck ck 0 pwl(0 0 {2n-ramp/2} 0 {2n+ramp/2} {vdd} {5n-ramp/2} {vdd} {5n+ramp/2} 0
+ {tedge-ramp/2} 0 {tedge+ramp/2} {vdd} {tedge+2.5n-ramp/2} {vdd} {tedge+2.5n+ramp/2} 0)

* master 0, split 10
xff1 dp1 dn1 ck q1 qn1 vdd vss vsub atslice_tsdff_1
vdp1 dp1 0 pwl(0 {vdd} {tload-ramp/2} {vdd} {tload+ramp/2} 0
+ {tsplit-ramp/2} 0 {tsplit+ramp/2} {vdd} {tjoin-ramp/2} {vdd} {tjoin+ramp/2} 0)
vdn1 dn1 0 pwl(0 {vdd} {tload-ramp/2} {vdd} {tload+ramp/2} 0)

* master 0, split 01
xff2 dp2 dn2 ck q2 qn2 vdd vss vsub atslice_tsdff_1
vdp2 dp2 0 pwl(0 {vdd} {tload-ramp/2} {vdd} {tload+ramp/2} 0)
vdn2 dn2 0 pwl(0 {vdd} {tload-ramp/2} {vdd} {tload+ramp/2} 0
+ {tsplit-ramp/2} 0 {tsplit+ramp/2} {vdd} {tjoin-ramp/2} {vdd} {tjoin+ramp/2} 0)

* master 1, split 10
xff3 dp3 dn3 ck q3 qn3 vdd vss vsub atslice_tsdff_1
vdp3 dp3 0 pwl(0 0 {tload-ramp/2} 0 {tload+ramp/2} {vdd})
vdn3 dn3 0 pwl(0 0 {tload-ramp/2} 0 {tload+ramp/2} {vdd}
+ {tsplit-ramp/2} {vdd} {tsplit+ramp/2} 0 {tjoin-ramp/2} 0 {tjoin+ramp/2} {vdd})

* master 1, split 01
xff4 dp4 dn4 ck q4 qn4 vdd vss vsub atslice_tsdff_1
vdp4 dp4 0 pwl(0 0 {tload-ramp/2} 0 {tload+ramp/2} {vdd}
+ {tsplit-ramp/2} {vdd} {tsplit+ramp/2} 0 {tjoin-ramp/2} 0 {tjoin+ramp/2} {vdd})
vdn4 dn4 0 pwl(0 0 {tload-ramp/2} 0 {tload+ramp/2} {vdd})

cq1 q1 0 {cload}
cq2 q2 0 {cload}
cq3 q3 0 {cload}
cq4 q4 0 {cload}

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
foreach case 1 2 3 4
  meas tran bit find v(dp$case) at=$&loaded
  meas tran q_open find v(q$case) at=$&closed
  meas tran q_end find v(q$case) at=$&last
  let want = bit gt half
  let held = want * (q_open gt high) * (q_end gt high) + (1 - want) * (q_open lt low) * (q_end lt low)
  print held
end
.endc
.end
