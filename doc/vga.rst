VGA notes
=========

These rules are added to the VGA plan. The VGA is built after the CCIA layout, so each case is named in signoff/pending until its bench runs on the extracted VGA. A fresh reviewer worked numbers through the first version of these rules, and the changes that review asked for are in.

Input swing with the cross term
-------------------------------

With 4 mVpp on both channels, OUT1 carries its own ±200 mV and a ±200 mV cross-term square wave. At 18 dB that would ask ±3.2 V differential of the VGA, 0.06 V to 3.24 V on each output, which no OTA on 3.3 V delivers linearly. Clipping there makes channel 1's gain depend on channel 2's signal, and no later filter can undo it.

* Each VGA starts with a second-order low-pass that attenuates f1 by at least 20 dB and loses at most 0.1 dB up to 500 Hz, at every corner. A first-order filter cannot do both: held to 0.1 dB at 500 Hz, it gives only 10 dB at 10 kHz.
* Its input loads each OUT pin with at most 0.2 pF (see the CCIA notes).
* Even with the filter, channel 1's own signal swings each VGA output by about ±0.8 V at 18 dB. The VGA's output stage must be linear over 0.85 V to 2.45 V per side, which a single cascoded stage like the CCIA's is not.
* The CCIA is simulated driving the VGA at 18 dB with 4 mVpp on both channels. Channel 1's gain must move by less than 0.1 dB when channel 2's signal is switched on.

High-pass corner
----------------

The VGA amplifies demodulated baseband, so the resistance across its feedback capacitor sets a real high-pass corner. The CCIA's pseudo-resistor (264 GΩ at ff_hot) would give 6 Hz with a 100 fF feedback unit.

* The corner must be 1 Hz or less at ff_hot for every gain code, which needs at least 1.6 TΩ at 85 °C across a 100 fF unit.
* A pseudo-resistor cannot set it. Its resistance spreads by more than a thousandfold from ff_hot to ss_cold (konlay/sizing/tables/pseudo_resistor.csv), so with 1.6 TΩ at ff_hot the corner is already 0.009 Hz at tt. The VGA's feedback resistance is therefore a switched-capacitor or duty-cycled resistor clocked from the divider, whose value follows a capacitor ratio and the clock.
* Recovery from a step is covered by the power-on reset and its 1 s bound in the CCIA notes, not by a lower bound on the corner.
* The resistor's own noise is counted: 1.6 TΩ across 100 fF at 85 °C gives about 180 µVrms at the VGA's output over 1 Hz to 500 Hz, which is about 1.8 µVrms at the input at the 0 dB code, more than the CCIA's own 1.1 µVrms. The VGA's noise row must include it.
* Both are simulated on the extracted VGA. The CCIA's servo corner and the VGA's corner together put the chain's −3 dB point near 1.5 Hz when both sit at 1 Hz, so the hp_corner row judges the CCIA's servo only, and the VGA gets a row of its own.
