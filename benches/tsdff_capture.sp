* atslice_tsdff_1: capture time, both inputs wrong together just before CK rises
* Each copy stores its bit, then DP and DN go to the wrong level together for a
* time w that ends at the 50% point of the rising edge. The bench searches the
* shortest w for which Q takes the wrong bit, by bisection between one input edge and 4 ns
* in a fixed count of steps, for bit 0 and then bit 1. Both ends of the range
* are simulated first, and a range that does not bracket the capture prints
* no figure, so the run fails.
.param cload=5f edge=0.05n
.param ramp={edge/0.6}
.param tedge=12n wzero=0.5n wone=0.5n
.param steps=12 wmax=4n

.subckt stimulus dp dn params: bit=0 wide=0
vdp dp 0 pwl(0 {vdd*bit} {tedge-wide-ramp/2} {vdd*bit} {tedge-wide+ramp/2} {vdd*(1-bit)}
+ {tedge-ramp/2} {vdd*(1-bit)} {tedge+ramp/2} {vdd*bit})
vdn dn 0 pwl(0 {vdd*bit} {tedge-wide-ramp/2} {vdd*bit} {tedge-wide+ramp/2} {vdd*(1-bit)}
+ {tedge-ramp/2} {vdd*(1-bit)} {tedge+ramp/2} {vdd*bit})
.ends

vvdd vdd 0 {vdd}
vvss vss 0 0
vvsub vsub 0 0
vck ck 0 pwl(0 0 {2n-ramp/2} 0 {2n+ramp/2} {vdd} {5n-ramp/2} {vdd} {5n+ramp/2} 0
+ {tedge-ramp/2} 0 {tedge+ramp/2} {vdd} {tedge+2.5n-ramp/2} {vdd} {tedge+2.5n+ramp/2} 0)

xs0 dp0 dn0 stimulus bit=0 wide={wzero}
xs1 dp1 dn1 stimulus bit=1 wide={wone}
xff0 dp0 dn0 ck q0 qn0 vdd vss vsub atslice_tsdff_1
xff1 dp1 dn1 ck q1 qn1 vdd vss vsub atslice_tsdff_1
cq0 q0 0 {cload}
cq1 q1 0 {cload}

.csparam vdd={vdd}
.csparam tedge={tedge}
.csparam steps={steps}
.csparam wmax={wmax}
.csparam ramp={ramp}

.control
* Plots change with every run, so the brackets live in variables.
let half = vdd / 2
let sample = tedge + 2.4n
set half = $&half
set sample = $&sample

* both ends of the range
alterparam wzero=$&ramp
alterparam wone=$&ramp
reset
tran 10p 15n
meas tran q_zero find v(q0) at=$sample
meas tran q_one find v(q1) at=$sample
let bracket = (q_zero lt $half) * (q_one gt $half)
set low_end = $&bracket
alterparam wzero=$&wmax
alterparam wone=$&wmax
reset
tran 10p 15n
meas tran q_zero find v(q0) at=$sample
meas tran q_one find v(q1) at=$sample
let bracket = $low_end * (q_zero gt $half) * (q_one lt $half)
set bracketed = $&bracket
set zero_lo = $&ramp
set zero_hi = $&wmax
set one_lo = $&ramp
set one_hi = $&wmax

if $bracketed
  repeat $&steps
    let mid = ($zero_lo + $zero_hi) / 2
    set zero_mid = $&mid
    let mid = ($one_lo + $one_hi) / 2
    set one_mid = $&mid
    alterparam wzero=$zero_mid
    alterparam wone=$one_mid
    reset
    tran 10p 15n
    meas tran q_zero find v(q0) at=$sample
    meas tran q_one find v(q1) at=$sample
    if q_zero gt $half
      set zero_hi = $zero_mid
    else
      set zero_lo = $zero_mid
    end
    if q_one lt $half
      set one_hi = $one_mid
    else
      set one_lo = $one_mid
    end
  end
  let capture_ps = $zero_hi * 1e12
  print capture_ps
  let capture_ps = $one_hi * 1e12
  print capture_ps
else
  echo the range from one edge to wmax does not bracket the capture
end
.endc
.end
