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
     - blocks/input_chopper (XCHI1, XCHI2)
     - four transmission gates, NMOS w = 2 µm, PMOS w = 4 µm, PMOS wells on DVDD, each half of the chopper on drives of its own from the reset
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
     - the divider opens every switch for the hold
   * - DC servos
     - blocks/servo (XSERVO1, XSERVO2), blocks/servo_bias (XSERVOBIAS)
     - see "Electrode offset"
   * - reset
     - blocks/por (XPOR), and the switches XSUP, XSUN (S on Y), XSRP, XSRN (R on S), XSMP, XSMN (M on S)
     - see "The reset sequence"

Every capacitor is a repeated instance of the one unit, and konlay's floating-net check finds no net of the CCIA without a DC path to a port (tests/test_ccia.py). It flags M when the M to S pseudo-resistor is taken out.

The Y to S path
---------------

The first tone run of the schematic, with an ideal divider, gave 38.7 dB instead of 39.8 dB. A single pseudo-resistor from Y to S couples them through its own devices, the gate of the Y-side PMOS to its channel and well, and the well to the S-side PMOS, by about 1.3 fF. That is more than six times the 0.2 fF budget for all Y to S coupling and took about 1 dB off the gain. The DC path from Y to S is therefore two pseudo-resistors in series, and their middle node R is held at AC ground by one 100 fF unit to VSS. The coupling then ends on R, and a 2 mV step gives 39.79 dB against 39.88 dB with ideal 1 TΩ returns. The DC resistance from Y to S doubles, and the noise current reaching S is that of one pseudo-resistor, because the unit on R shunts the other.

The operating point
-------------------

S, M and R reach the rest of the circuit only through pseudo-resistors of 10¹³ Ω and more, so an operating point leaves them wherever the solver's current tolerance stops it. In one early run M sat at 0.38 V while S sat at 1.61 V, and the gain collapsed because the M to S pseudo-resistor conducted with 1.2 V across it.

The transient benches (tone, xtalk, offset) therefore need no operating point. Each starts from the discharged state with ``uic``, with AVDD, DVDD and the inputs' common mode rising from 0 V in 10 µs, and the reset state joins S to Y, R to S and M to S until the servos' window (see "The reset sequence"). No node of the block gets an initial condition or a node set. A PWL source without a load puts a breakpoint every 0.1 µs while the supplies rise, because with none the step collapsed ("Timestep too small") near 4 µs at tt and 7 µs at ss_cold, and with 0.2 µs between breakpoints near 5.5 µs in the offset case ch1_plus at ss_cold. The same decks also carry SPARSE's lowered pivot bounds, as the divider part does.

With 1 TΩ ideal returns in place of the pseudo-resistors, S settles 63 mV above Y. Some current of about 60 fA leaves S, and across 3·10¹³ Ω at tt it would move S far from Y's level in steady state. We have not found its source yet.

Simulating the divider
----------------------

The kit's PSP103 build and ngspice 45 do not carry a fast latch through a clock edge. The first divider, with 0.4 µm and 0.45 µm devices, stopped with "Timestep too small" on its clock buffer at every maximum step we tried, down to 1 ns. tests/test_divider.py keeps one six-NAND toggle stage as the reproducer. The same stage with l = 2 µm runs, so the divider (blocks/divider) now has l = 2 µm on all 228 devices, with the same circuit and widths: six toggle stages with transmission-gate flip-flops, f2 resampled on CLK for the hold (f2 XOR its copy one CLK later, so the hold has no glitch), the output choppers' states retimed half a CLK period into the hold, and NOR pairs that keep the input choppers' switches from conducting together. At a 20 ns maximum step it counts right at all three corners: 250 µs take 83 s at tt, 84 s at ff_hot and 139 s at ss_cold on one thread, with f2 edges every 16.00 CLK periods, f1 edges every 32.00 and a hold of 0.99 CLK periods after every f2 edge. The hold opens the output choppers 6 ns after the input choppers move.

A 6 ms run of the whole block at a 20 ns step would take well over ten minutes, and the 640 kHz clock alone sets most of the time points of a tone run. The tone and xtalk benches therefore simulate the block in two parts (benches/ccia/partition.py, a command bench of signoff/ccia.toml):

* The divider part runs the divider cell of the netlist under test, loaded by the four choppers with their analog terminals at 1.65 V, from CLK and RSTN as the bench deck gives them, for 152 CLK periods after RSTN rises, with a 20 ns maximum step. At sf_cold its operating point failed by every method until SPARSE's pivot bounds were lowered (pivtol = 10⁻³⁰, pivrel = 10⁻⁶), as in the noise bench.
* The period P of the outputs is read from two like edges of C1S and must be a whole number of CLK periods. The repeat starts in the middle of the first long edge-free stretch after the first edge (within 90 % of the longest, on the replay's 5 ns grid). Every output edge after that start must come again P later within 2 ns, and every edge after the first P must have come P earlier, or the run fails.
* The analog part runs the bench deck on the same netlist with the divider cell replaced by PWL sources that replay each output, each edge as one straight ramp through its 50 % crossing, as steep as the recorded edge between 10 % and 90 %, on a 5 ns grid that merges the breakpoints of neighbouring edges (the 50 % crossings move by 2.1 ns at most). The record repeats from the start with ngspice's r=, and the analog deck writes every repeat out to its stop time, so that an edge of the divider and an edge of the reset at one moment are one breakpoint (see "Run time"). Their levels scale with v(DVDD). A replay in which both NMOS or both PMOS switches of one chopper side could conduct at once is refused. CLK is held still there, because nothing but the divider reads it.
* The record is made once per corner, divider and bench clock, and shared by every run that needs it (build/partition, under a lock). A mismatch sample shares its corner's nominal record unless ``--own-divider`` is given. The f2_is_3f1 fault changes the divider cell, so its record is its own.

The noise bench holds RSTN low, so the divider sits in its reset state and is simulated whole.

With the divider in the netlist, the f2_is_3f1 fault (tests/faults/f2_is_3f1.patch, written by tests/faults/f2_is_3f1.py) adds a modulo-3 counter of f2 edges and clocks the last toggle stage from it. Its divider part gives f1 edges every 48.00 CLK periods, each on an f2 edge, and its period is 150 µs.

What the split leaves out:

* The divider's drivers are ideal sources in the analog part, so charge kicked back from the switches onto the drive lines does not load them. The divider part carries the switches' gate load, with the switch channels at 1.65 V instead of the signal.
* Nets of the divider do not couple to nets of the analog path in the schematic. The extracted netlist will couple them, and the replay must then drive every divider net that has a coupling capacitor to the analog path. The cut also needs the extracted netlist to keep the divider as its own subcircuit, which a flat extraction does not.
* The divider's own DVDD current is in no row, and the analog part's DVDD current is that of the switch gates only.
* Two runs of the whole block with its own divider have been compared with the split: the xtalk bench at tt of the block before the servos (below), and the tone bench at tt of commit 856fa9e. ``partition.py --whole`` makes such a run, at a 20 ns step, outside CI, and keeps only the vectors that the deck writes (``.save``).
* The whole tone run at tt (``SIGNOFF_HEADER=… SIGNOFF_NETLIST=… python3 benches/ccia/partition.py tone --tone 200 --window 5e-3 --settle 2e-3 --whole``, with the header and netlist that signoff wrote for the tt tone run; 10,510 s on one thread, 135 MB, this session) gave 39.7474 dB and 39.7420 dB against the split's 39.7430 dB and 39.7454 dB, within the 0.05 dB that issue 19 asks, the same AVDD current (20.352 µA) and THD −69.39 dB against −72.35 dB. (G1 − G2)/G1 read +0.0632 % against the split's −0.0277 %, 0.091 % apart against the 0.02 % that issue 19 asks: a listed miss. The two differ in the divider (simulated against replayed), in the step (20 ns against 1 µs between edges) and in the reset part's replay, and the figure carries a settling error of some 0.03 % of its own (see "Run time"); which of them makes the 0.09 % has not been run apart.

Run time
--------

doc/ccia_runtimes.md gives the time of every ngspice run of ``signoff run signoff/ccia.toml``, written by ``python3 benches/ccia/runtimes.py build/signoff/ccia/spec --out doc/ccia_runtimes.md`` from the run it names. The local ``make signoff`` of commit 905fbbb took 3562 s on 8 cores, of which the faults took 1851 s, against 2490 s for the whole clean-clone .ci/run of commit 02adef3 on the same machine. What the reset sequence added: the reset part runs 13 divider periods of a cell of some 330 devices, each transient run is 0.5 ms longer because the tones start at 1 ms, and an offset case takes 114 s to 165 s.

signoff gives each fault's run of its row the cores divided by the number of faults in the specification (four), so on two cores the f2_is_3f1 fault runs its divider and reset records and its three xtalk runs one after the other on one core, after every row has run. That chain sets the end of a two-core run more than any row does.

The cuts of issue 19 so far, each measured side by side on one deck in one session (2026-12-24, on a machine loaded with other runs, so times are compared only within a line):

* The replays written out on one grid. In commit 905fbbb the reset's periodic drives sat half a grid step (2.5 ns) off the divider's, so each chopper transition carried twice the breakpoints, each followed by a climb of the step. Written out to the deck's stop time, every moment has one spelling in every source, and edges of one moment share one breakpoint (partition.py's ``unrolled``). The tone run at tt went from 33,450 to 27,685 time points and 101,635 to 85,611 iterations; the xtalk runs from 100,039–101,555 to 96,270–97,570 points. The figures moved: (G1 − G2)/G1 at tt from −0.0174 % to −0.0277 %, the gains by 0.0006 dB at most, THD from −71.94 dB to −72.35 dB, the AVDD current by 0.00002 µA; crosstalk from −99.28 dB to −97.76 dB at tt, from −89.15 dB to −90.41 dB at ss_cold and from −81.12 dB to −80.55 dB at ff_hot; and at ff_hot the offset cases with 50 mV on both channels from 39.6908 dB to 39.6724 dB (both_plus, channel 1), 39.6974 dB to 39.6400 dB (both_plus, channel 2) and 39.6869 dB to 39.5628 dB (both_minus, channel 1), the other ten gains at ff_hot within 0.003 dB. Those two cases are the ones whose Y swings 0.54 V in the window and 0.40 V after it, far past the OTA's 0.2 V of headroom per side (see "The offset bench"), so their gain depends on where each edge falls; the local run of commit 905fbbb, with the old replay, had read 39.639 dB for channel 2 of both_plus at ff_hot. The mismatch, crosstalk and offset moves are larger than issue 19 allows for a cut (0.005 %, 1 dB and 0.01 dB), and they are taken because the old replay was the one in error: it put the 16 input-chopper drives 2.5 ns later than the reset part had recorded them, and the new one puts them where they were recorded. These figures are that sensitive to edge timing: moving the xtalk window's start from 2 ms to 1.75 ms moves the tt figure by 8 dB, and (G1 − G2)/G1 moves by 0.04 % with the tone window's start (below).
* The mismatch samples' short form: partition.py runs a sample of the tone bench (told by the statistical models in signoff's header) with reltol = 10⁻² instead of 5·10⁻³ and prints only gain_diff_pct, on which the mismatch row judges it. On the tt deck with the replays written out, the short form took 23,550 time points against 27,685 and gave (G1 − G2)/G1 of −0.0319 % against −0.0277 %, within the 0.005 % that the plan allows. Its gains moved by 0.0014 dB and its THD by 0.86 dB, so neither is printed. ``--full-sample`` runs a sample in the full form. Before the replays were written out, the same comparison gave −0.0187 % against −0.0174 % and THD 1.05 dB apart.
* The noise bench: its operating point now takes three runs (see "The noise bench") and the three corners 522 s of CPU in all, against 728 s for the void runs of commit 905fbbb.

Measured runs of the whole ``.ci/run`` on a clean clone with an empty HOME:

* Commit b3d77ae, held to two cores (``taskset -c 0,1``): 5329 s (88.8 minutes), of which the CCIA's rows took 3532 s, its faults 1293 s and pytest 468 s. Its reset part ran at the 250 ns step that was then taken back (below).
* Commit 856fa9e, held to seven cores (``taskset -c 0-6``): 4037 s (67.3 minutes, 169 minutes of CPU), of which the CCIA's rows took 1608 s, its faults 2123 s and pytest 272 s. doc/ccia_runtimes.md is from this run (its build/signoff/ccia/spec). With seven cores each fault still gets one (7 // 4), so the f2_is_3f1 chain ran alone for most of the faults' 35 minutes.
* From these, 856fa9e on two cores would take about 100 minutes: the reset records at 20 ns add about 250 s of CPU each against 50 s, three among the rows and three in the f2_is_3f1 chain. That is past the hour and close to CI's 120 minutes; the hour is still issue 19's.

Tried and not taken:

* The reset part at a 250 ns maximum step instead of 20 ns, since every edge of the reset's logic follows a replayed divider edge, which is a breakpoint. The reset part at tt went from 70,609 to 10,595 time points and from 243 s to 52 s, and every replayed edge stayed on its grid point at tt and ff_hot but those of the power-on detector's PU, an analog edge that gates the servo bias's start-up, which moved by 65 ns to 165 ns (at ss_cold the recorded edges were compared, not the replay: all within 0.28 ns but PU's, 54 ns). The tone run at tt read the same gains to 0.0001 dB, (G1 − G2)/G1 −0.0290 % against −0.0277 % and THD −71.64 dB against −72.35 dB, but in the clean-clone .ci/run of b3d77ae crosstalk at ff_hot read −78.84 dB against −80.55 dB with the 20 ns record, past the −80 dB stretch row, and the offset case both_minus at ff_hot gave channel 1 39.555 dB against 39.687 dB in the run of 905fbbb's code. Both are more than issue 19 allows, so the reset part keeps its 20 ns step.
* reltol = 10⁻² in the offset bench: six cases at tt moved their gains by up to 0.0115 dB (both_minus, channel 2), more than the 0.01 dB that issue 19 allows.
* A shorter settling before the xtalk window: the figure moved by 8.4 dB at tt, 3.9 dB at ss_cold and 2.1 dB at ff_hot with the window starting at 1.75 ms instead of 2 ms, in the same run.
* A shorter window for the samples, fitting a sine, a cosine and an offset at 200 Hz: over half the tone's period, (G1 − G2)/G1 read −0.103 % against the FFT's −0.017 %, because the output still drifts.
* A shorter settling before the tone window: (G1 − G2)/G1 moved by 0.044 % with the window from 1.75 ms, in the same run. The figure therefore carries a settling error of some 0.03 % at the 2 ms start as well, from channel 2's cosine, whose low-passed step at 1 ms decays with a time constant of 0.21 ms; the mismatch rows are 1.5 % wide.

Corner crossings
----------------

The crossings below are of the block before the servos and were not rerun for this design. doc/ccia_crossings.md gives the tone, xtalk and noise rows at ss MOS with bcs passives and ff MOS with wcs passives, and at sf and fs MOS with typical passives, each at −40 °C and 85 °C (``python3 benches/ccia/crossings.py``, outside CI). Every binding row that these benches judge is met at every crossing: the gains lie between 39.72 dB and 39.77 dB, noise between 37.6 and 52.6 nV/√Hz (the highest at ss_bcs_hot), crosstalk between −92.1 dB and −97.9 dB (with the xtalk bench's 50 ns step, below), mismatch_corners within 0.063 % and the AVDD current at 24.2 µA at most (ss_bcs_hot). The first run of the table failed at sf_cold, where the divider part's operating point failed; the pivot bounds above mended it, and the run after that is the one in the table. Each crossing makes its own divider record.

Crosstalk on the schematic
--------------------------

The leak from channel 1 to channel 2 sits some 100 dB below channel 1's output, so the xtalk bench needs a short time step between the divider's edges. With CLK held still the analog part has no time points between those edges but its own, and with the bench's first maximum step of 1 µs its figure was an error of the simulation:

* With a 1 µs maximum step the split gave between −67 dB and −74 dB at tt, moving with the divider record's splice (−73.9 dB spliced at 64.08 µs, −69.0 dB at 39.09 µs, although the two records' edges agree within 0.5 ns) and with reltol (−69.9 dB and −67.3 dB at 10⁻⁴). The replayed edges repeat exactly every 100 µs over the window, 2.5 ns away from a 50 % duty at most.
* The same analog deck (the record of the .ci/run of e2f3d8b) gives −85.9 dB with CLK running, which only adds time points, and −96.5 dB with a 50 ns maximum step.
* The whole block with its own divider, in one run at a 20 ns step (``partition.py xtalk ... --whole`` at tt, 2269 s of transient on one thread, outside CI), gives −107.1 dB, and the ideal divider of benches/ccia/divider_ideal.inc gives −102.9 dB (−101.5 dB with the hold 6 ns late).

benches/ccia/xtalk.sp therefore has a 50 ns maximum step, which takes an xtalk run from about 31 s to 87 s. With it the records of the .ci/run of e2f3d8b give −96.5 dB at tt, −94.8 dB at ss_cold and −103.0 dB at ff_hot. The remaining gap to the whole block (−96.5 dB against −107.1 dB at tt) is the split's and the step's; both meet the crosstalk row and its stretch row. Channel 1's 500 Hz output in the whole run is 0.06 dB below the split's with the 1 µs step (0.1930 V against 0.1943 V). The tone bench keeps its 1 µs step, because its rows are 0.25 dB wide or more and a 50 ns step would triple the 40 mismatch samples' time; no whole tone run has been made (about 80 minutes on one thread).


With the servos at work and the reset sequence, the clean-clone .ci/run of commit 856fa9e gives −97.76 dB at tt, −90.41 dB at ss_cold and −80.55 dB at ff_hot (−99.3 dB, −89.2 dB and −81.1 dB before the replays were written out on one grid, see "Run time"). The xtalk deck now uses gear integration, because with the trapezoidal rule the run stopped at 3.79 ms at ss_cold. The same stop came back with gear while each replay repeated over its own r= and length: their floating-point periods differed by some 10⁻²⁰ s, and breakpoints that fell on one moment drifted 6·10⁻²⁰ s apart. Commit 905fbbb moved the reset's replayed drives half a grid step off the divider's for that; the replays are now written out on one grid instead (see "Run time"), which puts the reset's drives back where the reset part recorded them. The rise at ff_hot from −104.4 dB before the servos, and how to close it, is issue 18.

The noise bench
---------------

benches/ccia/noise.sp runs ``.noise`` from each channel's differential input to its output at 10 kHz with RSTN held low, so every chopper passes straight through, and benches/ccia/noise.py prints ch1_nv and ch2_nv. The run is void when any of the 32 switch drives (the divider's 16 and the reset's 16 of the input choppers) sits between 0.3 V and 3.0 V at the operating point, or when a drive is not at its phase-0 rail.

* Every cap_cmim holds 55 mΩ in series, so S carries 21 branches of 18 S whose only way out is a pseudo-resistor of about 10⁻¹⁴ S, and Newton never settles. Noiseless 3 GΩ resistors across the six pseudo-resistors give S, M and R a DC path. Between 1 GΩ and 10 GΩ they move the figure by at most 0.03 nV/√Hz.
* ngspice's fallback, an operating point by transient, left M near 0.35 V and gave 346 nV/√Hz. It is turned off, so a failed operating point fails the run.
* At ss_cold the long-channel divider in reset leaves pivots below SPARSE's defaults, and every operating-point method failed, with the divider alone as well. pivtol = 10⁻³⁰ and pivrel = 10⁻⁶ let it converge at every corner, and the tt figure does not move (45.1157 nV/√Hz either way). KLU converges too, but ngspice runs no ``.noise`` with it.
* signoff warns that a fully-on switch of another kit reads negative thermal noise. The kit's sg13_hv switches here do not: every chopper switch's noise is 4kT·R_on within 1 %, and no figure is negative or NaN.

Before the servos the figures were 45.12 nV/√Hz at tt, 39.97 at ss_cold and 50.08 at ff_hot, both channels (signoff run signoff/ccia.toml). The first servo's figures (46.21 to 51.99) came from operating points with its integrators latched at 3.19 V to 3.24 V and are struck.

With the reset sequence no operating-point method reached the block's DC state by itself: gmin and source stepping failed at tt and ss_cold, the transient fallback of 100 µs to 150 µs failed at ss_cold, and where it finished at tt it left a state whose ``.ac`` passed nothing through the input chopper (the bench read 6·10¹¹ nV/√Hz). benches/ccia/noise.py therefore reaches the operating point in three runs:

1. A transient from the discharged state, with RSTN low, the supplies rising in 10 µs as in the transient benches, the divider held in phase 0 and a 20 ns step, for 150 µs, past the power-on detector's release. Every node voltage at its end becomes a ``.nodeset``.
2. The bench deck from that node set, brought to DC by ngspice's transient operating point (``optran`` over 100 µs, then ``op``), which prints every node voltage. This run may use the fallback: it only finds the nodes.
3. The bench deck with those nodes as its node set: a plain operating point, then ``.noise``. This run is void when ngspice reaches its operating point only by the transient fallback, so the figure comes from a state that Newton converged on.

The settling transient's end alone is not close enough to the DC state, whose pseudo-resistor nodes settle over seconds: from it gmin and source stepping failed at tt and ss_cold. From the second run's nodes the plain operating point converges at every corner. The clean-clone .ci/run of commit 856fa9e gives 46.215 nV/√Hz at tt, 40.955 at ss_cold and 51.995 at ff_hot, the same on both channels, against 60, as ``signoff sim signoff/ccia.toml noise --schematic`` did on the tree before b3d77ae: the noise rows are met on the schematic at every corner. In that sim the three corners took 522 s of CPU in all (3 min 37 s on 8 cores). tests/test_noise.py compares the tt figure with the OTA's input noise from doc/ota_table.md times the noise gain, plus the pseudo-resistors, 44.4 nV/√Hz by hand, within 15 %.

With RSTN low the reset holds the integrators, and the servos' other reset switches (each virtual ground on its input, CMX on OB) stay open, because they close in the reset state only. Closed on RSTN low as well, they would tie each servo amplifier's output to a CCIA output, which is a change of the signal path.

Electrode offset
----------------

The input chopper sits ahead of Cin, so an electrode's DC offset is chopped and amplified like signal. The OTA keeps its headroom only within 0.2 V of 1.65 V on each side of Y (blocks/ccia/design_table.md), so with full signal on both channels it tolerates about 1.7 mV of offset, and the CCIA must accept ±50 mV on either channel, on both at once, and of either sign.

Each channel has a DC servo (blocks/servo), and both share one bias cell (blocks/servo_bias):

* The integrator is a fully differential symmetrical OTA (PMOS pair 80/10, NMOS mirrors 2/40, PMOS sources 12.6/40) with C_int = 4 pF per side (one 51.6 µm cap_cmim). Its output common mode is sensed by two pseudo-resistors and two 25 fF units from each output to one node, CMX, which a PMOS pair compares with a local 1.65 V (VCML).
* Its slow input resistor is one NMOS, w = 0.3 µm and l = 50 µm, in weak inversion at V_DS near 0, with its gate on RG. A replica NMOS of 152 fingers of 0.3/1 with its source on VCML sets RG from a current divided down from the OTA's bias. Every device that touches the virtual ground is an NMOS, whose junctions leak some 1.5 fA at 85 °C against 50 fA to 500 fA for a PMOS in an AVDD well.
* The integrator runs continuously, so m1·m2 of the other channel's cross term averages out within every f1 period (R13).
* Its output is chopped at f_i by a chopper cell of its own, on the divider's drives of the input chopper, and reaches S through Chp = 25 fF per side (one 4.03 µm unit, Cin/40), crossed so that the loop is negative.
* The fast-settling resistor is six sg13_hv_nmos of w = 0.3 µm and l = 10 µm in series per side (the kit's longest l), whose common gate FG is driven from DVDD by the reset: 3.3 V in the window, VSS outside it. With both ends near 1.65 V it sits in strong inversion and is linear enough over the window's swing (table below), where the weak-inversion device of the first design passed 0.19 nA one way and 51 µA the other at ±0.2 V (R19).
* While the reset holds the integrators (RST), two switches short the C_int, and in the reset state (RS) three more join each virtual ground to its input and CMX to OB. Without the last three the input pair's gates rose with AVDD at power-up, the pair turned off, and the integrator latched with both outputs at 3.21 V to 3.24 V, which every earlier bench shows.

The servo bias starts within the reset (R18). The replica's gate RG sees picoamperes, so while the power-on detector holds (its signal PU, on AVDD) a source follower lifts RG and a current sink pulls PB low, so that RG starts above its level and the replica bleeds it down. benches/ccia/startup.py runs the bias, the reset, both servos and the OTA that biases them with AVDD, DVDD and RSTN rising in 10 µs and CLK held still, and gives the time from which each node stays within 5 % of its DC level, from an operating point of the same circuit with the supplies up (``signoff sim signoff/ccia.toml startup --schematic``):

.. list-table::
   :header-rows: 1

   * - node, µs from AVDD's rise
     - tt
     - ss_cold
     - ff_hot
   * - power-on detector's release
     - 52.3
     - 61.2
     - 43.3
   * - VBP (the OTA's bias)
     - 9.8
     - 9.8
     - 9.7
   * - VCML and NV3
     - 11.5
     - 13.0
     - 23.8
   * - NV1
     - 10.2
     - 11.1
     - 8.8
   * - NB
     - 7.2
     - 7.5
     - 6.8
   * - PB
     - 52.3
     - 61.1
     - 43.3
   * - PUB
     - 52.5
     - 61.4
     - 43.5
   * - RG
     - 60.0
     - 68.7
     - 53.1
   * - margin to the earliest end of the reset state
     - 92.3
     - 92.5
     - 90.2

The reset state holds at least one whole f1 period (100 µs) after the power-on detector releases (below), so every node comes within 5 % of its DC level 90 µs or more before the reset state ends. The integrator outputs and CMX sit within 5 % from 9.6 µs on.

``signoff sim signoff/ccia.toml fast_resistor --schematic`` measures the fast resistor from the servo's own netlist (benches/ccia/fast_resistor.py), at 0 V across it and at ±0.25 V with one end at 1.65 V and its gate at 3.3 V:

.. list-table::
   :header-rows: 1

   * - fast resistor, MΩ
     - tt
     - ss_cold
     - ff_hot
   * - R at 0 V
     - 2.58
     - 2.65
     - 2.55
   * - R at +0.25 V
     - 3.43
     - 3.81
     - 3.21
   * - R at −0.25 V
     - 2.05
     - 1.98
     - 2.10

The resistance is 25 % to 44 % higher at +0.25 V than at 0 V: the end at 1.65 V is then the source, and with the gate at 3.3 V and the bulk at VSS its V_DSsat is only about 0.55 V, whatever the device's size. The plan's own figures (8.3 MΩ to 9.8 MΩ at 0 V, 6.9 MΩ to 11.9 MΩ at ±0.25 V) span the same range. tests/test_fast_resistor.py compares R at 0 V with 1/(gm + gmb + gds) from the gm/ID table at the same bias, scaled by W/L, within 30 % (1.05 times the simulated figure at tt for the ten-device chain that the sizing started from).

The reset sequence
------------------

The power-on reset (blocks/por) starts on AVDD: a mirror of the OTA's bias charges 0.5 pF, and the power-on detector holds until the charge passes an inverter's threshold, 52 µs at tt, 61 µs at ss_cold and 43 µs at ff_hot after AVDD starts to rise (startup bench). It times a fixed interval from AVDD's rise and does not sense AVDD's level, so the sequence below runs as described only when AVDD and DVDD rise together within 10 µs, as in every bench: with a 1 ms ramp it runs while AVDD is still rising, and with RSTN tied to DVDD a DVDD that rises after the detector's release runs no sequence. The rest of the cell is DVDD logic in l = 2 µm devices like the divider's: a ripple counter of four toggle stages on C1X, which the detector or RSTN low clears, four latches and the gates below.

.. list-table::
   :header-rows: 1

   * - state
     - starts
     - S
     - M
     - input choppers
     - integrators
     - fast resistor
   * - power-on reset
     - AVDD's rise
     - on Y, R on S
     - on S
     - both plates of each channel on IN_iP
     - held
     - off
   * - RSTN low
     - RSTN's fall
     - free
     - free
     - phase 0, frozen by the divider
     - held
     - off
   * - reset state
     - the later of the detector's release and a rise of RSTN with DVDD already up
     - on Y, R on S
     - on S
     - both plates of each channel on IN_iP
     - held
     - off
   * - window, gain 10
     - the second fall of C1X after that
     - free
     - on S
     - chopping
     - integrating
     - on
   * - after the window
     - the eighth fall of C1X
     - free
     - on S
     - chopping
     - integrating
     - off
   * - normal operation
     - the end of the hold after the ninth fall of C1X
     - free
     - free
     - chopping
     - integrating
     - off

* The reset state ends on the second fall of C1X after the later of the two releases, so it lasts between one and two f1 periods, at least one whole period after the detector's release wherever that falls in the divider's cycle. A release by RSTN restarts the divider, so there the reset state lasts two periods (200 µs). The window then lasts six f1 periods, the fast resistor turns off, and M leaves S one period later (R20, R24).
* M leaves S at the end of the output choppers' hold (the divider's O1SB and O1XB both high), 1.5 µs after a chopper edge. Released on the edge itself, M took the edge's transient on S with it: ±46 mV on M at tt with 50 mV on channel 1, and Y stood 0.4 V per side off its level afterwards.
* In the reset state the P half of each input chopper closes both ways (AP to BP and AP to BN) and the N half opens, so both plates of a channel sit on IN_iP and each Cin holds the mean of its two phases without a differential charge (R23). The two inputs of a channel are never joined: the N half opens before the P half closes and closes after it opens, from two versions of the reset state four inverters apart, and the split refuses a replay in which a straight switch of one half and the crossed switch of the other could conduct together. Every one of the eight drives is a single NAND or NOR of a divider drive and the reset state, so each adds the same one gate delay in normal operation.
* RSTN low changes nothing of the signal path but the divider's phase and the integrators' hold, so the noise bench sees the circuit in use.

The split replays the reset like the divider. Its part runs the reset, the replayed divider and the OTA that biases it with the bench's own supply ramp, for 13 divider periods after RSTN rises, with gear integration at the divider's 20 ns step. An output that holds over the last two periods is replayed once and held. The input choppers' drives follow the divider, so each must repeat the divider's period over the last two, and its replay repeats its last period, on the divider's own repeat.

Every transient bench starts its tones at 1 ms, after M has left S (about 0.92 ms), and voids its run, naming the node, when at the window's opening an integrator output lies within 0.3 V of a rail or a bias node (VCML, RG, PB, NB) more than 5 % from its level at the run's end, or when a bias node still moves by more than 1 % over the run's last millisecond (benches/ccia/servo_state.py, tests/test_servo_state.py).

The offset bench
----------------

benches/ccia/offset.sp, run by offset.py, is the tone bench with 50 mV on channel 1, on channel 2 and on both, at both signs, present from the start so that the servos capture it in their window, as at power-up. For every case it prints both gains, Y's largest excursion per side in the window and after it, and the input offset that the window leaves, the mean differential output over the last f1 period of the window over the window's gain of 10 (the other channel's cross term sums to zero over every f1 period). It fails when a case did not run.

The figures are from the clean-clone .ci/run of commit 856fa9e (``signoff run signoff/ccia.toml``, the logs of the offset bench):

.. list-table::
   :header-rows: 1

   * - case, corner
     - gain_ch1, dB
     - gain_ch2, dB
     - Y in the window, V
     - Y after it, V
     - offset left, channel 1 / 2, µV
   * - +50 mV on channel 1, tt
     - 39.739
     - 39.750
     - 0.310
     - 0.250
     - 150 / 0
   * - +50 mV on channel 1, ss_cold
     - 39.762
     - 39.775
     - 0.307
     - 0.264
     - 171 / 0
   * - +50 mV on channel 1, ff_hot
     - 39.691
     - 39.696
     - 0.318
     - 0.278
     - 310 / 0
   * - −50 mV on channel 1, tt
     - 39.748
     - 39.742
     - 0.316
     - 0.243
     - 148 / 0
   * - −50 mV on channel 1, ss_cold
     - 39.780
     - 39.767
     - 0.308
     - 0.273
     - 169 / 0
   * - −50 mV on channel 1, ff_hot
     - 39.687
     - 39.687
     - 0.313
     - 0.268
     - 309 / 1
   * - +50 mV on channel 2, tt
     - 39.743
     - 39.753
     - 0.337
     - 0.283
     - 1 / 250
   * - +50 mV on channel 2, ss_cold
     - 39.772
     - 39.809
     - 0.332
     - 0.287
     - 0 / 318
   * - +50 mV on channel 2, ff_hot
     - 39.690
     - 39.689
     - 0.342
     - 0.291
     - 1 / 382
   * - −50 mV on channel 2, tt
     - 39.743
     - 39.736
     - 0.338
     - 0.279
     - 0 / 250
   * - −50 mV on channel 2, ss_cold
     - 39.772
     - 39.745
     - 0.334
     - 0.282
     - 0 / 320
   * - −50 mV on channel 2, ff_hot
     - 39.689
     - 39.691
     - 0.343
     - 0.286
     - 0 / 382
   * - +50 mV on both, tt
     - 39.739
     - 39.763
     - 0.604
     - 0.397
     - 151 / 249
   * - +50 mV on both, ss_cold
     - 39.764
     - 39.810
     - 0.685
     - 0.408
     - 173 / 320
   * - +50 mV on both, ff_hot
     - 39.672
     - 39.640
     - 0.543
     - 0.401
     - 301 / 383
   * - −50 mV on both, tt
     - 39.747
     - 39.736
     - 0.601
     - 0.392
     - 150 / 250
   * - −50 mV on both, ss_cold
     - 39.782
     - 39.740
     - 0.683
     - 0.392
     - 174 / 321
   * - −50 mV on both, ff_hot
     - 39.563
     - 39.707
     - 0.542
     - 0.396
     - 309 / 381

Every gain of every case lies within its row at every corner, the least 39.563 dB (channel 1, −50 mV on both, ff_hot) and 39.640 dB (channel 2, +50 mV on both, ff_hot). Those two cases moved by 0.12 dB and 0.06 dB when the replays were written out on one grid (see "Run time"): with 50 mV on both channels Y swings past the OTA's headroom, and their gains depend on where each edge falls. Two targets of the plan are missed and stay listed:

* The window leaves 148 µV to 310 µV on channel 1 and 249 µV to 383 µV on channel 2 against 0.1 mV. The servo has settled by then (its output holds from about 600 µs on), so the figure is not the window's length but the integrator amplifier's DC gain: the output it must hold, Cin/Chp times the offset (2 V for 50 mV), needs its input to stand V_servo/A_int off zero, and OUT carries that. An A_int of about 62 dB at tt and 56 dB at ff_hot gives 2 V/(A_int·10) at the input, the figures above. After M leaves S the same input error stands at a gain of 100: the low-passed output of the offset cases sits 3.5 mV to 6.6 mV off zero at tt and 22 mV to 24 mV at ff_hot over the FFT window, against 0.7 mV in the tone bench, and only the slow loop (about 4 s at ff_hot) moves it. An integrator amplifier some 20 dB higher in gain at every corner (cascoded or stacked output devices within the 0.65 V to 2.65 V that its outputs must reach) is the fix, and it belongs with the recovery runs of issue 18, whose 10 mV at 1 s it decides.
* Y moves 0.31 V to 0.34 V per side in the window with 50 mV on one channel and 0.54 V to 0.68 V with 50 mV on both, against 0.3 V. At a gain of 10 the offset alone is 0.25 V per side, and the two channels' offsets add in the phases in which their choppers agree, so 50 mV on both cannot stay within 0.3 V at a gain of 10. The rest is the spike at each chopper edge: the servo's chopper runs on the divider's drives and the input chopper one gate later on the reset's, so for a few nanoseconds S carries the servo's charge alone. With the servo's chopper on the reset's drives too, a 2 ms run of the case ch1_plus at tt (outside CI) took the spikes late in the window from 0.087 V to 0.054 V but left the window's peak at 0.31 V, so the design keeps the divider's drives there. The gains are met in every case.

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
     - 20.3
     - 57.7
     - 10.2
   * - τ_int·C_int per side, pF·s
     - 81.2
     - 254
     - 36.9
   * - corner with gain_ch2 at 40.33 dB, Hz
     - 0.020
     - 0.0072
     - 0.040
   * - noise at 10 Hz, µV/√Hz, differential
     - 1.17
     - 0.91
     - 1.49
   * - of which the input resistors
     - 0.35
     - 0.16
     - 0.69
   * - the resistors over √(4kT/(τ_int·C_int))/(2πf)·√2
     - 1.09
     - 1.02
     - 1.32
   * - supply rejection at 1 kHz with 2 V held, .ac, dB
     - 94.3
     - 81.9
     - 74.6
   * - the same by transient, dB
     - 94.3
     - 82.8
     - 74.6

The corner and τ_int·C_int meet their budgets at every corner, the latter by 9 % at ff_hot. The supply rejection is 26 dB or more above its 48 dB. The new bias moved τ_int by +11 % at tt, +20 % at ss_cold and +6 % at ff_hot against the first design (18.3 s, 48.2 s and 9.63 s). servo_psrr.sp holds FG at 0 V, because with the fast resistor on for its first 300 µs the bench's stand-in loop was unstable. The noise misses its 0.5 µV/√Hz: the resistors alone are within it, but the integrator amplifier's flicker noise adds about 1 µV/√Hz (the NMOS mirrors 0.5 µV each, the CMFB pair's outputs 0.4 µV, the input pair 0.3 µV at tt). Chopping the integrator's amplifier, or mirrors several times larger, would bring it down. At ff_hot the resistor's own noise is 32 % above 4kT·g, because some 10 fA of junction leakage flows through it and puts more than U_T across it. tests/test_servo.py runs both benches at tt and holds the noise ratio within 20 % and the two supply rejections within 3 dB.

No layout exists yet, so the area is an estimate from the drawn sizes: the two servos add 10,700 µm² of cap_cmim (C_int is 8 pF a servo) and about 6,900 µm² of gate area (the input pairs 3,200 µm², the output sources 2,000 µm², the replica 46 µm², the fast resistors 72 µm²), some 17,000 µm² before routing. On the plan's 25,000 µm² to 35,000 µm² for the rest, the block would come to 42,000 µm² to 52,000 µm², at or past its 50,000 µm² stretch row.

Two things of the servo are not built: the recovery runs (issue 18) and the quiet bench with offset (issue 21).

The netlist check now misses one case: the reset's M to S switch is a DC path to konlay's floating-net check, so a missing M to S pseudo-resistor is no longer flagged (a listed miss in tests/test_ccia.py, beside a case that removes the switch too).

Low-pass ahead of the VGA
-------------------------

The cross term of the other channel leaves the CCIA as a square wave at f1 with no baseband content. It must be removed by a real low-pass between each CCIA output and its VGA, not by the bench's s_xfer element, because the VGA sits ahead of any later filter (see the VGA notes). The filter belongs to the VGA block, so the OUT pins and the gain rows measured on them do not change. Each OUT pin sees at most 0.2 pF of it: a larger load would slow Y beyond the hold window and raise (G1 − G2)/G1 past its row.
