* bias: MOS-only beta multiplier with start-up and enable

.subckt bias VDD VSS EN IB

* enable
xenp enb EN VDD VDD sg13_hv_pmos w=0.5u l=0.5u ng=1
xenn enb EN VSS VSS sg13_hv_nmos w=0.5u l=0.6u ng=1
xoffp pg EN VDD VDD sg13_hv_pmos w=0.5u l=0.5u ng=1
xoffa ga enb VSS VSS sg13_hv_nmos w=0.5u l=0.6u ng=1
xoffr gr enb VSS VSS sg13_hv_nmos w=0.5u l=0.6u ng=1

* pmos mirror and output
xmp1 ga pg VDD VDD sg13_hv_pmos w=4u l=4u ng=1
xmp2 pg pg VDD VDD sg13_hv_pmos w=4u l=4u ng=1
xmp3 gr pg VDD VDD sg13_hv_pmos w=4u l=4u ng=1
xmpo IB pg VDD VDD sg13_hv_pmos w=4u l=4u ng=1

* weak-inversion pair, K = 8, unit 2 um by 2 um
xma ga ga VSS VSS sg13_hv_nmos w=2u l=2u ng=1
xmb pg ga deg VSS sg13_hv_nmos w=16u l=2u ng=8

* triode resistor and its gate diode, unit 0.5 um by 20 um
* Wr/Wd = 2 against K/(K-1) = 1.14 puts the diode in strong inversion, where the loop
* current goes as the square of the pair's voltage. With the diode near moderate inversion the
* loop gain was close to 1 and a few mV of mismatch moved the current by a factor of two or
* left it with no operating point. The devices are long so that their gate stays small for the
* start-up.
xmd gr gr VSS VSS sg13_hv_nmos w=0.5u l=20u ng=1
xmr deg gr VSS VSS sg13_hv_nmos w=1u l=20u ng=2

* start-up
* done starts low on its capacitor, so kick is high and xms pulls the mirror on. xmq charges
* done only once the loop current beats the share that xdl sinks while kick is high, so a slow
* supply can't end the start-up before the loop can run. Nothing conducts once done is high.
xmq done pg VDD VDD sg13_hv_pmos w=1u l=2u ng=1
xcd VSS done VSS VSS sg13_hv_nmos w=4u l=4u ng=1
xdl done kick VSS VSS sg13_hv_nmos w=0.5u l=20u ng=1
xres done enb VSS VSS sg13_hv_nmos w=0.5u l=0.6u ng=1
xkp kick done VDD VDD sg13_hv_pmos w=0.5u l=1u ng=1
xkn kick done VSS VSS sg13_hv_nmos w=0.5u l=1u ng=1
xms pg kick kicks VSS sg13_hv_nmos w=0.5u l=10u ng=1
xmen kicks EN VSS VSS sg13_hv_nmos w=2u l=0.6u ng=1
.ends bias
