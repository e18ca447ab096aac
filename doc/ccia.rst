CCIA notes
==========

These notes hold the rules we add to the CCIA plan. Each rule is checked by a bench row of our own once the part is built. Until then the case is named in signoff/pending. A fresh reviewer worked numbers through the first version of these rules, and the changes that review asked for are in.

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
