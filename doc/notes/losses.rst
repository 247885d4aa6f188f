Losses at 4.5 Vpp
=================

The losses testbench follows the real power into the antenna port to the part of the front end
that dissipates it. The whole front end sits on the antenna fixture at 4.5 Vpp with the 45 kOhm
logic load. It starts from 1.3 V on VDD with the carrier at full amplitude, as in the share
testbench, and runs for 1 us, by which time the supply has settled. Only the last 210 carrier
periods are stored. ``python3 -m frontend.losses`` then takes the mean of each part's
instantaneous power over the last 200 whole periods and prints it as a share of the port's real
power. The device probes exist on the schematic only, so the testbench runs on the schematic.

How each part is measured
-------------------------

.. list-table::
   :header-rows: 1

   * - part
     - devices
     - power taken as
   * - load
     - the 45 kOhm logic resistor
     - V(VDD) squared over 45 kOhm, which makes its share the efficiency
   * - pmos_forward
     - MP1, MP2 while current flows from the pin to VDD
     - channel current times drain to source voltage
   * - nmos_forward
     - MN1, MN2 while current flows from VSS to the pin
     - the same
   * - reverse
     - the same four channels while current flows the other way
     - the same
   * - gate_resistance
     - the gate resistors of MN1, MN2, MP1, MP2 inside the PSP model
     - drop from the gate pin to the model's inner gate node times its current
   * - junctions
     - the DC junction, gate and GIDL currents of the same four devices
     - DC terminal power less the channel's
   * - pin_clamps
     - up diode and down NMOS of both pin clamps
     - whole diode current times its voltage, DC terminal power and gate resistor of the NMOS
   * - well_switches
     - MW1A, MW1B, MW2A, MW2B
     - DC terminal power and gate resistor
   * - storage
     - the series resistors of C1 in the kit's cap_cmim model
     - drop times current
   * - routes
     - the 0.185 Ohm pin routes
     - drop times current
   * - bias_reset, limiter, railclamp, logic_gate
     - each block, and the logic's own inverter on POR_N
     - VDD times the DC current that its devices draw from VDD
   * - residual
     - what the parts above leave of the port power
     - port power less their sum

The PSP model reports DC currents only, and with the source and drain interchanged wherever the
netlist's drain is the lower terminal. The testbench turns each current back into the one that
enters the terminal named in the netlist before it writes the record. The channel always carries
current from the higher terminal to the lower, so forward and reverse are told apart by the sign
of the channel current. ``reverse_pmos_pct`` and ``reverse_nmos_pct`` split the reverse share by
device type.

Results
-------

Both tables come from one run of ``make losses`` at commit 1bb41ba, on the schematic. ngspice
reported 106 s of analysis time at tt and 110 s at ss_cold, with the two corners running at once.
The supply moved by 0.0014 mV at tt and by -0.0053 mV at ss_cold between the first and the second
half of the 200 periods.

.. list-table:: tt, schematic
   :header-rows: 1

   * - part
     - share of the port power (%)
   * - load
     - 31.34
   * - pmos_forward
     - 14.70
   * - nmos_forward
     - 15.48
   * - reverse (all of it in MN1 and MN2)
     - 20.35
   * - gate_resistance
     - 2.98
   * - junctions
     - 0.00
   * - pin_clamps
     - 8.44
   * - well_switches
     - 0.17
   * - storage
     - 0.00
   * - routes
     - 0.06
   * - bias_reset
     - 0.65
   * - limiter
     - 0.44
   * - railclamp
     - 0.00
   * - logic_gate
     - 0.00
   * - residual
     - 5.39
   * - port power
     - 123.04 uW
   * - load power
     - 38.56 uW
   * - supply
     - 1.3173 V

.. list-table:: ss_cold, schematic
   :header-rows: 1

   * - part
     - share of the port power (%)
   * - load
     - 28.79
   * - pmos_forward
     - 16.27
   * - nmos_forward
     - 15.12
   * - reverse (all of it in MN1 and MN2)
     - 21.75
   * - gate_resistance
     - 2.98
   * - junctions
     - 0.00
   * - pin_clamps
     - 8.23
   * - well_switches
     - 0.14
   * - storage
     - 0.00
   * - routes
     - 0.07
   * - bias_reset
     - 0.38
   * - limiter
     - 0.27
   * - railclamp
     - 0.00
   * - logic_gate
     - 0.00
   * - residual
     - 6.00
   * - port power
     - 120.96 uW
   * - load power
     - 34.82 uW
   * - supply
     - 1.2518 V

Where the power goes
--------------------

About a third of the port power reaches the load. The cross-connected NMOS take the largest
share, 15% in forward conduction and another 20 to 22% conducting from the pin to VSS the wrong
way, around the carrier's zero crossings, where a pin has already left VSS while the opposite pin
still holds its gate above threshold. The PMOS forward drop costs 15 to 16%, and the up clamp
diodes cost about 8%. Their forward current is negligible at 4.5 Vpp, so this is the charging
current of their junction capacitance, which the kit's dpantenna model passes through its series
resistance on every cycle.

The residual, 5.4% at tt and 6.0% at ss_cold, holds what the probes can't see. PSP's DC currents
leave out the charging currents of the MOS capacitances, so the losses that these currents cause
in the bulk and well resistances inside the model are missing. ngspice can't put a current probe
on a device inside a subcircuit, and we read only the gate resistor's share of these losses, from
the model's inner gate node. The residual also holds the apparent loss that gear integration
gives capacitors, and numerical error. The row ``losses_residual`` in signoff/losses/losses.toml
holds it between -10% and 10%, which still catches a part with a wrong sign or a large part left
out.

Failures
--------

These were met while the testbench was built, each before its results above.

* The PSP model reports the terminal currents of a DC solution only, with source and drain
  exchanged where the netlist's drain is the lower terminal, so the first powers had wrong signs.
  The testbench now turns each current back into the one that enters the terminal named in the
  netlist.
* Saving the model's inner gate node by name saved nothing, without an error. The testbench
  saves all nodes and keeps only the last 210 periods, so a record is about 20 MB.
* Taking the up diodes' DC current alone (total less charging current) left 8.4% of the port
  power unaccounted. The diodes' whole current is taken now, which is exact over whole periods.
* signoff refused a testbench that no row used, since its deck never uses {vdd}. The residual row
  of signoff/losses/losses.toml, with its reason, holds it now.
* The first ``make losses`` failed because the post script still gave the run's end as 1.5 us
  after the run was cut to 1 us. The window check caught it, and the argument was corrected.
