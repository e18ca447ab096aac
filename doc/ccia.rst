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

S, M and R reach the rest of the circuit only through pseudo-resistors of 10¹³ Ω and more. ngspice's operating point then leaves them wherever its current tolerance stops it: in one run M sat at 0.38 V while S sat at 1.61 V, and the gain collapsed because the M to S pseudo-resistor conducted with 1.2 V across it. The benches therefore start these six nets at 1.65 V with ``.ic``, which is where the loop holds them in steady state. The power-on reset of the plan (unity gain and M joined to S) will make this the circuit's own starting point.

With 1 TΩ ideal returns in place of the pseudo-resistors, S settles 63 mV above Y. Some current of about 60 fA leaves S, and across 3·10¹³ Ω at tt it would move S far from Y's level in steady state. We have not found its source yet. It matters for the servo and the reset, not for a 6 ms bench that starts at the right level.

Starting S at 1.65 V on both sides is right only for an OTA without offset. In the 40 mismatch samples of the tone bench, channel 1's gain lies between 14.6 and 39.7 dB (median 27.0 dB), and only 2 samples keep it within the row. In sample 1, Y starts at 1.20 V and 2.47 V with S held at 1.65 V on both sides, so the OTA's own offset times its open-loop gain puts Y far outside the 0.2 V it may swing, and it stays there for the whole run (a rerun of that sample's analog deck with Y and S saved, kept out of the repository). The mismatch row therefore stays open: 3σ of (G1 − G2)/G1 is 7.47 % against 1.5 % in the clean-clone .ci/run of commit e2f3d8b (7.41 % in an earlier local signoff run, whose samples gave the gains above). The power-on reset of the next issue joins S to Y during the reset (R15), which starts S at the OTA's own level.

Simulating the divider
----------------------

The kit's PSP103 build and ngspice 45 do not carry a fast latch through a clock edge. The first divider, with 0.4 µm and 0.45 µm devices, stopped with "Timestep too small" on its clock buffer at every maximum step we tried, down to 1 ns. tests/test_divider.py keeps one six-NAND toggle stage as the reproducer. The same stage with l = 2 µm runs, so the divider (blocks/divider) now has l = 2 µm on all 228 devices, with the same circuit and widths: six toggle stages with transmission-gate flip-flops, f2 resampled on CLK for the hold (f2 XOR its copy one CLK later, so the hold has no glitch), the output choppers' states retimed half a CLK period into the hold, and NOR pairs that keep the input choppers' switches from conducting together. At a 20 ns maximum step it counts right at all three corners: 250 µs take 83 s at tt, 84 s at ff_hot and 139 s at ss_cold on one thread, with f2 edges every 16.00 CLK periods, f1 edges every 32.00 and a hold of 0.99 CLK periods after every f2 edge. The hold opens the output choppers 6 ns after the input choppers move.

A 6 ms run of the whole block at a 20 ns step would take well over ten minutes, and the 640 kHz clock alone sets most of the time points of a tone run. The tone and xtalk benches therefore simulate the block in two parts (benches/ccia/partition.py, a command bench of signoff/ccia.toml):

* The divider part runs the divider cell of the netlist under test, loaded by the four choppers with their analog terminals at 1.65 V, from CLK and RSTN as the bench deck gives them, for 152 CLK periods after RSTN rises, with a 20 ns maximum step. At sf_cold its operating point failed by every method until SPARSE's pivot bounds were lowered (pivtol = 10⁻³⁰, pivrel = 10⁻⁶), as in the noise bench.
* The period P of the outputs is read from two like edges of C1S and must be a whole number of CLK periods. The repeat starts in the middle of the first long edge-free stretch after the first edge (within 90 % of the longest, on a 0.5 ns grid). Every output edge after that start must come again P later within 2 ns, and every edge after the first P must have come P earlier, or the run fails.
* The analog part runs the bench deck on the same netlist with the divider cell replaced by PWL sources that replay each output, each edge as its 10 %, 50 % and 90 % crossings on the 0.5 ns grid, repeated from the start with ngspice's r=. Their levels scale with v(DVDD). A replay in which both NMOS or both PMOS switches of one chopper side could conduct at once is refused. CLK is held still there, because nothing but the divider reads it.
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

The figures are 45.12 nV/√Hz at tt, 39.97 at ss_cold and 50.08 at ff_hot, both channels (signoff run signoff/ccia.toml). tests/test_noise.py compares the tt figure with the OTA's input noise from doc/ota_table.md times the noise gain, plus the pseudo-resistors: 44.4 nV/√Hz by hand.

Electrode offset
----------------

The input chopper sits ahead of Cin, so an electrode's DC offset is chopped and amplified like signal. Every chopper edge steps the input by twice the offset, and Y would have to swing by twice the gain times that. The OTA keeps its headroom only within 0.2 V of 1.65 V on each side of Y (blocks/ccia/design_table.md), so with full signal on both channels it tolerates about 1.7 mV of offset. The OTA bench shows the case: 20 mV on channel 1 moves Y by 1.56 V instead of 4 V at tt (doc/ota_table.md).

* The CCIA must accept ±50 mV of electrode offset on either channel, on both at once, and of either sign.
* Each channel gets a DC servo loop that integrates its own demodulated output and feeds the offset back through a capacitor Chp on each S. Chp must be at least Cin/54 so that the servo's output stays within 0.3 V to 3.0 V per side. We take Cin/40 (25 fF), which moves 1/β from 278 to 283 at ff_hot.
* The servo's high-pass corner, Chp/(2π·Cfb·τ_int), must be below 1 Hz at every corner, so the integrator's time constant must be at least 0.4 s. The hp_corner row judges this corner.
* The servo's noise is counted in the 60 nV/√Hz budget. Its white noise enters through Chp/Cin and adds about 1 nV/√Hz at 10 kHz. Its flicker noise lands in the signal band after demodulation, so it gets a budget of its own: at most 0.5 µV/√Hz at 10 Hz at the servo output, which adds about 12 nV/√Hz at the input.
* The tone and crosstalk benches are run again with the full offset on channel 1, on channel 2 and on both, at both signs. The rows must hold in every case, and Y must stay within 0.2 V of 1.65 V per side.

A servo built from the pseudo-resistors cannot settle in time at ss_cold, where they exceed 10¹⁵ Ω. The integrator is therefore a switched-capacitor one clocked from the divider, whose corner is set by a capacitor ratio, or it is reset as below.

Recovery after power-up
-----------------------

S, M, the servo's integrator and the VGA's inputs are set only by pseudo-resistors or by integrators. At ss_cold S alone takes over an hour to find its DC level (blocks/ccia/design_table.md).

* A power-on reset, made inside the block from the rise of AVDD, closes a switch from each of these nodes to the common mode for a fixed time. After it every output must be within 10 mV of its final level in 1 s at every corner.
* RSTN must not drive these switches. The noise bench holds RSTN low to freeze the choppers in phase 0, and a reset S would be a different circuit from the one in use.

Low-pass ahead of the VGA
-------------------------

The cross term of the other channel leaves the CCIA as a square wave at f1 with no baseband content. It must be removed by a real low-pass between each CCIA output and its VGA, not by the bench's s_xfer element, because the VGA sits ahead of any later filter (see the VGA notes). The filter belongs to the VGA block, so the OUT pins and the gain rows measured on them do not change. Each OUT pin sees at most 0.2 pF of it: a larger load would slow Y beyond the hold window and raise (G1 − G2)/G1 past its row.
