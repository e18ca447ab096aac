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
     - static flip-flops in sg13_hv devices on DVDD, drawn but not yet simulated through (see below)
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

The divider in simulation
-------------------------

No transient of the divider finishes. Every run of benches/divider/divider.sp stops within a few clock edges after RSTN rises, with "Timestep too small" on the node nearest the clock input (``clkb``), and so does every tone run of the CCIA (signoff/pending). What was tried:

* flip-flops with transmission gates (blocks/divider, 228 devices), with clocked inverters, and fully static six-NAND flip-flops with no transmission gate (256 devices, a scratch netlist). All fail in the same way, always at the logic driven from CLK.
* integration and tolerances: gear of order 1 and 2, xmu, trtol, reltol down to 1e-4, abstol, vntol, chgtol, rshunt, gmin up to 1e-9, the relaxed set suggested for the kit's transients, and another linear solver.
* the clock: edges from 1 ns to 50 ns, a sine, a series resistor, and a four times stronger clock buffer.
* 2 fF on every node of the divider, as a diagnosis only. The run then fails later (at 33 µs).
* the models: gate and bulk resistance taken out of the model cards, and PSP103 rebuilt from the kit's Verilog-A with its induced-gate-noise network removed. Neither moves the failure.

Inverter chains of the same devices run at 640 kHz without trouble, and a single toggle stage alone passes at ss_cold and ff_hot and fails at tt. A maximum time step of 1 ns lets the divider run (12 µs at tt in 29 s on one thread), and 3 ns does not. Larger steps are accepted although they carry a latch across its decision, which suggests that the step control does not see the devices' own charges. At 1 ns a 6 ms run would take hours, so this is no way out. tests/test_divider.py keeps one six-NAND toggle stage (tests/cases/divider/toggle_stage.spice) as the reproducer: it toggles on every rising edge with a 1 ns step, and its run with a 1 µs step stops at a clock edge, a listed miss. The same stage with ngspice's built-in BSIM4 model in place of the kit's devices runs with the 1 µs step and toggles on every edge, which points at the kit's PSP103 build under ngspice rather than at the circuit. Device size matters: the same stage with l = 1 µm or 2 µm on every device, or with three times the width, runs 200 µs at every corner with the 1 µs step. A whole six-NAND divider with l = 2 µm (a scratch netlist, 256 devices) then runs 250 µs at every corner, with no two switches of a chopper on at once, the reset state right and a hold of 1.55 µs after each f2 edge, but its counter miscounts (f2 shows extra edges at ss_cold and ff_hot), and 250 µs take about 12,000 timepoints and 63,000 iterations. A 6 ms tone run with it would take about half an hour. A divider the benches can afford must therefore be both long-channel and far cheaper, or the plan must judge the analog rows with the divider modelled. The failure therefore lies in how ngspice and the OSDI build of PSP103 handle a regenerative latch flipping next to a clock edge. The next step is to take this reproducer to the simulator's and the kit's maintainers, or to find a divider whose time steps the bench can afford.

Run time
--------

With the divider replaced by ideal sources, one 6 ms tone run takes about 130 s on one thread. The kit's PSP103 costs about 3.6 µs per device per Newton iteration, and the divider's 228 devices would nearly quadruple the cost of every iteration. The clock edges already set the time step (about 21,000 points per millisecond), so a run with the divider would take at least 5 to 8 minutes if it converged at today's steps, and the long-channel divider that does converge needs about half an hour. The 43 tone runs of the specification would then take between 4 and 20 hours on one core, far beyond CI's 60 minutes on 2 cores. doc/ccia_ideal_divider.md gives the figures and run times of the design run with the ideal divider.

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
