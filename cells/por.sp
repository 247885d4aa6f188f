* por: power-on reset, a threshold-plus-PTAT detector with resistor loads

.subckt por VDD VSS EN POR_N

* detector
* xm1 and the eight-times-wider xm2 share a gate. Below the trip xm2 carries more than xm1, above
* it less, because its source sits on rc. They cross where xm2 drops Ut n ln 8 across rc, so the
* trip is the Vgs of xm1 at that PTAT current plus ra/rc times the PTAT drop. The drop rises as
* Vgs falls with temperature, and ra/rc is a ratio, so the sheet corner only moves Vgs by the log.
xm1 a a VSS VSS sg13_hv_nmos w=5u l=4u ng=1
xm2 b a s VSS sg13_hv_nmos w=40u l=4u ng=8
xra1 VDD ra1 VSS rhigh w=0.5u l=225u b=0
xra2 ra1 ra2 VSS rhigh w=0.5u l=225u b=0
xra3 ra2 ra3 VSS rhigh w=0.5u l=225u b=0
xra4 ra3 ra4 VSS rhigh w=0.5u l=225u b=0
xra5 ra4 a VSS rhigh w=0.5u l=225u b=0
xrb1 VDD rb1 VSS rhigh w=0.5u l=225u b=0
xrb2 rb1 rb2 VSS rhigh w=0.5u l=225u b=0
xrb3 rb2 rb3 VSS rhigh w=0.5u l=225u b=0
xrb4 rb3 rb4 VSS rhigh w=0.5u l=225u b=0
xrb5 rb4 b VSS rhigh w=0.5u l=225u b=0
xrc1 s sc VSS rhigh w=0.5u l=170u b=0
xrc2 sc VSS VSS rhigh w=0.5u l=245u b=0

* b clamp
* b sits near VDD less 0.3 V while the reset is released, and falls only through rb when a dip
* takes VDD away. xcl keeps it within a threshold of a, so a dip from 2.5 V reaches the trip in
* time. It is off near the trip.
xcl b b a VSS sg13_hv_nmos w=0.5u l=2u ng=1

* hysteresis
* While the reset is held, c is high and xmh shorts rc2, so the PTAT current and the trip rise.
xmh sc c VSS VSS sg13_hv_nmos w=1u l=0.6u ng=1

* comparator
* xm3 copies xm1 with b for a gate, so it pulls c down once b has passed a. The pull toward the
* reset state is r3, which still works where a dip has left the MOS below threshold.
xm3 c b VSS VSS sg13_hv_nmos w=4u l=4u ng=1
xr31 VDD r31 VSS rhigh w=0.5u l=200u b=0
xr32 r31 r32 VSS rhigh w=0.5u l=200u b=0
xr33 r32 c VSS rhigh w=0.5u l=200u b=0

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
