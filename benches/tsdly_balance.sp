* atslice_tsdly_1: rise against fall delay over slews 20 to 200 ps and loads 5 to 40 fF
* One copy of the cell for each point of the box; each prints its imbalance,
* |rise - fall| over their mean, in percent.
.param s1=0.02n s2=0.1n s3=0.2n
.param c1=5f c2=20f c3=40f

vvdd vdd 0 {vdd}
vvss vss 0 0
vvsub vsub 0 0

xd11 a1 x11 vdd vss vsub atslice_tsdly_1
xd12 a1 x12 vdd vss vsub atslice_tsdly_1
xd13 a1 x13 vdd vss vsub atslice_tsdly_1
xd21 a2 x21 vdd vss vsub atslice_tsdly_1
xd22 a2 x22 vdd vss vsub atslice_tsdly_1
xd23 a2 x23 vdd vss vsub atslice_tsdly_1
xd31 a3 x31 vdd vss vsub atslice_tsdly_1
xd32 a3 x32 vdd vss vsub atslice_tsdly_1
xd33 a3 x33 vdd vss vsub atslice_tsdly_1
c11 x11 0 {c1}
c12 x12 0 {c2}
c13 x13 0 {c3}
c21 x21 0 {c1}
c22 x22 0 {c2}
c23 x23 0 {c3}
c31 x31 0 {c1}
c32 x32 0 {c2}
c33 x33 0 {c3}

* straight ramps whose 20-80% time is the slew
va1 a1 0 pwl(0 0 0.2n 0 {0.2n+s1/0.6} {vdd} 4n {vdd} {4n+s1/0.6} 0)
va2 a2 0 pwl(0 0 0.2n 0 {0.2n+s2/0.6} {vdd} 4n {vdd} {4n+s2/0.6} 0)
va3 a3 0 pwl(0 0 0.2n 0 {0.2n+s3/0.6} {vdd} 4n {vdd} {4n+s3/0.6} 0)

.csparam vdd={vdd}

.control
let half = vdd / 2
tran 2p 8n
foreach slew 1 2 3
  foreach load 1 2 3
    meas tran rise trig v(a$slew) val=$&half rise=1 targ v(x$slew$load) val=$&half rise=1
    meas tran fall trig v(a$slew) val=$&half fall=1 targ v(x$slew$load) val=$&half fall=1
    let imbalance_pct = 200 * abs(rise - fall) / (rise + fall)
    print imbalance_pct
  end
end
.endc
.end
