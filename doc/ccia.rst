CCIA notes
==========

The CCIA's schematic is blocks/ccia/ccia.sch, netlisted by xschem into blocks/ccia/ccia.spice with every sub-cell (``make netlists``). These notes describe it, what its first simulations found, and the rules we add to the CCIA plan. Each rule is checked by a bench row of our own once the part is built. Until then the case is named in signoff/pending. A fresh reviewer worked numbers through the first version of the rules, and the changes that review asked for are in.

Schematic
---------

.. list-table::
   :header-rows: 1

   * - part
     - cell and instances
     - notes
   * - divider
     - blocks/divider (XDIV)
     - static flip-flops in sg13_hv devices on DVDD, l = 2 µm (see below)
   * - input choppers
     - blocks/chopper (XCHI1, XCHI2)
     - four transmission gates, NMOS w = 2 µm, PMOS w = 4 µm, PMOS wells on DVDD
   * - Cin
     - 10 cap_cmim units of 8.11 µm a side and channel (XCIN1P0 to XCIN2N9)
     - the top plate faces S, the bottom plate the chopper
   * - OTA
     - blocks/ota (XOTA)
     - doc/ota.rst
   * - T-bridges
     - C1 and C2 one unit each, C3 eight units, per side
     - C1 and C2 have their bottom plates on M, C3 its bottom plate on VSS
   * - DC paths
     - blocks/pseudo_resistor: Y to R, R to S, M to S, per side, with one unit from R to VSS
     - see below
   * - output choppers
     - blocks/chopper (XCHO1, XCHO2)
     - the same cell; the divider opens every switch for the hold

Every capacitor is a repeated instance of the one unit, and konlay's floating-net check finds no net of the CCIA without a DC path to a port (tests/test_ccia.py). It flags M when the M to S pseudo-resistor is taken out.

The Y to S path
---------------

The first tone run of the schematic, with an ideal divider, gave 38.7 dB instead of 39.8 dB. A single pseudo-resistor from Y to S couples them through its own devices, the gate of the Y-side PMOS to its channel and well, and the well to the S-side PMOS, by about 1.3 fF. That is more than six times the 0.2 fF budget for all Y to S coupling and took about 1 dB off the gain. The DC path from Y to S is therefore two pseudo-resistors in series, and their middle node R is held at AC ground by one 100 fF unit to VSS. The coupling then ends on R, and a 2 mV step gives 39.79 dB against 39.88 dB with ideal 1 TΩ returns. The DC resistance from Y to S doubles, and the noise current reaching S is that of one pseudo-resistor, because the unit on R shunts the other.

The operating point
-------------------

S, M and R reach the rest of the circuit only through pseudo-resistors of 10¹³ Ω and more. ngspice's operating point then leaves them wherever its current tolerance stops it: in one run M sat at 0.38 V while S sat at 1.61 V, and the gain collapsed because the M to S pseudo-resistor conducted with 1.2 V across it. The benches first started these six nets at 1.65 V with ``.ic``. The power-on reset now joins S to Y and M to S at the operating point, so only R, the middle of each Y to S path, still starts at 1.65 V.

With 1 TΩ ideal returns in place of the pseudo-resistors, S settles 63 mV above Y. Some current of about 60 fA leaves S, and across 3·10¹³ Ω at tt it would move S far from Y's level in steady state. We have not found its source yet. It matters for the servo and the reset, not for a 6 ms bench that starts at the right level.

Starting S at 1.65 V on both sides is right only for an OTA without offset. In the 40 mismatch samples of the tone bench, channel 1's gain lies between 14.6 and 39.7 dB (median 27.0 dB), and only 2 samples keep it within the row. In sample 1, Y starts at 1.20 V and 2.47 V with S held at 1.65 V on both sides, so the OTA's own offset times its open-loop gain puts Y far outside the 0.2 V it may swing, and it stays there for the whole run (a rerun of that sample's analog deck with Y and S saved, kept out of the repository). The mismatch row therefore stays open: 3σ of (G1 − G2)/G1 is 7.47 % against 1.5 % in the clean-clone .ci/run of commit e2f3d8b (7.41 % in an earlier local signoff run, whose samples gave the gains above). The power-on reset of the next issue joins S to Y during the reset (R15), which starts S at the OTA's own level.

Simulating the divider
----------------------

The kit's PSP103 build and ngspice 45 do not carry a fast latch through a clock edge. The first divider, with 0.4 µm and 0.45 µm devices, stopped with "Timestep too small" on its clock buffer at every maximum step we tried, down to 1 ns. tests/test_divider.py keeps one six-NAND toggle stage as the reproducer. The same stage with l = 2 µm runs, so the divider (blocks/divider) now has l = 2 µm on all 228 devices, with the same circuit and widths: six toggle stages with transmission-gate flip-flops, f2 resampled on CLK for the hold (f2 XOR its copy one CLK later, so the hold has no glitch), the output choppers' states retimed half a CLK period into the hold, and NOR pairs that keep the input choppers' switches from conducting together. At a 20 ns maximum step it counts right at all three corners: 250 µs take 83 s at tt, 84 s at ff_hot and 139 s at ss_cold on one thread, with f2 edges every 16.00 CLK periods, f1 edges every 32.00 and a hold of 0.99 CLK periods after every f2 edge. The hold opens the output choppers 6 ns after the input choppers move.

A 6 ms run of the whole block at a 20 ns step would take well over ten minutes, and the 640 kHz clock alone sets most of the time points of a tone run. The tone and xtalk benches therefore simulate the block in two parts (benches/ccia/partition.py, a command bench of signoff/ccia.toml):

* The divider part runs the divider cell of the netlist under test, loaded by the four choppers with their analog terminals at 1.65 V, from CLK and RSTN as the bench deck gives them, for 152 CLK periods after RSTN rises, with a 20 ns maximum step. At sf_cold its operating point failed by every method until SPARSE's pivot bounds were lowered (pivtol = 10⁻³⁰, pivrel = 10⁻⁶), as in the noise bench.
* The period P of the outputs is read from two like edges of C1S and must be a whole number of CLK periods. The repeat starts in the middle of the first long edge-free stretch after the first edge (within 90 % of the longest, on the replay's 5 ns grid). Every output edge after that start must come again P later within 2 ns, and every edge after the first P must have come P earlier, or the run fails.
* The analog part runs the bench deck on the same netlist with the divider cell replaced by PWL sources that replay each output, each edge as one straight ramp through its 50 % crossing, as steep as the recorded edge between 10 % and 90 %, on a 5 ns grid that merges the breakpoints of neighbouring edges (the 50 % crossings move by 2.1 ns at most), repeated from the start with ngspice's r=. Their levels scale with v(DVDD). A replay in which both NMOS or both PMOS switches of one chopper side could conduct at once is refused. CLK is held still there, because nothing but the divider reads it.
* The record is made once per corner, divider and bench clock, and shared by every run that needs it (build/partition, under a lock). A mismatch sample shares its corner's nominal record unless ``--own-divider`` is given. The f2_is_3f1 fault changes the divider cell, so its record is its own.

The noise bench is a plain deck: RSTN is held low and the divider sits in its reset state at the operating point.

With the divider in the netlist, the f2_is_3f1 fault (tests/faults/f2_is_3f1.patch, written by tests/faults/f2_is_3f1.py) adds a modulo-3 counter of f2 edges and clocks the last toggle stage from it. Its divider part gives f1 edges every 48.00 CLK periods, each on an f2 edge, and its period is 150 µs.

What the split leaves out:

* The divider's drivers are ideal sources in the analog part, so charge kicked back from the switches onto the drive lines does not load them. The divider part carries the switches' gate load, with the switch channels at 1.65 V instead of the signal.
* Nets of the divider do not couple to nets of the analog path in the schematic. The extracted netlist will couple them, and the replay must then drive every divider net that has a coupling capacitor to the analog path. The cut also needs the extracted netlist to keep the divider as its own subcircuit, which a flat extraction does not.
* The divider's own DVDD current is in no row, and the analog part's DVDD current is that of the switch gates only.
* One run of the whole block with its own divider has been compared with the split: the xtalk bench at tt (below). ``partition.py --whole`` makes such a run, at a 20 ns step, outside CI.

Run time
--------

doc/ccia_runtimes.md gives the time of every ngspice run of ``signoff run signoff/ccia.toml`` in a clean-clone ``.ci/run`` of commit e2f3d8b on 2 cores (``taskset -c 0,1``), written by ``python3 benches/ccia/runtimes.py build/signoff/ccia/spec --out doc/ccia_runtimes.md``. That .ci/run took 2403 s in all: 1807 s for the specification's rows, 516 s for the faults and 46 s for the tests. The 40 mismatch samples of the tone bench take 2944 s of one thread, most of the total.

Corner crossings
----------------

doc/ccia_crossings.md gives the tone, xtalk and noise rows at ss MOS with bcs passives and ff MOS with wcs passives, and at sf and fs MOS with typical passives, each at −40 °C and 85 °C (``python3 benches/ccia/crossings.py``, outside CI). Every binding row that these benches judge is met at every crossing: the gains lie between 39.72 dB and 39.77 dB, noise between 37.6 and 52.6 nV/√Hz (the highest at ss_bcs_hot), crosstalk between −92.1 dB and −97.9 dB (with the xtalk bench's 50 ns step, below), mismatch_corners within 0.063 % and the AVDD current at 24.2 µA at most (ss_bcs_hot). The first run of the table failed at sf_cold, where the divider part's operating point failed; the pivot bounds above mended it, and the run after that is the one in the table. Each crossing makes its own divider record.

Crosstalk on the schematic
--------------------------

The leak from channel 1 to channel 2 sits some 100 dB below channel 1's output, so the xtalk bench needs a short time step between the divider's edges. With CLK held still the analog part has no time points between those edges but its own, and with the bench's first maximum step of 1 µs its figure was an error of the simulation:

* With a 1 µs maximum step the split gave between −67 dB and −74 dB at tt, moving with the divider record's splice (−73.9 dB spliced at 64.08 µs, −69.0 dB at 39.09 µs, although the two records' edges agree within 0.5 ns) and with reltol (−69.9 dB and −67.3 dB at 10⁻⁴). The replayed edges repeat exactly every 100 µs over the window, 2.5 ns away from a 50 % duty at most.
* The same analog deck (the record of the .ci/run of e2f3d8b) gives −85.9 dB with CLK running, which only adds time points, and −96.5 dB with a 50 ns maximum step.
* The whole block with its own divider, in one run at a 20 ns step (``partition.py xtalk ... --whole`` at tt, 2269 s of transient on one thread, outside CI), gives −107.1 dB, and the ideal divider of benches/ccia/divider_ideal.inc gives −102.9 dB (−101.5 dB with the hold 6 ns late).

benches/ccia/xtalk.sp therefore has a 50 ns maximum step, which takes an xtalk run from about 31 s to 87 s. With it the records of the .ci/run of e2f3d8b give −96.5 dB at tt, −94.8 dB at ss_cold and −103.0 dB at ff_hot. The remaining gap to the whole block (−96.5 dB against −107.1 dB at tt) is the split's and the step's; both meet the crosstalk row and its stretch row. Channel 1's 500 Hz output in the whole run is 0.06 dB below the split's with the 1 µs step (0.1930 V against 0.1943 V). The tone bench keeps its 1 µs step, because its rows are 0.25 dB wide or more and a 50 ns step would triple the 40 mismatch samples' time; no whole tone run has been made (about 80 minutes on one thread).


The noise bench
---------------

benches/ccia/noise.sp runs ``.noise`` from each channel's differential input to its output at 10 kHz with RSTN held low, so every chopper passes straight through, and benches/ccia/noise.py prints ch1_nv and ch2_nv. The run is void when any of the 16 switch drives sits between 0.3 V and 3.0 V at the operating point, or when a drive is not at its phase-0 rail.

* Every cap_cmim holds 55 mΩ in series, so S carries 21 branches of 18 S whose only way out is a pseudo-resistor of about 10⁻¹⁴ S, and Newton never settles. Noiseless 3 GΩ resistors across the six pseudo-resistors give S, M and R a DC path. Between 1 GΩ and 10 GΩ they move the figure by at most 0.03 nV/√Hz.
* ngspice's fallback, an operating point by transient, left M near 0.35 V and gave 346 nV/√Hz. It is turned off, so a failed operating point fails the run.
* At ss_cold the long-channel divider in reset leaves pivots below SPARSE's defaults, and every operating-point method failed, with the divider alone as well. pivtol = 10⁻³⁰ and pivrel = 10⁻⁶ let it converge at every corner, and the tt figure does not move (45.1157 nV/√Hz either way). KLU converges too, but ngspice runs no ``.noise`` with it.
* signoff warns that a fully-on switch of another kit reads negative thermal noise. The kit's sg13_hv switches here do not: every chopper switch's noise is 4kT·R_on within 1 %, and no figure is negative or NaN.

Before the servos the figures were 45.12 nV/√Hz at tt, 39.97 at ss_cold and 50.08 at ff_hot, both channels (signoff run signoff/ccia.toml). With them, local runs of the bench give 46.21 at tt, 40.95 and 41.90 at ss_cold and 51.99 at ff_hot. Chp and the reset switches add some 50 fF to each S, which raises the noise gain by about 2 %. The servos' picoampere bias and their 5 TΩ input resistors left the operating point without a start, so the bench sets nodes of the servos and their bias, puts noiseless 3 GΩ resistors across each servo's common-mode sense and from each servo output to its 1.65 V, and falls back on a transient operating point of 150 µs with gear integration, which runs past the power-on reset's release. At tt and ff_hot the operating point converges, at ss_cold the transient one is used. At ff_hot it leaves both servos' outputs at 3.19 V although they are held at reset, and at ss_cold at 3.24 V, with the replica bias at 0.03 V, so the two channels differ by 2 %. These are listed misses of the bench. Whether the servos' state changes the 10 kHz figure beyond the 2 % between the channels was not measured. tests/test_noise.py compares the tt figure with the OTA's input noise from doc/ota_table.md times the noise gain, plus the pseudo-resistors: 44.4 nV/√Hz by hand.

Electrode offset
----------------

The input chopper sits ahead of Cin, so an electrode's DC offset is chopped and amplified like signal. Every chopper edge steps the input by twice the offset, and Y would have to swing by twice the gain times that. The OTA keeps its headroom only within 0.2 V of 1.65 V on each side of Y (blocks/ccia/design_table.md), so with full signal on both channels it tolerates about 1.7 mV of offset. The CCIA must accept ±50 mV on either channel, on both at once, and of either sign.

Each channel has a DC servo (blocks/servo), and both share one bias cell (blocks/servo_bias):

* The integrator is a fully differential symmetrical OTA (PMOS pair 80/10, NMOS mirrors 2/40, PMOS sources 12.6/40) with C_int = 4 pF per side (one 51.6 µm cap_cmim). Its output common mode is sensed by two pseudo-resistors and two 25 fF units from each output to one node. The pseudo-resistor's current is odd in its voltage, so that node sits at the outputs' average for any swing, and a PMOS pair compares it with a local 1.65 V.
* Its input resistor is one NMOS, w = 0.3 µm and l = 50 µm, in weak inversion at V_DS near 0. A replica NMOS 100/10 with its source on the local 1.65 V sets its gate from 2.5 pA, divided down from the OTA's bias. The resistance is about 4.7 TΩ at tt. Every device that touches the virtual ground is an NMOS, whose junctions leak some 1.5 fA at 85 °C against 50 fA to 500 fA for a PMOS in an AVDD well.
* The integrator runs continuously, so m1·m2 of the other channel's cross term averages out within every f1 period (R13).
* Its output is chopped at f_i by a chopper cell of its own, on the input chopper's drives, and reaches S through Chp = 25 fF per side (one 4.03 µm unit, Cin/40), crossed so that the loop is negative.
* A second NMOS of w = 1 µm and l = 1 µm per side is the fast-settling resistor, about 66 MΩ from a second replica at 0.4 nA. Its gate is joined to that replica during the fast-settling window and held at VSS outside it.

The power-on reset (blocks/por) starts on AVDD: a 13.7 nA mirror of the OTA's bias charges 0.5 pF, and the reset holds until the charge passes an inverter's threshold, 55 µs at tt, 66 µs at ss_cold and 43 µs at ff_hot. While it holds, S is joined to Y on each side and M to S, so the OTA sits in unity gain and S starts at its own level with the OTA's offset in it (R15). The servos' integrators are held at reset (C_int shorted) while the reset holds or RSTN is low, so the noise bench sees the circuit in use with defined integrators (R14). After both release, three toggle stages count four f1 periods and end the fast-settling window. The counter's flip-flops are the divider's stage.

The benches start the reset at the operating point with its timing capacitor discharged (``.ic``). The tone and xtalk benches start their tones at 0.5 ms, after the window, and take their window from 1.5 ms. Before its start a cosine source holds its peak, which the servo would capture as an offset, so a step source holds channel 2 at the common mode until then.

The split replays the reset like the divider. Its part runs the reset, the replayed divider and the OTA that biases it for 1.2 ms with gear integration at the divider's 20 ns step. With the trapezoidal rule it rang across the reset's own release, which is not a breakpoint, and flipped the counter's flip-flops at once. The reset's outputs are replayed once and then held, and an output that still moves in the last 40 % of the part voids the record.

Figures on the schematic from local runs of benches/ccia/partition.py, one per corner, before the .ci/run:

.. list-table::
   :header-rows: 1

   * - figure
     - tt
     - ss_cold
     - ff_hot
   * - gain_ch1 / gain_ch2, dB
     - 39.754 / 39.755
     - 39.782 / 39.783
     - 39.704 / 39.705
   * - (G1 − G2)/G1, %
     - −0.009
     - −0.010
     - −0.013
   * - THD of channel 1, dB
     - −70.2
     - −70.2
     - −69.0
   * - AVDD current, µA
     - 20.35
     - 14.98
     - 26.60

These runs had reltol = 2·10⁻³. The benches now have 5·10⁻³, which at tt moves both gains by +0.004 dB against 2·10⁻³ and by +0.007 dB against the default of 10⁻³ (39.7515 dB), and takes about a third off the run. abstol is 10⁻¹², because at 10⁻¹⁵ the servos' femtoampere nodes tripled the Newton iterations for the same gains to 10⁻⁴ dB.

The transient operating point of the tone and offset decks is not yet robust. In the .ci/run of commit a60e6e5 the nominal tone run at tt stopped with "Transient op failed, timestep too small", as did 3 of the 40 mismatch samples and the offset case ch1_plus at ss_cold in a local signoff run of commit 6ef32f9, whose other 37 samples gave channel 1 gains of 39.74 dB to 39.78 dB and (G1 − G2)/G1 within ±0.25 %. The decks now use gear integration, which finished the transient operating point of the failing tt deck and of mismatch sample 1 (20 µs runs), but no full run has checked the figures or the run time with it.

The offset bench (benches/ccia/offset.sp, run by offset.py) is the tone bench with 50 mV on channel 1, on channel 2 and on both, at both signs. It prints both gains and Y's largest excursion from 1.65 V on each side for every case, and fails when a case did not run. In a local run at tt the servos captured the offset only when both channels carried it:

.. list-table::
   :header-rows: 1

   * - case
     - gain_ch1, dB
     - gain_ch2, dB
     - Y excursion, V
   * - +50 mV on channel 1
     - 15.87
     - 12.83
     - 0.96
   * - −50 mV on channel 1
     - 0.59
     - 20.18
     - 0.96
   * - +50 mV on channel 2
     - 11.90
     - 17.30
     - 0.94
   * - −50 mV on channel 2
     - 15.91
     - 14.33
     - 0.94
   * - +50 mV on both
     - 39.68
     - 39.86
     - 0.33
   * - −50 mV on both
     - 39.83
     - 39.63
     - 0.34

The offset rows therefore stay open, with these figures in signoff/pending. With one channel's offset the first servo's output swings between 0 and 2.75 V within the window instead of settling at 2 V, and the other servo, whose channel has no offset, drifts to 1.1 V in 6 ms. Both point at the window's loop: the fast resistor is current-limited at 0.4 nA once the clipped output puts more than a few U_T across it, and Y then stays clipped, so the other channel's cross term in OUT is no longer zero on average. A window that starts with a linear capture (the reset's unity gain held until the servos' first integration is in range) and a fast resistor that is not current-limited are the next attempt. Even where both gains hold, Y moves 0.33 V from 1.65 V against its 0.2 V.

The servo's own figures
-----------------------

benches/ccia/servo.sp closes each servo by a noiseless 10 pS transconductance from its output into its virtual grounds (a bench element), with its inputs at the common mode. That loop's corner lies near 0.4 Hz, far below the 10 Hz of the noise figure, and the operating point converges at every corner, which it did not when the loop ran through the 5 TΩ resistor. servo_psrr.sp holds one servo at the 2 V that 50 mV of offset asks for with 10 mV of ripple at 1 kHz on AVDD, by transient, and servo.py fits the ripple of its output with an offset and a ramp beside the sine, because the integrator still drifts. Both are benches of signoff/ccia.toml, which ``signoff run`` leaves out because no row names their figures. The table is from ``signoff sim signoff/ccia.toml servo --corner C --schematic`` and the same for servo_psrr, at each corner:

.. list-table::
   :header-rows: 1

   * - figure
     - tt
     - ss_cold
     - ff_hot
   * - τ_int, s
     - 18.3
     - 48.2
     - 9.63
   * - τ_int·C_int per side, pF·s
     - 73.1
     - 212
     - 34.7
   * - corner with gain_ch2 at 40.33 dB, Hz
     - 0.023
     - 0.0086
     - 0.043
   * - noise at 10 Hz, µV/√Hz, differential
     - 1.17
     - 0.91
     - 1.49
   * - of which the input resistors
     - 0.36
     - 0.18
     - 0.69
   * - the resistors over √(4kT/(τ_int·C_int))/(2πf)·√2
     - 1.06
     - 1.01
     - 1.28
   * - supply rejection at 1 kHz with 2 V held, .ac, dB
     - 94.2
     - 81.7
     - 74.6
   * - the same by transient, dB
     - 94.2
     - 82.6
     - 74.5

The corner and τ_int·C_int meet their budgets at every corner, the latter by 2 % at ff_hot. The supply rejection is 26 dB or more above its 48 dB. The noise misses its 0.5 µV/√Hz: the resistors alone are within it, but the integrator amplifier's flicker noise adds about 1 µV/√Hz (the NMOS mirrors 0.5 µV each, the CMFB pair's outputs 0.4 µV, the input pair 0.3 µV at tt). Chopping the integrator's amplifier, or mirrors several times larger, would bring it down. At ff_hot the resistor's own noise is 28 % above 4kT·g, because some 10 fA of junction leakage flows through it and puts more than U_T across it. tests/test_servo.py runs both benches at tt and holds the noise ratio within 20 % and the two supply rejections within 3 dB.

No layout exists yet, so the area is an estimate from the drawn sizes: the two servos add 10,700 µm² of cap_cmim (C_int is 8 pF a servo) and about 6,900 µm² of gate area (the input pairs 3,200 µm², the output sources 2,000 µm², the replica 1,000 µm²), some 18,000 µm² before routing. On the plan's 25,000 µm² to 35,000 µm² for the rest, the block would come to 43,000 µm² to 53,000 µm², at or past its 50,000 µm² stretch row.

Two things of the servo are not built: the recovery run (AVDD rising with 50 mV on channel 1, RSTN at once and 100 ms late, every output within 10 mV and Y within 20 mV of its level 1 s after RSTN), because one second of the block takes hours even in the split, and the quiet bench with offset.

The netlist check now misses one case: the reset's M to S switch is a DC path to konlay's floating-net check, so a missing M to S pseudo-resistor is no longer flagged (a listed miss in tests/test_ccia.py, beside a case that removes the switch too).

Low-pass ahead of the VGA
-------------------------

The cross term of the other channel leaves the CCIA as a square wave at f1 with no baseband content. It must be removed by a real low-pass between each CCIA output and its VGA, not by the bench's s_xfer element, because the VGA sits ahead of any later filter (see the VGA notes). The filter belongs to the VGA block, so the OUT pins and the gain rows measured on them do not change. Each OUT pin sees at most 0.2 pF of it: a larger load would slow Y beyond the hold window and raise (G1 − G2)/G1 past its row.
