* complementary bridge rectifier with storage capacitor
.subckt bridge RF1 RF2 VDD VSS

* cross-connected NMOS
* Gates swing with the opposite pin, up to 3 V at 6 Vpp, so L = 0.6 um. Narrow on purpose: each
* extra um of width costs about 1% of efficiency at 4.5 Vpp for a few mV of supply.
XMN1 RF1 RF2 VSS VSS sg13_hv_nmos w=4u l=0.6u ng=1
XMN2 RF2 RF1 VSS VSS sg13_hv_nmos w=4u l=0.6u ng=1

* diode-connected PMOS
* 200 um from the width sweep at ss_cold: 1.25 V of supply there, where 240 um gains 13 mV and
* costs 2% of efficiency.
XMP1 VDD VDD RF1 WELL1 sg13_hv_pmos w=200u l=0.5u ng=20
XMP2 VDD VDD RF2 WELL2 sg13_hv_pmos w=200u l=0.5u ng=20

* well switches: each well follows the higher of its pin and VDD
XMW1A WELL1 RF1 VDD WELL1 sg13_hv_pmos w=2u l=0.5u ng=1
XMW1B WELL1 VDD RF1 WELL1 sg13_hv_pmos w=2u l=0.5u ng=1
XMW2A WELL2 RF2 VDD WELL2 sg13_hv_pmos w=2u l=0.5u ng=1
XMW2B WELL2 VDD RF2 WELL2 sg13_hv_pmos w=2u l=0.5u ng=1

* storage, two MIM devices under the 5625 um2 limit each
XC1A VDD VSS cap_cmim w=58u l=58u
XC1B VDD VSS cap_cmim w=58u l=58u
.ends bridge
