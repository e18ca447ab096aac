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
     - XMP1, XMP2 (w = 144 µm, l = 1 µm, ng = 16), XMN1, XMN2 (w = 176 µm, l = 1 µm, ng = 32)
     - both gates of a side on S; the PMOS pair's well on AVDD; cut from 200 µm and 256 µm so that 1/β stays within 300 with the true Cp (doc/sizing.rst)
   * - cascodes
     - XMPC1, XMPC2 (w = 112 µm, l = 2 µm), XMNC1, XMNC2 (w = 128 µm, l = 8 µm)
     - see the Y to S coupling below
   * - tails
     - XMPT (29 reference currents), XMNT (14) and XMNT2 (CMFB, 15 at balance)
     - every NMOS tail finger matches the bias diode XMBD, so the split lines up with XMPT and the quiet common mode sits within 4 mV of VCM
   * - cascode bias
     - XMPD, XMNS; XMND, XMPS
     - one diode from each tail node, so each input device's VDS follows its own tail
   * - CMFB
     - XMC1 to XMC4, XMCT1, XMCT2, XMCL1, XMCL2, XCF1, XCF2
     - two long PMOS pairs (w = 0.9 µm, l = 4 µm) compare OUTP and OUTN with VCM, each in its own well tied to its sources; the VCM-side diode XMCL2 drives XMNT2; XCF1 and XCF2 (26 fF each) carry the output common mode to VCMFB for the CM loop's phase margin
   * - bias
     - XMB1 to XMB4, XMBP, XMBD, XRB (rppd, 0.5 µm by 186 µm)
     - constant-gm, K = 4, 0.5 µA at tt
   * - start-up
     - XMSA, XMSB, XMSC
     - XMSA draws about 20 nA from AVDD and pulls the bias up until XMSB takes over
   * - common-mode reference
     - XMV1 to XMV4
     - four equal diode-connected PMOS, each in its own well, give VCM = AVDD/2; XCV (0.5 pF to VSS) keeps the sense pairs' source swing off this high-impedance node

Benches
-------

The benches are plain ngspice decks in benches/ota/ with the kit's models at each corner. Every bench loads the OTA as the CCIA does: the T-bridge, both output choppers' switches (20 fF) and both 0.2 pF pins on each Y. Cin and the bridge follow the corner's cap_cmim value. Noiseless 1 TΩ resistors stand in for the pseudo-resistors, because at ss_cold the real ones exceed 10¹⁵ Ω and the operating point would be set by leakage, not by the circuit.

* op: the operating point in the closed loop, the AVDD current, the output common mode against VCM and Cp. Cp is cgg of both input devices with their overlaps and their Cgd times one plus the gain from S to the input's drain.
* cp: the OTA's capacitance on S from an ``.ac`` run at 10 kHz, with S driven in antiphase and Y at AC ground. It checks the op figure.
* swing: the op bench with Y held 0.2 V above and below its common mode on each side. A current of 0.2 pA through each 1 TΩ return sets the difference, and S stays at Y's common mode. Every headroom row and the common mode at the swing come from these two runs, the worse of both. A run whose Y is not where the returns hold it is refused.
* loop: the open-loop gain with the loop closed at DC only (1 F couplings and 1 TΩ returns), quiet and with Y held at the swing. The loop gain is this gain times β from the bridge and Cp.
* step: a 2 mV differential step on channel 1's Cin, with channel 2's Cin at rest. τ is fitted to the log of the error between 60 % and 2 %. The full step starts with Y at one end of its swing and takes it to the other with 8 mV, which is both channels' chopper edges at once.
* offset: a 40 mV step, which is what 20 mV of electrode offset on channel 1 becomes at each chopper edge (case C1 of doc/design_review.rst).
* noise and otanoise: ``.noise`` of channel 1 in the closed loop, and of the OTA alone.
* cmfb: 0.1 µA pushed into both outputs for 2 µs. The overshoot after release stands for the CM loop's phase margin.
* startup: AVDD ramps from 0 V to 3.3 V in 10 µs. The current is the mean of the last 20 µs.

Results
-------

Every row with a limit in doc/ota_table.md (``make benches``) is met at every corner but one, a listed miss: 20 mV of electrode offset moves Y by 1.24 V to 1.69 V instead of 4 V, because nothing yet removes the offset (case C1, doc/ccia.rst).

* With Y held at ±0.2 V per side the output common mode stays within 5 mV of 1.65 V, and the DC gain falls by at most 2.8 dB, to 94.5 dB at ff_hot. The 8 mV step across the swing gives the 2 mV step's gain within 0.01 dB. The earlier CMFB, with NMOS pairs of 1 µm by 2 µm, steered fully at the swing and let the common mode fall by 80 mV to 100 mV in the same bench.
* The least headroom at the swing is the NMOS input's, 47.5 mV at ss_cold, set by the diode XMND that biases VCN. The NMOS cascode keeps 106 mV at ff_hot.
* Cp is 759 fF to 783 fF with the overlaps and the drain's gain, within 1 % of the ``.ac`` run. cgg alone gave about two thirds of it. 1/β is 296 at ff_hot against 300.
* With 2 µm NMOS cascodes, channel 1's closed-loop gain was 0.44 dB low. The input devices' Cgd couples S to the cascode sources, which follow Y divided by the cascode's own gain. At l = 8 µm the gain is within 0.2 dB of 40 dB at every corner.
* The long NMOS cascodes put a pole near 10 MHz at their sources, so the unity-gain frequency is half the sizing's. The loop crosses over near 0.3 MHz with 88° of phase margin, far below that pole.
* The CM loop overshoots by 13 % at most with a 0.1 µA push.
* The systematic (G1 − G2)/G1 from the measured τ is 0.13 % at ss_cold, against 0.3 %.
* Noise at 10 kHz, referred to channel 1's input, is 48.1 nV/√Hz at ff_hot before the pseudo-resistors. The sizing adds 9.6 nV/√Hz for them at ff_hot, which gives about 49 nV/√Hz. The smaller input pair raised it from 45.1 nV/√Hz, because flicker noise dominates at 10 kHz.
* The AVDD current is 24.1 µA at ff_hot.

Each kind of figure is checked once in tests/test_ota.py: the measurement functions on known responses, Cp against the ``.ac`` run within 5 %, the GBW against gm/(2π·C_L) from the sizing, τ against 1/(2π·β·GBW) within 5 %, and the reference current against n·UT·ln K/R.
