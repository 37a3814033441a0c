* atslice_tsdly_1: a pulse shorter than TD passes at its own width
* A high pulse and then a low pulse of 150 ps (between the 50% points, edges
* 50 ps from 20 to 80%) drive the cell into the flip-flop input load. Each
* prints its width at X and the change against the width at A, in percent.
* A pulse that the cell swallows leaves no edge to measure, so the run fails.
.param cload=1.42f width=150p edge=0.05n
.param ramp={edge/0.6}

xdly a x vdd vss vsub atslice_tsdly_1
vvdd vdd 0 {vdd}
vvss vss 0 0
vvsub vsub 0 0
cload x 0 {cload}
va a 0 pwl(0 0
+ {2n-ramp/2} 0 {2n+ramp/2} {vdd} {2n+width-ramp/2} {vdd} {2n+width+ramp/2} 0
+ 6n 0 {6n+ramp} {vdd}
+ {10n-ramp/2} {vdd} {10n+ramp/2} 0 {10n+width-ramp/2} 0 {10n+width+ramp/2} {vdd})

.csparam vdd={vdd}

.control
let half = vdd / 2
tran 1p 14n
meas tran high_in trig v(a) val=$&half rise=1 targ v(a) val=$&half fall=1
meas tran high_out trig v(x) val=$&half rise=1 targ v(x) val=$&half fall=1
meas tran low_in trig v(a) val=$&half fall=2 targ v(a) val=$&half rise=3
meas tran low_out trig v(x) val=$&half fall=2 targ v(x) val=$&half rise=3
let width_ps = high_out * 1e12
print width_ps
let width_ps = low_out * 1e12
print width_ps
let width_change_pct = 100 * abs(high_out - high_in) / high_in
print width_change_pct
let width_change_pct = 100 * abs(low_out - low_in) / low_in
print width_change_pct
.endc
.end
