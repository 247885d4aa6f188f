* antenna pin clamp pair
.subckt pinclamp RF VDD VSS

* up clamp, pin to VDD
* Small, because it conducts beside MP once the pin rises about 0.6 V over VDD, and its share of
* the rectified current must stay under 10%.
XDUP RF VDD dpantenna l=2u w=2u

* down clamp, VSS to pin
* An off hv NMOS whose drain junction and channel catch the pin below VSS. The PDK's dantenna
* model carries a 0.7 us transit time, which made the RF benches about a hundred times slower.
XMDN RF VSS VSS VSS sg13_hv_nmos w=10u l=0.6u ng=2
.ends pinclamp
