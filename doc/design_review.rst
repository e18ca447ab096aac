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
     - The design table (blocks/ccia/design_table.md) gives the settling loss after the hold and the systematic (G1 − G2)/G1 at every corner, 0.063 % at worst, and the OTA's measured τ gives 0.13 % at ss_cold (doc/ota_table.md). tests/test_sizing.py compares the settling term with a time-stepped first-order model with and without the hold, and fails when any budget of the design table fails. The rebuilt check of ``signoff run signoff/ccia.toml`` fails when the committed table is stale. The tone bench with the drawn divider gives mismatch_corners between 0.005 % and 0.05 % on the schematic at every corner (``signoff run signoff/ccia.toml``), and the c3_halved fault turns gain_ch1 to 35.4 dB.
   * - R2
     - Meeting 0.3 % by bandwidth alone breaks the 30 µA row.
     - high
     - τ is sized only for the residual after the hold window, and the AVDD current is budgeted at ff_hot.
     - The design table's AVDD current line, 24.8 µA at ff_hot, with the bias rising 34 % from tt, and the OTA's measured 24.4 µA at ff_hot in doc/ota_table.md (``make benches``). tests/test_sizing.py and tests/test_ota.py show that a figure just over 30 µA is flagged, and test_reference_against_the_bias_equation checks the bias current. The tone bench of the whole CCIA gives supply_current between 18.5 µA (tt) and 24.1 µA (ff_hot) on the schematic (``signoff run signoff/ccia.toml``).
   * - R3
     - The bias_mirror_on_dvdd fault cannot fail the psrr row.
     - high
     - Analysis of every AVDD path, and schematic runs of both copies. If the row cannot see the fault, it stays a listed miss and an own rail check of the extracted netlist is added as a second fault entry.
     - The analysis is written in doc/psrr.rst and predicts that the row cannot see the fault. Planned: the quiet bench on both copies at schematic level. The fault stands in signoff/pending.
   * - R4
     - CI cannot end in 60 minutes with eight benches at three corners.
     - high
     - Four transient benches (tone, xtalk, quiet, noise), one coherent window each, the Cin fault judged on mismatch_corners, and a run-time table.
     - Partly: doc/ota_table.md gives each OTA bench's run time at every corner (13 s at most). The tone and xtalk benches run the long-channel divider once per corner and replay its outputs into the analog path with CLK held still (doc/ccia.rst). doc/ccia_runtimes.md gives every run's time: a tone run takes about 65 s at a corner and 75 s for a mismatch sample, an xtalk run about 31 s with a 1 µs step and about 87 s with the 50 ns step it now has (doc/ccia.rst), a divider record 85 s to 140 s. .ci/run prints its own run time, and the closing note of issue 11 gives it on 2 cores. The quiet bench is not built yet.
   * - R5
     - The input pairs' Cgd would sit on the feedback path.
     - high
     - Cascoded input pairs, Y to S coupling of 0.2 fF at most, S on shielded routes with a VSS strip towards Y.
     - Partly: the OTA schematic has cascoded input pairs, and its closed-loop step (doc/ota_table.md, and test_committed_table_matches_tt) shows channel 1's gain within 0.2 dB of 40 dB. The step first showed that 2 µm NMOS cascodes let the input pairs' Cgd couple about 0.3 fF from Y to S, so they are now 8 µm long (doc/ota.rst). ota_input_stage is signed off in signoff/primitives.toml. The first tone run of the CCIA schematic found about 1.3 fF of Y to S coupling through a single pseudo-resistor's own devices, so the DC path from Y to S now runs through two pseudo-resistors with their middle node held at AC ground (doc/ccia.rst), and a 2 mV step gives 39.79 dB against 39.88 dB with ideal returns. Planned: the extracted Y to S capacitance and the shield part of the layout check with its fault.
   * - R6
     - The pseudo-resistor at ff_hot is too small.
     - high
     - 32 GΩ or more at ff_hot, tabulated at every corner.
     - konlay/sizing/tables/pseudo_resistor.csv at every corner, and the design table's pseudo-resistor, loss and noise lines (264 GΩ at ff_hot). tests/test_sizing.py checks the loss model against the review's 3.2 % and 0.8 % at 8 GΩ, and the simulated noise against 4kT/R.
   * - R7
     - The T-bridge mid node has no DC path.
     - high
     - A pseudo-resistor from M to S, and the netlist reader flags any net joined by capacitors alone. No rshunt in any bench.
     - konlay/netlist.py flags every net from which no DC path (a channel, a junction or a resistor) leads to a port or ground, inner nets of sub-cells included. tests/test_ota.py shows that the T-bridge's M fails alone and passes with a pseudo-resistor to S, and that the OTA has no such net. tests/test_netlist.py shows that two nets tied by a resistor but reached by capacitors alone both fail, and pass with a resistor to a port. The sizing counts the pseudo-resistor from M to S in the noise and shows that S takes over an hour to find its DC level at ss_cold, so the CCIA schematic needs a start-up reset. tests/test_ccia.py runs the check on the CCIA netlist, which passes, and shows that M fails when the M to S pseudo-resistor is taken out.
   * - R8
     - The frozen-chopper noise bench has no defined phase.
     - high
     - An RSTN pin resets the divider to phase 0. The noise bench holds RSTN low and voids the run when a switch gate sits between 0.3 V and 3.0 V.
     - benches/ccia/noise.sp holds RSTN low and benches/ccia/noise.py voids the run when a drive sits between 0.3 V and 3.0 V or off its phase-0 rail. tests/test_noise.py shows drives just inside and just outside the band, a wrong phase and garbled outputs failing, and a bench run with one switch gate forced to 1.6 V failing. noise_ch1 and noise_ch2 are 45.12, 39.97 and 50.08 nV/√Hz at tt, ss_cold and ff_hot on the schematic (``signoff run signoff/ccia.toml``).
   * - R9
     - The f2 = 3·f1 patch can stay orthogonal.
     - medium
     - The patch gives f1 = f2/3 with 50 % duty and edges on f2 edges, and CLK is fixed at 640 kHz.
     - tests/faults/f2_is_3f1.patch (written by tests/faults/f2_is_3f1.py) adds a modulo-3 counter of f2 edges to the drawn divider; its divider part gives f1 edges every 48 CLK periods on f2 edges. ``signoff run signoff/ccia.toml`` catches it: crosstalk is −9.47 dB to −9.48 dB at every corner against −94.8 dB to −103.0 dB on the clean copy with the xtalk bench's 50 ns step (doc/ccia.rst). tests/test_divider.py checks that the patch is what its generator writes and applies to a copy.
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
     - Built and still open. The servos (blocks/servo) and the power-on reset (blocks/por) are in the CCIA, and the offset bench judges offset_gain_ch1 and offset_gain_ch2 in all six cases at every corner. At tt both gains hold with 50 mV on both channels (39.63 dB to 39.86 dB) and fall to 0.6 dB to 20.2 dB with 50 mV on one channel, because the fast-settling window does not capture a one-channel offset (doc/ccia.rst). Both rows stand in signoff/pending with these figures. The recovery run is not made.
   * - C2
     - At 18 dB the VGA must swing almost rail to rail, because the cross term reaches it unfiltered.
     - A second-order low-pass inside the VGA with at least 20 dB at f1 and at most 0.1 dB of loss up to 500 Hz, at most 0.2 pF on each OUT pin, and a run of the CCIA driving the VGA at 18 dB with 4 mVpp on both channels.
     - Not built yet. Named in the pending row vga:*.
   * - C3
     - The VGA's high-pass corner reaches 50 Hz at 85 °C with the CCIA's pseudo-resistor budget (6 Hz with the 264 GΩ now sized).
     - A corner of 1 Hz or less at ff_hot for every code, set by a switched-capacitor or duty-cycled resistor because no pseudo-resistor spans the corners, its noise counted, and recovery left to the power-on reset.
     - Not built yet. Named in the pending row vga:*.

The servo, the power-on reset and the VGA
-----------------------------------------

A fresh reader worked cases through the plan with the DC servo, the power-on reset and the VGA's low-pass, using small behavioural models and hand calculation. The servo and the reset are now built (doc/ccia.rst), and each row names the run or test that covers it, or says what is still planned.

.. list-table::
   :header-rows: 1
   :widths: 5 25 8 30 32

   * - #
     - finding
     - severity
     - fix
     - covered by
   * - R13
     - A servo sampled once per f1 period leaks the other channel in (500 Hz on channel 1 reaches channel 2 at −54 dB) and shifts (G1 − G2)/G1 by −1.0 %.
     - high
     - The integrator runs continuously or samples so that m1·m2 sums to zero over every f1 period. The same rule holds for the VGA's switched resistor.
     - The integrator runs continuously through its slow resistor and, in the window, through its fast one. The xtalk bench (crosstalk row) and the tone bench (mismatch_corners, mismatch) run with both servos in the loop in every signoff run.
   * - R14
     - A fast-settling window timed from AVDD is lost while RSTN is held low, and the integrators rail in the noise bench's operating point.
     - high
     - The window is counted in f1 periods after RSTN rises, and the integrators are held at reset while RSTN is low.
     - The reset signal is the power-on reset or RSTN low, the window is four f1 periods counted after it releases, and the integrators are shorted while it holds. The noise bench (noise rows, tests/test_noise.py) runs with RSTN low and the integrators held. The recovery run with RSTN 100 ms late is not made: one second of the block takes hours even in the split.
   * - R15
     - The reset puts S at the common mode, not at its own DC level, so Y steps by 1/β times the OTA's offset on release.
     - high
     - During the reset the OTA is in unity gain (S joined to Y) and M is joined to S.
     - The reset's switches join S to Y and M to S. Every tone, xtalk and offset run starts with the reset held at the operating point, and the 40 mismatch samples show it (mismatch row). The recovery run that would check Y's level after 1 s is not made.
   * - R16
     - Servo noise, corner and area cannot all be met as first budgeted.
     - medium
     - τ_int·C_int ≥ 34 pF·s per side, and a servo noise figure at 10 Hz beside the frozen-chopper noise row.
     - The servo bench gives τ_int·C_int of 73, 212 and 34.7 pF·s and the resistors' noise within 6 % of √(4kT/(τ_int·C_int))/(2πf) at tt (tests/test_servo.py). The total noise at 10 Hz, 0.91 to 1.49 µV/√Hz, misses the 0.5 µV/√Hz budget because of the integrator amplifier's flicker noise, a listed miss in doc/ccia.rst.
   * - R17
     - The PSRR argument left out the servo, whose output sits ahead of its chopper.
     - medium
     - 48 dB of differential supply rejection at the servo output, and the quiet bench run with 50 mV of offset on each channel.
     - The servo's supply rejection at 1 kHz with 2 V held is 74.5 dB to 94.2 dB by .ac, and within 1 dB of it by transient (servo and servo_psrr benches, tests/test_servo.py). The quiet bench with offset is not built.

The OTA as built
----------------

A fresh reader measured the OTA's schematic and benches against the plan, at the specification's corners and at others. The rows below cover its five findings. Figures are from ``make benches`` (doc/ota_table.md) unless another run is named.

.. list-table::
   :header-rows: 1
   :widths: 5 25 8 30 32

   * - #
     - finding
     - severity
     - fix
     - covered by
   * - A1
     - At the design swing the CMFB pairs are fully steered, the output common mode falls by 80 mV to 97 mV and the NMOS cascode loses its headroom at ff_hot.
     - high
     - A CMFB whose linear range covers ±0.2 V per side, re-centred so that the quiet common mode sits within 20 mV of VCM, and headroom and gain measured with Y held at the swing.
     - The CMFB now senses with long PMOS pairs and is re-centred (doc/ota.rst). The swing runs of benches/ota hold Y at ±0.2 V per side through the DC returns, both ways round, and give the headroom of every stack device, the output common mode, the DC gain and the gain at 20 kHz. At the swing the common mode stays within 5 mV of 1.65 V, the least headroom is 47.5 mV (NMOS input, ss_cold) and the DC gain is 94.5 dB or more. The 8 mV step across the swing gives the 2 mV step's gain within 0.01 dB against our limit of 0.03 dB. tests/test_ota.py checks each of these rows just past its limit, the least headroom over both swings in both orders, and refuses a run whose Y is not where the returns hold it.
   * - A2
     - Cp left out the overlap capacitances and the Miller factor of Cgd.
     - medium
     - Cp with cgsol, cgdol and the Miller factor of Cgd in the sizing and the benches, the budgets that move recomputed, and the input devices re-sized where 1/β passes 300.
     - konlay/sizing/mos.py tabulates the overlaps, the fringe and the gate-bulk overlap, and blocks/ccia/sizing.py adds them with Cgd times one plus the drain's gain. With the true Cp the old pair gave 1/β of 307 at tt and 321 at ff_hot, so the input pair is now 176 µm and 144 µm and 1/β is at most 291 in the design table and 296 in doc/ota_table.md. benches/ota/run.py computes Cp from the operating point the same way, and tests/test_ota.py compares it with the ``.ac`` run of benches/ota/cp.sp within 5 % (1 % at every corner in doc/ota_table.md). tests/test_sizing.py compares the sizing's Cp with the same run. The τ test is tightened to 5 %. The flicker corners of the input devices (39 kHz to 44 kHz) stand in the design table as a listed miss: no size that keeps 1/β within 300 brings them below f1 (doc/sizing.rst).
   * - A3
     - The benches' capacitors ignored the cap corner.
     - low
     - The bench's MIM capacitors scaled per corner.
     - benches/ota/closed.inc and load.inc scale Cin and the bridge by the corner's cap_cmim value from konlay/sizing/tables/passives.csv. The switches and the 0.2 pF pins are not MIM and stay as they are.
   * - A4
     - The 1 µA common-mode push was a large-signal test at ss_cold.
     - low
     - Push 0.1 µA.
     - benches/ota/cmfb.sp pushes 0.1 µA a side.
   * - A5
     - The start-up figure read trapezoidal ringing.
     - low
     - Average over the last microseconds.
     - The start-up current is the time-weighted mean of the last 20 µs (measure.tail_mean), and tests/test_ota.py shows that the mean of an alternating current is its centre while the last sample is not.

The servos as built, the reset sequence and the budget
------------------------------------------------------

A fresh reader probed the first servos and the power-on reset with small decks beside the project's own, and a second worked the reset sequence, the cut of the extracted netlist and the run-time budget by hand. The fixes are CCIA items 9 to 11 and the Budgets lines from the electrode offset to the recovery in the plan. The rows below name the run or test that covers each, or the issue that will.

.. list-table::
   :header-rows: 1
   :widths: 5 25 8 30 32

   * - #
     - finding
     - severity
     - fix
     - covered by
   * - R18
     - The servos never start in any bench: both integrators sat at 3.227 V and the fast gate at 0 V, because the servo bias took 3.4 ms and 0.24 s to start.
     - high
     - The servo bias reaches its working point within the reset at every corner, and a run whose servo bias or integrator sits at a rail when the window opens is void.
     - The bias is precharged while the power-on detector holds, and the integrators' reset no longer latches (doc/ccia.rst, "Electrode offset"). The startup bench (``signoff sim signoff/ccia.toml startup --schematic``) gives every bias node within 5 % of its DC level by 69 µs at every corner, 90 µs or more before the reset state ends (tests/test_startup.py for its figures). Every tone, xtalk and offset run of ``signoff run signoff/ccia.toml`` passes benches/ccia/servo_state.py's guard at the window's opening or is void (tests/test_servo_state.py).
   * - R19
     - A weak-inversion fast resistor is a relay (0.19 nA one way and 51 µA the other at ±0.2 V).
     - high
     - A fast resistor linear over the window's swing: a long NMOS in strong inversion, its gate on DVDD.
     - Six 0.3/10 NMOS in series per side, gated from DVDD by the reset. The fast_resistor bench (``signoff sim signoff/ccia.toml fast_resistor --schematic``) gives 2.55 MΩ to 2.65 MΩ at 0 V and 1.98 MΩ to 3.81 MΩ at ±0.25 V over the corners, and tests/test_fast_resistor.py holds it against the gm/ID table within 30 %.
   * - R20
     - At a gain of 100 the first chopper edge traps charge on S, and Y sits on a rail.
     - high
     - The whole window at a gain of 10 (M on S), the fast resistor off before M leaves S, and at most 0.1 mV of offset left at the window's end.
     - The reset's sequence (doc/ccia.rst, "The reset sequence"). The offset bench gives every gain within its row with 50 mV on either channel or both, either sign, at every corner (offset_gain rows of ``signoff run signoff/ccia.toml``), and prints the offset left at the window's end, a listed miss where it passes 0.1 mV (doc/ccia.rst, "The offset bench").
   * - R21
     - CI no longer fits its hour.
     - high
     - A run-time budget for every bench, met on the schematic with a quarter of the hour left for extraction.
     - Issue 19, in part. The replays are written out on one grid, the mismatch samples run a short form and the noise bench no longer spends its runs on void operating points (doc/ccia.rst, "Run time", which also lists the cuts tried and not taken). The clean-clone .ci/run of b3d77ae held to two cores took 5329 s (88.8 minutes), its CCIA rows 3532 s and faults 1293 s, with a reset part at a 250 ns step that was then taken back; doc/ccia_runtimes.md gives each run's time. The hour is not met.
   * - R22
     - The split cannot cut a flat netlist.
     - high
     - The cut by the instance's prefix in the net names, every coupling capacitor to a digital net driven by the replay, and a run void when a coupled digital net is missing.
     - Not built: the CCIA has no layout yet. The split now replays the reset's periodic outputs (the input choppers' drives) as well as its one-shot ones (tests/test_partition.py).
   * - R23
     - The reset stores one chopper phase on Cin, so the mean of the offset stays on S.
     - high
     - Each Cin ends the reset holding the mean of its two phases, without joining a channel's two inputs.
     - In the reset state the P half of each input chopper closes both ways and the N half opens (blocks/por, blocks/input_chopper). Every reset record checks that no straight switch of one half conducts with the crossed switch of the other (partition.py's gate_conflicts, tests/test_partition.py). The offset bench's gains (R20) show the capture.
   * - R24
     - The window follows only a rising RSTN, and RSTN pulsed low in operation steps the servo output.
     - high
     - The same sequence after the power-on reset and after every rise of RSTN, from the later of the two. The four recovery cases.
     - The reset's counter and latches are cleared by either, and the sequence starts from the later (doc/ccia.rst). Every transient bench runs the case of AVDD rising with RSTN 15 µs later. The recovery runs of all four cases are issue 18.
   * - R25
     - The run budget is below what the plan's own figures allow.
     - high
     - Every line replaced by its measured figure, and the cut before any new bench once the schematic passes 50 minutes.
     - Issue 19, in part: doc/ccia.rst, "Run time", gives the measured time of each lever and the order in which signoff runs the f2_is_3f1 fault (one core of two for its records and three xtalk runs, after every row). The budget table of the plan is not yet replaced line by line.
   * - R26
     - The cut by name puts the supplies and the reset's AVDD devices on the wrong side.
     - medium
     - AVDD, DVDD and VSS shared by both parts, and every device on AVDD in the analog part.
     - Not built: the cut of the extracted netlist comes with the layout.
   * - R27
     - The check of the split against the whole block can pass a failing row.
     - medium
     - The split's crosstalk must read no better than the whole block's, at tt and at ff_hot.
     - The tt check of the first servo-less block is in doc/ccia.rst, for crosstalk. With the reset and the servos, one whole tone run at tt (doc/ccia.rst, "Simulating the divider") holds the gains within 0.005 dB of the split's, but (G1 − G2)/G1 differs by 0.091 %, a listed miss; no whole xtalk run at tt or ff_hot has been made with the servos, so the rule on crosstalk is not checked yet (issue 19).
   * - R28
     - The reset needs both supplies up within 10 µs: the detector does not sense AVDD's level, and a late DVDD runs no sequence.
     - medium
     - README and doc/ccia.rst say so.
     - Not covered: no bench ramps slowly or raises DVDD late.
