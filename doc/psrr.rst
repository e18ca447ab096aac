Supply rejection from AVDD
==========================

The psrr row puts 10 mV at 1 kHz on AVDD and reads each channel's output at 1 kHz after the s_xfer low-pass, referred to the input. This note follows every path by which AVDD can reach an output, and predicts what the bias_mirror_on_dvdd fault does to the row. The quiet bench will check both at schematic level in the OTA schematic issue. Nothing here has been simulated yet.

Between the choppers
--------------------

The OTA, its CMFB, the bias and the pseudo-resistors all sit between the input choppers and the output choppers. A 1 kHz disturbance there appears on Y at 1 kHz. Output chopper i multiplies Y by m_i, so the disturbance leaves at f_i ± 1 kHz and odd multiples (9 and 11 kHz for channel 1, 19 and 21 kHz for channel 2). Nothing of it is left at 1 kHz, and the low-pass removes it. This holds for every such path.

* Differential paths through the OTA: mismatch of the input pairs, the cascodes and the tails, the PMOS input wells on AVDD, and the bias mirror. Each gives a differential ripple on Y, which is chopped out of band.
* Common-mode paths: the CMFB reference and the tail currents move the common mode of Y. A chopper swaps P and N and leaves the common mode where it is, so the outputs carry it as common mode, which the differential reading rejects.
* Both output choppers open for one CLK period after every f2 edge, and the outputs hold. The hold does not move a 1 kHz disturbance back to baseband, because the hold pattern repeats at f2.

The attenuation left for the low-pass is what the OTA's own rejection does not already give. With 40 dB of differential rejection in the OTA, 10 mV on AVDD puts 100 µV on Y, and a low-pass with 40 dB at 9 kHz brings that below 1 µV at the output, 10 nV referred to the input, or 120 dB.

Before the input choppers and after the output choppers
-------------------------------------------------------

Only these paths can reach an output at 1 kHz.

* The inputs. The bench drives the inputs from its own 1.65 V source, which does not follow AVDD. A common-mode reference derived from AVDD on the patch would need its own CMRR.
* The switch drives. Every chopper switch is driven from DVDD through the divider, so its gate swing and charge injection do not depend on AVDD.
* Junctions under the switches. A PMOS switch in an n-well tied to AVDD would couple the ripple through its diffusion capacitance straight into IN or OUT at 1 kHz. We therefore put every chopper switch's n-well on DVDD, and the substrate on VSS. The quiet bench's DVDD ripple, at another frequency, then shows up in the dvdd_rejection row instead.
* The substrate. VSS is the one ground. AVDD reaches it only through the n-well junctions of the OTA and the bias, and it enters the signal path through the same junctions under the switches as VSS itself.

A mismatch between the P and N output switches' charge injection turns a 1 kHz change of Y's common mode into a differential error. It is second order, because the injected charge depends on DVDD − V(Y) and the common mode of Y moves by only a fraction of the ripple.

The bias_mirror_on_dvdd fault
-----------------------------

The fault feeds the OTA's bias mirror from DVDD. The mirror sits between the choppers, so the same argument holds: its DVDD ripple and the AVDD ripple it no longer sees are both chopped out of band. We predict that both copies read far above 80 dB and that the row cannot catch the fault, as the design review expected (R3).

If the quiet bench confirms this on both copies at schematic level, the fault stays a listed miss with this analysis. A second fault entry then runs an own rail check of the extracted netlist, which traces every OTA and bias source to AVDD and fails when one reaches DVDD. No asymmetry will be added to the bench to make the row see the fault.
