* por: power-on reset, comparator with hysteresis on a divided supply

.subckt por VDD VSS IB POR_N

* reference currents
xmi IB IB VSS VSS sg13_hv_nmos w=1u l=2u ng=1
xmn pb IB VSS VSS sg13_hv_nmos w=1u l=2u ng=1
xpb pb pb VDD VDD sg13_hv_pmos w=4u l=2u ng=1

* divider, 19 equal segments
* Reset is held with 16/19 of VDD on tap. Once released, xph shorts the top two segments and
* tap rises to 16/17 of VDD, which gives about 120 mV of hysteresis.
xr1 VDD top1 VSS rhigh w=0.5u l=100u b=0
xr2 top1 top2 VSS rhigh w=0.5u l=100u b=0
xr3 top2 tap VSS rhigh w=0.5u l=100u b=0
xr4 tap bottom1 VSS rhigh w=0.5u l=100u b=0
xr5 bottom1 bottom2 VSS rhigh w=0.5u l=100u b=0
xr6 bottom2 bottom3 VSS rhigh w=0.5u l=100u b=0
xr7 bottom3 bottom4 VSS rhigh w=0.5u l=100u b=0
xr8 bottom4 bottom5 VSS rhigh w=0.5u l=100u b=0
xr9 bottom5 bottom6 VSS rhigh w=0.5u l=100u b=0
xr10 bottom6 bottom7 VSS rhigh w=0.5u l=100u b=0
xr11 bottom7 bottom8 VSS rhigh w=0.5u l=100u b=0
xr12 bottom8 bottom9 VSS rhigh w=0.5u l=100u b=0
xr13 bottom9 bottom10 VSS rhigh w=0.5u l=100u b=0
xr14 bottom10 bottom11 VSS rhigh w=0.5u l=100u b=0
xr15 bottom11 bottom12 VSS rhigh w=0.5u l=100u b=0
xr16 bottom12 bottom13 VSS rhigh w=0.5u l=100u b=0
xr17 bottom13 bottom14 VSS rhigh w=0.5u l=100u b=0
xr18 bottom14 bottom15 VSS rhigh w=0.5u l=100u b=0
xr19 bottom15 VSS VSS rhigh w=0.5u l=100u b=0

* hysteresis
xph top2 c VDD VDD sg13_hv_pmos w=4u l=0.5u ng=1

* comparator
* xmc is long and narrow, so it runs in strong inversion at the IB copy. The rise of IB with
* temperature then cancels most of the fall of its threshold, and tap trips near 0.8 V.
xpa a pb VDD VDD sg13_hv_pmos w=4u l=2u ng=1
xmc a tap tail VSS sg13_hv_nmos w=0.5u l=16u ng=1
xmt tail IB VSS VSS sg13_hv_nmos w=2u l=2u ng=1

* second stage
* Only the IB copy pulls b up, and only while a is low. Without IB, a stays high (xmt is off)
* and b stays low, even below the NMOS threshold.
xlk a VDD VDD VDD sg13_hv_pmos w=1u l=0.5u ng=1
xpb2 m pb VDD VDD sg13_hv_pmos w=4u l=2u ng=1
xpa2 b a m VDD sg13_hv_pmos w=1u l=0.5u ng=1
xn2 b a VSS VSS sg13_hv_nmos w=1u l=1u ng=1

* output
xi1p c b VDD VDD sg13_hv_pmos w=1u l=0.5u ng=1
xi1n c b VSS VSS sg13_hv_nmos w=0.5u l=0.6u ng=1
xi2p POR_N c VDD VDD sg13_hv_pmos w=2u l=0.5u ng=1
xi2n POR_N c VSS VSS sg13_hv_nmos w=1u l=0.6u ng=1
.ends por
