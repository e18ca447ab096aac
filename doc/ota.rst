OTA
===

The CCIA's OTA is a fully differential, cascoded current-reuse amplifier with a continuous-time CMFB and its own constant-gm bias. Its schematic is blocks/ota/ota.sch, drawn with the kit's symbols, and its netlist blocks/ota/ota.spice is written by xschem (``make netlists``). ``make benches`` characterises it at tt, ss_cold and ff_hot and writes doc/ota_table.md, which sets every figure beside the sizing's.

Circuit
-------

.. list-table::
   :header-rows: 1

   * - group
     - devices
     - notes
   * - input pairs
     - XMP1, XMP2 (w = 200 µm, l = 1 µm), XMN1, XMN2 (w = 256 µm, l = 1 µm)
     - both gates of a side on S; the PMOS pair's well on AVDD
   * - cascodes
     - XMPC1, XMPC2 (w = 112 µm, l = 2 µm), XMNC1, XMNC2 (w = 128 µm, l = 8 µm)
     - see the Y to S coupling below
   * - tails
     - XMPT (29 reference currents), XMNT (24) and XMNT2 (CMFB, about 5)
     - XMNT2 carries about 2 µA of the NMOS side's 14.5 µA, as the CMFB sets it
   * - cascode bias
     - XMPD, XMNS; XMND, XMPS
     - one diode from each tail node, so each input device's VDS follows its own tail
   * - CMFB
     - XMC1 to XMC4, XMCT1, XMCT2, XMCL1, XMCL2, XMCM, XMCD
     - two NMOS pairs compare OUTP and OUTN with VCM, so the outputs see gates only
   * - bias
     - XMB1 to XMB4, XMBP, XMBD, XRB (rppd, 0.5 µm by 186 µm)
     - constant-gm, K = 4, 0.5 µA at tt
   * - start-up
     - XMSA, XMSB, XMSC
     - XMSA draws about 20 nA from AVDD and pulls the bias up until XMSB takes over
   * - common-mode reference
     - XMV1 to XMV4
     - four equal diode-connected PMOS, each in its own well, give VCM = AVDD/2

Benches
-------

The benches are plain ngspice decks in benches/ota/ with the kit's models at each corner. Every bench loads the OTA as the CCIA does: the T-bridge, both output choppers' switches (20 fF) and both 0.2 pF pins on each Y. Noiseless 1 TΩ resistors stand in for the pseudo-resistors, because at ss_cold the real ones exceed 10¹⁵ Ω and the operating point would be set by leakage, not by the circuit.

* op: the operating point in the closed loop, the AVDD current and the headroom of every device of the stack. The cascodes' headroom is taken at Y ± 0.2 V, the full swing with both channels and the cross term.
* loop: the open-loop gain with the loop closed at DC only (1 F couplings and 1 TΩ returns), so S sits at the output common mode, as in the CCIA. The loop gain is this gain times β from the bridge and the measured Cp.
* step: a 2 mV differential step on channel 1's Cin, with channel 2's Cin at rest. τ is fitted to the log of the error between 60 % and 2 %.
* offset: the same with a 40 mV step, which is what 20 mV of electrode offset on channel 1 becomes at each chopper edge (case C1 of doc/design_review.rst).
* noise and otanoise: ``.noise`` of channel 1 in the closed loop, and of the OTA alone.
* cmfb: 1 µA pushed into both outputs for 2 µs. The overshoot after release stands for the CM loop's phase margin.
* startup: AVDD ramps from 0 V to 3.3 V in 10 µs.

Results
-------

Every row with a limit in doc/ota_table.md is met at every corner but one, a listed miss: 20 mV of electrode offset moves Y by 0.74 V to 0.92 V instead of 4 V, because nothing yet removes the offset (case C1, doc/ccia.rst). These are the findings that changed the design or that the next issues must keep in mind.

* With 2 µm NMOS cascodes, channel 1's closed-loop gain was 0.44 dB low. The input devices' Cgd couples S to the cascode sources, which follow Y divided by the cascode's own gain. At l = 2 µm the NMOS cascode's own gain was too low, and this coupling came to about 0.3 fF from Y to S, more than the whole 0.2 fF budget (R5). At l = 8 µm the gain is within 0.2 dB of 40 dB at every corner.
* The long NMOS cascodes put a pole near 10 MHz at their sources, so the unity-gain frequency is half the sizing's. The loop crosses over near 0.33 MHz with 88° of phase margin, far below that pole.
* The NMOS input device has the least headroom: 49 mV at ss_cold. Its cascode has 85 mV at ff_hot with Y at 1.45 V. The NMOS side has about 200 mV in all at ff_hot, and the diode that sets VCN splits it.
* The CM loop overshoots by 17 % at most, after the CMFB pairs were narrowed from 2 µm to 1 µm (32 % before).
* The output common mode sits 15 mV to 40 mV below VCM, because the CMFB's gain is finite.
* The systematic (G1 − G2)/G1 from the measured τ is 0.13 % at ss_cold, against 0.3 %.
* Noise at 10 kHz, referred to channel 1's input, is 43.7 nV/√Hz at ff_hot before the pseudo-resistors. The sizing adds 9.6 nV/√Hz for them at ff_hot, which gives about 45 nV/√Hz.

Each kind of figure is checked once in tests/test_ota.py: the measurement functions on known responses, the GBW against gm/(2π·C_L) from the sizing, τ against 1/(2π·β·GBW), and the reference current against n·UT·ln K/R.
