quiescent current on the corner supply with the carrier off

.include cells/frontend.sp

* supply ramp, then idle
vsupply supply 0 pwl(0 0 10u {vdd})
rsupply supply vdd 10

* antenna without carrier
rsource1 rf1 emf 100
rsource2 rf2 emf 100
cpad1 rf1 0 0.1p
cpad2 rf2 0 0.1p

xdut rf1 rf2 vdd 0 vdd por_n ib frontend
xlogicb ib ib 0 0 sg13_hv_nmos w=1u l=2u ng=1
xlogicp logic por_n vdd vdd sg13_hv_pmos w=1u l=0.5u ng=1
xlogicn logic por_n 0 0 sg13_hv_nmos w=0.5u l=0.6u ng=1

.control
save v(vdd) v(por_n) i(vsupply)
tran 50n 200u 0 0.5u
meas tran isupply avg i(vsupply) from=180u to=200u
meas tran por_n_v find v(por_n) at=200u
let iq_ua = -1e6*isupply
print iq_ua por_n_v
.endc
.end
