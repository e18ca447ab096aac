# konlay

konlay is a Python library of layout primitives for the IHP SG13G2 3.3 V devices (sg13_hv_nmos, sg13_hv_pmos, cap_cmim and rppd, drawn from the kit's SG13_dev PCells). It carries its own common-centroid placement and routing, and it draws the one block we tape out with it: a two-channel capacitively-coupled chopper instrumentation amplifier (CCIA) for multichannel biopotential patches. Both channels share one OTA. Channel 1 is chopped at 10 kHz and channel 2 at 20 kHz, so each channel's signal returns to baseband only through its own output chopper. The source paper is "A 2-Channel -83.2dB Crosstalk 0.061mm² CCIA with an Orthogonal Frequency Chopping Technique" (ISSCC, paper 5.3).

Every layout is generated from its schematic netlist. A changed schematic therefore rebuilds a matching layout.

## Tools

| tool | use |
|---|---|
| `signoff` | the project's sign-off: DRC, LVS, extraction, the specification's rows, the faults and the lock. Only a last line of `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed stands in signoff/pending. |
| KLayout 0.30 (Python module `klayout`) | the kit's PCells and every generator |
| Magic, netgen | extraction and LVS, run by `signoff` |
| ngspice 45, xschem, OpenVAF | simulation, schematics and the Verilog-A model |
| Python 3.11 with numpy, scipy, spicelib, pytest | the library, the sizing code and the tests |

The IHP SG13G2 kit must be installed under `$PDK_ROOT/ihp-sg13g2`. Every Python package named above is served by PyPI, so none was replaced.

## Set-up

PDK_ROOT must name the folder that holds ihp-sg13g2, and the tools above must be on the PATH. On a fresh machine two commands then do everything, each installing the Python packages that pyproject.toml names if they are missing and running konlay from the work tree. The main job builds every layout from its schematic, runs the layout check and then `signoff run` on every configuration:

```
make signoff
```

The tests:

```
make test
```

`make views` also writes each schematic's netlist with xschem (creating `~/.xschem`, which xschem needs) and rebuilds the sizing tables and the CCIA design table under build/. The committed copies must equal them, which `signoff run signoff/ccia.toml` checks (rebuilt). After a change to a schematic or to the sizing, `make refresh` copies the rebuilt views into place. `make benches` characterises the OTA at every corner and rewrites doc/ota_table.md, in about one minute.

`make lock` copies the locked specification from the shared folder. CI never calls it, because the copies are committed and `signoff` compares them with the lock.

## Layout

| path | contents |
|---|---|
| konlay/ | tech (layers and rules), devices, primitives (cc_pair, guard_ring), netlist reader, layout check, sizing (gm/ID, pseudo-resistor and passive tables, T-bridge equations, budgets) |
| blocks/ccia/ | sizing.py and the design table it writes |
| blocks/ota/ | the OTA's xschem schematic and symbol, and the netlist xschem writes from them |
| benches/ota/ | the OTA's ngspice decks, their measurements and the script that writes doc/ota_table.md |
| blocks/primitives/ | the schematics and generator of the signed-off primitive cells |
| blocks/ota_input_stage/ | the OTA's NMOS and PMOS input pairs |
| blocks/ccia/, blocks/chopper/, blocks/input_chopper/, blocks/divider/, blocks/pseudo_resistor/, blocks/servo/, blocks/servo_bias/, blocks/por/ | the CCIA's top schematic and symbol and its sub-cells, each with the netlist xschem writes |
| benches/ccia/, benches/divider/, benches/fft.py | the CCIA's tone, xtalk, offset, noise, servo, start-up and fast-resistor benches, the runner that replays the divider and the reset, the servos' state guard, the crossings and run-time tables, the design run with an ideal divider, the divider's own bench, and the coherent FFT |
| signoff/ | the sign-off configurations, the locked limits and the pending list |
| tests/ | pytest, with tests/cases for inputs we write and tests/faults for planted bugs |
| doc/ | the design review table and engineering notes (sizing, supply rejection, CCIA and VGA rules) |

## Sizing

blocks/ccia/design_table.md gives every budget of the plan at tt, ss_cold and ff_hot, from `python3 blocks/ccia/sizing.py`. Every line with a limit is met but the flicker corners of the input devices, a listed miss (39 kHz to 44 kHz, which no input size that keeps 1/β within 300 brings below f1). The tightest are the input noise at 10 kHz (58.6 nV/√Hz at ff_hot against 60) and 1/β (291 against the plan's 300), both with the OTA's input capacitance counted with its overlaps and the Miller factor of Cgd. doc/sizing.rst explains the models and lists what the plan did not budget.

## OTA

The OTA (blocks/ota/ota.sch) is a fully differential, cascoded current-reuse amplifier with a continuous-time CMFB, a constant-gm bias on rppd with its start-up, and its own common-mode reference. doc/ota_table.md gives every figure at tt, ss_cold and ff_hot beside the sizing's, from `make benches`, with the headroom, common mode and gain also measured with Y held at its full swing of ±0.2 V per side. Every row with a limit is met but one listed miss: on its own, an electrode offset of 20 mV clips Y, which the CCIA's DC servos are there to prevent. It draws 24.1 µA from AVDD at ff_hot, its loop has 88° of phase margin in the CCIA's feedback, and channel 1's closed-loop gain is within 0.2 dB of 40 dB, also for an 8 mV step across the whole swing. The least headroom at the swing is 47.5 mV (the NMOS input at ss_cold). doc/ota.rst describes the circuit and what the benches found.

## CCIA

The CCIA's schematic (blocks/ccia/ccia.sch) holds the divider (long-channel static flip-flops), two input choppers (blocks/input_chopper, each half on drives of its own) and two output choppers, Cin and the T-bridges as repeated 100 fF cap_cmim units, the OTA, pseudo-resistors for the DC levels of S and M, a DC servo per channel (blocks/servo, with its bias in blocks/servo_bias) and the reset (blocks/por). After the power-on detector's release or RSTN's rise, whichever is later, the reset holds S on Y, M on S and each Cin on the mean of its two phases for one to two f1 periods, then opens the servos' fast-settling window at a gain of 10 for six f1 periods, and releases M at the end of the next hold. The block starts by itself only when AVDD and DVDD rise together within 10 µs, as in every bench, because the detector times a fixed interval from AVDD's rise and does not sense AVDD's level. A supply ramp of 1 ms fails: the sequence runs while AVDD is still rising, and the gain misses its row afterwards. With RSTN tied to DVDD, a DVDD that rises after the detector's release (52 µs, 61 µs and 43 µs after AVDD starts at tt, ss_cold and ff_hot, startup bench) runs no sequence, since the reset's clear is then never asserted while DVDD is up. Whether holding RSTN low until both supplies are up restores the sequence has not been run. `signoff run signoff/ccia.toml` runs four benches on it: tone (200 Hz), xtalk (500 Hz on channel 1) and offset (the tone bench with 50 mV on either channel or both), each started from the discharged state at AVDD's rise and simulated with the divider and the reset replayed from their own short runs (benches/ccia/partition.py), and noise (benches/ccia/noise.py, `.noise` at 10 kHz with RSTN low). Every transient run is void unless both servos are off their rails and their bias settled when the window opens. On the schematic the gain, crosstalk, mismatch, mismatch_corners, supply_current and offset rows are met at every corner with the servos at work, and the c3_halved fault is caught (figures in signoff/pending and doc/ccia.rst). The noise rows are met on the schematic at every corner: 46.215 nV/√Hz at tt, 40.955 at ss_cold and 51.995 at ff_hot against 60 (clean-clone .ci/run of commit 856fa9e), from an operating point reached in three runs, a settling transient, ngspice's transient operating point from its nodes, and a plain operating point from those without the transient fallback (doc/ccia.rst, "The noise bench"). Two targets of the plan are listed misses: the window leaves 150 µV to 380 µV of input offset against 0.1 mV, and Y moves up to 0.34 V per side in the window with one channel's offset (0.68 V with both) against 0.3 V. The servo's own figures come from the servo, servo_psrr, startup and fast_resistor benches (`signoff sim signoff/ccia.toml BENCH --schematic`). doc/ccia.rst describes the block, the reset sequence and the split, and doc/ccia_runtimes.md the run times. doc/ccia_crossings.md and doc/ccia_ideal_divider.md are from the block before the servos and were not rerun.

## Cells

The figures are from `make signoff` on 2026-12-23 (report in build/signoff/primitives/report.json).

| cell | contents | DRC | LVS | PEX | area (µm²) |
|---|---|---|---|---|---|
| guard_ring | one sg13_hv_nmos (w = 1 µm, l = 0.5 µm) with its gate contact, in a closed p+ ring | pass | pass | pass | 18.7 |
| cc_pair_n | two sg13_hv_nmos of w = 4 µm, l = 0.5 µm, ng = 4, as ABBA units of two fingers with dummies, in a p+ ring | pass | pass | pass | 79.3 |
| cc_pair_p | two sg13_hv_pmos of w = 20 µm, l = 2 µm, ng = 4, in two rows (AB over BA) with dummies, n-well with a closed n+ tap ring, p+ ring | pass | pass | pass | 511.0 |
| ota_input_stage | the NMOS pair (w = 176 µm, l = 1 µm, ng = 32) and the PMOS pair (w = 144 µm, l = 1 µm, ng = 16), each in two rows of four units (AB AB over BA BA), in one p+ ring | pass | pass | pass | 2621 |

`signoff run signoff/primitives.toml` ends `SIGNOFF OPEN`: the cap_ratio row waits for the cap array and the shield_strip_removed fault for the shielded route. `signoff run signoff/ccia.toml` ends `SIGNOFF OPEN`: the CCIA has a schematic but no layout, so every row stays pending, those met on the schematic with their figures, and the quiet bench, the recovery run, the Verilog-A model and two faults are not built yet. signoff/pending gives each reason.
