CCIA notes
==========

These notes hold the rules we add to the CCIA plan. Each rule is checked by a bench row of our own once the part is built. Until then the case stands in signoff/pending.

Electrode offset
----------------

The input chopper sits ahead of Cin, so an electrode's DC offset is chopped and amplified like signal. Without a servo, 20 mV of offset on one channel puts a ±2 V differential square wave on Y. The shared OTA cannot swing that far, so it clips and both channels are lost.

* The CCIA must accept an electrode offset of ±50 mV on either channel, on its own or on both at once.
* Each channel gets a DC servo loop that feeds the offset back ahead of the OTA, with a high-pass corner below 1 Hz at every corner. Its noise is counted in the 60 nV/√Hz budget.
* The tone and crosstalk benches are run again with the full offset on channel 1 and then on channel 2. The rows must hold in every case, and Y must stay within the OTA's linear output range.

Low-pass ahead of the VGA
-------------------------

The cross term of the other channel leaves the CCIA as a square wave at f1 with no baseband content. It must be removed by a real low-pass between each CCIA output and its VGA, not by the bench's s_xfer element, because the VGA sits ahead of any later filter (see the VGA notes).
