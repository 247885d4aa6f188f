bias and reset through a supply dip
* The supply runs at the corner's vdd until the bias has settled, then falls as 10 pF into
* 45 kOhm would, to the floor bottom, stays there 1 us and returns to vdd on a ramp of tret. For a
* floor of 0 the fall ends at 1% of vdd.
.param bottom=0.6 tau=0.45u tdip=10u tret=1u
.param tlow={tau*ln(vdd/max(bottom, 0.01*vdd))}
.param tback={tdip + tlow + 1u}
.param vlow={max(bottom, vdd*exp(-(tlow + 1u)/tau))}
.param tstop={tback + 3.5u}
.csparam tdip={tdip}
.csparam tback={tback}
.csparam tstop={tstop}

bsupply supply 0 v = time < tdip ? min(vdd, vdd*time/1u) :
+ time < tback ? max(bottom, vdd*exp(-(time - tdip)/tau)) :
+ min(vdd, vlow + (vdd - vlow)*(time - tback)/tret)
rsupply supply VDD 100
cstore VDD 0 10p

xbias VDD 0 VDD IB bias
xdut VDD 0 VDD POR_N por

* logic inputs
xlogicp logic POR_N VDD VDD sg13_hv_pmos w=1u l=0.5u ng=1
xlogicn logic POR_N 0 0 sg13_hv_nmos w=0.5u l=0.6u ng=1
xlogicb IB IB 0 0 sg13_hv_nmos w=1u l=2u ng=1

.control
save v(VDD) v(POR_N)
tran 2n $&tstop 0 10n

* POR_N as a share of the supply
let share = v(POR_N)/(v(VDD) + 1e-3)
let level = v(POR_N) - 0.5*v(VDD)
let before = tdip - 0.1u
meas tran ready_share find share at=$&before
let ready_pct = 100*ready_share

* held: POR_N where the supply rises back through 0.85 V. A dip that stays above 0.85 V has no
* such crossing and prints nothing here.
let t_back = 0
meas tran t_back when v(VDD)=0.85 rise=2
if t_back > 0
  meas tran held_share find share at=t_back
  let held_pct = 100*held_share
  print held_pct
end

* release after the return, counted from the start of the return ramp; none prints the time
* from there to the end of the run
let release_us = 1e6*(tstop - tback)
let t_release = 0
meas tran t_release when level=0 rise=2
if t_release > tback
  let release_us = 1e6*(t_release - tback)
end

* lowest share of the supply on POR_N from the start of the dip
meas tran lowest_share min share from=$&tdip to=$&tstop
let lowest_pct = 100*lowest_share
print ready_pct release_us lowest_pct
.endc
.end
