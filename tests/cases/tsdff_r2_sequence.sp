* atslice_tsdff_1: the sequence of design review R2 on the transistors
* Q is set to 1 with both inputs high, then with CK low (DP, DN) = 10, 00, 01 for 2.5 ns
* each, and CK rises. The circuit's master keeps its last agreed 0, so Q must be 0.
.param edge=0.05n

xdut dp dn ck q qn vdd vss vsub atslice_tsdff_1
vvdd vdd 0 {vdd}
vvss vss 0 0
vvsub vsub 0 0
cq q 0 5f
cqn qn 0 5f
vck ck 0 pwl(0 0 2n 0 {2n+edge} {vdd} 4n {vdd} {4n+edge} 0 13.5n 0 {13.5n+edge} {vdd})
vdp dp 0 pwl(0 {vdd} 5n {vdd} {5n+edge} {vdd} 7.5n {vdd} {7.5n+edge} 0)
vdn dn 0 pwl(0 {vdd} 5n {vdd} {5n+edge} 0 10n 0 {10n+edge} {vdd})

.csparam vdd={vdd}

.control
tran 10p 16n
meas tran q_set find v(q) at=3.5n
meas tran q_stored find v(q) at=15.5n
print q_set q_stored
.endc
.end
