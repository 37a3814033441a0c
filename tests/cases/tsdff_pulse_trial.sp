* atslice_tsdff_1: one high pulse of CK, a second simulation of the characteriser's search
* Both inputs take 1 while CK is low, and CK is high from 3.2 ns for the given width
* (at 50%), so the slave must take the bit within it. Q and QN carry 5 fF.
.param width=1n ckslew=0.1n judge=4n judgen=4n reference=1
.param ckramp={ckslew/0.6} fast={20p/0.6}

xdut dp dn ck q qn vdd vss vsub atslice_tsdff_1
vvdd vdd 0 {vdd}
vvss vss 0 0
vvsub vsub 0 0
cq q 0 5f
cqn qn 0 5f
vck ck 0 pwl(0 0 {50p-fast/2} 0 {50p+fast/2} {vdd} {1n-fast/2} {vdd} {1n+fast/2} 0 {3.2n-ckramp/2} 0 {3.2n+ckramp/2} {vdd} {3.2n+width-ckramp/2} {vdd} {3.2n+width+ckramp/2} 0)
vdp dp 0 pwl(0 0 {1.1n-fast/2} 0 {1.1n+fast/2} {vdd})
vdn dn 0 pwl(0 0 {1.1n-fast/2} 0 {1.1n+fast/2} {vdd})

.csparam half={vdd/2} judge={judge} judgen={judgen} reference={reference}

.control
tran 10p 5.2n
if reference gt 0.5
  meas tran q_delay trig v(ck) val=$&half td=2.5n rise=1 targ v(q) val=$&half td=2.5n cross=1
  meas tran qn_delay trig v(ck) val=$&half td=2.5n rise=1 targ v(qn) val=$&half td=2.5n cross=1
  print q_delay qn_delay
else
  meas tran q_judge find v(q) at=$&judge
  meas tran qn_judge find v(qn) at=$&judgen
  meas tran q_end find v(q) at=5.2n
  meas tran qn_end find v(qn) at=5.2n
  print q_judge qn_judge q_end qn_end
end
.endc
.end
