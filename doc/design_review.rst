Design review
=============

Before any design work the plan of the front end was checked by reading, against the
specification and the kit's files, and a second reading added the cases F1 to F4. A review of the
first landing, with its CI run, added L1 to L10. The table keeps
each finding with the case that showed it, how much it mattered, what was done and what in this
project covers it. Severity is *blocks* (a row or
a check could not be judged or met as planned), *margin* (a row could be lost) or *cosmetic*.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - R1
     - The limiter loop at 6 Vpp at tt, ss_cold and sf_hot: the bridge holds VDD below the knee, so
       the loop gain never reaches 0 dB and there is no margin to measure.
     - blocks
     - The loop bench feeds the limiter through 2.2 kOhm, biases it at 0.2 mA at every corner and
       prints the DC loop gain beside the margin.
     - row limiter_pm (bench loop). The first-cut limiter reaches 0.2 mA only at 3.7 to 4.3 V, so
       its gain stays below 0 dB there too and the bench prints 180 degrees with the gain.
   * - R2
     - The limiter mismatch run at tt tests no threshold, because the limiter is idle there.
     - blocks
     - Both mismatch rows run at ff_hot. The knee's spread over mismatch is a DC run of its own.
     - rows vmax_mc and vpair_mc; bench knee with --samples
   * - R3
     - clamp_off as a current reads the clamp's drain capacitance, and devices can't be probed after
       extraction.
     - blocks
     - The figure is the peak voltage of the clamp's gate net, named gate, probed by name.
     - row clamp_off (bench carrier)
   * - R4
     - An rhigh RC detector at ss_cold lags 0.4 to 0.8 V at onset, and one RC can't both stay off
       at onset and hold the clamp through an HBM pulse.
     - blocks
     - A 72 ns rppd detector followed by an on-timer of about 1 us.
     - row clamp_off; bench clamp (esd_on_us, esd_vdd_max_v)
   * - R5
     - A dead start-up settles at once to zero current and reads as started.
     - blocks
     - The target is the same bias started from its operating point, and a bias that never gets
       there reads the run's length.
     - row bias_start and the fault bias_startup_gate
   * - R6
     - Leaving one contact of MN2's source out of the layout changes no net.
     - blocks
     - The layout fault leaves out the Metal1 strap of one MN2 source finger.
     - the fault bridge_strap in signoff/bridge.toml, caught by lvs
   * - R7
     - MP1's gate tied to its source costs only 50 to 110 mV and can't move the model.
     - blocks
     - The circuit fault exchanges the limiter divider's resistors.
     - the fault limiter_divider_swap on row supply; the model's part is not built yet
   * - R8
     - iq with the 45 kOhm logic load reads 33 uA.
     - blocks
     - The iq bench has no logic load and reads the supply source alone.
     - row iq (bench iq)
   * - R9
     - Headroom at ss_cold and 4.5 Vpp with 0.45 pF on each pin.
     - margin
     - MP sized by a sweep at ss_cold; 0.1 pF of pad in the fixture.
     - rows supply and job at ss_cold; the width sweep in the bridge notes
   * - R10
     - One 82 by 82 um cap_cmim breaks rule MIM.g.
     - blocks
     - C1 is two 58 by 58 um devices.
     - cells/bridge.sp; DRC of the bridge when it is drawn
   * - R11
     - MN1 and MN2 see about 3 V on their gates, rated only for L of 0.6 um (NMOS) and 0.5 um
       (PMOS).
     - margin
     - Gates that can see more than 2.5 V use those lengths.
     - row vpair; the device table in the bridge notes
   * - R12
     - At 1/50 of the period a simulated us is about 46,000 points, so long RF benches overrun CI.
     - margin
     - carrier runs 4 us and overdrive 2 us, and the CPU per point is measured.
     - the simulation notes; CI's own time
   * - R13
     - The switched wells do not keep the MP junctions within 0.3 V of forward bias.
     - cosmetic
     - The claim is dropped. The share of rectified current through the up diodes and MP junctions
       is to be measured instead.
     - row diode_share (bench share, signoff/schematic.toml)
   * - F1
     - After a data pulse the carrier returns at once: VDD rises about 1 V in 10 ns, a plain RC
       trigger fires, and its on-timer holds VDD down and fires again.
     - blocks
     - The rail clamp fires only while VDD is also above about 3 V (3.1 V at ff_hot, 3.7 V at
       ss_cold in the clamp bench).
     - bench clamp (return_gate_v, 0.10 to 0.14 V); bench gap, the whole front end in steady
       state with a 2 us carrier gap and an abrupt return, rows gap_clamp (4.5 Vpp) and
       gap_clamp_6 (6 Vpp), clamp gate at most 0.3 V at every corner
   * - F2
     - At 6 Vpp the logic may draw nothing (reset held, EN low), so rows with 45 kOhm always
       connected pass with a dead limiter.
     - margin
     - The overdrive rows are run without the logic load too. The bridge alone reached 2.18 to
       2.27 V without a load at tt, ff_hot and sf_hot (schematic, 3 us onset, plain ngspice),
       and the first-cut limiter is a soft clamp that does little there.
     - rows vmax_open and vpair_open at every corner, and vmax_open_mc and vpair_open_mc over 20
       mismatch samples at sf_hot
   * - F3
     - Current that the up diodes and MP's source-to-well junctions send into the substrate counts
       as supply current in ngspice, and nothing holds it to 10%.
     - margin
     - The carrier bench prints the forward DC current of the up diodes and of the pin-side
       junctions in the MP wells against the logic current: at most 0.002% at the four corners
       (schematic, signoff sim carrier at one corner a run).
       At -40 C the pin's 0.71 V rise over VDD barely opens a junction. The schematic has no
       well-to-substrate capacitance; a study with 0.15 pF a well kept the share under 0.0001%
       at ss_cold.
     - row diode_share at every corner, on the schematic in signoff/schematic.toml, because the
       devices it probes are renumbered after extraction (L8)
   * - F4
     - No configuration holds the main rows on the extracted core, so a schematic pass at ss_cold
       could hide a miss of 30 mV after extraction.
     - blocks
     - Every leaf and the core have a layout key in signoff/frontend.toml, so every row not marked
       schematic runs on the extracted core, at every corner and mismatch run of the limits.
     - signoff run signoff/frontend.toml
   * - L1
     - Eight locked rows (job, supply, pce, startup, clamp_off, vmax, vpair, limiter_pm) were
       refused, because their benches never use the corner's vdd, and CI ran carrier, overdrive
       and loop twice through a stand-in.
     - blocks
     - The locked rows carry a reason that says so. The stand-in is gone.
     - those rows in signoff run signoff/frontend.toml at every corner
   * - L2
     - Reset over mismatch: 30 samples at tt released from 0.67 to 1.37 V and 6 gave no falling
       level, because the bias loop gain was 1.09 and the trip followed IB.
     - blocks
     - See the bias and reset notes for the third attempt.
     - rows por_rise_mc and por_hyst_mc; the trip bench's rows on IB halved and doubled
   * - L3
     - CI took 50.6 minutes before anything was extracted.
     - margin
     - No stand-in; the reset testbench at a 100 ns step limit (was 5 ns), its 1 ms ramps kept
       because 200 us ramps move the hysteresis by 35 to 51 mV (reset notes, schematic runs of our own); a shorter gap bench; the 6 Vpp
       rows without load from a preset supply; extracted netlists with parallel fingers merged.
     - the budget table of the simulation notes; CI's own time, which .ci/run prints
   * - L4
     - Every 6 Vpp run read its highest supply at its last point, so without the logic load the
       supply was still rising.
     - margin
     - The rows without load read a settled supply from bench settled (EN low, from 2.0 V, last
       100 periods of 1.5 us), shown against a 4 us run.
     - rows vmax_open, vpair_open, vmax_open_mc, vpair_open_mc
   * - L5
     - The limiter's loop gain stays below 0 dB where it sinks 0.2 mA, so limiter_pm reads 180
       degrees, and the 2.5 V limit at 6 Vpp is held by the bridge's own drop.
     - cosmetic
     - Stated in the limiter notes and the README.
     - row limiter_pm (bench loop prints dc_gain_db); bench knee
   * - L6
     - With a layout key, signoff simulates the extraction, so faults that patch only cells/*.sp no
       longer reach the simulated netlist.
     - blocks
     - Each circuit fault patches the schematic and the layout script alike and rebuilds the
       layout and the extraction (make extract).
     - the faults of signoff/frontend.toml and signoff/limiter.toml
   * - L7
     - Capacitance-only extraction hides the pin routes' resistance, which carries about 2 mA rms.
     - margin
     - Short wide routes. The layout script prints 0.185 Ohm a pin (typical sheet and via
       resistance), and the antenna fixture carries it in series with each pin.
     - row pce on the extracted core; row pin_symmetry in signoff/core.toml
   * - L8
     - Device probes do not survive extraction and an ngspice error voids the run.
     - blocks
     - Benches probe nets by name. The substrate share, which needs device currents, runs on the
       schematic in a configuration of its own.
     - the carrier rows on the extracted core; row diode_share in signoff/schematic.toml
   * - L9
     - The reset's mismatch run at tt alone skips the corners nearest the limits.
     - margin
     - The reset is held over 30 samples at ss_cold, ff_hot and sf_hot too, as rows of our own.
     - those rows in signoff/frontend.toml
   * - L10
     - A model compared with the transistors only at its own fit amplitudes passes as an
       interpolating table.
     - blocks
     - The model is fitted at 2.5, 3.5, 4, 5, 5.5 and 6.5 Vpp and compared with the whole
       extracted front end at 3, 3.25, 4.5, 5.25, 5.75 and 6 Vpp, none of them a fit point. Its
       terms are smooth functions with 13 named parameters, not a table.
     - row model (bench model in signoff/frontend.toml), at every corner

Review of the new bias and reset
--------------------------------

The bias with its diode in strong inversion and the reset as a threshold detector with a resistor
load (the third attempt of the bias and reset notes) were checked by a reading of the
specification and of the two blocks' notes, netlists and testbenches alone, with runs of its own
on the schematic. Its findings:

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - P1
     - The release follows the rhigh load's absolute value, so it leaves 0.85 to 1.1 V where the
       resistor corner opposes the devices' corner: 1.112 V (ss, -40 C, bcs), 1.124 V (ss, 85 C,
       bcs), 0.816 V (ff, 85 C, wcs). fs at 85 C with wcs passives reads 0.867 V, 0.860 V at worst
       over 30 samples.
     - blocks at crossings
     - Mended by the reset that replaced it (Q6, S below): its trip is a threshold plus a
       PTAT term set by a resistor ratio.
     - rows release_ramp and hysteresis at x_ss_cold_bcs, x_ss_hot_bcs and x_ff_hot_wcs in
       signoff/reset.toml
   * - P2
     - The reset does not assert while VDD falls through a carrier gap: at tt POR_N follows VDD
       down, and after a 0.5 us gap (VDD down to 0.5 V) it never goes below VDD/2.
     - blocks the reset's function (no locked row covers it)
     - Mended by the reset that replaced it (Q2).
     - rows dip_held, dip_release and gap_held (Q2)
   * - P3
     - At ss_cold a 2 or 3 us gap takes VDD to a few mV and the reset never asserts: node b of the
       second stage keeps about 0.5 V through the gap, because its only discharge device takes
       its gate from a, which lags VDD through the 10 MOhm load. On recovery POR_N is high at
       0.82 V while IB is 1.3 nA, before the bias has restarted.
     - blocks the reset's function (no locked row covers it)
     - Mended by the reset that replaced it, which takes nothing from the bias and pulls toward
       the reset state through resistors (Q2).
     - rows dip_held and dip_release at bottom = 0, and gap_held
   * - P4
     - With 45 kOhm and 10 pF VDD is 0.023 V after a 2 us gap at tt, so every reader gap of a
       few us resets the logic.
     - set by the specification
     - None in these blocks. The datasheet states the hold-up.
     - the model's gap sweep (not built yet, with the model)
   * - P5
     - EN held low for 1 us or less does not show on POR_N, 10 us low asserts it after 5.7 us, and
       IB overshoots to 2.1 uA on every restart.
     - cosmetic (EN is a test pin)
     - Stated in the bias notes.
     - the bias notes

Review of the landing with every row met on the extracted core
---------------------------------------------------------------

A reading of a clean clone with every row met at every corner on the extracted core (CI in 71
minutes on 8 cores), with runs of its own on that core, found what a tag would still fail. Q14
is closed and Q7 is mended in part, since CI is shorter but still over its aim. The others are
open and listed here with what they need.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - Q1
     - The up clamp is a 2 by 2 um dpantenna with about 43 kOhm of series resistance in the
       kit's model: a pin zap has no path, and charging its junction costs 8.4% of the port power
       at tt (loss breakdown, schematic).
     - blocks ESD, costs efficiency
     - Open. Pad diodes with a low series resistance, an up path that stays out of the rectified
       current, and a pin HBM testbench.
     - not yet
   * - Q2
     - After a 2 us reader pulse at 90% depth (4.5 Vpp, extracted core) the supply comes back
       through 0.85 V with POR_N high at tt, ss_cold, ff_hot and fs_cold (findings P2 and P3).
     - blocks the reset's function
     - A new reset whose every pull toward the reset state is a resistor or is coupled to the
       supply, and which takes nothing from the bias (reset notes).
     - rows gap_held and gap_held_6 (whole front end, every corner); dip_held, dip_release and
       dip_shallow (testbench dip, floors 0, 0.3, 0.6 and 0.95 V, every corner)
   * - Q3
     - EN low for 1 us with the carrier on leaves POR_N at 0.999 of VDD (tt, ss_cold), while the
       datasheet says that EN low holds POR_N low.
     - untrue text
     - EN pulls the reset's comparator node up directly, so POR_N follows EN within tens of ns.
     - rows enable_assert (at most 0.2 us) and enable_release (at most 2 us), testbench enable
   * - Q4
     - At 8 and 10 Vpp the supply reaches 2.61 to 3.33 V and the pin pair 3.82 to 4.77 V: the
       limiter's VDD/5 tap drives its shunt with no gain.
     - blocks survival near a reader
     - Open. A limiter with gain whose shunt acts at the pins, with rows at 8 and 10 Vpp.
     - not yet
   * - Q5
     - A backscatter switch that shorts the pins takes the supply below the reset's falling level
       within 0.2 us, far shorter than a reply's states.
     - blocks the backscatter mode
     - Open. A partial switch sized so that the supply holds through the longest state.
     - not yet
   * - Q6
     - The reset's release at the crossings is 1.112 and 1.124 V (ss, bcs) and 0.816 V (ff, wcs,
       85 C) (finding P1).
     - blocks the release range at the crossings
     - The trip is the threshold of an NMOS plus a PTAT term set by a resistor ratio (reset
       notes).
     - rows release_ramp and hysteresis at the three crossings in signoff/reset.toml
   * - Q7
     - CI took 71 to 81 min on 8 cores and 423 to 473 min of user CPU, against the 120 minutes
       in which a landing must finish, on a machine that may have fewer cores.
     - blocks every new mode from landing
     - KLU and trtol=20 for the whole front end, a 3 us carrier testbench, a gap testbench whose
       step follows its truncation error, reset and trip testbenches that stop after their last
       crossing, a fit-only model testbench for the model's fault, the model's runs side by side
       on a quarter of the cores, and the other configurations beside the front end's in CI on
       one core. Every row, corner, sample count and fault kept. What was tried and did not help
       is in the simulation notes. CI still takes well over its aim, and more than half of each
       RF iteration is the bias and the reset.
     - CI's own time and the budget table in the simulation notes (clean-clone CI of b6124b2:
       50 min 18 s, 361 min of user CPU); ci_time stays in signoff/pending
   * - Q8
     - The datasheet and README said that the schematic carries estimated wire loads, that EN low
       holds POR_N low, and named a 68-minute run beside an 81-minute one.
     - untrue text
     - The README names one CI run, and the sentences on wire loads are mended. EN now does what
       the datasheet says (Q3).
     - the README and the datasheet as they stand; rows enable_assert and enable_release
   * - Q14
     - On a fresh clone the README's main job, ``make carrier``, stopped at once because it needs
       the extracted core.
     - blocks a new user
     - ``make carrier`` and ``make sim`` build the layout and the extraction first.
     - the README's two commands on a fresh clone of a4d81c1 with an empty HOME: ``make
       carrier`` in 374 s, then ``make test``, both exit 0

The reviewer of the drafts for the next work added Q9 to Q13: the limiter must act at the pins to
hold 10 Vpp (Q9), the depth of the backscatter switch must be set on a matched antenna (Q10), the
reset's dip rows must check its release too (Q11), the closed switch needs a settled run with EN and
MOD high (Q12), and the CPU figures of the next steps must add up (Q13). They are open with Q1 to Q6.

Review of the threshold-plus-PTAT reset
---------------------------------------

The plan of the new bias and reset was read, with the specification alone, before the cells were
drawn, with runs of the reviewer's own on a netlist built from the plan. The plan then had the
comparator load in five 245 um bars, a 0.5/0.5 um EN switch and no pull-down NMOS or capacitors at
the output.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - S1
     - A dip from 2.5 V to a 0.6 V floor at 85 C with wcs resistors: POR_N is still at 99% (ff)
       and 28% (sf) of VDD at 0.85 V, because node b, high before the dip, falls only through
       rb.
     - blocks a case outside the configured corners
     - In part. The same case on the extracted cell at sf_hot (bcs resistors) read 14%, and an
       NMOS diode xcl from b to a, which keeps b within a threshold of a, brought it to 2.1%.
       With wcs resistors at 85 C from 2.5 V it still reads 11 to 31% (extracted).
     - row dip_held at every corner; the wcs case listed in signoff/pending (dip_wcs)
   * - S2
     - EN low for 1 us does nothing at tt, ff_hot and sf_hot: the 0.5/0.5 um switch can't pull c
       up against xm3. Where it works, rd alone takes 0.38 us to pull POR_N down.
     - blocks a row
     - xen is 3/0.5 um, and xon pulls POR_N down beside rd.
     - rows enable_assert and enable_release
   * - S3
     - The return after a long gap at ff with wcs resistors, 85 C: POR_N at 49% of VDD at 0.85 V,
       because c lags VDD through r3.
     - blocks a row
     - xcc couples c to VDD and xcp holds POR_N to VSS on the edge, r3 and rd are three bars
       each, and POR_N's track lies beside VSS. A dip to 0 V from 2.5 V with wcs resistors at
       85 C now holds POR_N below 0.2%.
     - rows gap_held and gap_held_6; dip_held at bottom = 0
   * - S4
     - The falling level at ss, -40 C, bcs resistors is 0.911 V, about 60 mV under a supply held
       at 1.0 V once mismatch is added.
     - costs margin
     - The falling level is a row at every corner over mismatch, and the crossings' falling levels
       are in the reset notes.
     - rows por_fall and por_fall_mc
   * - S5
     - After a dip the reset releases 0.4 to 1.4 us after the supply returns, while the bias takes
       3.4 to 7.6 us to settle.
     - costs margin
     - Stated in the datasheet: IB settles within 8.99 us of a supply ramp (extracted, CI run of
       e86ee85), and can take longer after EN or over mismatch, so logic waits for IB itself.
     - the datasheet's reset section
   * - S6
     - Supply rising within 2 us to under 0.85 V: the reset released.
     - blocks the main function
     - b compared with a replica of a, on a tail mirrored from a. xmh driven by POR_N inverted.
     - rows fast_rise, fast_rise_mc, edge_held_*
   * - S7
     - The bias testbench's 0.2 us step read the 1 us ramp's start-up up to 0.54 us short
       (extracted, CI runs of 0c4fc08, e86ee85). Rail clamp notes claimed on-times no testbench
       showed.
     - costs margin
     - Rerun at 5 ns; notes narrowed.
     - row bias_start

Findings of the review of the verification-cost landing that later work takes, open here: Q1 (pin
clamps and HBM), Q4 and Q9 and Q19 (the limiter near the reader), Q5, Q10, Q12, Q16, Q17 and Q18
(the backscatter switch and the matched antenna), Q15 (the CPU ceiling of each of those steps) and
the HBM rows' bound on the share of a zap through the bridge's channels. The falling level at most
0.95 V, from the same review, is the pair of rows por_fall and por_fall_mc.

