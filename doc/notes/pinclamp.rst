Pin clamp
=========

Each antenna pin has its own clamp pair. A 2 by 2 um dpantenna leads from the pin to VDD, and an
off sg13_hv NMOS (10/0.6 um, gate, source and body at VSS) catches the pin below VSS with its
drain junction and, further down, its channel. The up diode is kept small because it conducts
beside MP once the pin rises about 0.6 V over VDD, and its forward current is injected into the
substrate on silicon, which the model leaves out.

Failures
--------

**RF benches a hundred times slower with dantenna.** The first cut used the PDK's dantenna from VSS
to the pin. Its area model carries a transit time of 0.7 us, so any forward current early in the
carrier onset (both pins float below the NMOS threshold there and one is pushed under VSS) leaves
a stored charge that ngspice follows with tiny steps. The bridge with both clamps took over four
minutes for the 100 to 200 ns of onset that took half a second without the down diode, and 2 by
2 um or 10 by 10 um made little difference. We replaced the down diode with the off NMOS, whose
junction and channel give the same path to VSS without the stored charge. The dpantenna has a
1 ps transit time and stays.
