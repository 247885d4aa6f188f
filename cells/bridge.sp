* complementary bridge rectifier with storage capacitor
.subckt bridge RF1 RF2 VDD VSS

* cross-connected NMOS
* Gates swing with the opposite pin, up to 3 V at 6 Vpp, so L = 0.6 um.
XMN1 RF1 RF2 VSS VSS sg13_hv_nmos w=20u l=0.6u ng=4
XMN2 RF2 RF1 VSS VSS sg13_hv_nmos w=20u l=0.6u ng=4

* diode-connected PMOS
XMP1 VDD VDD RF1 WELL1 sg13_hv_pmos w=240u l=0.5u ng=24
XMP2 VDD VDD RF2 WELL2 sg13_hv_pmos w=240u l=0.5u ng=24

* well switches: each well follows the higher of its pin and VDD
XMW1A WELL1 RF1 VDD WELL1 sg13_hv_pmos w=2u l=0.5u ng=1
XMW1B WELL1 VDD RF1 WELL1 sg13_hv_pmos w=2u l=0.5u ng=1
XMW2A WELL2 RF2 VDD WELL2 sg13_hv_pmos w=2u l=0.5u ng=1
XMW2B WELL2 VDD RF2 WELL2 sg13_hv_pmos w=2u l=0.5u ng=1

* storage, two MIM devices under the 5625 um2 limit each
XC1A VDD VSS cap_cmim w=58u l=58u
XC1B VDD VSS cap_cmim w=58u l=58u
.ends bridge
