* por: power-on reset, a threshold-plus-PTAT detector with resistor loads

.subckt por VDD VSS EN POR_N

* detector
* xm1 and the eight-times-wider xm2 share a gate. Below the trip xm2 carries more than xm1, above
* it less, because its source sits on rc. They cross where xm2 drops Ut n ln 8 across rc, so the
* trip is the Vgs of xm1 at that PTAT current plus ra/rc times the PTAT drop. The drop rises as
* Vgs falls with temperature, and ra/rc is a ratio, so the sheet corner only moves Vgs by the log.
* L of 2 um and three bars in ra let a, which charges through ra, settle within 2 us of a dip's
* return at ss_cold.
xm1 a a VSS VSS sg13_hv_nmos w=5u l=2u ng=1
xm2 b a s VSS sg13_hv_nmos w=40u l=2u ng=8
xra1 VDD ra1 VSS rhigh w=0.5u l=225u b=0
xra2 ra1 ra2 VSS rhigh w=0.5u l=225u b=0
xra3 ra2 a VSS rhigh w=0.5u l=225u b=0
xrb1 VDD rb1 VSS rhigh w=0.5u l=225u b=0
xrb2 rb1 rb2 VSS rhigh w=0.5u l=225u b=0
xrb3 rb2 b VSS rhigh w=0.5u l=225u b=0
xrc1 s sc VSS rhigh w=0.5u l=116u b=0
xrc2 sc VSS VSS rhigh w=0.5u l=132u b=0

* replica of a
* a lags VDD by microseconds on its gates, while b follows within a few hundred ns, so b against
* a reads released on any fast rise. xm1r copies xm1 into a copy of ra, so ar equals a once
* settled but, like b, is a drain node that follows its gate at once. b passes ar only where the
* gate voltage a has passed the crossing, which it cannot do before its settled value has.
xm1r ar a VSS VSS sg13_hv_nmos w=5u l=2u ng=1
xrr1 VDD rr1 VSS rhigh w=0.5u l=225u b=0
xrr2 rr1 rr2 VSS rhigh w=0.5u l=225u b=0
xrr3 rr2 ar VSS rhigh w=0.5u l=225u b=0

* b clamp
* b sits near VDD less 0.3 V while the reset is released, and falls only through rb when a dip
* takes VDD away. xcl keeps it within a threshold of a, so a dip from 2.5 V reaches the trip in
* time. It is off near the trip.
xcl b b a VSS sg13_hv_nmos w=0.5u l=2u ng=1

* hysteresis
* While the reset is held, h is high and xmh shorts rc2, so the PTAT current and the trip rise.
* h is POR_N inverted rather than c, so that c pulled part of the way down by a fast rise
* moves no trip. Driven from c, such a pull lowered the trip and let the reset release at 0.84 V
* at ff, -40 C.
xmh sc h VSS VSS sg13_hv_nmos w=1u l=0.6u ng=1
xhp h POR_N VDD VDD sg13_hv_pmos w=1u l=0.5u ng=1
xhn h POR_N VSS VSS sg13_hv_nmos w=1u l=0.6u ng=1

* comparator
* The pair steers the tail into xm3 once b has passed ar. The tail mirrors xm1 eight times, so
* it carries nothing until a is up. Once released, xm4s opens the other side, which would then
* draw 0.2 uA from VDD.
xm3 c b t VSS sg13_hv_nmos w=4u l=4u ng=1
xm4 v4 ar t VSS sg13_hv_nmos w=4u l=4u ng=1
xm4s v4 POR_N VDD VDD sg13_hv_pmos w=1u l=0.5u ng=1
xmt t a VSS VSS sg13_hv_nmos w=40u l=2u ng=8
xr31 VDD r31 VSS rhigh w=0.5u l=200u b=0
xr32 r31 r32 VSS rhigh w=0.5u l=200u b=0
xr33 r32 r33 VSS rhigh w=0.5u l=200u b=0
xr34 r33 c VSS rhigh w=0.5u l=200u b=0

* enable
* xen must beat xm3, which is fully on while the reset is released.
xen c EN VDD VDD sg13_hv_pmos w=3u l=0.5u ng=1

* output
* rd pulls POR_N down even where a dip has left every MOS below threshold, and xon takes over
* once c is up. Without rd, POR_N stood at 73% of VDD at 0.85 V after a dip to 0.6 V at ss_cold.
xop POR_N c VDD VDD sg13_hv_pmos w=3u l=0.5u ng=1
xon POR_N c VSS VSS sg13_hv_nmos w=1u l=0.6u ng=1
xcc VDD c cap_cmim w=10u l=10u
xcp POR_N VSS cap_cmim w=6u l=6u
xrd1 POR_N rd1 VSS rhigh w=0.5u l=245u b=0
xrd2 rd1 rd2 VSS rhigh w=0.5u l=245u b=0
xrd3 rd2 VSS VSS rhigh w=0.5u l=245u b=0
.ends por
