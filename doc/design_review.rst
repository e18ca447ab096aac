Design review findings
======================

The plan was read by three reviewers before any circuit was drawn, and a second reading added three cases later. Each finding is listed here with its severity, the fix the plan now carries and the test or run that covers it. Where no test exists yet, the planned one is named and marked as planned. A planned test covers nothing until it runs in CI.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 5 25 8 30 32

   * - #
     - finding
     - severity
     - fix
     - covered by
   * - R1
     - Settling skew between the channels hides the Cin fault.
     - high
     - Both output choppers hold for one CLK period after every f2 edge. The residual systematic term is held within ±0.3 % at every corner.
     - The design table (blocks/ccia/design_table.md) gives the settling loss after the hold and the systematic (G1 − G2)/G1 at every corner, 0.063 % at worst, and the OTA's measured τ gives 0.13 % at ss_cold (doc/ota_table.md). tests/test_sizing.py compares the settling term with a time-stepped first-order model with and without the hold, and fails when any budget of the design table fails. The rebuilt check of ``signoff run signoff/ccia.toml`` fails when the committed table is stale. Planned: the tone bench (mismatch_corners) on the schematic.
   * - R2
     - Meeting 0.3 % by bandwidth alone breaks the 30 µA row.
     - high
     - τ is sized only for the residual after the hold window, and the AVDD current is budgeted at ff_hot.
     - The design table's AVDD current line, 24.8 µA at ff_hot, with the bias rising 34 % from tt, and the OTA's measured 24.4 µA at ff_hot in doc/ota_table.md (``make benches``). tests/test_sizing.py and tests/test_ota.py show that a figure just over 30 µA is flagged, and test_reference_against_the_bias_equation checks the bias current. Planned: supply_current on the tone bench of the whole CCIA.
   * - R3
     - The bias_mirror_on_dvdd fault cannot fail the psrr row.
     - high
     - Analysis of every AVDD path, and schematic runs of both copies. If the row cannot see the fault, it stays a listed miss and an own rail check of the extracted netlist is added as a second fault entry.
     - The analysis is written in doc/psrr.rst and predicts that the row cannot see the fault. Planned: the quiet bench on both copies at schematic level. The fault stands in signoff/pending.
   * - R4
     - CI cannot end in 60 minutes with eight benches at three corners.
     - high
     - Four transient benches (tone, xtalk, quiet, noise), one coherent window each, the Cin fault judged on mismatch_corners, and a run-time table.
     - Partly: doc/ota_table.md gives each OTA bench's run time at every corner (10 s at most, for the 6 µs step). Planned: the run-time table of the CCIA benches at schematic level and after the first extraction. .ci/run prints its own run time.
   * - R5
     - The input pairs' Cgd would sit on the feedback path.
     - high
     - Cascoded input pairs, Y to S coupling of 0.2 fF at most, S on shielded routes with a VSS strip towards Y.
     - Partly: the OTA schematic has cascoded input pairs, and its closed-loop step (doc/ota_table.md, and test_committed_table_matches_tt) shows channel 1's gain within 0.2 dB of 40 dB. The step first showed that 2 µm NMOS cascodes let the input pairs' Cgd couple about 0.3 fF from Y to S, so they are now 8 µm long (doc/ota.rst). ota_input_stage is signed off in signoff/primitives.toml. Planned: the extracted Y to S capacitance and the shield part of the layout check with its fault.
   * - R6
     - The pseudo-resistor at ff_hot is too small.
     - high
     - 32 GΩ or more at ff_hot, tabulated at every corner.
     - konlay/sizing/tables/pseudo_resistor.csv at every corner, and the design table's pseudo-resistor, loss and noise lines (264 GΩ at ff_hot). tests/test_sizing.py checks the loss model against the review's 3.2 % and 0.8 % at 8 GΩ, and the simulated noise against 4kT/R.
   * - R7
     - The T-bridge mid node has no DC path.
     - high
     - A pseudo-resistor from M to S, and the netlist reader flags any net joined by capacitors alone. No rshunt in any bench.
     - konlay/netlist.py flags every net from which no DC path (a channel, a junction or a resistor) leads to a port or ground, inner nets of sub-cells included. tests/test_ota.py shows that the T-bridge's M fails alone and passes with a pseudo-resistor to S, and that the OTA has no such net. tests/test_netlist.py shows that two nets tied by a resistor but reached by capacitors alone both fail, and pass with a resistor to a port. The sizing counts the pseudo-resistor from M to S in the noise and shows that S takes over an hour to find its DC level at ss_cold, so the CCIA schematic needs a start-up reset. The check runs on the CCIA netlist once it exists.
   * - R8
     - The frozen-chopper noise bench has no defined phase.
     - high
     - An RSTN pin resets the divider to phase 0. The noise bench holds RSTN low and voids the run when a switch gate sits between 0.3 V and 3.0 V.
     - Planned: the noise bench and its gate-voltage guard. Nothing runs yet.
   * - R9
     - The f2 = 3·f1 patch can stay orthogonal.
     - medium
     - The patch gives f1 = f2/3 with 50 % duty and edges on f2 edges, and CLK is fixed at 640 kHz.
     - Planned: tests/faults/f2_is_3f1.patch, run by signoff/ccia.toml. It stands in signoff/pending.
   * - R10
     - A one-sided Cin patch moves the gain by only 1 %.
     - medium
     - The patch raises both Cin2 (102 fF units), and cap_array takes a unit size per group. Nominal gain_ch2 stays at 40.33 dB or less.
     - Planned: cap_array with per-group unit size and tests/faults/cin2_plus_2pct.patch. It stands in signoff/pending.
   * - R11
     - The VGA and the hand-over views were missing.
     - high
     - The VGA section, vga.limits.toml, konlay/lef.py, the model rows, the symbol and the datasheet.
     - Partly: vga.limits.toml is locked and compared by ``signoff lock`` in every run, and the VGA's rows stand in signoff/pending, which .ci/run prints. The views themselves are planned.
   * - R12
     - The ring and shield checks ran only on library cells.
     - medium
     - konlay/check.py runs on every built GDS, and both faults are locked.
     - Rings: ``make layout-check`` checks every GDS that ``make views`` builds, tests/test_check.py covers a closed ring, a 1 dbu gap on each layer, a ring around nothing, a missing and an unreadable GDS, and the ring_segment_removed fault passes in ``signoff run signoff/primitives.toml``. Shields: planned with shielded_route, and shield_strip_removed stands in signoff/pending.

Second review
-------------

The second reading worked three cases through the plan without simulating them. All three hold for the plan as written. The OTA bench now shows the first one, and the parts that would fix them are not built yet. Their rules are in doc/ccia.rst and doc/vga.rst, and each case is named in signoff/pending. A fresh reviewer worked numbers through the first version of the rules. It found the servo's settling at ss_cold, the first-order filter and the 0.01 Hz bound wrong, and the rules were changed to what it asked.

.. list-table::
   :header-rows: 1
   :widths: 5 30 35 30

   * - #
     - case
     - rule added
     - status
   * - C1
     - An ordinary electrode offset saturates the shared OTA. 20 mV on channel 1 asks ±2 V differential of Y, so both channels clip.
     - An offset range of ±50 mV on either or both channels, a DC servo loop per channel with Chp of Cin/40, a corner below 1 Hz and its noise counted, a power-on reset with a 1 s recovery bound, and the tone and crosstalk benches rerun with full offset.
     - Still open and listed. benches/ota shows it at every corner: 20 mV on channel 1 moves Y by 0.83 V instead of 4 V at tt, a listed miss in doc/ota_table.md. The rows offset_gain_ch1 and offset_gain_ch2 are now binding rows of the locked ccia.limits.toml, and they stand in signoff/pending until the DC servo and the offset bench exist.
   * - C2
     - At 18 dB the VGA must swing almost rail to rail, because the cross term reaches it unfiltered.
     - A second-order low-pass inside the VGA with at least 20 dB at f1 and at most 0.1 dB of loss up to 500 Hz, at most 0.2 pF on each OUT pin, and a run of the CCIA driving the VGA at 18 dB with 4 mVpp on both channels.
     - Not built yet. Named in the pending row vga:*.
   * - C3
     - The VGA's high-pass corner reaches 50 Hz at 85 °C with the CCIA's pseudo-resistor budget (6 Hz with the 264 GΩ now sized).
     - A corner of 1 Hz or less at ff_hot for every code, set by a switched-capacitor or duty-cycled resistor because no pseudo-resistor spans the corners, its noise counted, and recovery left to the power-on reset.
     - Not built yet. Named in the pending row vga:*.
