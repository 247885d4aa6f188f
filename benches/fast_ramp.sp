reset on a supply that rises within microseconds to a level below the release window
* Nine supplies, each a linear ramp through 1 kOhm onto 10 pF and then held: 0.2, 1 and 2 us to
* 0.75, 0.80 and 0.84 V. The reset must stay asserted on every one of them.
.param rs=1k cs=10p

* ramp of 0.2 us
v11 s11 0 pwl(0 0 0.2u 0.75 12u 0.75)
r11 s11 d11 {rs}
c11 d11 0 {cs}
x11 d11 0 d11 p11 por
v12 s12 0 pwl(0 0 0.2u 0.80 12u 0.80)
r12 s12 d12 {rs}
c12 d12 0 {cs}
x12 d12 0 d12 p12 por
v13 s13 0 pwl(0 0 0.2u 0.84 12u 0.84)
r13 s13 d13 {rs}
c13 d13 0 {cs}
x13 d13 0 d13 p13 por

* ramp of 1 us
v21 s21 0 pwl(0 0 1u 0.75 12u 0.75)
r21 s21 d21 {rs}
c21 d21 0 {cs}
x21 d21 0 d21 p21 por
v22 s22 0 pwl(0 0 1u 0.80 12u 0.80)
r22 s22 d22 {rs}
c22 d22 0 {cs}
x22 d22 0 d22 p22 por
v23 s23 0 pwl(0 0 1u 0.84 12u 0.84)
r23 s23 d23 {rs}
c23 d23 0 {cs}
x23 d23 0 d23 p23 por

* ramp of 2 us
v31 s31 0 pwl(0 0 2u 0.75 12u 0.75)
r31 s31 d31 {rs}
c31 d31 0 {cs}
x31 d31 0 d31 p31 por
v32 s32 0 pwl(0 0 2u 0.80 12u 0.80)
r32 s32 d32 {rs}
c32 d32 0 {cs}
x32 d32 0 d32 p32 por
v33 s33 0 pwl(0 0 2u 0.84 12u 0.84)
r33 s33 d33 {rs}
c33 d33 0 {cs}
x33 d33 0 d33 p33 por

* logic inputs
xp11 l11 p11 d11 d11 sg13_hv_pmos w=2u l=0.5u ng=1
xn11 l11 p11 0 0 sg13_hv_nmos w=1u l=0.6u ng=1
xp12 l12 p12 d12 d12 sg13_hv_pmos w=2u l=0.5u ng=1
xn12 l12 p12 0 0 sg13_hv_nmos w=1u l=0.6u ng=1
xp13 l13 p13 d13 d13 sg13_hv_pmos w=2u l=0.5u ng=1
xn13 l13 p13 0 0 sg13_hv_nmos w=1u l=0.6u ng=1
xp21 l21 p21 d21 d21 sg13_hv_pmos w=2u l=0.5u ng=1
xn21 l21 p21 0 0 sg13_hv_nmos w=1u l=0.6u ng=1
xp22 l22 p22 d22 d22 sg13_hv_pmos w=2u l=0.5u ng=1
xn22 l22 p22 0 0 sg13_hv_nmos w=1u l=0.6u ng=1
xp23 l23 p23 d23 d23 sg13_hv_pmos w=2u l=0.5u ng=1
xn23 l23 p23 0 0 sg13_hv_nmos w=1u l=0.6u ng=1
xp31 l31 p31 d31 d31 sg13_hv_pmos w=2u l=0.5u ng=1
xn31 l31 p31 0 0 sg13_hv_nmos w=1u l=0.6u ng=1
xp32 l32 p32 d32 d32 sg13_hv_pmos w=2u l=0.5u ng=1
xn32 l32 p32 0 0 sg13_hv_nmos w=1u l=0.6u ng=1
xp33 l33 p33 d33 d33 sg13_hv_pmos w=2u l=0.5u ng=1
xn33 l33 p33 0 0 sg13_hv_nmos w=1u l=0.6u ng=1

.control
save v(d11) v(p11) v(d12) v(p12) v(d13) v(p13) v(d21) v(p21) v(d22) v(p22) v(d23) v(p23)
+ v(d31) v(p31) v(d32) v(p32) v(d33) v(p33)
* A release takes microseconds, so a 100 ns step limit is enough. On the extracted reset at tt
* and ff_hot it reads the same figures as 20 ns in half the CPU time.
tran 5n 12.2u 0 100n

* highest share of its supply on each POR_N, and the worst of the nine
let high_pct = 0
foreach case 11 12 13 21 22 23 31 32 33
  let share = 100*v(p$case)/(v(d$case) + 1e-3)
  meas tran case_pct max share
  print case_pct
  if case_pct > high_pct
    let high_pct = case_pct
  end
end
print high_pct
.endc
.end
