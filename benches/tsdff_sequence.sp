* atslice_tsdff_1: the split sequence of design review R2 and its mirror
* After Q = 1 the inputs go (DP, DN) = 10, 00, 01 and CK rises, which must store
* 0, the master's last agreed bit. The mirror goes 01, 11, 10 after Q = 0 and must
* store 1. Each prints stored_ok = 1 when Q ends at that bit, at the end of the
* high phase and after CK has fallen.
.param cload=5f edge=0.05n
.param ramp={edge/0.6}
.param tfirst=5.4n tsecond=6.4n tthird=10.5n tedge=13n tjoin=16n

vvdd vdd 0 {vdd}
vvss vss 0 0
vvsub vsub 0 0
vck ck 0 pwl(0 0 {2n-ramp/2} 0 {2n+ramp/2} {vdd} {5n-ramp/2} {vdd} {5n+ramp/2} 0
+ {tedge-ramp/2} 0 {tedge+ramp/2} {vdd} {tedge+2.5n-ramp/2} {vdd} {tedge+2.5n+ramp/2} 0)

* Q = 1, then 10, 00, 01
xff1 dp1 dn1 ck q1 qn1 vdd vss vsub atslice_tsdff_1
vdp1 dp1 0 pwl(0 {vdd} {tsecond-ramp/2} {vdd} {tsecond+ramp/2} 0)
vdn1 dn1 0 pwl(0 {vdd} {tfirst-ramp/2} {vdd} {tfirst+ramp/2} 0
+ {tthird-ramp/2} 0 {tthird+ramp/2} {vdd} {tjoin-ramp/2} {vdd} {tjoin+ramp/2} 0)

* Q = 0, then 01, 11, 10
xff2 dp2 dn2 ck q2 qn2 vdd vss vsub atslice_tsdff_1
vdp2 dp2 0 pwl(0 0 {tsecond-ramp/2} 0 {tsecond+ramp/2} {vdd})
vdn2 dn2 0 pwl(0 0 {tfirst-ramp/2} 0 {tfirst+ramp/2} {vdd}
+ {tthird-ramp/2} {vdd} {tthird+ramp/2} 0 {tjoin-ramp/2} 0 {tjoin+ramp/2} {vdd})

cq1 q1 0 {cload}
cq2 q2 0 {cload}

.csparam vdd={vdd}
.csparam tedge={tedge}
.csparam tsecond={tsecond}

.control
let half = vdd / 2
let high = 0.9 * vdd
let low = 0.1 * vdd
let agreed = tsecond + 0.4n
let closed = tedge + 2.4n
let last = tedge + 5.4n
tran 10p 18.5n
foreach case 1 2
  meas tran bit find v(dp$case) at=$&agreed
  meas tran q_open find v(q$case) at=$&closed
  meas tran q_end find v(q$case) at=$&last
  let want = bit gt half
  let stored_ok = want * (q_open gt high) * (q_end gt high) + (1 - want) * (q_open lt low) * (q_end lt low)
  print stored_ok
end
.endc
.end
