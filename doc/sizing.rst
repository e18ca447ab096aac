CCIA sizing
===========

The CCIA's budgets are computed by ``blocks/ccia/sizing.py`` from device tables that ngspice writes with the kit's models. The result is ``blocks/ccia/design_table.md``, with every budget line at tt, ss_cold and ff_hot. ``make sizing`` rebuilds the tables and the design table under build/sizing, and the rebuilt check of ``signoff run signoff/ccia.toml`` fails when a committed copy differs from them.

Design
------

We size a fully differential current-reuse OTA. Each side carries one branch current through a PMOS tail, the PMOS input device, a PMOS cascode, the output Y, an NMOS cascode, the NMOS input device and an NMOS tail. Both input gates of a side sit on S, so the side's transconductance is gm_n + gm_p.

.. list-table::
   :header-rows: 1

   * - part
     - size
     - reason
   * - NMOS input
     - w = 176 µm, l = 1 µm, ng = 32 (5.5 µm fingers)
     - small enough for 1/β ≤ 300 at every corner, large enough to keep the noise at 10 kHz inside its budget
   * - PMOS input
     - w = 144 µm, l = 1 µm, ng = 16 (9 µm fingers), n-well on AVDD
     - as for the NMOS input; the body effect lifts the PMOS sources by about 0.25 V, which the PMOS cascode needs at ff_hot
   * - cascodes
     - NMOS w = 128 µm, l = 8 µm; PMOS w = 112 µm, l = 2 µm
     - DC gain near 100 dB; the long NMOS cascode keeps the input pair's Cgd from coupling Y to S (doc/ota.rst)
   * - tails
     - l = 4 µm at gm/ID = 8
     - headroom and matching
   * - bias
     - constant-gm with rppd, K = 4, 0.5 µA at tt
     - the OTA branch is 14 reference currents, and bias, cascode bias and CMFB take 9 more
   * - pseudo-resistor
     - two sg13_hv_pmos of w = 0.3 µm, l = 4 µm in series, gates on their outer nodes, bodies in the middle
     - 264 GΩ at ff_hot, eight times the 32 GΩ budget
   * - capacitors
     - 100 fF cap_cmim units: Cin 10, C1 1, C2 1, C3 8
     - as planned

The input pair was cut from w = 256 µm and 200 µm when Cp was found to be 1039 fF instead of the 668 fF of cgg alone, which put 1/β at 307 at tt and 321 at ff_hot. blocks/ota/ota.sch and ota_input_stage follow them, which ``test_input_stage_schematic_follows_the_design`` checks. Both new sizes keep the two rows of four units each, and ota_input_stage stays DRC, LVS and PEX clean in ``signoff run signoff/primitives.toml``.

How each line is computed
-------------------------

* The gm/ID tables sweep one 10 µm finger at |VDS| = 0.5 V, over VGS, five lengths and four source-to-bulk voltages. Noise comes from the PSP model's own operating-point densities (sid, sfl) and is scaled to the drawn width.
* PSP's cgg is intrinsic only, so the tables also hold the overlaps cgsol and cgdol per µm of width, the intrinsic cgd per µm², and gmb/gm. The kit scales the outer fringe inside cgsol and cgdol with the finger width rather than the total width, so it is stored apart (cfr, cfrd, about 0.12 fF per µm of finger for the NMOS and none for the PMOS). The NMOS also has a gate-bulk overlap of about 0.27 fF per µm of length on each finger, which no operating-point output but lp_cgbov reports.
* The NMOS input source sits at 1.65 V − VGS, and the PMOS source at 1.65 V + |VGS| with its well on AVDD. Both are found by iterating VSB through the tables.
* The reference follows I = n·UT·ln K / R, with n from the peak gm/ID at each corner and R from the rppd table. It moves from 0.35 µA at ss_cold to 0.67 µA at ff_hot, which matches the plan's 30 % rise.
* Cp is the capacitance of both input gates on S, with the sources (the tails) at AC ground for a differential drive and Y at AC ground. Each device gives cgg·W·L, its overlaps and fringes and the NMOS gate-bulk overlap. Its drain is the cascode's source, so it moves against S by A = gm/(gm + gmb + gds) of the cascode (with the input's own gds added), and the gate-drain part (cgd and cgdol with its fringe) is multiplied by 1 + A. A is 1.5 for the NMOS, whose long cascode runs at a low gm/ID, and 0.96 for the PMOS.
* The OTA's own noise sees Cgd only once. Its noise current flows on through the cascode into Y, and in the closed loop the branch current hardly moves, so the drain stays put. The noise gain therefore uses this smaller Cp (667 fF against 762 fF at tt). The OTA benches agree: channel noise over OTA noise at 10 kHz is 2.73 at tt against the sizing's 2.76, where the full Cp would give 2.85 (2.95, 2.98 and 3.12 with the old pair).
* The flicker corner of each input device is sfl/sid at its operating point, where the flicker density equals the thermal one.
* The load on each Y is both 0.2 pF pins through the closed output choppers, 20 fF of switches, 30 fF of OTA output and the bridge seen from Y. τ = C_L/(β·Gm), which assumes one dominant pole.
* After each f2 edge the outputs hold for one CLK period (1.5625 µs). Channel i then loses 4·τ·f_i·exp(−T_hold/τ) of its gain, and a pseudo-resistor R across Cfb loses the real part of 1/(1 − j/(k·ω·R·Cfb)) summed over the square wave's odd harmonics.
* The random 3σ of (G1 − G2)/G1 uses the kit's cap_cmim mismatch, 1 % over the square root of the unit area in µm², on the 20 units of each channel (both sides). With 10 units, as the plan counted, it would be 0.16 %.
* The input noise at 10 kHz is the OTA's differential noise, 2·(S_id,n + S_id,p)/Gm², times (2·Cin + Cp for noise + C2 leg + C_YS)/Cin, plus two pseudo-resistors a side at 4kT/R0. Tail and cascode noise is left out, because the tails carry common mode only and the cascodes are degenerated by the input devices' output resistance.
* Headroom is VDS − vdsat of each device of the stack with Y at 1.65 V ± 0.2 V, the own signal and the cross term together. The cascode bias is assumed to hold each input device 0.1 V above its vdsat at every corner.

Each kind of figure is compared once with a hand calculation or a second simulation in ``tests/test_sizing.py``: gm/ID against 1/(n·UT) from the slope of the current, gmb/gm against n − 1, one device's table noise and flicker corner against an ngspice ``.noise`` run, the gate capacitance of a 32-finger device against an ``.ac`` run, the sizing's Cp against ``benches/ota/cp.sp`` on the OTA with the input pair at the design's sizes, Cfb and β against an ``.ac`` run of the bridge alone, the settling loss against a time-stepped first-order model with the hold, the pseudo-resistor noise against 4kT/R, the pseudo-resistor loss against the design review's 3.2 % and 0.8 % at 8 GΩ, and the cap_cmim σ against 300 instances of the kit's mismatch model.

Input capacitance
-----------------

``benches/ota/cp.sp`` measures Cp on the OTA netlist. Both S nodes are driven in antiphase at 10 kHz through 1 F capacitors, 1 TΩ noiseless returns from Y set S at the closed loop's DC level, and 1 F from each Y to ground holds Y at AC ground while the CMFB sets its DC level. The current is read by a 0 V source in series with each OTA input, so the returns stay out of it. ``konlay.sizing.cp.capacitance`` turns the run into one capacitance per S node, and it refuses a run with a missing, non-finite or undriven trace.

.. list-table::
   :header-rows: 1

   * - input pair
     - corner
     - sizing
     - cp.sp
   * - 256/200 µm (schematic)
     - tt, ss_cold, ff_hot
     - 1031, 1015, 1066 fF
     - 1039, 1032, 1071 fF
   * - 176/144 µm (this design)
     - tt, ss_cold, ff_hot
     - 762, 749, 788 fF
     - 766, 760, 790 fF

The sizing is low by 0.4 % to 1.6 %. Part of that is the tables' |VDS| of 0.5 V, because the input devices run at about 0.2 V, where the NMOS cgdol is 1.6 % larger.

Results
-------

Every budget line with a limit is met at every corner except the flicker corners, which stand in the design table as a listed miss. The figures below are those of blocks/ccia/design_table.md, which ``python3 blocks/ccia/sizing.py`` wrote.

* Held with margin: the systematic (G1 − G2)/G1 (0.090 % at ss_cold against 0.3 %), the pseudo-resistor (264 GΩ at ff_hot against 32 GΩ), the AVDD current (24.8 µA at ff_hot against 30 µA), the slew time (45 ns against the 1.56 µs hold) and the loop-gain error of the 20 kHz fundamental (−0.04 dB at ss_cold against ±0.3 dB).
* Tight: the input noise (58.6 nV/√Hz at ff_hot against 60), 1/β (291 at ff_hot against the plan's 300), the gain (39.8 dB against the 39.5 dB floor, because the 0.2 fF Y to S budget costs 0.17 dB) and the NMOS cascode's headroom (116 mV at ff_hot).
* Not met, a listed miss: the flicker corner of each input device is 39 kHz to 44 kHz against a limit of 2 kHz, a fifth of f1. ``test_design_meets_every_budget`` passes over it and fails on any other line, and ``test_listed_miss_is_printed_but_a_new_failure_fails`` checks both. The corner goes as I/(W·L), and 2 kHz at 7 µA needs about 4000 µm² of gate per device, which would put about 10 pF on S. With the plan's 1 pF Cin no size that keeps 1/β ≤ 300 brings the corner below f1. The old pair had a lower corner (32 kHz) and failed 1/β.
* The flicker noise at f1 is counted in the noise line, and after demodulation a channel sees the density at f1 and its odd harmonics, which is no more than the density at f1. Shrinking the pair trades flicker noise for noise gain. In a sweep of both widths (64 µm to 320 µm) and lengths (0.5 µm to 2 µm), the lowest noise at ff_hot with 1/β ≤ 300 is 57.3 nV/√Hz.
* Not budgeted by the plan: at ss_cold the pseudo-resistor exceeds 2·10¹⁵ Ω, so S takes over an hour to find its DC level after power-up. The schematic needs a start-up reset of S and M. At ss_cold the sweep sits on a floor set by the simulator, so its resistance and noise there are bounds, not values.
* Not modelled yet: leakage of the pseudo-resistor's middle n-well to the substrate, which the MOS model leaves out, the CMFB loop, and the capacitance of the pseudo-resistors' own devices, about 1.3 fF from Y to S for a single pseudo-resistor (doc/ccia.rst). The CCIA schematic therefore takes S's DC path from Y through two pseudo-resistors with their middle node held at AC ground.
