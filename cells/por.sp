* por: power-on reset, a resistor-loaded threshold detector with hysteresis

.subckt por VDD VSS IB POR_N

* bias current
xmi IB IB VSS VSS sg13_hv_nmos w=1u l=2u ng=1
xmn pb IB VSS VSS sg13_hv_nmos w=1u l=2u ng=1
xpb pb pb VDD VDD sg13_hv_pmos w=4u l=2u ng=1

* divider, 17 equal segments, tap at 16/17 of VDD
xr1 VDD tap VSS rhigh w=0.5u l=100u b=0
xr2 tap bottom1 VSS rhigh w=0.5u l=100u b=0
xr3 bottom1 bottom2 VSS rhigh w=0.5u l=100u b=0
xr4 bottom2 bottom3 VSS rhigh w=0.5u l=100u b=0
xr5 bottom3 bottom4 VSS rhigh w=0.5u l=100u b=0
xr6 bottom4 bottom5 VSS rhigh w=0.5u l=100u b=0
xr7 bottom5 bottom6 VSS rhigh w=0.5u l=100u b=0
xr8 bottom6 bottom7 VSS rhigh w=0.5u l=100u b=0
xr9 bottom7 bottom8 VSS rhigh w=0.5u l=100u b=0
xr10 bottom8 bottom9 VSS rhigh w=0.5u l=100u b=0
xr11 bottom9 bottom10 VSS rhigh w=0.5u l=100u b=0
xr12 bottom10 bottom11 VSS rhigh w=0.5u l=100u b=0
xr13 bottom11 bottom12 VSS rhigh w=0.5u l=100u b=0
xr14 bottom12 bottom13 VSS rhigh w=0.5u l=100u b=0
xr15 bottom13 bottom14 VSS rhigh w=0.5u l=100u b=0
xr16 bottom14 bottom15 VSS rhigh w=0.5u l=100u b=0
xr17 bottom15 VSS VSS rhigh w=0.5u l=100u b=0

* load, 19 equal segments
xl1 VDD load1 VSS rhigh w=0.5u l=200u b=0
xl2 load1 load2 VSS rhigh w=0.5u l=200u b=0
xl3 load2 load3 VSS rhigh w=0.5u l=200u b=0
xl4 load3 load4 VSS rhigh w=0.5u l=200u b=0
xl5 load4 load5 VSS rhigh w=0.5u l=200u b=0
xl6 load5 load6 VSS rhigh w=0.5u l=200u b=0
xl7 load6 load7 VSS rhigh w=0.5u l=200u b=0
xl8 load7 load8 VSS rhigh w=0.5u l=200u b=0
xl9 load8 load9 VSS rhigh w=0.5u l=200u b=0
xl10 load9 load10 VSS rhigh w=0.5u l=200u b=0
xl11 load10 load11 VSS rhigh w=0.5u l=200u b=0
xl12 load11 load12 VSS rhigh w=0.5u l=200u b=0
xl13 load12 load13 VSS rhigh w=0.5u l=200u b=0
xl14 load13 load14 VSS rhigh w=0.5u l=200u b=0
xl15 load14 load15 VSS rhigh w=0.5u l=200u b=0
xl16 load15 load16 VSS rhigh w=0.5u l=200u b=0
xl17 load16 load17 VSS rhigh w=0.5u l=200u b=0
xl18 load17 load18 VSS rhigh w=0.5u l=200u b=0
xl19 load18 a VSS rhigh w=0.5u l=200u b=0

* hysteresis
* While the reset is held, xph shorts the top seven load segments, so xmc must sink more
* current to release it. Once released, the whole load is in and the reset asserts again
* about 110 mV lower at tt.
xph load7 POR_N VDD VDD sg13_hv_pmos w=4u l=0.5u ng=1

* detector
* xmc releases the reset once it sinks what the load passes with a at the second stage's
* threshold. Hot or fast, its threshold is lower but its overdrive at the trip is larger,
* because its mobility falls and the rhigh load passes more current, and the two nearly
* cancel. The trip therefore takes no reference from IB. xmt only lets xmc conduct once IB
* flows, and at 32 times IB it stays deep in triode at the trip current.
xmt tail IB VSS VSS sg13_hv_nmos w=32u l=2u ng=16
xmc a tap tail VSS sg13_hv_nmos w=1u l=64u ng=1

* second stage
* Only the IB copy pulls b up, and only while a is low. Without IB, xmt is off, a stays at VDD
* through the load and b stays low, even below the NMOS threshold.
xpb2 m pb VDD VDD sg13_hv_pmos w=4u l=2u ng=1
xpa2 b a m VDD sg13_hv_pmos w=1u l=0.5u ng=1
xn2 b a VSS VSS sg13_hv_nmos w=1u l=1u ng=1

* output
xi1p c b VDD VDD sg13_hv_pmos w=1u l=0.5u ng=1
xi1n c b VSS VSS sg13_hv_nmos w=0.5u l=0.6u ng=1
xi2p POR_N c VDD VDD sg13_hv_pmos w=2u l=0.5u ng=1
xi2n POR_N c VSS VSS sg13_hv_nmos w=1u l=0.6u ng=1

* power-up hold
* On a supply ramp of 1 us, a lags VDD through the load by about 1 us, so xn2 is off and b,
* c and POR_N take whatever the junctions give them. Without these caps POR_N followed VDD
* for about 1 us with EN low. They keep b and POR_N at VSS and c at VDD until the inverters run.
xcb VSS b VSS VSS sg13_hv_nmos w=2u l=2u ng=1
xcc VDD c VDD VDD sg13_hv_pmos w=2u l=2u ng=1
xcp VSS POR_N VSS VSS sg13_hv_nmos w=2u l=2u ng=1
.ends por
