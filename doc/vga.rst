VGA notes
=========

These rules are added to the VGA plan. The VGA is built after the CCIA layout, so each case stands in signoff/pending until its bench runs on the extracted VGA.

Input swing with the cross term
-------------------------------

With 4 mVpp on both channels, OUT1 carries its own ±200 mV and a ±200 mV cross-term square wave. At 18 dB that would ask ±3.2 V differential of the VGA, which no OTA on 3.3 V delivers linearly. Clipping there makes channel 1's gain depend on channel 2's signal, and no later filter can undo it.

* Each CCIA output drives its VGA through a real low-pass that attenuates the cross term at f1 by at least 20 dB.
* The CCIA is simulated driving the VGA at 18 dB with 4 mVpp on both channels. Channel 1's gain must move by less than 0.1 dB when channel 2's signal is switched on.

High-pass corner
----------------

The VGA amplifies demodulated baseband, so its pseudo-resistor and feedback capacitor set a real high-pass corner. The CCIA's 32 GΩ at ff_hot would give 50 Hz with a 100 fF feedback unit.

* The corner must be 1 Hz or less at ff_hot for every gain code, which needs about 1.6 TΩ at 85 °C with a 100 fF unit.
* At ss_cold the corner must not fall below 0.01 Hz, so that the output recovers from a step with a time constant of 16 s at most. The pseudo-resistor's bias structure is chosen to meet both.
* Both are simulated on the extracted VGA.
